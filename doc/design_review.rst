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
       nominal references, runs a pre-roll (10 us at first, now 5 to 10 us
       where the state had settled, see the CPU time note) and prints the CM
       state before the stimulus.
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
     - The bench reports the common mode of both OTAs at its reading time and takes the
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

Review of the first filter
--------------------------

The first filter at transistor level was reviewed in the same way, with its
schematic runs. The plan was revised for each case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR8
     - The pctl return ratio had a negative imaginary part from 10 Hz to
       10 GHz, so the Nyquist count rested on whether T(0) lay left of -1,
       and T(0) lay outside the sweep (at 10 Hz T was -37.5 - j21.3 and still
       moving). In a frozen phase the floating nodes were held by leakage and
       the 1e18 H fixture, where the clocked circuit holds them with switched
       capacitors.
     - serious
     - The loop fixture carries the switched network's average conductances
       (a refresh bank as 1/(2 Cr fs) in series with its DC-law source, a
       branch to a virtual ground as C fs toward its far plate's node). The
       sweep starts at 1 mHz, a loop gets no margin unless its lowest decade
       is flat, and every loop is read by the Nyquist criterion.
     - int1_loop and int2_loop at ss_hot and ss_cold in both phases;
       tests/test_loop.py on loops with known answers.
   * - DR9
     - A short frozen-phase transient with a charge step on pctl decays
       through the fast pole while a slow right-half-plane mode of about
       1.4 s grows by only 1.4e-5 in 20 us, so it reports decay for a loop
       that is unstable.
     - serious
     - The loops are shown working in the clocked filter: a 30 fC charge step
       on pctl and on nctl of each OTA after the pre-roll, with the common
       mode read at each phase end for 40 phases.
     - cm_step at ss_hot and ss_cold, sites 1 and 2; rows cm_step_pctl and
       cm_step_nctl (1% left after 40 phases at most);
       tests/test_cm_step.py.
   * - DR10
     - pm_cmout_int1 was counted as met at 116.8 deg, but its return ratio at
       nctl fell from 48.8 at 400 Hz to 45.3 at 10 Hz while its phase lagged
       from -1.5 to -22.7 deg, which only a right-half-plane pole or zero
       explains.
     - serious
     - All three loops of each OTA are read with the new fixture and the
       flat-low-end test.
     - int1_loop and int2_loop, every loop.
   * - DR11
     - The output common-mode budget named the replicas and the reference
       diode. Followed through both DC laws, the reference diode drops out and
       the largest terms were the pbias replica's NMOS source, the xref
       replica, the tail and the xref replica's source (6.6 mV rms against
       8.8 mV measured). Replica current alone would have taken idd to about
       700 uA.
     - serious
     - Each term weighted by its gain. The NMOS family moved to a 10u/2u
       finger, the loads to gm/Id 6.8, the xref replica to 30 uA, and the
       replicas with their sources into fossa_ota, one set for each OTA. A
       cascode on vcm and a level shift bring the replica sources' drains
       near those of the tail and sinks. On the drawn OTA the refresh
       capacitors were doubled to 151 fF, because the wiring on their plates
       scales the DC law and with it every term.
     - Rows ota_out_cm_mismatch and ota_out_cm_sigma (ota_offset, 30 seeds,
       tt); idd; the budget in the mismatch note; `make mismatch`.
   * - DR12
     - The first circuit fault, aimed at a loop row to save CI time, breaks
       the operating point, and loop.py then voided the run and exited 1,
       which signoff records as an error and not as a caught fault.
     - moderate
     - The loop benches print xcm_err_mv and outcm_err_mv always and exit 0
       with no margins beyond 50 mV. Project rows hold both within 50 mV.
     - The fault cmfb_senses_outputs, caught by loop_outcm_int1.

Review of the finished filter
-----------------------------

