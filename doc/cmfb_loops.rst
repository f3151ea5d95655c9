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

The filter_dc deck records the common-mode state at the end of its 10 us
pre-roll. In the filter_dc run at tt of `.ci/run` on a clean clone of commit
0f3a71b (schematic), x_cm - xref was +12.5 mV in both OTAs and out_cm - 1.5 V
was -5.4 mV (OTA 1) and -4.7 mV (OTA 2). Both signs agree with a negative loop
settling near its references. The remaining errors come from channel-length
modulation in the replicas, whose drains sit at their gates rather than at x or
at the output, and from switch charge injection onto the control nodes.

Loop gain at pctl in the frozen-phase bench
-------------------------------------------

int1_loop and int2_loop break the first-stage loop at the load gates and read
its loop gain with Tian's double injection. With the clocks frozen, the loop
gain comes out negative below about 30 kHz, so the bench prints no
pm_cmfb_deg and both pm_cmfb rows stay open. At ss_hot, OTA 1, phase 1, it is
about -50 at 1 kHz (schematic, read from the cmfb_v and cmfb_i records of
`signoff sim signoff/fossa.toml int1_loop --corner ss_hot`), falls as 1/f above 30 kHz and crosses unity near 0.9 MHz
at -87 degrees.

The cause is a second, positive common-mode path that stays closed while pctl
is cut. A drop of x_cm raises out_cm (by 2.2 times, with the output CMFB
closed), CA carries out_cm onto the virtual grounds (0.97 in the holding
phase, when nothing else touches them), the tail node follows the inputs
(0.79, body effect included), and the finite output resistance of the tail
turns that into a tail current that lowers x_cm again (about -0.6 per volt of
tail node, because the x nodes see 7 MOhm of common-mode resistance with pctl
fixed). The product is about 1.75. In the clocked filter the K branches reset
the virtual grounds to vcm every cycle, which shunts this path below roughly
100 kHz, but a frozen phase has no such reset.

What was tried, each with the int1_loop bench at ss_hot on the schematic:

- Sense capacitors doubled to 300 fF and refresh banks to 75 fF (kept): the
  output CMFB loop crosses at 1.3 MHz instead of 0.8 MHz, but the gain at
  pctl stays negative (-50 at 1 kHz).
- A wide, short self-cascode on the tail (not kept): the lower tail device
  left saturation (0.2 V across it), the tail current fell, x_cm moved 48 mV
  and out_cm 56 mV, and the gain at pctl was still negative (-117 at 1 kHz).
- A tail cascode biased at nbias + 0.3 V from an ideal source, in a scratch
  copy of the bench only: the tail resistance rose to only 6 MOhm because the
  lower device sat at the edge of saturation, and the path gain stayed just
  above 1. At ss_cold the input common mode of 1.5 V leaves too little room
  for two saturated tail devices under an NMOS pair, by a hand estimate of
  the gate-source voltages (not simulated).

The next step will have to lower the common-mode resistance at x or the
x_cm to out_cm gain, or give the bench a model of the virtual-ground reset.
