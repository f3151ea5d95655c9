CMFB loops of the OTA
=====================

The first stage of fossa_ota is an NMOS pair with PMOS current-source loads, so
its output common mode has no value of its own. The first-stage CMFB (instance
xcmx) senses the first-stage outputs xp and xn and drives the load gates
(pctl). The output CMFB (instance xcmo) senses outp and outn and drives the
gates of the second-stage sinks (nctl). Both are the same fossa_cmfb cell.

Polarity
--------

We checked the sign of each loop by following a common-mode step once around it.

- First-stage loop: x_cm rises, the sense capacitors lift pctl by the same
  amount, the PMOS loads conduct less, and x_cm falls. There is one inversion,
  so the loop is negative at DC.
- Output loop: out_cm rises, nctl rises, the sinks conduct more, and out_cm
  falls. One inversion, negative.
- A first-stage CMFB that sensed outp and outn instead of x would close a
  positive loop: out_cm rises, pctl rises, x falls, the common-source PMOS
  conducts more and out_cm rises further. This slip is kept as the planted
  fault tests/faults/cmfb_senses_outputs.patch, which must fail the filter gain
  at 100 kHz.

Each loop contains only one gain stage of the OTA between its sense and drive
nodes, so the two loops do not nest in sign. The first-stage loop sets x_cm and
therefore the second-stage PMOS current, and the output loop then moves nctl
until the sinks carry that current.

DC relation
-----------

In every phase one refresh bank is charged between the reference and the
nominal bias while the other bank sits in parallel with the sense capacitors.
In steady state the charge on the sense capacitors no longer changes, so

- pctl - x_cm = pbias - xref, and
- nctl - out_cm = nbias - vcm,

whatever the loop gain. The common-mode errors are then x_cm - xref =
pctl - pbias and out_cm - vcm = nctl - nbias, the gate-voltage steps that the
loads and sinks need beyond their replicas to carry the real currents of their
stages. xref is a diode-connected finger of the second-stage PMOS at a tenth of
its current, pbias a diode-connected load at its 10 uA, and nbias the 10 uA
reference diode whose fingers form the tail and the sinks.

Runs
----

The filter_dc deck prints the common-mode state at the end of its 10 us
pre-roll. In `signoff sim signoff/fossa.toml filter_dc --corner tt` (schematic)
x_cm - xref was +15.0 mV in both OTAs and out_cm - 1.5 V was -8.8 mV (OTA 1)
and -7.0 mV (OTA 2). Both signs agree with a negative loop settling near its
references, and the remaining errors come from channel-length modulation in
the replicas (their drains sit at their gates, not at x or at the output) and
from switch charge injection onto the control nodes.
