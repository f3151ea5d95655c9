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
  fault tests/faults/cmfb_senses_outputs.patch, which must fail the row
  loop_outcm_int1. The patch makes the slip in the schematic and in the
  drawing alike, so LVS stays clean and every bench simulates the slipped
  OTA. In int1_loop the output common mode then sits 0.71 V (ss_hot) and
  -1.19 V (ss_cold) from 1.5 V.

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

Loop margins in a frozen phase
------------------------------

int1_loop and int2_loop hold the clocks in one phase (phase 1 or 2), cut one
OTA at its load gates (pctl), its sink gates (nctl) and its outputs, and read
three return ratios with Tian's double injection: the differential loop
(diff), the first-stage CMFB (cmfb) and the output CMFB (cmout). The sweep
runs from 1 mHz to 10 GHz at 40 points a decade.

Fixture
~~~~~~~

A frozen phase holds the control nodes and the virtual grounds by leakage
alone, a few pS, while the clocked circuit holds them with switched
capacitors. The bench therefore adds the switched network's average
conductances. They are computed from the netlists with the kit's typical
cap_cmim (1.5 fF/um2 and 40 aF/um of perimeter) at fs = 2 MHz, so they are the
same at every corner. The values below are for the present netlists.

============  =============================================  ============================
element       placed                                         value
============  =============================================  ============================
refresh       each side of each CMFB, from the sense node    1/(2 Cr fs) = 1.66 MOhm,
              to the control node, in series with the DC     Cr = 150.8 fF
              law ctl - sense = bias - ref                   (3.30 MOhm with the first
                                                             75.7 fF)
K1, K6        each virtual ground of OTA 1 to vcm            C fs, 0.555 MOhm each
                                                             (6 units, 0.90 pF)
K5            each virtual ground of OTA 2 to the OTA 1      C fs, 0.416 MOhm
              output that the branch reads                   (8 units, 1.20 pF)
K4            each virtual ground of OTA 2 to the opposite   C fs, 0.303 MOhm
              OTA 2 output                                   (11 units, 1.65 pF)
DC feedback   each OTA 1 output to the opposite input        10 GOhm
============  =============================================  ============================

A branch averages to C fs from its virtual ground toward the node that its far
plate holds while the near plate is on that ground. K1 and K6 sample an input
in the other phase, and the fixture leaves that signal out, so they go to vcm.
K4 and K5 are wired straight across in phase 1, so they go to the output that
they read. With K5 toward vcm instead, every int2_loop figure at ss_hot moved
by less than 0.1 deg.

OTA 1 reaches its own inputs only through OTA 2 and K6, so its outputs return
to the opposite inputs through 10 GOhm, which sets its differential operating
point. OTA 2 needs nothing more, because K4 closes its DC feedback. We first
kept the 1e18 H inductors of the earlier fixture here. They set the same
operating point, but OTA 1's differential return ratio then rose as f through
the lowest decade (5.5e-5 at 1 mHz, phase +90 deg, ss_hot), so that loop got no
margin. The 10 GOhm outweighs CA below 5 Hz and is 3e-5 of the 3.6 uS on each
virtual ground, so the low end is flat at 0.27 (ss_hot) and is otherwise
left alone.

The operating point starts from levels of a lone OTA beside fossa_bias, with
each CMFB control tied to its bias. That deck needs the transient fallback at
ss_cold, which is accepted there because its levels only seed the loop deck.

Reading
~~~~~~~

- The lowest decade must be flat, with the phase within 2 deg and the
  magnitude within 2 %, and within 5 deg of the real axis. Otherwise the loop
  gets no figure.
- P, the right-half-plane poles of the cut loop, is 0 if the flat low end is
  positive, which is the sign of each loop without its inner path, and 1 if it
  is negative.
- T and its mirror, from 1 mHz up and back down, must encircle -1
  counterclockwise exactly P times, and the sweep must end below unity.
  Otherwise the loop is unstable and gets no margin.
- The phase margin is the angle between T and -1 at each unity crossing,
  rising or falling, which is 180 deg plus the phase of a lagging T. The
  smallest counts.
- With P = 1 the low-frequency gain margin is the factor by which T may fall
  before the nearest crossing of the negative real axis left of -1 reaches -1.

loop.py prints xcm_err_mv and outcm_err_mv first. Beyond 50 mV it prints no
margins and exits 0, so a broken operating point fails the rows that hold
those errors. It exits non-zero only when a simulation or a file fails.

