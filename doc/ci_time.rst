CI time
=======

CI runs every bench of signoff/fossa.toml and signoff/fossa_ota.toml, with
their planted faults, on a fresh clone. Most of its time is ngspice, and the
whole-filter transients dominate it. A later machine may have 2 cores, where
12,000 s of ngspice CPU already takes 100 minutes of CI's 120, so we hold the
total at 10,000 s or less, which leaves room for the offset trim and the
drawn leaves.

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

Changes
-------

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
