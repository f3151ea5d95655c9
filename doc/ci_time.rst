CI time
=======

CI runs every bench of signoff/fossa.toml and signoff/fossa_ota.toml, with
their planted faults, on a fresh clone. Most of its time is ngspice, and the
whole-filter transients dominate it. A later machine may have 2 cores, where
12,000 s of ngspice CPU already takes 100 minutes of CI's 120, so the total
must stay at 12,000 s or less.

.ci/run prints a table of the ngspice analysis time of every run folder under
build/signoff and its sum. A run folder holds a plain deck or a command
bench's ngspice runs, and its time is the sum of every "Total analysis time"
that ngspice writes there (cpu_time*.txt, or run.log for a deck without a
control block). The model bench's runs were left out of the table before,
and are counted now.

Analysis time is CPU time, and it depends on what else the machine runs. In
the CI run below that gave the "before" column, the model bench at tt took
388 s in the specification group and 169 s in the fault run, with the same
182,000 Newton iterations. We therefore give the transient Newton iterations
beside the seconds. They count the work and do not depend on the load. The
AC and operating-point runs report no iterations.

Where the time goes
-------------------

The clock edges set the time step of every clocked deck. A whole-filter run
takes about 870 accepted time points per clock period, against 250 that a
2 ns maximum step alone would force, so the maximum step is no lever. The
cost of a run follows its length in clock periods and the MOSFETs it carries.
The levers are the length of each run, where the circuit has settled, and the
number of runs.

With the offset trim
--------------------

The trim adds fossa_trim (30 MOSFETs and 17 rppd) and two transmission gates
a side to every whole-filter run, and two new benches: filter_trim, the
tester's procedure on the nominal die and seed 1, and trim_dac, a DC run of
fossa_trim at every corner. The machine that ran this work was also much
slower than the one of run E. The same decks took three to four times the CPU
there: filter_dc at tt (60 us) took 1,498 s against 386 s, an ota_offset seed
87 to 97 s against 32 s, and 2 us of filter_startup 50 s. Run E's 5,699 s
would have been about 17,000 to 20,000 s on it, so the decks were shortened
where the circuit had settled and the solver was changed. The changes:

- The filter benches use ngspice's KLU solver ([spice] options of
  signoff/fossa.toml). 2 us of filter_startup took 34 s instead of 50 s with
  the same 15,600 transient iterations. filter_noise keeps the Sparse solver,
  because KLU breaks .noise.
- filter_dc holds each level 10 us instead of 25 us and reads it as the final
  value of a second-order fit to its end-of-ph1 samples from 1 us after its
  edge (benches/settling.py). The filter's differential path is a sampled
  second-order system, so the fit removes the ringing that made the level's
  mean read wrongly before (DR13). On a 25 us level at tt the fit over its
  first 10 us gave the same gain within 0.00002 dB, and over its first 8 us
  within 0.00003 dB.
- filter_dc and filter_sine run a 6 us pre-roll instead of 10 us. The output
  common mode came within 0.05 mV of its later value by 6 us at tt and
  ss_cold, and filter_sine discards its first two sine periods anyway.
- ota_offset reads the two periods after a 6 us pre-roll (7 us instead of
  11 us). The model's offset run follows it (8 us instead of 12 us).
- int1_settle, int2_settle and the model's step runs take their step after a
  5 us pre-roll instead of 10 us.
- cm_step puts the four charge steps of both OTAs in one 52 us run a corner,
  instead of two 31 us runs, and its rows read the worse of the two OTAs.
- filter_startup reads the common mode at 8 us instead of 10 us.
- filter_trim reads each code from a short window by a second-order fit driven
  by the sampled trim voltage, so a die takes 21 to 24 us of whole-filter time
  instead of about 110 us for six settled readings.
- The time limits of the long benches were raised for a machine about four
  times slower than the one that sized them.

Figures before and after the shortening
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A change was kept only where every figure it touches moved by less than a
tenth of its margin. The integrator, cm_step and filter_startup runs below
were made on a copy of the tree before the replica of fossa_trim's zero side,
both columns on the same netlists, with `signoff sim` at each corner. Seconds
moved with the machine's load, so the transient iterations are the fair
comparison.

Integrator settling, 5 us pre-roll (settle_ns in ns, margin to 200 ns):

============  =======  =======  =======  ==============
bench,        before   after    move     a tenth of
corner                                   the margin
============  =======  =======  =======  ==============
int1 ss_hot   148.904  148.893  -0.011   5.11
int1 ss_cold  119.558  119.590  +0.032   8.04
int2 ss_hot   145.576  145.584  +0.008   5.44
int2 ss_cold  98.283   98.292   +0.009   10.17
============  =======  =======  =======  ==============

