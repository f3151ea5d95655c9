Offset trim procedure
=====================

The bench filter_trim (benches/trim.py) trims one die the way a tester does.
It reads the differential output offset at code 0 and at both full-scale
codes, computes the code from the measured step, then reads that code and its
two neighbours and keeps the best. Every reading is a whole-filter transient
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the fixture of the CI decks,
the nominal start state of filter_ic.spice and both inputs at 1.5 V. The trim
pins sit on vdd or vss for the code. The output is read at the end of ph1, as
figures.py reads it.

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
sample N (tests/cases/trim_header_seed1.spice). signoff gives a command bench a
seeded sample only for rows with two samples or more, so the rows below use
at = {die = [0, 1]} to run the nominal die and seed 1.

Reading a settled offset
------------------------

With both inputs at the common mode, the differential path is a second-order
sampled system. Every record we took has its poles at a radius of 0.8031 to
0.8033 and an angle of 0.2197 to 0.2200 rad a period, a time constant of
2.28 us, so a 24 mV step reaches 8 uV after 18 us. The sampled trim voltage u
settles with a pole of its own, near 0.4 a period, because the operating point
leaves each hold capacitor at the unloaded ladder voltage (164 mV at full
scale against 145.8 mV loaded) and the sampling unit pulls it down over the
first periods.

Each window of end-of-ph1 samples y is fitted to

    y[n] = c + a1 y[n-1] + a2 y[n-2] + b1 u'[n-1] + b2 u'[n-2]

where u' is u less its own final value, taken from the geometric decay of its
last four samples. The poles (a1, a2) and b1, b2 are shared by the windows of
one fit, c is each window's own, and the reading is c / (1 - a1 - a2). Step 1
fits its three windows together, which have transients of up to 24 mV and set
the poles. Step 3 holds those poles. A fit fails when a pole lies at a radius
of 0.95 or more, or when the recurrence misses the samples by more than 2 uV
rms (the runs below miss by 0.04 to 0.2 uV).

============================  ===================  ========  ========
window                        periods skipped      read      length
============================  ===================  ========  ========
step 1, from the start state  2                    8         5 us
step 3, from a carried state  2                    4         3 us
============================  ===================  ========  ========

Changing the code within a run would save the start of each run, but a code
change kicks the hold capacitors where several bits switch. From -8 to -7 on
seed 1 the sampled trim voltage went from -17.16 mV to -13.92 mV, 2.2 mV past
its new value of -16.09 mV, and took 12 periods to come within 10 uV of it. In
that run the readings of -7 and -9 from windows of four samples were 150 and
31 uV off. A run from a carried state starts with its hold capacitors at the
operating point and settles in the usual way, within 6 periods where a change
within a run needs about 12, so each code of step 3 has a run of its own and
the runs go at once.

Settling runs
-------------

We ran the filter long enough to know each final value and compared the
bench's readings with them. The runs are in build/trim/settling (r1, r2, r3,
m1, p1) and the bench run in build/trim/filter_trim. Every run is at tt with
the schematic of fossa_trim and of both switched-capacitor networks and the
extracted fossa_ota, the view of every filter bench.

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

Results at tt
-------------

signoff sim on a copy of signoff/fossa.toml (build/trim_try.toml) that adds
the bench filter_trim and the rows below, --corner tt -j 1. Both dies ran and
exited 0.

==============  =========  ========  ===================  =======
figure          die 0      die 1     row limit            met
                (nominal)  (seed 1)
==============  =========  ========  ===================  =======
offset0_mv      -0.0344    3.1261
computed_code   0          -8
code            0          -8
residual_mv     -0.0344    0.1200    -0.35 to 0.35 mV     yes
step_mv         0.38537    0.38538   0.3 to 0.5 mV        yes
range_mv        24.238     24.243    16.5 mV or more      yes
dnl             -0.206     -0.006    -0.2 to 0.2          no, die 0
inl             0.206      0.200     -0.2 to 0.2          no, die 0
==============  =========  ========  ===================  =======

The codes read were -63, -1, 0, 1 and 63 on die 0 (V = -24.27287, -0.34027,
-0.03438, 0.35314 and 24.28317 mV) and -63, -9, -8, -7, 0 and 63 on die 1.

DNL and INL miss on die 0, and INL sits on its limit on die 1. Every code with
the sign bit high reads about 0.08 mV above the line through code 0. On die 0
the step from -1 to 0 is 0.306 mV against 0.385 mV from 0 to 1, so DNL is
-0.206 there and INL is +0.206 at -1. The long runs alone give -0.204 and
+0.204, so this is the circuit and not the reading. On die 1, codes -7 and -8
read 0.077 mV above the line. The sign bit only exchanges the two trim
outputs, so the term comes from the two sides of the trim path not being
alike, and the procedure cannot remove it. The residual still meets its row on
both dies, because the procedure keeps the best of three codes, but the term
pulls the residual of every die with a negative code up by about 0.08 mV.

CPU
---

The CPU below is ngspice's analysis time in the run folder. The machine ran
other ngspice jobs at the same time and gave about 22 s of CPU per microsecond
of whole-filter time. The estimates below also give 17 s/us, the usual figure
for KLU on this machine.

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
trim_range      filter_trim.range_mv      16.5 mV or more
trim_residual   filter_trim.residual_mv   -0.35 to 0.35 mV
==============  ========================  ==================

The drift of the trimmed offset (within +-1.0 mV at -40 and 125 C and at 3.0
and 3.6 V) has no row. make trim_drift records it.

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

We ran `make -o layout -o pex trim TRIM_SEEDS="1 2"`, which kept the drawn
OTA's extraction as it was. Both runs exited 0 and the summary read both.

====  ==========  ====  ===========  =======  ========  ======  =====  =======
seed  offset0_mv  code  residual_mv  step_mv  range_mv  dnl     inl    CPU (s)
====  ==========  ====  ===========  =======  ========  ======  =====  =======
1     3.1261      -8    0.1200       0.3854   24.243    -0.006  0.200  521
2     1.2068      -3    0.1299       0.3851   24.227    0.005   0.209  551
====  ==========  ====  ===========  =======  ========  ======  =====  =======

Seed 1 gave the figures of die 1 above, exactly. Seed 2 shows the same term
at the sign bit (INL 0.209 at -2). We did not run trim_drift,
trim_fullscale or trim_codes, nor make trim on 30 seeds. Each was checked with
make -n only. The drift runs' window (3 periods skipped, 9 read) was checked
on the settling records above, not in a drift run. Seed 12 has stopped at its
operating point in other whole-filter runs from the same start state, and make
trim records such a seed as failed.