The filter as landed, with every binding row met on the extracted OTA and the
model and noise estimate built, was run again on a fresh clone and read in
three parts: the drawn OTA with its extraction, the model with the noise
estimate and the measurement code, and the tests with CI and the documents.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR13
     - dc_gain read 0.148 to 0.155 dB at every corner and seed. An ideal
       filter with exactly 0 dB read +0.15 dB in the same windows, because
       the samples 7.5 to 15 us after each step still held the Butterworth
       overshoot (pole radius 0.803 a sample).
     - serious
     - Each input level of filter_dc is held 25 us (50 samples) and read over
       its last quarter. The ideal response then reads 0.0007 dB, and no
       more than 0.0014 dB with any ratio 4% off.
     - test_dc_reads_ideal_filter in the figure tests, on the ideal z-domain
       response fed with the deck's own stimulus; filter_dc at every corner.
   * - DR14
     - The model's THD of -136.9 dB came from a tanh whose curvature was set
       where the OTA gain has halved, far beyond OTA 1's swing. Its slew rates
       were 2 to 4 times the first stage's tail current over Cc and came from
       a step that did not slew. One offset served both OTAs.
     - serious
     - Each OTA gets an odd output law fitted over its own swing at full
       scale. The slew rate of each comes from a second, larger step that
       slews, and the bench fails unless it lies within 0.5 to 1.3 times the
       tail current over Cc. VOS1 and VOS2 come from a run of both OTAs as
       buffers with the clocks running. The datasheet names the mechanisms in
       the model's THD, and one transistor THD run stands beside it
       (-108.7 dB against the model's -144.1 dB).
     - The model bench at tt in CI; its tests of the law fit, the slope
       reading and the THD function; `make thd` outside CI.
   * - DR15
     - In the drawn OTA ph1 couples ten times more charge into xp and outp
       than into xn and outn, the control-node couplings of the two halves
       differ by 2 to 3 times, the project's extraction counts the junction
       area of each output twice, and the NMOS family spreads unequally along
       one row. Each ph1 edge kicks outp - outn by 1.1 to 1.4 mV.
     - moderate
     - Mended when the OTA is redrawn with the other leaves: shielded clock
       tracks joined away from the CMFB channel, mirrored sense nodes, equal
       neighbours, two cross-coupled rows for the NMOS family, and
       distributed junction areas in the extraction. Not built yet.
     - A table of paired-net capacitance in the layout notes and ota_offset's
       phase-edge kick, with the redrawn OTA.
   * - DR16
     - pm_cmfb and pm_cmout are read with each CMFB replaced by its averaged
       DC law, so they read about 90 deg almost whatever the CMFB, and the
       clocked loop was shown only by cm_step, whose overshoot gated nothing.
     - moderate
     - README and datasheet name their view as the extracted OTA with the
       averaged SC-CMFB. Project rows cm_step_pctl_overshoot and
       cm_step_nctl_overshoot hold the clocked overshoot at 10% or less.
     - cm_step at ss_hot and ss_cold, sites 1 and 2.
   * - DR17
     - CI spent about 12,000 s of ngspice CPU, which a 2-core machine would
       need 100 minutes for, before the trim and the drawn leaves add theirs.
     - serious
     - filter_startup is read at 10 us instead of 20 us and ota_offset over
       two periods after its pre-roll (11 us instead of 14 us). The figures
       moved by far less than a tenth of their margins. The table that
       .ci/run prints now counts every ngspice run, the model's too, and
       prints the sum.
     - The note "CI time" and the CPU table that .ci/run prints.

Review of the plan beyond the specification
-------------------------------------------

The offset trim was tried as a stand-in inside the whole filter at tt (a
31-tap rppd divider, a five-level tree of fossa_tg and a one-unit branch in
fossa_sc1) before it was designed. The trim itself is not built yet, so the
fixes below stand in the plan, and each names the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR18
     - The trimmed side sampled through the tap tree and up to 44 kOhm while
       the zero side sampled vcm through one gate, which added about 0.4 mV
       whose sign followed the sign bit. About 90% of the dies on one side
       would miss the +-0.35 mV residual.
     - serious
     - Both trim outputs through matched source paths, each held by a MIM of
       several unit capacitors. The procedure measures both full-scale codes
       and the neighbours of the computed code, and the step, DNL and range
       are read from the filter.
     - Built. The zero side of fossa_trim is a replica of the tap side at code
       0 (vcm behind the ladder's output resistance, then the same attenuator),
       each output is held by 1 pF (about 7 unit capacitors), and filter_trim
       runs the tester's procedure on the whole filter. A first zero side of
       one 300 kOhm resistor left 0.08 mV that followed the sign bit (INL
       0.206 step), which the replica removed (design failures, "Trim offset
       that followed the sign bit"). filter_trim at tt on the nominal die and
       seed 1, tests/test_trim.py for its arithmetic on both signs.
   * - DR19
     - The maximum time step is no lever, because the clock edges set the
       step, and a 62-gate tap tree adds 152 static MOSFETs to the filter's
       283, which doubles every whole-filter run.
     - serious
     - An R-2R ladder with one changeover a bit in place of a tree, the CI
       held under its CPU budget, and the long trim runs as make targets.
     - Built. fossa_trim holds 30 MOSFETs (six changeovers of two, seven
       inverters, four sign switches) and the trim unit adds two transmission
       gates a side. filter_trim reads each code from a short window by a
       second-order fit and costs about 1,000 s of ngspice CPU for both dies.
       The CPU table that .ci/run prints, with filter_dc, ota_offset and other
       decks shortened where the circuit had settled (CPU time note). Run F
       did 31% fewer transient iterations than run E but read 14,080 s on a
       machine three to four times slower, so the 12,000 s budget is missed
       there and stays open.
   * - DR20
     - The trim unit joins K1 and K6 at OTA 1's virtual grounds, so the
       output offset becomes 13/6 Vos1 (sigma about 3.29 mV), which puts
       5 sigma at 16.5 mV against a planned 15.5 mV, and the noise estimate
       rises by 5 to 5.7%.
     - moderate
     - Range set from the filter's own 30 seeds with the trim unit in, six
       magnitude bits, a noise allowance of 6%.
     - filter_noise with the trim unit reads 105.9 uVrms against 102.3 uVrms
       without it (+3.5%, of which 11.5 uVrms is the trim unit's kT/C and
       5.3 uVrms the trim cell's resistors). trim_range on filter_trim, and
       make trim on 30 seeds for the untrimmed spread (offset trim note).
   * - DR21
     - With one step at the DNL limit the rounded code leaves 0.407 mV where
       the best code leaves 0.343 mV, and the rounding carries INL, which had
       no budget.
     - moderate
     - DNL and INL within 0.2 step, and the procedure keeps the best of the
       computed code and its neighbours.
     - trim_step, trim_dnl and trim_inl on filter_trim at tt, nominal die and
       seed 1, from the codes that the procedure reads; make trim_codes reads
       every code of the nominal die outside CI.
