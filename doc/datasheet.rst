FOSSA datasheet
===============

FOSSA is a fully differential switched-capacitor low-pass filter for the
load-current telemetry channel of a power-management chip. It is a second-order
Fleischer-Laker biquad with a Butterworth response, fc = 100 kHz at fs = 2 MHz,
delivered as hard IP on IHP SG13G2 (sg13_hv MOS, cap_cmim capacitors). It runs
from one supply of 3.0 to 3.6 V over -40 to 125 C.

- Gain of 0 dB at DC and -3 dB at 100 kHz, set by unit-capacitor ratios only.
- Two-stage Miller OTAs whose current-source-loaded first stage gets its load
  bias from a switched-capacitor CMFB, refreshed every phase. A second CMFB of
  the same cell sets the output common mode.
- Output common mode 1.5 V within 20 mV with no trimming.
- Output offset trimmed once at test by a static sign-magnitude code on
  trim6 to trim0, as a charge from one unit capacitor a side.
- Behavioural view: a timed real-number SystemVerilog model (model/fossa.sv)
  whose parameters come from transistor block runs.

Block diagram
-------------

::

   clk ──► fossa_clkgen ──► ph1 ph1e ph2 ph2e and complements ──► every switch
   iref ─► fossa_bias ────► nbias ──────────────────────────────► both OTAs
   vcm ──────────────────────────────────────────────────────► SC networks, output CMFB, fossa_trim
   trim6..trim0 ─► fossa_trim ─► trimp, trimn ───────────────► trim unit of fossa_sc1

   inp/inn ─► fossa_sc1 ──► fossa_ota (1) ──► fossa_sc2 ──► fossa_ota (2) ──► outp/outn
              (K1, K6, KT, CA)   ▲           (K5, K4, CB)                       │
                                 └──────────────── K6 branch ───────────────────┘

With unit capacitors of 150 fF, CA = CB = 20 units, K1 = K6 = 6, K5 = 8 and
K4 = 11. The trim unit KT is one unit a side. It samples the trim voltage and
vcm, not the signal, so H(z) below has no term for it. The transfer function,
read at the end of ph1, is

