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

TABLE_CPU

Figures before and after
------------------------

A change is kept only where every figure it touches moves by less than a
tenth of its margin to the limit.

TABLE_FIGURES