=======================  ==========================================
figure                   meaning
=======================  ==========================================
xcm_err_mv               x_cm - xref of the cut OTA
outcm_err_mv             out_cm - 1.5 V of the cut OTA
rhp_poles_LOOP           P
encirclements_LOOP       counterclockwise encirclements of -1
pm_LOOP_deg              phase margin
ugf_LOOP_mhz             unity crossing of the phase margin
gm_low_LOOP_db           low-frequency gain margin, P = 1 only
=======================  ==========================================

LOOP is diff, cmfb or cmout.

Results
~~~~~~~

Each run is `signoff sim signoff/fossa.toml BENCH --corner CORNER --at
phase=N`. The first table is on the extracted fossa_ota (merged fingers,
refresh capacitors of 151 fF), the view that every row now uses. Two of the
eight decks (both at ss_cold in phase 2) missed the operating point from the
node guesses and converged from a cold start.

=========  =======  =====  =======  ========  ========  =========  ==========  ======  ========
bench      corner   phase  diff     cmfb      cmfb      cmout      gm_low      xcm     out_cm
                           pm deg   P, turns  pm deg    pm deg     cmfb dB     err mV  err mV
=========  =======  =====  =======  ========  ========  =========  ==========  ======  ========
int1_loop  ss_hot   1      77.4     0, 0      89.9      114.6                  -0.03   1.72
int1_loop  ss_hot   2      82.8     0, 0      90.5      114.8                  -0.03   1.72
int1_loop  ss_cold  1      79.9     0, 0      91.5      115.9                  0.08    -0.30
int1_loop  ss_cold  2      84.5     0, 0      92.2      116.2                  0.08    -0.30
int2_loop  ss_hot   1      69.5     1, 1      92.1      110.8      52.8        -0.04   1.74
int2_loop  ss_hot   2      75.7     1, 1      89.9      114.3      52.8        -0.04   1.73
int2_loop  ss_cold  1      71.3     1, 1      93.9      112.0      50.0        0.08    -0.30
int2_loop  ss_cold  2      78.6     1, 1      91.6      115.6      50.0        0.08    -0.30
=========  =======  =====  =======  ========  ========  =========  ==========  ======  ========

The second table is on the schematic, with the bias replicas inside
fossa_ota and refresh capacitors of 75.7 fF, before the drawing.

=========  =======  =====  =======  ========  ========  =========  ==========  ======  ========
bench      corner   phase  diff     cmfb      cmfb      cmout      gm_low      xcm     out_cm
                           pm deg   P, turns  pm deg    pm deg     cmfb dB     err mV  err mV
=========  =======  =====  =======  ========  ========  =========  ==========  ======  ========
int1_loop  ss_hot   1      81.1     0, 0      92.3      114.7                  -0.23   1.80
int1_loop  ss_hot   2      85.5     0, 0      92.8      114.8                  -0.23   1.80
int1_loop  ss_cold  1      83.9     0, 0      93.7      115.6                  -0.08   -0.21
int1_loop  ss_cold  2      87.3     0, 0      94.3      115.8                  -0.08   -0.21
int2_loop  ss_hot   1      72.9     1, 1      94.7      111.0      52.7        -0.24   1.82
int2_loop  ss_hot   2      79.7     1, 1      92.3      114.3      52.7        -0.24   1.81
int2_loop  ss_cold  1      74.9     1, 1      96.3      111.9      50.0        -0.08   -0.22
int2_loop  ss_cold  2      82.8     1, 1      93.6      115.3      50.0        -0.08   -0.22
=========  =======  =====  =======  ========  ========  =========  ==========  ======  ========

The differential and output loops have P = 0 and no encirclement in every run.
Every lowest decade was flat.

Inner common-mode path
~~~~~~~~~~~~~~~~~~~~~~

With pctl cut, the first stage has no common-mode control of its own, and a
second, positive path stays closed. A drop of x_cm raises out_cm (by 2.2 times,
with the output CMFB closed), CA carries out_cm onto the virtual grounds, the
tail node follows the inputs (0.79, body effect included), and the finite
output resistance of the tail turns that into a tail current that lowers x_cm
again (about -0.6 per volt of tail node). With the virtual grounds held by
nothing but leakage the product was about 1.75, and the old fixture gave a
first-stage return ratio near -50 from 100 Hz to 3 kHz.

With the average conductances, K1 and K6 tie the virtual grounds of OTA 1 to
vcm, which shunts the path, and its first-stage return ratio is +567 at the
low end (ss_hot). On OTA 2, K4 still returns out_cm to the virtual grounds at
DC (3.3 uS against 2.4 uS from K5 toward the OTA 1 output, which OTA 1's output
CMFB holds), so the path stays just above 1. The return ratio at pctl is then
-434 (ss_hot) and -315 (ss_cold) at the low end, which gives P = 1, and T
encircles -1 once counterclockwise, so the loop is stable with 50 dB or more to
spare in gain.