The steps moved by 0.001 mV or less and the final values by 0.054 mV or less.
The model bench at tt read model.gain_100k_db -3.03015 dB on both sides
(model_gain_tt), TAU1 and TAU2 within 0.001 ns, SR1 and SR2 within 0.2% and
the clock timing within 0.0002 ns. Iterations fell from 352k to 194k
(int1_settle), 355k to 197k (int2_settle) and 261k to 180k (model).

cm_step, one run a corner (percent of the first error, the worse of the two
OTAs, against the worse of sites 1 and 2 before):

=========================  =======  =========  =========  =======  ==========
figure                     corner   before     after      move     a tenth of
                                                                   the margin
=========================  =======  =========  =========  =======  ==========
pctl_rest_pct              ss_hot   4.748e-5   4.516e-5   -2.3e-6  0.1
nctl_rest_pct              ss_hot   6.799e-4   2.508e-4   -4.3e-4  0.1
pctl_overshoot_pct         ss_hot   9.946e-5   1.002e-4   +7.7e-7  1.0
nctl_overshoot_pct         ss_hot   8.116e-4   2.374e-4   -5.7e-4  1.0
pctl_rest_pct              ss_cold  1.813e-3   1.813e-3   0        0.1
nctl_rest_pct              ss_cold  1.740e-3   1.429e-3   -3.1e-4  0.1
pctl_overshoot_pct         ss_cold  3.363e-3   3.353e-3   -1.0e-5  1.0
nctl_overshoot_pct         ss_cold  5.804e-3   2.363e-3   -3.4e-3  1.0
=========================  =======  =========  =========  =======  ==========

The first two steps read as site 1 did, to every printed digit. The step on
nctl of OTA 1 reads lower because it now comes at 31.2 us, when the filter has
settled further. Iterations fell by 16% at both corners.

filter_startup, the common mode read at 10 us (before) and at 8 us (after),
from the same eight records:

==========  ==========  ==========  ========  ================
corner,     at 10 us    at 8 us     move      a tenth of the
rail        (V)         (V)         (mV)      margin (mV)
==========  ==========  ==========  ========  ================
tt, 0       1.50313     1.50256     -0.57     1.69
tt, 1       1.50315     1.50282     -0.33     1.69
ss_hot, 0   1.50164     1.50170     +0.06     1.84
ss_hot, 1   1.50166     1.50194     +0.28     1.84
ss_cold, 0  1.49931     1.49874     -0.57     1.93
ss_cold, 1  1.49935     1.49909     -0.26     1.93
ff_cold, 0  1.50453     1.50463     +0.10     1.55
ff_cold, 1  1.50452     1.50477     +0.25     1.55
==========  ==========  ==========  ========  ================

ota_offset over 30 seeds at tt, read from the same 11 us records over the two
periods before 11 us (before) and before 7 us (after):

=========================  =========  =========  =========  ================
figure (row)               before     after      move       a tenth of the
                                                            margin
=========================  =========  =========  =========  ================
vos sigma (ota_offset)     1.5216 mV  1.5216 mV  0.0000     0.098 mV
ocm, every seed            -7.24 to   -7.24 to   13 uV at   0.84 mV
(ota_out_cm_mismatch)      11.58 mV   11.58 mV   most
ocm sigma                  4.1905 mV  4.1928 mV  +0.0023    missed row
(ota_out_cm_sigma)
=========================  =========  =========  =========  ================

filter_dc and filter_sine with a 10 us pre-roll (before: `signoff sim` at
each corner, with the 10 us levels) and a 6 us pre-roll (after: run F). The
before column was made before the replica of fossa_trim's zero side, which
does not touch the signal path at code 0:

==========================  ===========  ===========  ===========  ==============
figure, corner              before       after        move         a tenth of
                                                                   the margin
==========================  ===========  ===========  ===========  ==============
dc_gain, tt                 0.00173 dB   0.00200 dB   +0.00027 dB  0.030 dB
dc_gain, ss_cold            0.00354 dB   0.00377 dB   +0.00023 dB  0.030 dB
out_cm, tt                  1.50393 V    1.50390 V    -0.03 mV     1.6 mV
out_cm, ss_cold             1.50073 V    1.50071 V    -0.02 mV     1.9 mV
idd, tt                     609.06 uA    609.15 uA    +0.09 uA     4.1 uA
gain_100k, tt               -3.02696 dB  -3.02676 dB  +0.0002 dB   0.047 dB
==========================  ===========  ===========  ===========  ==============

