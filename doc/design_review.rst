Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
with hand calculation and single-device runs of the kit's models. Each fault
below was shown with a failing case, and the plan was changed for each. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - With pctl and nctl held at fixed values in the AC loop benches, both CM
       loops are open at DC and out_cm moves about 3e4 V per V of pctl, so a
       0.6 uA load-to-tail mismatch sends x to vdd and the outputs to ground
       at ss_cold.
     - serious
     - The loop fixture obeys the switched network's DC law: a very large
       inductor in series with V(ref) - V(bias) across every sense capacitor,
       and each OTA output returned to its input through a very large
       inductor.
     - int1_loop and int2_loop print x_cm and out_cm of the operating point at
       ss_hot and ss_cold in both phases and void the run beyond 50 mV.
   * - DR2
     - The first coefficient set could not be built on a unit grid. Rounded to
       whole units it gave -1.9 to -4.0 dB at 100 kHz.
     - serious
     - Cint = 20, K1 = K6 = 6, K5 = 8, K4 = 11 units of 150 fF, fitted
       together: -3.03 dB at 100 kHz and exactly 0 dB at DC.
     - tests/test_cap_counts.py counts the units in the built netlists and
       holds the z-domain response within 0.05 dB of the target; filter_sine
       and filter_dc.
   * - DR3
     - The loop budget assumed a feedback factor of 0.5 while integrating.
       OTA 2 integrating sees 0.79 with about 3.8 pF, because K4 C sits
       between output and virtual ground, and a design sized on the plan's
       numbers reached only 56 degrees there.
     - serious
     - Cc and gm2 are sized for OTA 2 integrating, and the first-stage loads
       run at low gm/Id.
     - int2_loop pm_diff_deg in both phases at ss_hot and ss_cold; int1_loop
       in both phases; idd from filter_dc.
   * - DR4
     - Clocked benches started from an operating point in which leakage sets
       the CMFB nodes (nctl near 2.9 V at ss_hot), so early figures measured
       start-up.
     - moderate
     - Every clocked bench but filter_startup sets .ic (without uic) at the
       nominal references, runs a 10 us pre-roll and prints the CM state
       before the stimulus.
     - The preroll_* figures of filter_dc, filter_sine, ota_offset,
       int1_settle and int2_settle.
   * - DR5
     - A 2 kOhm switch budget set at ss_cold missed that on-resistance is
       highest at ss_hot. Two switches with K4 C gave about 9 ns there.
     - moderate
     - 1 kOhm or less over 0.9 to 2.1 V at ss_hot, and 4 ns or less for each
       two-switch branch with wcs capacitors.
     - The project row tg_ron (bench tg_ron) at ss_hot and ss_cold;
       int2_settle at ss_hot.
   * - DR6
     - At 45% duty the phase lasted only 205 ns to the fall of its early
       phase, and no bench ran the short phase.
     - moderate
     - Clock duty 48 to 52%, gap 12 ns or less at ss_hot, a phase of at least
       220 ns, and settle benches driving the measured phase at 48%.
     - int1_settle and int2_settle at 48%; project rows clk_gap_min and
       clk_gap_max.
   * - DR7
     - The 50 us whole-filter run takes 6 to 8 CPU minutes, and a deck
       stepping at 0.1 ns would exceed the run limit.
     - moderate
     - filter_sine has minutes = 15, every whole-filter deck sets tmax and no
       step under 0.5 ns, and the long runs start first.
     - The CPU time of each bench in the CI log.

Second review
-------------

A second reading of the plan and the specification raised three more cases.
Nothing was simulated for them at the time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - No bench checks the output common mode under mismatch. A threshold
       difference between the first-stage loads and the pbias replica shifts
       x_cm by the same amount, the second stage then changes current, and
       out_cm follows whatever the loop gain. At 4 mV sigma for each term
       about 10% of parts would miss 20 mV, while every matched corner run
       passes.
     - serious
     - ota_offset also prints the mean output common mode of its buffered
       OTA, and the project row ota_out_cm_mismatch holds every one of the 30
       seeds within 1.5 V +-20 mV.
     - Row ota_out_cm_mismatch (bench ota_offset, 30 seeds, tt).
   * - R2-2
     - filter_startup read only the filter output. OTA 1 can stay stuck at a
       rail while OTA 2 recovers its own common mode, so the row would pass
       with no signal through the filter.
     - serious
     - The bench reports the common mode of both OTAs at 20 us and takes the
       one further from 1.5 V as vocm_v.
     - filter_startup (figures vocm1_v, vocm2_v, vocm_v); tests/test_figures.py.
   * - R2-3
     - The settle benches had no valid final value. Measured against the
       output at the end of a 220 ns phase, an OTA with a 32 ns time constant
       appears to settle at 198 ns and passes, though its true settling time
       is 221 ns.
     - serious
     - Each settle bench makes a second run with the same stimulus and the
       measured phase stretched to 1.24 us. The final value comes from that
       run, and settle_ns is the last exit from the 0.4 mV band around it.
     - int1_settle and int2_settle; tests/test_figures.py.
