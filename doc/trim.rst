Offset trim procedure
=====================

The bench filter_trim (benches/trim.py) trims one die the way a tester does.
It reads the differential output offset at code 0 and at both full-scale
codes, computes the code from the measured step, then reads that code and its
two neighbours and keeps the best. Every reading is a whole-filter transient
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the fixture of the CI decks,
the nominal start state of filter_ic.spice and both inputs at 1.5 V. The trim
pins sit on vdd or vss for the code. The output is read at the end of ph1, as
figures.py reads it. fossa_trim and the trim unit are described in the FOSSA
datasheet, section Offset trim.

A settled reading of the real filter takes about 18 us, so six of them would
cost about 110 us of whole-filter time a die. We read each code from a short
window instead and extrapolate its settled value (see below). Both dies of the
CI run together take 45 us of whole-filter time.

Procedure
---------

1. Code 0, +63 and -63, each in a run of its own from the start state. The
   three runs go at once.
2. step = (V(+63) - V(-63)) / 126 and code = round(-V(0) / step), halves away
   from zero, clamped to +-63. Zero is programmed with its sign bit low. A
   step that is not positive programs code 0.
3. The code and its neighbours within +-63, less those read in step 1, each in
   a run of its own. Each run starts from the state of the step-1 run nearest
   to it, with its ringing taken out and its outputs moved to where the straight
   line from code 0 to that side's full-scale code puts the new code. The first
   integrator is moved by -K4/K5 times the output shift, which is where DC puts
   it. The kept code is the one of the three with the smallest absolute offset.

The bench prints these figures.

=================  ===========================================================
figure             meaning
=================  ===========================================================
offset0_mv         untrimmed output offset, V(0)
plus_mv, minus_mv  V(+63) and V(-63)
step_mv            the step of step 2
range_mv           the smaller of V(+63) - V(0) and V(0) - V(-63)
computed_code      the code of step 2
code               the kept code
residual_mv        the output offset at the kept code
inl                (V(k) - V(0) - k step) / step over every code read, the
                   value of largest magnitude
dnl                (V(k+1) - V(k)) / step - 1 over every pair of adjacent codes
                   read, the value of largest magnitude
extrapolation_mv   the largest distance between a reading and the last sample
                   of its window
=================  ===========================================================

INL and DNL are left out, with a message, when the step is not positive. A
dead trim therefore still prints its offset, step, range and residual and
exits 0, so that the rows catch it. A failed simulation, a record that cannot
be read or a window that does not fit exits 1.

The bench takes the parameter die. Die 0 simulates the header as signoff gives
it. Die N builds the header of mismatch seed N from it, with every model
section that has a mismatch variant swapped for it and the seed option set to
N. That header is the same, line for line, as the one signoff writes for its
sample N (tests/fixtures/trim_header_seed1.spice, as signoff wrote it for
seed 1). signoff gives a command bench a seeded sample only for rows with two
samples or more, so the rows below use at = {die = [0, 1]} to run the nominal
die and seed 1.

Reading a settled offset
------------------------

With both inputs at the common mode, the differential path is a second-order
sampled system. Every record of the settling runs below has its poles at a
radius of 0.8031 to 0.8033 and an angle of 0.2197 to 0.2200 rad a period, a
time constant of 2.28 us, so a 24 mV step reaches 8 uV after 18 us. The fits
of the 30 seeds of run K put the radius at 0.8019 to 0.8045. The sampled trim
voltage u settles with a pole of its own, near 0.4 a period, because the
operating point leaves each hold capacitor at the unloaded ladder voltage
(164 mV at full scale against 145.8 mV loaded) and the sampling unit pulls it
down over the first periods.

Each window of end-of-ph1 samples y is fitted to

    y[n] = c + a1 y[n-1] + a2 y[n-2] + b1 u'[n-1] + b2 u'[n-2]