The sizing steps below were taken while the margin was still read on the old
fixture, each with int1_loop at ss_hot on the schematic:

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

Cascoded tail
-------------

A cascode in the tail raises its output resistance, so the common mode of the
virtual grounds should no longer move the first-stage current enough to close
the inner path. The drawn fossa_ota has no cascode, so the change was tried on
the schematic only, in a copy of the tree whose signoff/fossa.toml has no
layout key for fossa_ota. The comparison runs come from a second copy with
the same configuration and the unchanged schematic. Both copies still had
refresh capacitors of 75.7 fF.

The change to fossa_ota in the copy:

- Mtc, an sg13_hv_nmos of 40u/1u in four 10 um fingers, is placed between the
  pair's common source (tail) and the 20u/2u tail device, whose drain moves
  to a new node (tailc).
- The cascode gate (casg) sits on a diode-connected sg13_hv_nmos of 2u/3u,
  fed with 10 uA by a copy of one load (14u/1.5u on pbias). This costs 10 uA
  in each OTA.

At ss_cold and 3.0 V the tail node sits at 0.58 V, and the models give a
saturation voltage of 0.18 V for the tail device and 0.12 V for the cascode.
With an ideal source stepped on the cascode gate, both devices stayed
saturated for gate voltages from 1.05 to 1.33 V. No node of the OTA falls in
that window. nbias (0.88 V) and xcas (0.92 V) would push the tail device into
triode, and vcm (1.5 V) and pbias (1.99 V) would leave the cascode too little
drain-source voltage. The long diode puts casg at 1.21 V, which leaves the
tail device 0.15 V and the cascode 0.12 V above saturation. The hand estimate
in the previous section was therefore pessimistic. At ss_hot the cascode keeps
only 0.05 V (tail node at 0.67 V, saturation voltage 0.18 V), and at tt and
ff_cold both devices keep 0.14 V or more. These levels are operating points
of OTA 2 in the phase 1 int2_loop deck, run in plain ngspice with the deck's
control block replaced by op and print, on the schematic.

Each run is `signoff sim signoff/fossa.toml int2_loop --corner ss_cold --at
phase=N` in its copy, on the schematic of fossa_ota.

=========  =====  =======  ========  ========  =========  ==========  ======  ========
tail       phase  diff     cmfb      cmfb      cmout      gm_low      xcm     out_cm
                  pm deg   P, turns  pm deg    pm deg     cmfb dB     err mV  err mV
=========  =====  =======  ========  ========  =========  ==========  ======  ========
plain      1      75.0     1, 1      96.4      111.9      50.0        0.25    -0.39
plain      2      83.0     1, 1      93.7      115.3      50.0        0.25    -0.39
cascoded   1      74.7     0, 0      97.3      112.8      none        3.21    -3.27
cascoded   2      82.7     0, 0      94.9      116.4      none        3.23    -3.29
=========  =====  =======  ========  ========  =========  ==========  ======  ========

The differential and output loops have P = 0 and no encirclement in all four
runs, and every lowest decade was flat.

With the cascode the return ratio at pctl is +1090 at the low end, against
-315 with the plain tail. P becomes 0 at int2, T no longer encircles -1, and
the first-stage loop of OTA 2 is stable without counting on a right-half-plane
pole, so the inner path's gain has fallen well below 1. The unity crossing and
its margin hardly move (1.85 MHz and 97.3 deg in phase 1, against 1.87 MHz
and 96.4 deg). loop.py prints gm_low_cmfb_db only when P = 1, so the row
gm_low_cmfb_int2 gets no figure, and both cascoded runs exited 1 for that row
alone. Every other row was met.

The cascode costs common-mode accuracy. x_cm - xref rises from 0.25 to 3.2 mV
and out_cm - 1.5 V from -0.4 to -3.3 mV, because the tail device's drain now
sits at 0.34 V while the pbias replica's source still sees 0.58 V, so the tail
carries 19.6 uA against the replica's 20.0 uA. The same cascode in the
replica branch would remove this error.

The change exists only in the copy. Every CI figure comes from the drawn
fossa_ota without a cascode, in which the first-stage loop of OTA 2 has P = 1
and at least 50 dB of low-frequency gain margin. Taking the cascode in would
need a new drawing, and gm_low_cmfb_int2 would have no figure to judge.
