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
- Behavioural view: a timed real-number SystemVerilog model (model/fossa.sv)
  whose parameters come from transistor block runs.

Block diagram
-------------

::

   clk ──► fossa_clkgen ──► ph1 ph1e ph2 ph2e and complements ──► every switch
   iref ─► fossa_bias ────► nbias ──────────────────────────────► both OTAs
   vcm ──────────────────────────────────────────────────────► SC networks, output CMFB

   inp/inn ─► fossa_sc1 ──► fossa_ota (1) ──► fossa_sc2 ──► fossa_ota (2) ──► outp/outn
              (K1, K6, CA)       ▲           (K5, K4, CB)                       │
                                 └──────────────── K6 branch ───────────────────┘

With unit capacitors of 150 fF, CA = CB = 20 units, K1 = K6 = 6, K5 = 8 and
K4 = 11. The transfer function, read at the end of ph1, is

::

   H(z) = K1 K5 z / ((1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1)

with each K taken as a fraction of its integrating capacitor. OTA 1
integrates in ph2 and OTA 2 in ph1.

Ports
-----

==========  =========  ====================================================================
port        direction  description
==========  =========  ====================================================================
vdd, vss    supply     3.0 to 3.6 V
clk         input      2 MHz, 0 to vdd, duty 48 to 52%
iref        input      10 uA, sunk into the filter
vcm         input      1.5 V reference, decoupled inside (2 pF)
inp, inn    input      differential input, common mode 1.5 V, 1 Vpp differential full scale
outp, outn  output     differential output, common mode 1.5 V, valid at the end of ph1
==========  =========  ====================================================================

Operating conditions
--------------------

======================  =====================  ========================================
quantity                range                  note
======================  =====================  ========================================
supply vdd              3.0 to 3.6 V
junction temperature    -40 to 125 C
clock                   2 MHz, 48 to 52% duty  2 ns edges through 50 Ohm in the benches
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
     - 1.5038 V
     - 1.5040 V, ff_cold
     - extracted
     - A, filter_dc
   * - dc_gain
     - -0.3 to 0.3 dB
     - 0.149 dB
     - 0.150 dB, ss_hot
     - extracted
     - A, filter_dc
   * - gain_100k
     - -3.5 to -2.5 dB
     - -3.030 dB
     - tt only
     - extracted
     - A, filter_sine
   * - idd
     - 650 uA or less
     - 608.4 uA
     - tt only
     - extracted
     - A, filter_dc
   * - startup_cm
     - 1.48 to 1.52 V
     - 1.5030 V
     - 1.5045 V, ff_cold, rail 0
     - extracted
     - A, filter_startup
   * - ota_offset
     - sigma 2.5 mV or less, 30 seeds
     - 1.52 mV
     - tt only
     - extracted
     - A and C, ota_offset
   * - pm_diff_int1
     - 60 deg or more
     -
     - 77.4 deg, ss_hot, phase 1
     - extracted
     - A, int1_loop
   * - pm_cmfb_int1
     - 45 deg or more
     -
     - 89.9 deg, ss_hot, phase 1
     - extracted OTA, averaged SC-CMFB
     - A, int1_loop
   * - pm_cmout_int1
     - 45 deg or more
     -
     - 114.6 deg, ss_hot, phase 1
     - extracted OTA, averaged SC-CMFB
     - A, int1_loop
   * - pm_diff_int2
     - 60 deg or more
     -
     - 69.5 deg, ss_hot, phase 1
     - extracted
     - A, int2_loop
   * - pm_cmfb_int2
     - 45 deg or more
     -
     - 89.9 deg, ss_hot, phase 2
     - extracted OTA, averaged SC-CMFB
     - A, int2_loop
   * - pm_cmout_int2
     - 45 deg or more
     -
     - 110.8 deg, ss_hot, phase 1
     - extracted OTA, averaged SC-CMFB
     - A, int2_loop
   * - settle_int1
     - 200 ns or less
     -
     - 144.7 ns, ss_hot
     - extracted
     - A, int1_settle
   * - settle_int2
     - 200 ns or less
     -
     - 145.4 ns, ss_hot
     - extracted
     - A, int2_settle
   * - model_gain_100k (stretch) and model_gain_tt
     - -3.5 to -2.5 dB
     - -3.030 dB
     - tt only
     - model
     - A, model
   * - model_error_db (goal)
     - 0.2 dB or less
     - 0.0002 dB
     - tt only
     - model against extracted
     - A, model and filter_sine
   * - thd (stretch)
     - -60 dB or less
     - -144.1 dB; transistors -108.7 dB
     - tt only
     - model; extracted
     - M, model; T, filter_thd
   * - noise (stretch)
     - 150 uVrms or less
     - 102.3 uVrms, an estimate
     - tt only
     - extracted, estimate
     - A, filter_noise
   * - ota_out_cm_mismatch
     - -20 to 20 mV, every seed
     - -7.23 to 11.57 mV
     - tt only
     - extracted
     - A, ota_offset
   * - ota_out_cm_sigma
     - 4 mV or less, 30 seeds
     - 4.19 mV, missed, open
     - tt only
     - extracted
     - A, ota_offset
   * - cm_step_pctl
     - 1% or less after 40 phases
     -
     - 0.0015%, ss_cold, site 1
     - extracted
     - A, cm_step
   * - cm_step_nctl
     - 1% or less after 40 phases
     -
     - 0.0046%, ss_cold, site 2
     - extracted
     - A, cm_step
   * - loop_xcm_int1, loop_xcm_int2
     - -50 to 50 mV
     -
     - 0.08 mV, ss_cold
     - extracted
     - A, int1_loop, int2_loop
   * - loop_outcm_int1, loop_outcm_int2
     - -50 to 50 mV
     -
     - 1.74 mV, ss_hot, phase 1
     - extracted
     - A, int1_loop, int2_loop
   * - gm_low_cmfb_int2
     - 6 dB or more
     -
     - 50.0 dB, ss_cold, phase 1
     - extracted OTA, averaged SC-CMFB
     - A, int2_loop
   * - tg_ron
     - 1000 Ohm or less, 0.9 to 2.1 V
     -
     - 916 Ohm, ss_hot
     - schematic
     - A, tg_ron
   * - clk_gap_min, clk_gap_max
     - 4 to 12 ns
     - 6.59 ns
     - 4.59 ns, ff_cold; 10.27 ns, ss_hot
     - schematic
     - A, clkgen
   * - clk_lead_min, clk_lead_max
     - 2 to 5 ns
     - 3.05 ns
     - 2.25 ns, ff_cold; 4.49 ns, ss_hot
     - schematic
     - A, clkgen
   * - clk_edge
     - 3 ns or less
     - 1.58 ns
     - 2.33 ns, ss_hot
     - schematic
     - A, clkgen
   * - clk_overlap
     - 1
     - 1
     - 1
     - schematic
     - A, clkgen
   * - clk_idd
     - 60 uA or less
     - 38.4 uA
     - tt only
     - schematic
     - A, clkgen

Every figure names its view. "Extracted" is the drawn fossa_ota from its
layout, with parallel fingers merged (`make pex`), and the other cells
(fossa_bias, fossa_clkgen, fossa_tg, fossa_sc1, fossa_sc2) as schematics with
wire-load estimates. "Model" is the real-number model in Icarus, with its
parameters from block runs of those same netlists at the same corner. The
noise figure is an estimate, because ngspice has no periodic noise analysis.

The runs are:

- A: `signoff run signoff/fossa.toml`, whole, on 8 cores on 2026-12-25, on a
  tree that differs from the one carrying this datasheet only in the order of
  the benches in signoff/fossa.toml and in the documents.
- B: `signoff run signoff/fossa_ota.toml`, the drawn OTA alone.
- C: `signoff sim signoff/fossa.toml ota_offset --corner tt -j 8`, the 30
  mismatch seeds with the transistor clock generator (the same seeds also ran
  in A).
- D: `make response`, filter_sine at tt at 150, 200 and 500 kHz.

The plots were drawn from those runs' records by
`python3 doc/plots.py build/runs/runA/spec doc --response build/response/spec/filter_sine/tt_freq_*`,
where build/runs/runA is a copy of run A's folder build/signoff/fossa, and
the layout plot by layout/plot_layout.py from the GDS of `make layout`.

Magnitude response
------------------

.. image:: datasheet_response.png

The line is the model at tt (run A's parameters, drawn by doc/plots.py with
filter_sine's stimulus and reading at each frequency), the dotted line the
ideal z-domain response of the same capacitor counts, and the points the
transistors with the extracted OTA: filter_dc and filter_sine from run A and
the other frequencies from run D. The model and the transistors agree
within 0.001 dB at 100 kHz (model_error_db 0.00015 dB, run A) and within
0.01 dB up to 200 kHz:

=============  =================  ===================  ==========
frequency      transistors        model                run
=============  =================  ===================  ==========
DC             0.149 dB           not run              A
100 kHz        -3.030 dB          -3.030 dB            A
150 kHz        -7.829 dB          -7.829 dB            D
200 kHz        -12.178 dB         -12.171 dB           D
500 kHz        -27.386 dB         -27.129 dB           D
=============  =================  ===================  ==========

The model's figures at 150, 200 and 500 kHz are printed by doc/plots.py from
run A's parameters. At 500 kHz both lie about 1 dB below the ideal response
(-26.35 dB). Two discarded periods are only 4 us there, and the filter's
start transient, which decays with a time constant of 2.3 us, is still in the
fit window. The model shows the same transient, and the remaining 0.26 dB is
0.35 mV of a 13 mV output. The DC figure of the model was not run, and its
DC gain is checked in model/fossa_tb.sv.

Settling
--------

.. image:: datasheet_settling.png

Each OTA in its integrator, with its switched-capacitor load and the
transistor clock, settles a 400 mV differential output step at ss_hot (run A,
int1_settle and int2_settle, the stretched phase). The dashed line is 0.1% of
the step.

Common-mode recovery
--------------------

.. image:: datasheet_cm_recovery.png

Every OTA output starts at ground or at vdd, with the CMFB control nodes at
their nominal values (run A, filter_startup at tt). Both CMFB loops bring the
output common mode of both OTAs back within 20 mV of 1.5 V within 5.4 us.

Noise
-----

.. image:: datasheet_noise.png

The output noise in 0 to 100 kHz at 27 C is estimated at 102.3 uVrms (run A,
filter_noise at tt). ngspice has no periodic noise analysis, so the estimate
is built from two frozen-phase .noise runs of the whole filter, with the OTAs
extracted, plus kT/C:

- Each integrator is read as the voltage across its integrating capacitor
  while its OTA integrates (OTA 1 in ph2, OTA 2 in ph1), which takes in the
  OTA and the switches that are on, and OTA 1 once more while it holds in ph1,
  through the charge that K5 takes from it. Each spectrum from 1 Hz to 10 GHz
  is folded into 0 to 1 MHz and carried to the output sampled at the end of
  ph1 by the filter's own difference equations.
- Each branch capacitor adds 2kT/C per sample in the phase in which it
  samples or is reset away from the OTA (K1 and K6 in ph1, K4 and K5 in ph2).
- The fixture that holds the floating nodes at their DC law is noiseless, so
  are the bench's source resistors, and the Sparse solver is used.

==========================================  ============
part                                        uVrms
==========================================  ============
OTA 1 (39.0 below 1 kHz, 65.3 above)        76.1
OTA 2                                       43.0
switches while integrating                  27.9
kT/C while sampling (K1, K6, K4, K5)        45.1
other (bias cell, leakage)                  0.2
total                                       102.3
==========================================  ============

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
generators (run B: DRC and LVS clean, 23334 um2). The input pair is a
common-centroid quad with dummies, loads and second-stage devices are
interdigitated, and the two fossa_cmfb sit symmetric about the OTA's axis.

Area and supply current
-----------------------

The drawn fossa_ota measures 23334 um2 (run B). The rest of FOSSA is not drawn,
so the filter's area is an estimate only: two OTAs 46700 um2, 142 unit
capacitors of cap_cmim at an assumed 12 um pitch 20400 um2, the 32
transmission gates of the networks, the bias cell and the clock generator about 10000 um2, and
30% for routing, about 0.10 mm2 in all.

The supply current is 608.4 uA at 3.3 V and tt with the clock running (run A,
filter_dc), of which the clock generator with its whole switch load takes
38.4 uA (run A, clkgen).

Real-number model
-----------------

model/fossa.sv holds module ``fossa`` with the ports clk, inp, inn, vcm (inputs,
real apart from clk) and outp, outn (real outputs). It models the two phases
with their non-overlap gap and early phases, the charge transfer of each
integrator with its capacitor counts, and for each OTA its finite gain, its
own offset, an odd-order output law, settling inside each phase as a slew
followed by an exponential, and the output common mode. It has no default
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

The parameters at tt come from run M, `signoff sim signoff/fossa.toml model
--corner tt --out build/model_check`, on the OTA extracted and the other
leaves as schematics:

======================  ==========================  ==================================================================
parameter               value                       block run
======================  ==========================  ==================================================================
CA, CB, K1, K4, K5, K6  20, 20, 6, 11, 8, 6         unit capacitors counted in the netlists of fossa_sc1, fossa_sc2
A0                      81.2 dB                     DC run of fossa_ota, output held by a servo, CMFBs at their DC
                                                    law, read within 0.1 V of zero output
CUBIC1, QUINTIC1        0.01277 /V2, 0.00131 /V4    same run, fitted within SPAN1 = 0.709 V
CUBIC2, QUINTIC2        0.01278 /V2, 0.00127 /V4    same run, fitted within SPAN2 = 0.500 V
VOCM                    3.58 mV                     same run, output common mode minus vcm
VOS1, VOS2              -0.49 uV, -0.49 uV          both OTAs as buffers with the clocks running, in the manner of
                                                    ota_offset, the four ends of ph1 after the 10 us pre-roll, no
                                                    mismatch sample
TAU1, SR1               14.1 ns, 13.3 V/us          OTA 1 in its integrator: the 400 mV step, then a -1.0 V step
TAU2, SR2               19.3 ns, 14.3 V/us          OTA 2 in its integrator: the 400 mV step, then a -0.79 V step
T_PHASE, T_GAP, T_LEAD  10.0, 9.8, 2.9 ns           clock generator records of the step runs, 50% crossings
======================  ==========================  ==================================================================

T_GAP runs from the fall of one phase to the rise of the other phase itself,
so it is longer than the row clk_gap (6.59 ns at tt), which ends at the rise
of the other side's early phase.

Each TAU is fitted to the tail of the 400 mV step of the settling benches.
Each SR is the slope of the larger step in the next phase between 20% and
60% of its way, where the slope must hold within 15% or the bench fails. The
bench also fails when a slew rate lies outside 0.5 to 1.3 times the first
stage's tail current over Cc, both read at the DC run's operating point
(20.34 uA over 1.506 pF, 13.5 V/us). SR1 is 0.98 and SR2 1.06 times
that figure. With SR1 TAU1 = 0.19 V, the model's 400 mV step of OTA 1 slews
for its first 16 ns.

The law costs OTA 1 0.29% of its gain at its swing of 0.276 V at 400 mVpp and
10 kHz, and 2.0% at SPAN1. OTA 2 loses 0.15% at 0.200 V and 0.99% at
SPAN2.

Both OTAs are the same cell, so without a mismatch sample VOS1 and VOS2 agree.
The -0.49 uV that they read appears only with the clocks running (the DC run
reads 1e-12 V). In the model the output offset is (1 + K1/K6) VOS1 = 2 VOS1,
while VOS2 moves v1 and reaches the output only through the finite gain, by
less than 0.001 VOS2. Both are checked in tests/test_model.py.

The model's gain at 100 kHz is -3.030 dB (run M). model/fossa_tb.sv checks the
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

Integration notes
-----------------

- Clock: clk high is ph1. The output must be sampled while clk is high, at or
  after 200 ns into ph1 and before clk falls. Our benches read it 1 ns before
  the fall of ph1, which follows the fall of clk by about 10 ns.
- Reference current: 10 uA sunk from iref. The bias cell filters it with an
  rppd resistor into 2 pF, and every OTA current is a ratio to it.
- vcm: each switched branch charges its plate to vcm every phase, so vcm must
  come from a low-impedance buffer (the benches use 1.5 V through 100 Ohm).
  2 pF of cap_cmim decouples it inside.
- Start-up: the CMFB control nodes have no DC path, and the filter starts from
  whatever charge they hold. The CMFB loops recover from any output state
  within the 20 us shown above, so the first 20 us of output after power-up or
  after the clock starts should be discarded.
- Input common mode: 1.5 V, equal to vcm. The input branches sample against
  vcm, so an input common mode away from vcm reaches the virtual grounds. The
  filter was run only with the input common mode at 1.5 V.