where u' is u less its own final value, taken from the geometric decay of its
last four samples. The poles (a1, a2) and b1, b2 are shared by the windows of
one fit, c is each window's own, and the reading is c / (1 - a1 - a2). Step 1
fits its three windows together, which have transients of up to 24 mV and set
the poles. Step 3 holds those poles. A fit fails when a pole lies at a radius
of 0.95 or more, or when the recurrence misses the samples by more than 2 uV
rms (the settling runs miss by 0.04 to 0.2 uV, and run K's seeds by 0.06 to
0.26 uV).

============================  ===================  ========  ========
window                        periods skipped      read      length
============================  ===================  ========  ========
step 1, from the start state  2                    8         5 us
step 3, from a carried state  2                    4         3 us
============================  ===================  ========  ========

Changing the code within a run would save the start of each run, but a code
change kicks the hold capacitors where several bits switch. From -8 to -7 on
seed 1 of the first netlist (see 30 seeds) the sampled trim voltage went from
-17.16 mV to -13.92 mV, 2.2 mV past its new value of -16.09 mV, and took 12
periods to come within 10 uV of it. In that run the readings of -7 and -9 from
windows of four samples were 150 and 31 uV off. A run from a carried state
starts with its hold capacitors at the operating point and settles in the
usual way, within 6 periods where a change within a run needs about 12, so
each code of step 3 has a run of its own and the runs go at once.

Settling runs
-------------

We ran the filter long enough to know each final value and compared the
bench's readings with them. The runs are in build/trim/settling (r1, r2, r3,
m1, p1) and the bench run in build/trim/filter_trim. Every run is at tt with
the schematic of fossa_trim and of both switched-capacitor networks and the
extracted fossa_ota, the view of every filter bench. These runs, like the
bench run, which is the first run of the next section, were made while the
zero side of fossa_trim was still vcm through one 300 kOhm resistor. The long
runs were not repeated after the zero side became a replica. The bench's own fits on
the replica are as close as before, with a pole radius of 0.8031 and a misfit
of 0.09 uV on the nominal die (the run after the replica, next section).

=============================  ======  ====  ============  ===========  =========  ==========
run                            die     code  length        final (mV)   bench      difference
                                                                        (mV)       (uV)
=============================  ======  ====  ============  ===========  =========  ==========
r1, from the start state       0       0     20 us         -0.03319     -0.03438   -1.2
r1, after code 0               0       +63   24.5 us       24.28578     24.28317   -2.6
r3, from the start state       0       -63   25 us         -24.27302    -24.27287  0.2
m1, from the start state       0       -1    20 us         -0.33979     -0.34027   -0.5
p1, from the start state       0       +1    20 us         0.35262      0.35314    0.5
r2, from the start state       1       0     20 us         3.12805      3.12608    -2.0
r2, after code 0               1       -63   24.5 us       -21.11817    -21.11705  1.1
=============================  ======  ====  ============  ===========  =========  ==========

The neighbours of seed 1 were also read from windows of 12 and 10 periods, in
a run whose codes changed within it (build/trim/settling/long_windows). Those
readings and the bench's differ by 1.9 uV at -8, -1.3 uV at -7 and 1.5 uV at
-9. The bench's readings are therefore within 2.6 uV of the settled values,
0.7% of a step. On the nominal die the step is within 0.03 uV and the INL at
full scale within 0.001 step of the values from the long runs alone.

The real-filter tests in tests/test_trim.py fit these records as the bench
fits its windows and hold every reading within 5 uV of its final value.

Nominal die at tt
-----------------

The first run of filter_trim (signoff sim on a copy of signoff/fossa.toml,
build/trim_try.toml, that adds the bench and its rows, --corner tt -j 1) was
made with the first zero side. It read every code with the sign bit high about
0.08 mV above the line through code 0. On the nominal die the step from -1 to
0 was 0.306 mV against 0.385 mV from 0 to +1, a DNL of -0.206 and an INL of
+0.206 against 0.2, and die 1 read an INL of 0.200. The sign bit only
exchanges the two trim outputs, so the two sides of the trim path were not
alike. The zero side is now a replica of the tap side at code 0 (Design
failures, "Trim offset that followed the sign bit"). The same bench at tt on
the nominal die after the replica (signoff sim of filter_trim with --at
die=0) reads as follows.