Run F
~~~~~

Run F is `.ci/run` on a fresh clone of commit 02cf390 with an empty HOME, on
8 cores of the slower machine with nothing else running (2026-12-26). It
passed (pytest 719 passed; fossa_ota SIGNOFF PASS; fossa SIGNOFF OPEN, spec 40
of 41 with ota_out_cm_sigma on the open list, goals and the three faults
passed) in 2,591 s of wall time. The table that .ci/run printed sums to
14,080 s of ngspice CPU, against the budget of 12,000 s, so the budget is
missed on this machine. The work fell: run F did 5,038,145 transient
iterations against run E's 7,334,866 (-31%), with the trim in, but each
iteration cost about 2.8 ms against 0.78 ms in run E. At run E's speed run F
would take about 5,000 s. On 2 cores of this machine it would take about
117 minutes of ngspice alone, at CI's limit.

=================================  ====  ==========  ============  ==========  ============
bench (configuration)              runs  run E (s)   run E         run F (s)   run F
                                                     (iterations)              (iterations)
=================================  ====  ==========  ============  ==========  ============
filter_dc                          4     1545.1      1,749,663     2463.0      763,013
cm_step                            2     801.5       876,400       2292.2      735,681
filter_startup                     8     550.6       601,782       1685.3      490,852
filter_trim                        2     new                       1561.0      327,275
ota_offset                         30    960.4       2,273,699     1505.8      1,446,919
filter_sine                        1     388.0       442,727       1457.7      415,703
int1_settle, int2_settle           4     700.4       707,422       1247.9      391,360
clkgen                             4     111.6       160,109       531.6       160,109
model                              1     246.8       261,479       485.7       153,711
fault k4_one_unit_short            1     220.9       261,585       315.7       153,522
int1_loop, int2_loop               8     107.2       AC            381.8       AC
filter_noise                       1     15.3        AC            73.6        AC
ota_alone (fossa_ota)              3     24.9        not given     62.5        not given
fault cmfb_senses_outputs          4     26.3        AC            16.0        AC
trim_dac                           4     new                       0.3         DC
fault trim_sign_same_side          4     new                       0.1         DC
tg_ron                             2     0.0         DC            0.0         DC
total                              83    5699.1      7,334,866     14080.3     5,038,145
=================================  ====  ==========  ============  ==========  ============

cm_step had four runs in run E and two in run F. clkgen did the same work in
both (160,109 iterations) and took 4.8 times the seconds, which is the
machine. Reaching 12,000 s here needs about 15% more, and the levers left are
the accuracy settings (reltol, trtol), which move every figure and need their
own before-and-after table at every corner, or fewer whole-filter runs.

Changes before the trim
-----------------------

- filter_startup ends at 10.2 us instead of 20.2 us and reads the common mode
  over the last clock period before 10 us. Both CMFB loops recover within
  5.4 us at tt.
- ota_offset ends at 11 us instead of 14 us and reads the offset and output
  common mode over the two clock periods after its 10 us pre-roll, instead of
  the last eight.
- filter_dc holds each input level 25 us instead of 15 us, so that an ideal
  filter reads its DC gain within 0.005 dB (see the design review, DR13). It
  grows from 40 to 60 us at each of its four corners. This change is for the
  figure, not for time, and the two changes above pay for it.
- The model bench gained an operating-point run and a 12 us offset run of
  both OTAs as buffers, and its step runs carry a larger second step.

Runs and their cost
-------------------

The "before" column is `.ci/run` on a fresh clone of the tree before these
changes, while four other ngspice jobs shared the 8 cores. The "after" column
is run E, `.ci/run` on a fresh clone of the tree that carries this note, alone
on the same 8 cores. Seconds are the table's, summed over a bench's runs, and
iterations are the transient Newton iterations that the same files report.

=================================  ====  ==========  ============  ==========  ============
bench (configuration)              runs  before (s)  before        after (s)   after
                                                     (iterations)              (iterations)