::

   H(z) = K1 K5 z / ((1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1)

with each K taken as a fraction of its integrating capacitor. OTA 1
integrates in ph2 and OTA 2 in ph1.

Ports
-----

============  =========  ======================================================================
port          direction  description
============  =========  ======================================================================
vdd, vss      supply     3.0 to 3.6 V
clk           input      2 MHz, 0 to vdd, duty 48 to 52%
iref          input      10 uA, sunk into the filter
vcm           input      1.5 V reference, decoupled inside (2 pF)
inp, inn      input      differential input, common mode 1.5 V, 1 Vpp differential full scale
outp, outn    output     differential output, common mode 1.5 V, valid at the end of ph1
trim6         input      sign of the offset trim code, high moves the differential output down
trim5..trim0  input      magnitude of the offset trim code, trim5 the MSB
============  =========  ======================================================================

The trim pins take static CMOS levels of vdd (0 or vdd). Code 0 is no
correction, and every testbench of the filter ties the pins to vss unless it
sets a code (see Offset trim).

Operating conditions
--------------------

======================  =====================  ========================================
quantity                range                  note
======================  =====================  ========================================
supply vdd              3.0 to 3.6 V
junction temperature    -40 to 125 C
clock                   2 MHz, 48 to 52% duty  2 ns edges through 50 Ohm in the benches;
                                               fc = fs/20, rows hold from 0.25 to
                                               2.8 MHz (see Clock range)
input common mode       1.2 to 1.8 V           1.5 V nominal (see Input common-mode
                                               range)
reference current iref  10 uA                  from a source with 10 MOhm or more
vcm                     1.5 V                  source of 100 Ohm or less
input source            1 kOhm or less         each side
output load             1 pF or less           each side, sampled by the ADC
======================  =====================  ========================================

Characteristics
---------------

The specification's rows come first, then the project's own. The worst
figure is over the row's own corners, and a row whose corners leave out tt
shows no typical figure.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 22 12 12

   * - row
     - limit
     - typical (tt)
     - worst, corner
     - view
     - run
   * - out_cm
     - 1.48 to 1.52 V
     - 1.5039 V
     - 1.5040 V, ff_cold
     - extracted
     - F, filter_dc
   * - dc_gain
     - -0.3 to 0.3 dB
     - 0.0020 dB
     - 0.0038 dB, ss_cold
     - extracted
     - F, filter_dc
   * - gain_100k
     - -3.5 to -2.5 dB
     - -3.027 dB
     - tt only
     - extracted
     - F, filter_sine
   * - idd
     - 650 uA or less
     - 609.2 uA
     - tt only
     - extracted
     - F, filter_dc
   * - startup_cm
     - 1.48 to 1.52 V
     - 1.5025 V, rail 0; 1.5028 V, rail 1
     - 1.5047 V, ff_cold, rail 1
     - extracted
     - F, filter_startup
   * - ota_offset
     - sigma 2.5 mV or less, 30 seeds
     - 1.52 mV
     - tt only
     - extracted
     - F, ota_offset
   * - pm_diff_int1
     - 60 deg or more
     -
     - 77.5 deg, ss_hot, phase 1
     - extracted
     - F, int1_loop
   * - pm_cmfb_int1
     - 45 deg or more
     -
     - 89.9 deg, ss_hot, phase 1
     - extracted OTA, averaged SC-CMFB
     - F, int1_loop
   * - pm_cmout_int1
     - 45 deg or more
     -
     - 114.7 deg, ss_hot, phase 1
     - extracted OTA, averaged SC-CMFB
     - F, int1_loop
   * - pm_diff_int2
     - 60 deg or more
     -
     - 69.5 deg, ss_hot, phase 1
     - extracted
     - F, int2_loop
   * - pm_cmfb_int2
     - 45 deg or more
     -
     - 89.9 deg, ss_hot, phase 2
     - extracted OTA, averaged SC-CMFB
     - F, int2_loop
   * - pm_cmout_int2
     - 45 deg or more
     -
     - 110.8 deg, ss_hot, phase 1
     - extracted OTA, averaged SC-CMFB
     - F, int2_loop
   * - settle_int1
     - 200 ns or less
     -
     - 148.9 ns, ss_hot
     - extracted
     - F, int1_settle
   * - settle_int2
     - 200 ns or less
     -
     - 145.6 ns, ss_hot
     - extracted
     - F, int2_settle
   * - model_gain_100k (stretch) and model_gain_tt
     - -3.5 to -2.5 dB
     - -3.030 dB
     - tt only
     - model
     - F, model
   * - model_error_db (goal)
     - 0.2 dB or less
     - 0.0034 dB
     - tt only
     - model against extracted
     - F, model and filter_sine
   * - thd (stretch)
     - -60 dB or less
     - -143.4 dB; transistors -108.7 dB
     - tt only
     - model; extracted
     - F, model; T, filter_thd
   * - noise (stretch)
     - 150 uVrms or less
     - 105.9 uVrms, an estimate
     - tt only
     - extracted, estimate
     - F, filter_noise
   * - ota_out_cm_mismatch
     - -20 to 20 mV, every seed
     - -7.24 to 11.58 mV
     - tt only
     - extracted
     - F, ota_offset
   * - ota_out_cm_sigma
     - 4 mV or less, 30 seeds
     - 4.19 mV, missed, open
     - tt only
     - extracted
     - F, ota_offset
   * - cm_step_pctl
     - 1% or less after 40 phases
     -
     - 0.0034%, ss_cold, OTA 2
     - extracted
     - F, cm_step
   * - cm_step_pctl_overshoot
     - 10% or less
     -
     - 0.00011%, ss_hot, OTA 2
     - extracted
     - F, cm_step
   * - cm_step_nctl
     - 1% or less after 40 phases
     -
     - 0.0080%, ss_cold, OTA 1
     - extracted
     - F, cm_step
   * - cm_step_nctl_overshoot
     - 10% or less
     -
     - 0.017%, ss_cold, OTA 1
     - extracted
     - F, cm_step
   * - loop_xcm_int1, loop_xcm_int2
     - -50 to 50 mV
     -
     - 0.08 mV, ss_cold
     - extracted
     - F, int1_loop, int2_loop
   * - loop_outcm_int1, loop_outcm_int2
     - -50 to 50 mV
     -
     - 1.74 mV, ss_hot, phase 1
     - extracted
     - F, int1_loop, int2_loop
   * - gm_low_cmfb_int2
     - 6 dB or more
     -
     - 50.0 dB, ss_cold, phase 1
     - extracted OTA, averaged SC-CMFB
     - F, int2_loop
   * - tg_ron
     - 1000 Ohm or less, 0.9 to 2.1 V
     -
     - 916 Ohm, ss_hot
     - schematic
     - F, tg_ron
   * - clk_gap_min, clk_gap_max
     - 4 to 12 ns
     - 6.59 ns
     - 4.59 ns, ff_cold; 10.27 ns, ss_hot
     - schematic
     - F, clkgen
   * - clk_lead_min, clk_lead_max
     - 2 to 5 ns
     - 3.05 ns
     - 2.25 ns, ff_cold; 4.49 ns, ss_hot
     - schematic
     - F, clkgen
   * - clk_edge
     - 3 ns or less
     - 1.58 ns
     - 2.33 ns, ss_hot
     - schematic
     - F, clkgen
   * - clk_overlap
     - 1
     - 1
     - 1
     - schematic
     - F, clkgen
   * - clk_idd
     - 60 uA or less
     - 38.4 uA
     - tt only
     - schematic
     - F, clkgen
   * - trim_step
     - 0.3 to 0.5 mV
     - 0.3860 mV, nominal die; 0.3855 mV, seed 1
     - tt only
     - extracted
     - F, filter_trim
   * - trim_dnl
     - -0.2 to 0.2 step
     - -0.050 step, nominal die; +0.014 step, seed 1
     - tt only
     - extracted
     - F, filter_trim
   * - trim_inl
     - -0.2 to 0.2 step
     - +0.050 step, nominal die; -0.032 step, seed 1
     - tt only
     - extracted
     - F, filter_trim
   * - trim_range
     - 20.2 mV or more
     - 24.32 mV, nominal die; 24.29 mV, seed 1
     - tt only
     - extracted
     - F, filter_trim
   * - trim_residual
     - -0.35 to 0.35 mV
     - +0.0048 mV, nominal die; +0.140 mV, seed 1
     - tt only
     - extracted
     - F, filter_trim
   * - trim_dac_span
     - 110 mV or more
     - 164.06 mV
     - 164.05 mV, ss_hot
     - schematic
     - F, trim_dac
   * - trim_vcm_current
     - 2 uA or less
     - 1.516 uA
     - 1.701 uA, ff_cold
     - schematic
     - F, trim_dac

Every figure names its view. "Extracted" is the drawn fossa_ota from its
layout, with parallel fingers merged (`make pex`), and the other cells
(fossa_bias, fossa_clkgen, fossa_tg, fossa_sc1, fossa_sc2 and, in the runs
that carry the offset trim, fossa_trim) as schematics with wire-load
estimates. "Model" is the real-number model in Icarus, with its
parameters from block runs of those same netlists at the same corner. The
noise figure is an estimate, because ngspice has no periodic noise analysis.

The runs are:

- E: `.ci/run` on a fresh clone with an empty HOME, on 8 cores on
  2026-12-26, which runs `signoff run` on signoff/fossa_ota.toml (the drawn
  OTA alone) and on signoff/fossa.toml. Its tree had no offset trim, so its
  figures are of the filter without fossa_trim and the trim unit. The same
  holds for runs D, M and T, which ran on that tree.
- D: `make response`, filter_sine at tt at 150, 200 and 500 kHz, run again
  on the tree of run E with the same figures as before.
- M: `signoff sim signoff/fossa.toml model --corner tt --out
  build/model_check`, the model bench alone, with the same parameters as
  run E.
- T: `make thd`, the whole filter at 10 kHz and 400 mVpp (see Distortion).

The runs below carry the offset trim, with the zero side of fossa_trim a
replica of its tap side:

- F: `.ci/run` on a fresh clone of commit 02cf390 with an empty HOME, on 8
  cores on 2026-12-26, as run E. The later commits change only the
  documents. Every row of the table above comes from run F, except the
  transistors' THD (run T).
- K: `make -o layout -o pex -j3 trim TRIM_WORKERS=2`, the trim procedure at
  tt on mismatch seeds 1 to 30, with the drawn OTA's extraction kept as it
  was.
- R: `make -o layout -o pex -j8 trim_drift TRIM_SEEDS="1 ... 15"
  TRIM_WORKERS=1`, the codes that run K kept for seeds 1 to 15, held at -40
  and 125 C and at 3.0 and 3.6 V.
- L: `signoff sim signoff/fossa.toml trim_dac --corner ff_cold --at temp=125`,
  fossa_trim at the leakage corner (ff, 3.6 V, 125 C), which no CI corner
  reaches, run once outside CI.

The operating-range figures name their make targets.

The plots were drawn from those runs' records by
`python3 doc/plots.py build/runs/runE/spec doc --response build/response/spec/filter_sine/tt_freq_*`,
where build/runs/runE is a copy of run E's folder build/signoff/fossa, and
the layout plot by layout/plot_layout.py from the GDS of `make layout`.

Magnitude response
------------------

.. image:: datasheet_response.png

The line is the model at tt (run E's parameters, drawn by doc/plots.py with
filter_sine's stimulus and reading at each frequency), the dotted line the
ideal z-domain response of the same capacitor counts, and the points the
transistors with the extracted OTA: filter_dc and filter_sine from run E and
the other frequencies from run D. The model and the transistors agree
within 0.001 dB at 100 kHz (model_error_db 0.00015 dB, run E) and within
0.01 dB up to 200 kHz:

=============  =================  ===================  ==========
frequency      transistors        model                run
=============  =================  ===================  ==========
DC             -0.0012 dB         not run              E
100 kHz        -3.030 dB          -3.030 dB            E
150 kHz        -7.829 dB          -7.829 dB            D
200 kHz        -12.178 dB         -12.171 dB           D
500 kHz        -27.386 dB         -27.129 dB           D
=============  =================  ===================  ==========

The model's figures at 150, 200 and 500 kHz are printed by doc/plots.py from
run E's parameters. At 500 kHz both lie about 1 dB below the ideal response
(-26.35 dB). Two discarded periods are only 4 us there, and the filter's
start transient, which decays with a time constant of 2.3 us, is still in the
fit window. The model shows the same transient, and the remaining 0.26 dB is
0.35 mV of a 13 mV output. The DC figure of the model was not run, and its
DC gain is checked in model/fossa_tb.sv.

Settling
--------

.. image:: datasheet_settling.png

Each OTA in its integrator, with its switched-capacitor load and the
transistor clock, settles a 400 mV differential output step at ss_hot (run E,
int1_settle and int2_settle, the stretched phase). The dashed line is 0.1% of
the step.

Common-mode recovery
--------------------

.. image:: datasheet_cm_recovery.png

Every OTA output starts at ground or at vdd, with the CMFB control nodes at
their nominal values (run E, filter_startup at tt). Both CMFB loops bring the
output common mode of both OTAs back within 20 mV of 1.5 V within 5.4 us.
Run E read the row startup_cm over the last clock period before 10 us, and
run F reads it over the last period before 8 us, both earlier than the 20 us
that the row names. In 20 us runs at every corner the reading at 10 us stood
within 0.06 mV of the one at 20 us (see the note on CI time). Run F's readings
at 8 us lie within 0.43 mV of run E's at 10 us at every corner and rail, on a
tree that also carries the offset trim.

Output offset
-------------

The untrimmed differential output offset was read with the trim unit in, at
code 0, on 30 mismatch seeds at tt (run K). The trimmed residual is the
output offset at the code that the trim procedure keeps on each of those
dies.

===================================  ===================  =========  ===
figure                               value                view       run
===================================  ===================  =========  ===
untrimmed offset, mean of 30 seeds   -0.60 mV             extracted  K
untrimmed offset, sigma of 30 seeds  4.03 mV              extracted  K
untrimmed offset, 5 sigma            20.2 mV              extracted  K
untrimmed offset, nominal die        +0.0048 mV           extracted  F
trimmed residual, 30 seeds           -0.157 to +0.188 mV  extracted  K
===================================  ===================  =========  ===

At DC the first integrator balances K1, K6 and the trim unit against OTA 1's
offset, so the output offset is (K1 + K6 + KT)/K6 = 13/6 times VOS1, while
OTA 2's offset is absorbed by the first integrator. With the OTA's offset
sigma of 1.52 mV (run F, ota_offset) that gives 3.29 mV, below the 4.03 mV
that the filter shows. The difference was not broken down. Note that each of
the two sigmas comes from 30 seeds, whose 95% interval spans about 0.80 to
1.34 times the estimate.

Offset trim
-----------

The output offset is trimmed once at test. fossa_trim turns the code on
trim6 to trim0 into two voltages near vcm, trimp and trimn. A 6-bit voltage-mode R-2R ladder of rppd (R = 900 kOhm)
spans vcm to vss, with one NMOS changeover a bit and an inverter for each
complement. An rppd attenuator (1.8 MOhm to the tap, 337.5 kOhm from the tap
to vcm) passes 1/9 of the ladder's open-circuit swing, so the tap lies
2.604 mV a code below vcm (164.06 mV at full code and tt, run F). The zero
side is a replica of the tap side at code 0 (vcm behind R, then the same attenuator),
so both outputs see about 300 kOhm and the same resistor capacitance. Four
NMOS sign switches put the tap on trimn and the zero side on trimp while trim6
is low, and exchange them while it is high. A 1 pF MIM capacitor holds each
output. The cell has 30 MOSFETs.

The trim unit in fossa_sc1 is one unit capacitor a side. Its bottom plate
samples trimn (trimp on the other side) in ph1 and vcm in ph2 through two
fossa_tg, and its top plate is K1's, so it shares K1's two top-plate switches
and dumps its charge into OTA 1's virtual ground with K1. At DC the output
moves by KT/K6 = 1/6 of trimp - trimn, which is 0.434 mV a code unloaded.
Each ph1 sample takes charge from the hold capacitor, which recovers through
its 300 kOhm, and that loading costs about 8.7%. The model predicts 0.396 mV
a code, and the transistors read 0.386 mV on the nominal die (both run F).
The remaining 2.6% between the two was not broken down. The
correction is thus a resistor ratio of vcm times a capacitor ratio.

Every transistor figure in this section comes from the whole filter with the
schematic of fossa_trim and the networks and the extracted fossa_ota, except
those of trim_dac, which simulates the schematic of fossa_trim alone.

Codes
~~~~~

The code is sign and magnitude. A pin at 1 is held at vdd, and zero is
written with trim6 low. The shift is the change of the differential output
at 0.386 mV a code, the nominal die's step (run F).

=====  =====  =====  =====  =====  =====  =====  =====  ============
code   trim6  trim5  trim4  trim3  trim2  trim1  trim0  output shift
=====  =====  =====  =====  =====  =====  =====  =====  ============
-63    1      1      1      1      1      1      1      -24.32 mV
-1     1      0      0      0      0      0      1      -0.386 mV
0      0      0      0      0      0      0      0      0
+1     0      0      0      0      0      0      1      +0.386 mV
+63    0      1      1      1      1      1      1      +24.32 mV
=====  =====  =====  =====  =====  =====  =====  =====  ============

Step, linearity and residual
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the trim procedure on each die (see Procedure),
at tt. The project's rows on them are judged in CI on the nominal die and on
mismatch seed 1.

==========  ===================  ================  ================  ================================
figure      30 seeds (run K)     nominal die       seed 1            row and limit
                                 (run F)           (run F)
==========  ===================  ================  ================  ================================
step        0.3848 to 0.3871 mV  0.38603 mV        0.38554 mV        trim_step, 0.3 to 0.5 mV
range       24.24 to 24.38 mV    24.32 mV          24.29 mV          trim_range, 20.2 mV or more
DNL         within 0.022 step    -0.050 step       +0.014 step       trim_dnl, -0.2 to 0.2 step
INL         within 0.097 step    +0.050 step       -0.032 step       trim_inl, -0.2 to 0.2 step
residual    -0.157 to +0.188 mV  +0.0048 mV        +0.140 mV         trim_residual, -0.35 to 0.35 mV
kept code   -19 to +20           0                 +17
==========  ===================  ================  ================  ================================

The step is the mean over the full span, (V(+63) - V(-63))/126, and the range
the smaller of V(+63) - V(0) and V(0) - V(-63). DNL and INL cover only the
codes that the procedure reads on each die (0, both full-scale codes, and the
kept code with its neighbours), against the line through code 0 with the mean
step. make trim_codes, which reads every code of the nominal die, has not
been run. No seed of run K failed, and the smallest range, 24.24 mV, is
6.0 sigma of the untrimmed offset. The trim_range limit is 5 sigma of run K's
untrimmed offset.

On the nominal die run F read -0.3620 mV at code -1 and +0.3747 mV at +1,
while the bench's first run on the replica (see the note Offset trim
procedure) read -0.3773 and +0.3901 mV. The nominal die's DNL and INL
therefore grew from 0.0097 to 0.050 step in magnitude. The cause was not
broken down.

Procedure
~~~~~~~~~

The procedure is that of a tester. Each reading is the settled differential
output offset at the end of ph1 with both inputs at vcm.

1. Read the offset at code 0, +63 and -63.
2. Take step = (V(+63) - V(-63))/126 and code = round(-V(0)/step), halves
   away from zero, clamped to -63 and +63. A step that is not positive
   programs code 0.
3. Read that code and its neighbours within -63 to +63, and keep the one with
   the smallest absolute offset.

CI runs it at tt on the nominal die and on mismatch seed 1. The note Offset
trim procedure describes how each offset is read from a short window.

Current from vcm
~~~~~~~~~~~~~~~~

The ladder and the attenuator draw a static current from vcm that depends on
the code, and the zero side draws none (run F, trim_dac, schematic of
fossa_trim).

=========  =======  ===================
code       corner   current from vcm
=========  =======  ===================
0          tt       0.7 pA
+63, -63   tt       1.03 uA
+43        tt       1.516 uA
+43        ss_hot   1.351 uA
+43        ss_cold  1.392 uA
+43        ff_cold  1.701 uA
0          leakage  1.0 nA
+43        leakage  1.652 uA
=========  =======  ===================

The leakage rows are run L, at ff, 3.6 V and 125 C.

Code +43 draws the most of every code. ff_cold has rppd at its bcs value,
hence the larger current. The row trim_vcm_current (2 uA or less) reads
code +43, and the row trim_dac_span (110 mV or more) reads the smaller of the
two full-code levels, 164.06 mV at tt and 164.05 mV at ss_hot, the lowest.
Both rows are judged at every corner in CI.

Drift
~~~~~

With the code found at 27 C and 3.3 V, the trimmed output offset of seeds 1
to 15 stays within -0.361 and +0.289 mV at -40 and 125 C (3.3 V) and at 3.0
and 3.6 V (27 C), against a budget of +-1.0 mV (run R, make trim_drift,
schematic of fossa_trim and the networks with the extracted fossa_ota). Seeds
16 to 30 were not run. The note Offset trim procedure, section Drift, gives
every seed.

Noise
-----

.. image:: datasheet_noise.png

The output noise in 0 to 100 kHz at 27 C is estimated at 105.9 uVrms with the
trim unit in (run F, filter_noise at tt), 3.5% above the 102.3 uVrms of
run E without it. The plot is drawn from run E. ngspice has no periodic noise
analysis, so the estimate is built from frozen-phase .noise runs of the whole
filter, with the OTAs extracted, plus kT/C:

- Each integrator is read as the voltage across its integrating capacitor
  while its OTA integrates (OTA 1 in ph2, OTA 2 in ph1), which takes in the
  OTA and the switches that are on, and OTA 1 once more while it holds in ph1,
  through the charge that K5 takes from it. Each spectrum from 1 Hz to 10 GHz
  is folded into 0 to 1 MHz and carried to the output sampled at the end of
  ph1 by the filter's own difference equations.
- The trim outputs are read in ph1, where the trim unit samples them, and
  each sample reaches the output through KT as an input sample does through
  K1. Only this run counts the noise of fossa_trim.
- Each branch capacitor adds 2kT/C per sample in the phase in which it
  samples or is reset away from the OTA (K1, K6 and KT in ph1, K4 and K5 in
  ph2).
- The fixture that holds the floating nodes at their DC law is noiseless, so
  are the bench's source resistors, and the Sparse solver is used.

==========================================  ============
part (run F)                                uVrms
==========================================  ============
OTA 1                                       79.83
OTA 2                                       43.02
switches while integrating                  28.13
fossa_trim                                  5.35
kT/C while sampling (K1, K6, KT, K4, K5)    46.55
of which the trim unit KT                   11.54
other (bias cell, leakage)                  0.18
total                                       105.9
==========================================  ============

The trim unit adds a third sampling capacitor to OTA 1's virtual ground,
which raises OTA 1's noise gain, and its own kT/C. Run E's split of OTA 1
into 39.0 uVrms below 1 kHz and 65.3 above was not read again in run F.

The refresh capacitors of the four CMFB cells reach only the common mode and
are taken as zero. The estimate leaves out correlation between the two
phases' samples of one device, holds the density below 1 Hz at its 1 Hz value
(each decade below would add about 2.5 uV), and counts every alias up to
10 GHz, which is conservative. The bench fails when a poly resistor makes no
noise or any device, including every fully-on switch, shows a negative
contribution; neither was seen.

Layout
------

.. image:: fossa_ota_layout.png

fossa_ota, drawn in Magic by layout/fossa_ota.tcl with the kit's device
generators (run F: DRC and LVS clean, 23334 um2). The input pair is a
common-centroid quad with dummies, loads and second-stage devices are
interdigitated, and the two fossa_cmfb sit symmetric about the OTA's axis.

Area and supply current
-----------------------

The drawn fossa_ota measures 23334 um2 (run F). The rest of FOSSA is not drawn,
so the filter's area is an estimate only: two OTAs 46700 um2, 142 unit
capacitors of cap_cmim at an assumed 12 um pitch 20400 um2, the 32
transmission gates of the networks, the bias cell and the clock generator about 10000 um2, and
30% for routing, about 0.10 mm2 in all. The estimate leaves out fossa_trim
and the trim unit.

The supply current is 609.2 uA at 3.3 V and tt with the clock running (run F,
filter_dc), of which the clock generator with its whole switch load takes
38.4 uA (run F, clkgen).

Real-number model
-----------------

model/fossa.sv holds module ``fossa`` with the ports clk, trim[6:0], inp, inn,
vcm (inputs, real apart from clk and trim) and outp, outn (real outputs). It
models the two phases with their non-overlap gap and early phases, the charge
transfer of each integrator with its capacitor counts, the trim unit, and for
each OTA its finite gain, its own offset, an odd-order output law, settling
inside each phase as a slew followed by an exponential, and the output common
mode. It has no default
parameter values and stops at time 0 when one is missing or not finite, or
when an output law folds back within its span. Its parameters are written by
the bench "model" (benches/model.py) into params.svh for the corner of the run.

The output law of OTA n (n = 1, 2) is

::

   A0 (vid - VOSn) = vod (1 + CUBICn vod^2 + QUINTICn vod^4)

fitted for vod within plus and minus SPANn. SPANn is the largest differential
output of that OTA at the 1 Vpp full scale at any frequency up to fs/2, taken
from the z-domain response of the capacitor counts (0.709 V for OTA 1, whose
output peaks near 49 kHz, and 0.500 V for OTA 2). Beyond its span the law
continues at the slope of its ends, so the model does not clip.

The parameters at tt come from run F's bench "model", on the OTA extracted
and the other leaves, fossa_trim and the trim unit among them, as schematics:

======================  ==========================  ==================================================================
parameter               value                       block run
======================  ==========================  ==================================================================
CA, CB, K1, K4, K5, K6  20, 20, 6, 11, 8, 6         unit capacitors counted in the netlists of fossa_sc1, fossa_sc2
A0                      81.2 dB                     DC run of fossa_ota, output held by a servo, CMFBs at their DC
                                                    law, read within 0.1 V of zero output
CUBIC1, QUINTIC1        0.01277 /V2, 0.00131 /V4    same run, fitted within SPAN1 = 0.709 V
CUBIC2, QUINTIC2        0.01277 /V2, 0.00128 /V4    same run, fitted within SPAN2 = 0.500 V
VOCM                    3.58 mV                     same run, output common mode minus vcm
VOS1, VOS2              -0.49 uV, -0.49 uV          both OTAs as buffers with the clocks running, in the manner of
                                                    ota_offset, the four ends of ph1 after the 6 us pre-roll, no
                                                    mismatch sample
TAU1, SR1               14.6 ns, 13.3 V/us          OTA 1 in its integrator: the 400 mV step, then a -1.0 V step
TAU2, SR2               19.3 ns, 14.3 V/us          OTA 2 in its integrator: the 400 mV step, then a -0.79 V step
T_PHASE, T_GAP, T_LEAD  10.0, 9.8, 2.9 ns           clock generator records of the step runs, 50% crossings
KT                      1                           unit capacitors of the trim unit in the netlist of fossa_sc1
TRIM_V0                 -0.8 nV                     DC run of the netlist's fossa_trim, trimp - trimn at code 0
TRIM_VPOS, TRIM_VNEG    +164.096 mV, -164.096 mV    same run, at +63 and -63 (2.605 mV a code)
TRIM_R_TAP              301.33 kOhm                 same run, source resistance of the output on the tap, from a small
                                                    load at +63
TRIM_R_ZERO             301.53 kOhm                 same run, source resistance of the output on the zero side
TRIM_HOLD               1.0226 pF                   hold capacitance of each trim output with its wiring, from the
                                                    netlist
TRIM_SHARE              162.1 fF                    bottom plate of the trim unit with its wiring, from the netlist
======================  ==========================  ==================================================================

The trim code sets a trim voltage linear in the magnitude between TRIM_V0 and
the full-code level of its sign. At every ph1 the model shares the charge of
each hold capacitor with the trim unit's bottom plate and lets it recover
through its source resistance, which predicts 0.3963 mV a code
(model.trim_step_mv, run F), 8.7% below the unloaded 0.434 mV. The
transistors read 0.3860 mV on the nominal die (run F).

T_GAP runs from the fall of one phase to the rise of the other phase itself,
so it is longer than the row clk_gap (6.59 ns at tt), which ends at the rise
of the other side's early phase.

Each TAU is fitted to the tail of the 400 mV step of the settling benches.
Each SR is the slope of the larger step in the next phase between 20% and
60% of its way, where the slope must hold within 15% or the bench fails. The
bench also fails when a slew rate lies outside 0.5 to 1.3 times the first
stage's tail current over Cc, both read at the DC run's operating point
(20.34 uA over 1.506 pF, 13.5 V/us). SR1 is 0.99 and SR2 1.06 times
that figure. With SR1 TAU1 = 0.19 V, the model's 400 mV step of OTA 1 slews
for its first 15 ns.

The law costs OTA 1 0.29% of its gain at its swing of 0.276 V at 400 mVpp and
10 kHz, and 2.0% at SPAN1. OTA 2 loses 0.15% at 0.200 V and 0.99% at
SPAN2.

Both OTAs are the same cell, so without a mismatch sample VOS1 and VOS2 agree.
The -0.49 uV that they read appears only with the clocks running (the DC run
reads 1e-12 V). In the model the output offset is (K1 + K6 + KT)/K6 VOS1 =
13/6 VOS1, because the trim unit sits on OTA 1's virtual ground with K1 and
K6, while VOS2 moves v1 and reaches the output only through the finite gain,
by less than 0.001 VOS2. Both are checked in tests/test_model.py.

The model's gain at 100 kHz is -3.030 dB (run F). model/fossa_tb.sv checks the
model's DC gain, a step response sample by sample and the sign of the output
against the z-domain response of the same capacitor counts, and fails on any
unknown or non-finite output from time 0. It runs in Icarus and in Verilator
in `make pytest`.

Distortion
~~~~~~~~~~

The THD row is a figure of the model. Its THD at 400 mVpp and 10 kHz contains
exactly these mechanisms:

- the odd output law of each OTA over its swing;
- the finite gain A0, which is linear;
- the sampled-data response of the capacitor counts;
- slewing and exponential settling within each phase, of which the 10 kHz
  signal uses only the exponential part, because no step of it slews.

It leaves out switch charge injection and clock feedthrough, the switches'
on-resistance and its modulation by the signal, the voltage and temperature
coefficients of cap_cmim, even-order terms of the OTA (from mismatch), the
CMFB's response to the signal, the input network with its 1 kOhm source,
noise, the supply and iref, and the OTA's dynamics beyond one time constant
and one slew rate.

The whole filter was run once at 10 kHz and 400 mVpp differential, outside CI,
by `make thd` (run T, `signoff sim signoff/sweeps/fossa_sweeps.toml filter_thd
--corner tt --out build/thd`, benches/filter_thd.spice). It uses the fixture
and pre-roll of filter_sine with the sine from 10 us, lets the filter settle
for 30 us and reads two whole periods, the 400 end-of-ph1 samples from 40 us,
with the model bench's own THD function (benches/model_run.py). The OTA is
extracted and the other leaves are schematics.

==============================  ===================  ===================
figure at 400 mVpp, 10 kHz      model (run M)        transistors (run T)
==============================  ===================  ===================
THD                             -144.1 dB            -108.7 dB
output amplitude                200.0 mV             200.0 mV
OTA 1 peak output               0.276 V              0.276 V
==============================  ===================  ===================

The transistors show 35 dB more distortion than the model, nearly all of it
in the third harmonic (-108.9 dB). The second harmonic lies at -130 dB, and
the bins between the harmonics add up to -130 dB. The two periods of the
window read -108.75 and -108.68 dB on their own, so the filter had settled.
Most of the filter's distortion therefore comes from what the model leaves
out. Run T took 1552 s of ngspice CPU.

Clock range
-----------

The response is set by capacitor ratios, so it scales with the clock and fc is
fs/20. We ran the whole filter at other clocks to find where the rows that the
specification sets at 2 MHz still hold:

- out_cm within 1.5 V +-20 mV;
- dc_gain within 0 +-0.3 dB;
- the gain at fs/20 within -3 +-0.5 dB;
- each integrator settled to 0.1% of a 400 mV step before its early phase
  falls, with the measured phase at 48% duty.

Every clock point runs the same 220 periods (bench clock_range, 50% duty): a
20-period pre-roll at zero input, +100 mV differential for 50 periods, -100 mV
for 50, then five periods of a 0.5 Vpp differential sine at fs/20 of which the
first two are discarded. The DC gain comes from the mean of the end-of-ph1
samples in the last quarter of each level, which an ideal filter reads within
0.001 dB of its DC gain. out_cm is the worst end-of-ph1 common mode in those
windows and in the sine's fit window. Settling comes from clock_settle1 and
clock_settle2, which are int1_settle and int2_settle with their times scaled
to the period. The margin is the time from the rise of the measured phase to
the fall of its early phase, less the settling time.

======  ========  ========  =========  =============  ===================  ===================  =====================
corner  clock     out_cm    dc_gain    gain at fs/20  OTA 1 settles        OTA 2 settles        result
                                                      (margin)             (margin)
======  ========  ========  =========  =============  ===================  ===================  =====================
tt      0.25 MHz  1.5025 V  -0.001 dB  -3.030 dB      95.5 ns (+1811.8)    123.2 ns (+1784.1)   holds
tt      2 MHz     1.5041 V  -0.001 dB  -3.030 dB      109.5 ns (+117.7)    92.6 ns (+134.7)     holds
tt      3 MHz     1.5047 V  -0.001 dB  -3.030 dB      109.6 ns (+37.6)     92.6 ns (+54.7)      holds
tt      4 MHz     not run   not run    not run        109.7 ns (-2.5)      92.6 ns (+14.7)      misses OTA 1 settling
ss_hot  10 kHz    1.4955 V  0.000 dB   -3.029 dB      not run              not run              settling not run
ss_hot  40 kHz    1.5015 V  0.000 dB   -3.029 dB      123.4 ns (+11857.5)  187.1 ns (+11793.7)  holds
ss_hot  0.25 MHz  1.5029 V  0.000 dB   -3.029 dB      135.6 ns (+1765.3)   161.6 ns (+1739.2)   holds
ss_hot  2 MHz     1.5035 V  0.000 dB   -3.029 dB      144.7 ns (+76.2)     145.4 ns (+75.3)     holds
ss_hot  2.8 MHz   1.5039 V  +0.001 dB  -3.026 dB      144.8 ns (+7.5)      144.9 ns (+7.3)      holds
ss_hot  3 MHz     not run   not run    not run        144.8 ns (-3.9)      144.9 ns (-4.1)      misses settling
======  ========  ========  =========  =============  ===================  ===================  =====================

The margin, in ns, is the time left before the early phase falls.

All points come from `make clock_range` on the extracted view. Each point has
its own folder, build/range/clock_range/CORNER@PERIOD for the filter and
build/range/clock_settle/STAGE@CORNER@PERIOD for settling, made by the
command in the Makefile for that folder (for example `signoff sim
signoff/sweeps/fossa_sweeps.toml clock_range --corner ss_hot --at period=357.143n
--out build/range/clock_range/ss_hot@357.143n`).

At both corners every check holds at every point run from 0.25 to 2 MHz.
Each corner alone goes further:

- ss_hot holds from 40 kHz to 2.8 MHz. At 3 MHz each OTA still needs about
  145 ns, but the 48% phase leaves only 140.8 ns before its early phase
  falls, so the upper edge lies near 2.9 MHz. The whole-filter figures hardly
  move up to 2.8 MHz, so settling, not the response, limits a faster clock.
- tt holds from 0.25 to 3 MHz. At 4 MHz OTA 1 needs 109.7 ns against
  107.2 ns.

tt was not run at 2.8 MHz. It holds at 2 and 3 MHz with more margin than
ss_hot at every check, so we take 0.25 to 2.8 MHz as the clock range of both
corners, of which 0.25 to 2 MHz was run at both.

No lower edge was found. At ss_hot the leakage of the floating nodes (see
the stopped clock in the integration notes) lowers the output common mode as
the period grows: 1.5035 V at 2 MHz, 1.5029 V at 0.25 MHz, 1.5015 V at
40 kHz and 1.4955 V at 10 kHz, while the DC gain and the gain at fs/20 stay
within 0.003 dB of their 2 MHz values. Continued at the slope between 40 and
10 kHz (0.08 mV for each us of period), out_cm would leave its band at a
period near 300 us, about 3 kHz. That is an estimate, not a run. A run at a
300 us period would cost about 3600 CPU-s with the time step that it needs
(1587 CPU-s at 100 us), and was not made. Settling was not run at 10 kHz, and tt was not run below
0.25 MHz (its run at 40 kHz stopped with "timestep too small" at iref after
180 us).

The clock_range runs hold the floating nodes with rshunt of 1e15 Ohm, so that
only the devices leak them, except at tt, where the operating point does not
converge with less than the CI decks' 1e11 Ohm. With steps of period/250,
runs at ss_hot with periods of 25, 100 and 200 us and 1 ms stopped with
"timestep too small" at iref on a clock edge, after 6 to 8 periods. The step
is therefore capped at 40 ns, with which ss_hot ran at 25 and 100 us, while tt
at 25 us still stopped.

Supply rejection
----------------

We put 50 mV peak (100 mVpp) of sine ripple on vdd at 10 kHz and at
1.99 MHz, which the 2 MHz clock folds to 10 kHz, with both inputs at 1.5 V at
tt. The bench's clock driver swings with vdd, as a gate on the same supply
would, while vcm comes from a clean 1.5 V source and iref from a 10 uA source
with 10 MOhm to vdd. The outputs are read at the end of ph1 over 100 us (one
whole period of the 10 kHz tone) after a 20-period pre-roll, and a sine at
10 kHz with an offset and a slope is fitted to the samples. PSRR is the supply
amplitude over the output amplitude. The residual of the fit stays below
0.5 uV differential and 50 uV common mode.

================  =============  ==========  =============  ==========
supply ripple     differential   PSRR        output CM      PSRR
                  at 10 kHz      (diff)      at 10 kHz      (CM)
================  =============  ==========  =============  ==========
10 kHz, 50 mV     5.3 uV         79.4 dB     63 uV          58.0 dB
1.99 MHz, 50 mV   28.2 uV        65.0 dB     33.1 mV        3.6 dB
================  =============  ==========  =============  ==========

Both runs are `make psrr` (`signoff sim signoff/sweeps/fossa_sweeps.toml psrr
--corner tt --at ripple_freq=10k,1.99meg -j 2 --out build/range/psrr`), on
the extracted view.

The differential output rejects both tones well. The output common mode does
not reject ripple near the clock frequency: at 1.99 MHz it follows vdd with
31.8 mV peak (0.64 of the ripple) in continuous time, and so does OTA 1's
output, because the output CMFB loop has little gain left at 2 MHz. The
end-of-ph1 samples then swing from 1.461 to 1.548 V, outside 1.5 V +-20 mV.
The ADC must reject that common mode, or the supply must be kept clean near
the clock frequency and its multiples (see the integration notes).

Input common-mode range
-----------------------

The input branches sample the inputs against vcm, so an input common mode
away from vcm puts common-mode charge on OTA 1's virtual grounds every
period. We ran clock_range at 2 MHz and tt with the input common mode at 1.2
and 1.8 V (vcm stays at 1.5 V), against the same run at 1.5 V:

============  ==========  ============  ===============  ==========  ===================
input CM      dc_gain     output        gain at          out_cm      OTA 1 input CM
                          offset        100 kHz                      (end of ph1)
============  ==========  ============  ===============  ==========  ===================
1.2 V         +0.002 dB   -0.019 mV     -3.027 dB        1.5040 V    1.643 V
1.5 V         -0.001 dB   +0.005 mV     -3.030 dB        1.5042 V    1.498 V
1.8 V         -0.001 dB   +0.011 mV     -3.030 dB        1.5043 V    1.353 V
============  ==========  ============  ===============  ==========  ===================

Against 1.5 V, the DC gain moves by +0.0035 dB at 1.2 V and +0.0001 dB at
1.8 V, the output offset by -0.023 and +0.006 mV, and the gain at 100 kHz by
+0.003 dB and less than 0.001 dB. The offset is that of the nominal die
(no mismatch sample). The common-mode charge moves OTA 1's virtual grounds
by about half the input's distance from vcm, in the opposite direction,
which its input pair takes without a change in gain.

The runs are `make input_cm` (build/range/input_cm/1.2 and 1.8, and
build/range/clock_range/tt@500n at 1.5 V, all with rshunt of 1e11 Ohm as
every tt run), extracted view.

Integration notes
-----------------

- Clock: clk high is ph1. The output must be sampled while clk is high, at or
  after 200 ns into ph1 and before clk falls. Our benches read it 1 ns before
  the fall of ph1, which follows the fall of clk by about 10 ns. The
  filter keeps its response (fc = fs/20) and every row from 0.25 to 2.8 MHz
  (see Clock range). Above about 2.9 MHz the OTAs no longer settle within the
  phase at ss_hot.
- Reference current: 10 uA sunk from iref. The bias cell filters it with an
  rppd resistor into 2 pF, and every OTA current is a ratio to it.
- vcm: each switched branch charges its plate to vcm every phase, so vcm must
  come from a low-impedance buffer (the benches use 1.5 V through 100 Ohm).
  2 pF of cap_cmim decouples it inside. fossa_trim also draws a static
  current from it that depends on the code, at the worst code 1.516 uA at tt
  and 1.701 uA at ff_cold (run F, see Offset trim).
- Offset trim: trim6 to trim0 are written once at test and held at vss or
  vdd of the filter's own supply. A code change kicks the hold capacitors of
  fossa_trim, so the output should be read only after it has settled again
  (see the note Offset trim procedure).
- Start-up: the CMFB control nodes have no DC path, and the filter starts from
  whatever charge they hold. The CMFB loops recover from an output at either
  rail within 5.4 us (see Common-mode recovery), so the first 10 us of output
  after power-up or after the clock starts should be discarded.
- Input common mode: 1.5 V, equal to vcm, nominally. The input branches
  sample against vcm, so an input common mode away from vcm reaches OTA 1's
  virtual grounds. From 1.2 to 1.8 V the gain and offset move by less than
  0.004 dB and 0.03 mV (see Input common-mode range). Wider input common
  modes were not run.
- Stopped clock: clk may stand high or low for up to 1 ms at ss, 3.0 V and
  125 C. At ff, 3.6 V and 125 C a 1 ms stop fails, because the output common
  mode leaves 1.5 V +-20 mV before the stop ends. The output holds its
  differential value while the clock stands, and the filter
  is back within 20 mV of common mode and 0.1% of its differential output
  within 4 periods of the restart, so the first 2 us after a restart should
  be discarded. The table gives the runs of `make clock_stop` with +100 mV
  differential held at the input, from 2 us after the stop to the restart:

  ======  ======  ======  =============  =====================  ==============
  corner  clk     stop    drift of       drift of output CM,    back within
          held            outp - outn    OTA 1 and OTA 2        band after
  ======  ======  ======  =============  =====================  ==============
  ss_hot  high    100 us  +1.7 uV        -1.7 mV, -1.6 mV       0.14 us
  ss_hot  low     100 us  +1.5 uV        -1.6 mV, -1.7 mV       0.39 us
  ss_hot  high    2 ms    +33 uV         -32.4 mV, -31.8 mV     1.64 us
  tt      high    100 us  -19 uV         -49.7 mV, -49.7 mV     0.64 us
  tt      low     100 us  -49 uV         -49.5 mV, -49.9 mV     0.89 us
  ======  ======  ======  =============  =====================  ==============

  The run folders are build/range/clock_stop/CORNER@HOLD (hold 1 is clk
  high) and build/range/long_stop/ss_hot@2m, all on the extracted view.
  While the clock stands, no switch refreshes the CMFB control nodes, and at
  125 C leakage moves them. nctl of both OTAs rises by 19.5 mV/ms, because
  the PMOS halves of the four CMFB switches on nctl leak into it from their
  n-well at vdd (9.3 pA each at 0.8 V and ss_hot, against 0.03 pA from each
  NMOS half to the substrate, from bench switch_leakage of `make clock_stop`
  in build/range/switch_leakage, with the schematic's junction areas). The higher nctl turns up
  the output current sinks, so the output common mode of both OTAs falls by
  about 16 mV/ms and the first-stage common mode by 19 mV/ms, while pctl
  hardly moves. The virtual grounds rise by 10 to 48 mV/ms through the
  switches of the networks, which the input pairs tolerate over that time.
  In the 2 ms run at ss_hot the output common mode leaves 1.5 V - 20 mV after
  1.18 ms, which sets the 1 ms limit at ss_hot. The tt rows show the
  bench, not the circuit: the operating point at tt converges only with the
  CI decks' rshunt of 1e11 Ohm from every node to ground, which drains 8 pA
  from nctl against about 0.1 pA that its four PMOS switch halves leak into
  it at tt (switch_leakage), and moves the output common mode out of its
  band within 41 us. The device
  leakage at tt is some 400 times below that at ss_hot, so the ss_hot limit
  covers tt.
- Supply ripple: ripple within about 10 kHz of the clock frequency or its
  multiples reaches the sampled output common mode almost unattenuated (PSRR
  3.6 dB at 1.99 MHz, see Supply rejection), while the differential output
  rejects it by 65 dB. Scaled from the 50 mV run, such ripple must stay below
  about 20 mV peak for the output common mode to stay within 1.5 V +-20 mV.
  This is an estimate, not a run.