==============  ===========  ==================
figure          first run    after the replica
==============  ===========  ==================
offset0_mv      -0.0344      0.0050
code            0            0
residual_mv     -0.0344      0.0050
step_mv         0.38537      0.38604
range_mv        24.238       24.32
dnl             -0.206       -0.0097
inl             0.206        0.0097
==============  ===========  ==================

After the replica the codes -63, -1, 0, +1 and +63 read -24.3159, -0.3773,
0.0050, 0.3901 and 24.3248 mV, so the steps on both sides of code 0 are 0.382
and 0.385 mV. Die 1 on the replica is the die of seed 1 in run K (see
30 seeds).

The final CI run (run F, the same tree) read the nominal die again with the
OTA extracted anew: offset0 0.0048 mV, step 0.38603 mV, range 24.32 mV, but
-1 and +1 at -0.3620 and +0.3747 mV, so DNL -0.050 and INL +0.050 step. The
full-scale and zero readings agree within 1 uV, and the ends of the two
neighbour runs differ by 15 uV from the run before. Magic writes the extracted
capacitors in another order on each extraction, which moved other figures by
microvolts before, but we have not shown that this is the cause. Both runs
meet the 0.2 step rows. Seed 1 in run F agrees with run K's seed 1 within
0.01 step.

CPU
---

The CPU below is ngspice's analysis time in the run folder of the first run.
The machine ran other ngspice jobs at the same time and gave about 22 s of CPU
per microsecond of whole-filter time. The estimates below also give 17 s/us,
the usual figure for KLU on this machine.

=======  ===============================  ==========  ===========  =======
die      runs                             simulated   transient    CPU (s)
                                                      iterations
=======  ===============================  ==========  ===========  =======
0        0, +63, -63 (5 us), +1, -1       21 us       152,432      421
         (3 us)
1        0, +63, -63 (5 us), -7, -8, -9   24 us       175,162      566
         (3 us)
both                                      45 us       327,594      987
=======  ===============================  ==========  ===========  =======

A die takes 24 us at most (three neighbours), so the bench takes 48 us at
most, about 820 s at 17 s/us and 1,060 s at 22 s/us. Its wall time is about
5 minutes a die, with three ngspice at once in each step.

Rows
----

These are the project's rows on filter_trim, each at tt on die 0 and die 1.

==============  ========================  ==================
row             figure                    limit
==============  ========================  ==================
trim_step       filter_trim.step_mv       0.3 to 0.5 mV
trim_dnl        filter_trim.dnl           -0.2 to 0.2
trim_inl        filter_trim.inl           -0.2 to 0.2
trim_range      filter_trim.range_mv      20.2 mV or more
trim_residual   filter_trim.residual_mv   -0.35 to 0.35 mV
==============  ========================  ==================

trim_range stood at 16.5 mV, five times 13/6 of the OTA's offset sigma,
until run K. It is now 5 sigma of run K's untrimmed offset (see 30 seeds). The
drift of the trimmed offset has no row (see Drift).

Make targets outside CI
-----------------------

Each target runs one signoff sim for each die, point or segment, in a folder
of its own under build/trim, so make -jN runs N at once. A procedure run starts three ngspice
at once in each step, and TRIM_WORKERS=1 keeps it to one. Each target ends with
a summary (build/trim/TARGET/summary.txt) that reads the records again and
lists every failed run. The benches are in signoff/sweeps/fossa_sweeps.toml.

==============  =================================  ==========  ===========
target          runs                               simulated   CPU at
                                                               17 s/us
==============  =================================  ==========  ===========
trim            the procedure on seeds 1 to 30     630 to      10,700 to
                                                   720 us      12,200 s
trim_drift      each seed at the code that make    720 us      12,200 s
                trim kept, at -40 C, 125 C (tt,
                3.3 V), 3.0 V and 3.6 V (27 C),
                6 us each