=================================  ====  ==========  ============  ==========  ============
filter_dc                          4     1322.5      1,167,180     1545.1      1,749,663
filter_sine                        1     587.7       442,430       388.0       442,727
filter_startup                     8     1559.4      1,181,336     550.6       601,782
cm_step                            4     1113.7      876,104       801.5       876,400
int1_settle                        2     638.7       352,473       350.2       352,249
int2_settle                        2     625.7       355,131       350.2       355,173
ota_offset                         30    2302.6      2,894,091     960.4       2,273,699
model                              1     388.3       182,295       246.8       261,479
int1_loop, int2_loop               8     253.1       AC            107.2       AC
filter_noise                       1     38.1        AC            15.3        AC
clkgen                             4     129.1       160,109       111.6       160,109
tg_ron                             2     0.0         DC            0.0         DC
fault cmfb_senses_outputs          4     26.5        AC            26.3        AC
fault k4_one_unit_short            1     168.7       182,474       220.9       261,585
ota_alone (fossa_ota)              3     25.4        not given     24.9        not given
total                              79    9179.4      7,793,623     5699.1      7,334,866
=================================  ====  ==========  ============  ==========  ============

The "before" total is the sum of the same files. The table that .ci/run
printed then left out the model bench's three runs in both folders and read
8597 s. The work fell by 6% in iterations, with filter_dc's longer levels
(+50%) and the model's new runs (+43%) paid for by filter_startup (-49%) and
ota_offset (-21%). The seconds fell by 38%, most of it because the "after"
run had the machine to itself. The same model bench took 169 to 388 s in the
"before" run, so a figure in seconds should be read with its iterations.

Run E took 1012 s of wall time on 8 cores. On 2 cores its 5699 s of ngspice
CPU would take about 48 minutes, inside CI's 120.

Figures before and after
------------------------

A change is kept only where every figure it touches moves by less than a
tenth of its margin to the limit.

The "after" figures are run E's. Magic writes the extracted capacitors of
fossa_ota in a different order on each extraction, so even an unchanged deck
reads slightly differently between the two runs. cm_step's residues moved
that way, from 0.0014 to 0.0031% (ss_cold, site 1), which is 0.8 uV of its
25 mV step.

filter_startup, the common mode read at 20 us (before) and at 10 us (after),
against 1.48 to 1.52 V:

==========  ==========  ==========  ========  ================
corner,     before (V)  after (V)   move      a tenth of the
rail                                (mV)      margin (mV)
==========  ==========  ==========  ========  ================
tt, 0       1.50300     1.50295     -0.05     1.70
tt, 1       1.50300     1.50297     -0.03     1.70
ss_hot, 0   1.50146     1.50147     +0.01     1.85
ss_hot, 1   1.50146     1.50149     +0.03     1.85
ss_cold, 0  1.49921     1.49915     -0.06     1.92
ss_cold, 1  1.49921     1.49920     -0.01     1.92
ff_cold, 0  1.50446     1.50446     0.00      1.55
ff_cold, 1  1.50446     1.50447     +0.01     1.55
==========  ==========  ==========  ========  ================

ota_offset over 30 seeds at tt, eight periods from 10 to 14 us (before) and
two periods from 10 to 11 us (after):

=========================  =========  =========  =======  ================
figure (row)               before     after      move     a tenth of the
                                                          margin
=========================  =========  =========  =======  ================
vos sigma (ota_offset)     1.5216 mV  1.5216 mV  0.0000   0.098 mV
ocm, every seed            -7.233 to  -7.232 to  0.001    0.84 mV
(ota_out_cm_mismatch)      11.567 mV  11.567 mV
ocm sigma                  4.1897 mV  4.1894 mV  -0.0003  missed row, see
(ota_out_cm_sigma)                                        below
=========================  =========  =========  =======  ================

ota_out_cm_sigma is missed on both sides of the change, so it has no margin.
It moved by 0.0003 mV, which is 0.16% of its 0.19 mV shortfall, and it stays
on the open list.

filter_dc, with levels of 15 us read over their second half (before) and of
25 us read over their last quarter (after). dc_gain moves as intended, and
out_cm and idd by far less than a tenth of their margins (2 mV and 4 uA at
the worst corner):

=========  ==================  ==================  ================
corner     dc_gain (dB)        out_cm (V)          idd (uA)
=========  ==================  ==================  ================
tt         0.1490 / -0.0012    1.50375 / 1.50373   608.38 / 608.38
ss_hot     0.1502 / -0.0000    1.50307 / 1.50305   597.57 / 597.57
ss_cold    0.1496 / -0.0005    1.50057 / 1.50056   585.67 / 585.67
ff_cold    0.1489 / -0.0012    1.50400 / 1.50398   623.47 / 623.47
=========  ==================  ==================  ================

The model bench's figures at tt are unchanged where the bench still makes
them (A0 81.2 dB, TAU1 14.1 ns, TAU2 19.3 ns, gain at 100 kHz -3.0301 dB);
its output law, slew rates and offsets are new and are given in the
datasheet.