trim_fullscale  filter_dc at every corner and      360 us      6,100 s
                filter_sine at tt, at +63 and
                -63, the CI decks themselves
                at their own lengths (30 and
                60.2 us)
trim_codes      every code of the nominal die in   397 us      6,700 s
                eight segments of 16, each from
                a 5 us anchor run and 3 us runs
                carried from it
==============  =================================  ==========  ===========

trim_drift reads each seed's code from make trim's records and needs them
first. A drift run reads one code from a start 20 mV away from it, so that its
own ringing sets the poles. The fullscale summary judges every figure against
the rows of signoff/fossa.limits.toml and signoff/fossa.toml that read it, at
their own corners.

make trim on 30 seeds is run K (see 30 seeds). make trim_fullscale and make
trim_codes have not been run, because of their CPU time. The filter's rows at
both full-scale codes and the DNL and INL over every code of the nominal die
are therefore not checked. The drift runs' window (3 periods skipped, 9 read)
was chosen on the settling records above.

On the first netlist, `make -o layout -o pex trim TRIM_SEEDS="1 2"` gave for
seed 1 exactly the figures of die 1 of the first run, so a seed of make trim
is the same die as the CI bench's die of that number.

30 seeds
--------

Run K is `make -o layout -o pex -j3 trim TRIM_WORKERS=2`, the procedure at tt
on mismatch seeds 1 to 30, with the schematic of fossa_trim and the networks
and the extracted fossa_ota. It kept the drawn OTA's extraction as it was.
Every seed ran, the computed code was kept on every seed, and no row missed.

The seeds of run K are new dies. The replica changed the netlist, and with it
every seed's draw, so seed 1 read an untrimmed offset of 3.13 mV in the first
run and -6.41 mV in run K. Seed 12, which had stopped at its operating point
in other whole-filter runs from the same start state, ran.

====  ==========  ====  ===========  =======  ========  ======  ======
seed  offset0_mv  code  residual_mv  step_mv  range_mv  dnl     inl
====  ==========  ====  ===========  =======  ========  ======  ======
1     -6.4051     17    0.1435       0.3857   24.294    0.022   -0.041
2     0.9350      -2    0.1638       0.3860   24.307    -0.006  -0.025
3     0.4661      -1    0.0849       0.3860   24.317    -0.012  0.013
4     6.4319      -17   -0.1263      0.3861   24.307    0.008   -0.045
5     -4.5892     12    0.0428       0.3857   24.296    0.003   0.016
6     1.8029      -5    -0.1287      0.3858   24.302    -0.001  -0.008
7     -3.6237     9     -0.1483      0.3868   24.354    0.003   -0.034
8     5.3424      -14   -0.0559      0.3856   24.269    0.003   -0.066
9     -3.9168     10    -0.0621      0.3857   24.261    -0.006  -0.097
10    1.5650      -4    0.0222       0.3861   24.321    -0.002  0.011
11    -1.5794     4     -0.0302      0.3870   24.352    0.006   0.067
12    -3.7082     10    0.1524       0.3865   24.332    -0.004  -0.044
13    -4.0213     10    -0.1551      0.3863   24.322    -0.003  0.037
14    -2.3235     6     -0.0112      0.3851   24.254    -0.002  -0.023
15    -2.6315     7     0.0721       0.3859   24.297    -0.008  0.042
16    3.0933      -8    0.0144       0.3848   24.242    -0.002  -0.005
17    -3.0991     8     -0.0123      0.3863   24.313    -0.002  -0.063
18    -4.0208     10    -0.1565      0.3864   24.332    -0.004  0.036
19    2.7192      -7    0.0176       0.3861   24.318    0.006   -0.012
20    7.3693      -19   0.0354       0.3858   24.272    -0.001  -0.091
21    -0.3778     1     0.0086       0.3865   24.343    0.001   -0.014
22    -4.0191     10    -0.1445      0.3869   24.369    0.002   0.019
23    1.8304      -5    -0.0979      0.3871   24.379    -0.007  0.025
24    -3.4176     9     0.0623       0.3869   24.360    -0.002  0.043
25    -5.4392     14    -0.0308      0.3861   24.322    -0.003  0.011
26    5.1195      -13   0.1053       0.3858   24.299    -0.004  -0.026
27    3.6133      -9    0.1354       0.3870   24.363    -0.003  0.040
28    3.7632      -10   -0.0925      0.3855   24.280    -0.020  -0.022
29    -1.3596     4     0.1879       0.3864   24.322    -0.015  -0.064
30    -7.5939     20    0.1245       0.3861   24.318    -0.003  -0.024
====  ==========  ====  ===========  =======  ========  ======  ======

==============================  =====================
figure over the 30 seeds        value
==============================  =====================
untrimmed offset, mean          -0.60 mV
untrimmed offset, sigma         4.03 mV
untrimmed offset, 5 sigma       20.2 mV
residual                        -0.157 to +0.188 mV
step                            0.3848 to 0.3871 mV
range                           24.24 to 24.38 mV
DNL                             within 0.022 step
INL                             within 0.097 step
==============================  =====================

The untrimmed sigma of 4.03 mV compares with 3.29 mV from 13/6 of the OTA's
offset sigma alone (1.52 mV, ota_offset on the extracted OTA in run E of the
FOSSA datasheet). The difference was not broken down. Each sigma comes from
30 seeds, whose 95% interval spans about 0.80 to 1.34 times the estimate. The
smallest range, 24.24 mV, is 6.0 sigma, and the largest residual, 0.188 mV, is
0.49 of a step. DNL and INL cover only the codes that the procedure read on
each seed.

Run K made 178 ngspice runs (five on seeds 3 and 21, whose neighbours include
code 0, and six on every other seed), about 700 us of whole-filter time in
all. They took 18,910 s of ngspice analysis time, 504 to 968 s a seed, with up
to six of their own ngspice running at once on a shared machine.

Drift
-----

make trim_drift holds each seed's kept code from run K at -40 C and 125 C
(tt, 3.3 V) and at 3.0 and 3.6 V (27 C), one 6 us run each, and judges the
trimmed offset against +-1.0 mV, which has no row. We ran it on seeds 1 to 15
(run R, `make -o layout -o pex -j8 trim_drift TRIM_SEEDS="1 ... 15"
TRIM_WORKERS=1`, 60 runs, 8,291 s of ngspice CPU). Seeds 16 to 30 were not
run, for the session's time. Every point ran, and every trimmed offset lies
within -0.361 and +0.289 mV, well inside +-1.0 mV. The largest move from the
27 C reading is +0.318 mV (seed 13 at 125 C). Output offsets in mV, schematic
of fossa_trim and the networks with the extracted fossa_ota:

====  ====  ===========  ========  ========  ========  ========
seed  code  27 C, 3.3 V  -40 C     125 C     3.0 V     3.6 V
====  ====  ===========  ========  ========  ========  ========
1     17    0.143        0.037     0.211     0.072     0.242
2     -2    0.164        0.211     -0.023    0.264     0.104
3     -1    0.085        -0.033    0.289     0.029     0.117
4     -17   -0.126       -0.166    0.040     -0.130    -0.141
5     12    0.043        -0.011    -0.033    -0.038    0.093
6     -5    -0.129       -0.028    -0.294    -0.319    0.003
7     9     -0.148       -0.361    0.044     -0.291    -0.035
8     -14   -0.056       -0.014    -0.038    -0.123    -0.028
9     10    -0.062       -0.066    -0.227    -0.101    -0.056
10    -4    0.022        -0.008    0.122     -0.059    0.032
11    4     -0.030       0.070     -0.162    -0.140    0.064
12    10    0.152        0.087     0.245     -0.015    0.245
13    10    -0.155       -0.357    0.163     -0.167    -0.127
14    6     -0.011       -0.081    0.046     0.013     0.029
15    7     0.072        -0.125    0.256     0.050     0.084
====  ====  ===========  ========  ========  ========  ========
