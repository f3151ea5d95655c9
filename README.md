# FOSSA

FOSSA is a fully differential switched-capacitor low-pass filter for the
load-current telemetry channel of a power-management chip. It is a second-order
Fleischer-Laker biquad with a Butterworth response, fc = 100 kHz at fs = 2 MHz,
built as hard IP on IHP SG13G2 with sg13_hv MOS and cap_cmim capacitors. It runs
from 3.0 to 3.6 V over -40 to 125 C and takes the 2 MHz clock, a 10 uA
reference current and a 1.5 V common-mode reference from the chip.

The first stage of each OTA is a current-source-loaded pair, whose output common
mode has no value of its own. A switched-capacitor CMFB, refreshed every phase
from the sensed first-stage outputs, sets the gate bias of those loads (node
pctl). A second CMFB of the same cell sets the output common mode through the
second-stage sinks (node nctl).

The output offset is trimmed once at test in the charge domain. A static
sign-magnitude code on trim[6:0] sets a voltage from an R-2R ladder of vcm
(fossa_trim), and one unit capacitor a side samples it beside K1, so the
correction is a resistor ratio of vcm times a capacitor ratio and tracks the
offset that it cancels.

## Block diagram

```
 clk ──► fossa_clkgen ──► ph1 ph1e ph2 ph2e and complements ──► every switch
 iref ─► fossa_bias ────► nbias ─────────────────────────────► both OTAs (each holds its own replicas)
 vcm ──────────────────────────────────────────────────────► SC networks, output CMFB
 trim[6:0] ─► fossa_trim ─► trimp, trimn ────────────────────► trim unit of fossa_sc1

 inp/inn ─1k─► fossa_sc1 ──► fossa_ota (1) ──► fossa_sc2 ──► fossa_ota (2) ──► outp/outn ─► 1 pF each
               (K1 C, K6 C, Ct, CA)   ▲         (K5 C, K4 C, CB)                    │
                                      └──────────────── K6 branch ──────────────────┘
```

| cell | view | contents |
|---|---|---|
| fossa_bias | xschem | 10 uA reference diode with its filter, MIM decoupling of nbias and vcm |
| fossa_ota | xschem; drawn in Magic by layout/fossa_ota.tcl | two-stage Miller OTA with two fossa_cmfb and the replicas that bias its loads (pbias) and its second stage (xref) |
| fossa_cmfb | xschem | switched-capacitor CMFB: two sense capacitors, two refresh banks |
| fossa_clkgen | xschem, typed out by xschem/clkgen_sheet.py | non-overlapping phases, early phases, complements |
| fossa_tg | xschem | transmission gate |
| fossa_sc1, fossa_sc2 | xschem, typed out by xschem/sc_networks.py | unit-capacitor arrays with their switches, and the trim unit in fossa_sc1 |
| fossa_trim | xschem, typed out by xschem/trim_sheet.py | offset trim: R-2R ladder of rppd from vcm to vss, attenuator, sign exchange, 1 pF hold capacitors |
| fossa | hand-written SPICE (spice/fossa.spice) | the filter |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| clk | input | 2 MHz, 0 to vdd, duty 48 to 52% |
| iref | input | 10 uA sunk into the filter |
| vcm | input | 1.5 V reference, decoupled inside |
| trim6 to trim0 | input | offset trim code, static levels of vdd (0 or vdd); trim6 is the sign (high moves the output down), trim5 to trim0 the magnitude |
| inp, inn | input | differential input, common mode 1.5 V, 1 Vpp differential full scale |
| outp, outn | output | differential output, common mode 1.5 V, valid at the end of ph1 (clk high) |

## Results

The datasheet (doc/datasheet.rst) gives the ports, operating conditions, every
row with its view and run, the plots, the noise estimate, the area and the
real-number model. The figures below come from run F, `.ci/run` on a fresh
clone of commit 02cf390 with an empty HOME on 8 cores on 2026-12-26, which ran
`signoff run` on signoff/fossa_ota.toml and signoff/fossa.toml. The commits
after 02cf390 change only the documents. fossa_ota is the
extracted view, the netlist of `make pex` from the drawn layout with parallel
fingers merged, and fossa_bias, fossa_clkgen, fossa_tg, fossa_sc1, fossa_sc2
and fossa_trim are schematics. "Extracted" below means exactly that mix. "Model"
is the real-number model in Icarus, with its parameters from block runs of the
same netlists at the same corner. The worst figure is over the
row's own corners, and a row whose corners leave out tt shows no tt figure.

| row | limit | figure at tt | worst over its corners | view | run |
|---|---|---|---|---|---|
| dc_gain | -0.3 to 0.3 dB | 0.0020 dB | 0.0038 dB (ss_cold) | extracted | F, filter_dc |
| out_cm | 1.48 to 1.52 V | 1.5039 V | 1.5040 V (ff_cold) | extracted | F, filter_dc |
| idd | 650 uA or less | 609.2 uA | tt only | extracted | F, filter_dc |
| gain_100k | -3.5 to -2.5 dB | -3.027 dB | tt only | extracted | F, filter_sine |
| startup_cm | 1.48 to 1.52 V | 1.5025 V (rail 0), 1.5028 V (rail 1) | 1.5047 V (ff_cold, rail 1) | extracted | F, filter_startup |
| ota_offset | sigma 2.5 mV or less, 30 seeds | 1.52 mV | tt only | extracted | F, ota_offset |
| pm_diff_int1 | 60 deg or more | | 77.5 deg (ss_hot, phase 1) | extracted | F, int1_loop |
| pm_cmfb_int1 | 45 deg or more | | 89.9 deg (ss_hot, phase 1) | extracted OTA, averaged SC-CMFB | F, int1_loop |
| pm_cmout_int1 | 45 deg or more | | 114.7 deg (ss_hot, phase 1) | extracted OTA, averaged SC-CMFB | F, int1_loop |
| pm_diff_int2 | 60 deg or more | | 69.5 deg (ss_hot, phase 1) | extracted | F, int2_loop |
| pm_cmfb_int2 | 45 deg or more | | 89.9 deg (ss_hot, phase 2) | extracted OTA, averaged SC-CMFB | F, int2_loop |
| pm_cmout_int2 | 45 deg or more | | 110.8 deg (ss_hot, phase 1) | extracted OTA, averaged SC-CMFB | F, int2_loop |
| settle_int1 | 200 ns or less | | 148.9 ns (ss_hot) | extracted | F, int1_settle |
| settle_int2 | 200 ns or less | | 145.6 ns (ss_hot) | extracted | F, int2_settle |
| model_gain_100k (stretch) | -3.5 to -2.5 dB | -3.030 dB | tt only | model | F, model |
| model_error_db (goal) | 0.2 dB or less | 0.0034 dB | tt only | model against extracted | F, model and filter_sine |
| thd (stretch) | -60 dB or less | -143.4 dB (the transistors read -108.7 dB in `make thd`, the datasheet's run T, on the tree without the trim) | tt only | model | F, model |
| noise (stretch) | 150 uVrms or less | 105.9 uVrms, an estimate | tt only | extracted, estimate from .noise and kT/C | F, filter_noise |

startup_cm is read over the last clock period before 8 us, earlier than the
20 us that the row names. The loop margins are read by the Nyquist criterion
(doc/cmfb_loops.rst). In
those runs each SC-CMFB is replaced by its averaged DC law (a controlled source
behind 1/(2 Cr fs)), so pm_cmfb and pm_cmout show the OTA's loops around an
averaged CMFB. The clocked loops are judged by the cm_step rows below, in the
running filter. The
project adds its own rows for the blocks, the loops' operating points, the
common-mode steps, the mismatch of the output common mode, the offset trim and
the model's gain at 100 kHz, which gates where the stretch row on the same
figure does not.

| row | limit | figure at tt | worst over its corners | view | run |
|---|---|---|---|---|---|
| model_gain_tt | -3.5 to -2.5 dB | -3.030 dB | tt only | model | F, model |
| ota_out_cm_mismatch | -20 to 20 mV, every one of 30 seeds | from -7.24 to 11.58 mV | tt only | extracted | F, ota_offset |
| ota_out_cm_sigma | 4 mV or less, 30 seeds | 4.19 mV, missed, on signoff/pending | tt only | extracted | F, ota_offset |
| cm_step_pctl | 1% or less left after 40 phases | | 0.0034% (ss_cold, OTA 2) | extracted | F, cm_step |
| cm_step_pctl_overshoot | 10% or less | | 0.00011% (ss_hot, OTA 2) | extracted | F, cm_step |
| cm_step_nctl | 1% or less left after 40 phases | | 0.0080% (ss_cold, OTA 1) | extracted | F, cm_step |
| cm_step_nctl_overshoot | 10% or less | | 0.017% (ss_cold, OTA 1) | extracted | F, cm_step |
| loop_xcm_int1, loop_xcm_int2 | -50 to 50 mV | | 0.08 mV (ss_cold) | extracted | F, int1_loop, int2_loop |
| loop_outcm_int1, loop_outcm_int2 | -50 to 50 mV | | 1.74 mV (ss_hot) | extracted | F, int1_loop, int2_loop |
| gm_low_cmfb_int2 | 6 dB or more | | 50.0 dB (ss_cold) | extracted OTA, averaged SC-CMFB | F, int2_loop |
| tg_ron | 1000 Ohm or less, 0.9 to 2.1 V | | 916 Ohm (ss_hot) | schematic | F, tg_ron |
| clk_gap_min, clk_gap_max | 4 ns or more, 12 ns or less | 6.59 ns | 4.59 ns (ff_cold), 10.27 ns (ss_hot) | schematic | F, clkgen |
| clk_lead_min, clk_lead_max | 2 to 5 ns | 3.05 ns | 2.25 ns (ff_cold), 4.49 ns (ss_hot) | schematic | F, clkgen |
| clk_edge | 3 ns or less | 1.58 ns | 2.33 ns (ss_hot) | schematic | F, clkgen |
| clk_overlap | 1 | 1 | 1 | schematic | F, clkgen |
| clk_idd | 60 uA or less | 38.4 uA | tt only | schematic | F, clkgen |
| trim_step | 0.3 to 0.5 mV | 0.3860 mV (die 0), 0.3855 mV (die 1) | tt only | extracted | F, filter_trim |
| trim_dnl | -0.2 to 0.2 step | -0.050 step (die 0), +0.014 step (die 1) | tt only | extracted | F, filter_trim |
| trim_inl | -0.2 to 0.2 step | +0.050 step (die 0), -0.032 step (die 1) | tt only | extracted | F, filter_trim |
| trim_range | 20.2 mV or more | 24.32 mV (die 0), 24.29 mV (die 1) | tt only | extracted | F, filter_trim |
| trim_residual | -0.35 to 0.35 mV | +0.0048 mV (die 0, code 0), +0.140 mV (die 1, code +17) | tt only | extracted | F, filter_trim |
| trim_dac_span | 110 mV or more | 164.06 mV | 164.05 mV (ss_hot) | schematic | F, trim_dac |
| trim_vcm_current | 2 uA or less | 1.516 uA | 1.701 uA (ff_cold) | schematic | F, trim_dac |

Each cm_step row reads the worse of the two OTAs in one run a corner, and the
table names that OTA. The trim rows run the tester's procedure (doc/trim.rst)
on two dies, the nominal die (die 0) and mismatch seed 1 (die 1). Die 0
read an untrimmed offset of +0.0048 mV and kept code 0, and die 1 read
-6.402 mV and kept code +17.

The drawn OTA alone (run F, signoff/fossa_ota.toml):

| row or figure | limit | figure | view |
|---|---|---|---|
| DRC (kit deck), LVS | clean | clean | layout |
| ota_out_cm | 1.48 to 1.52 V | 1.5018 V (tt), 1.5004 V (ss_hot), 1.5034 V (ff_cold) | extracted |
| lu_b, metal1_wide_space, metal2_5_wide_space, metal_10um_space, topmetal2_wide_space | 0 | 0 | layout |
| fossa_ota.area_um2 | | 23334 um2 | layout |
| fossa_ota.wiring_fF | | 1143 fF | extracted |

Run F caught every planted fault:

| fault | configuration | caught by | figure in run F |
|---|---|---|---|
| ota_layout_switch_phase | signoff/fossa_ota.toml | LVS of fossa_ota | two NMOS and two PMOS gates on ph2 and ph2b in place of ph1 and ph1b |
| cmfb_senses_outputs | signoff/fossa.toml | loop_outcm_int1 | -1190 to -677.5 mV at its four points, the worst at ss_cold, phase 1 |
| k4_one_unit_short | signoff/fossa.toml | model_gain_tt | -2.200 dB |
| trim_sign_same_side | signoff/fossa.toml | trim_dac_span | -164.05 to -164.06 mV at every corner |

With the sign switches of the trim fault, both full-scale codes put +164 mV on
trimp - trimn, so the code -63 gives the wrong sign and trim_dac_span reads
the negative level.

Run F ended with these verdicts:

```
SIGNOFF PASS fossa_ota: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF OPEN fossa (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt
```

The one failing item is the row ota_out_cm_sigma (4.19 mV against 4 mV),
which is on signoff/pending, so the filter is open and not signed off. The
spec group passed the other 40 of its 41 items, and the goal model_error_db
and the three planted circuit faults passed.

Run F took 2591 s on 8 cores. The spec group of signoff/fossa.toml took
2169 s, and its three planted faults 220 s. The ngspice CPU table that .ci/run
prints sums to 14079.9 s, and the longest deck is filter_sine at 1457.7 s.
That is 2.5 times run E's 5699 s, while the transient Newton iterations that
the run folders report fell from 7.33 million to 5.04 million, filter_trim's
0.33 million included. Run F had the machine to itself, and that machine is
three to four times slower per iteration than run E's: clkgen, whose deck did
not change, made the same 160,109 iterations in 531.6 s against 111.6 s. Run
F is therefore over the 12,000 s budget of ngspice CPU and the 30-minute aim
of CI on this machine (doc/ci_time.rst, section "Run F").

The crossings of the specification's ranges and the power-up runs are in
doc/crossings.rst, the mismatch budget in doc/mismatch.rst, and each design
failure with its cause and fix in doc/design_failures.rst.

## Building and testing

On a fresh machine with the tools and the kit below, the first command installs
the packages that the build uses and runs everything as CI does. Once it is
set up, the second runs the main job and the tests again.

```
bash .ci/run
make test
```

`make` netlists the schematics into build/netlist and runs filter_dc and
filter_sine at tt, printing their figures. `make layout` draws fossa_ota into
build/gds/fossa_ota.gds, and `make pex` extracts it with Magic
(layout/extract.tcl) into build/extracted/fossa_ota.spice, with parallel
fingers merged, which is the netlist that every filter bench simulates.
`make test` netlists, draws and extracts everything from
source, runs the project's own tests (pytest in tests/, which also run the
model's self-checking testbench in Icarus and Verilator) and then `signoff
run` on every configuration in signoff/, the whole filter's last. .ci/run
installs the Python packages and calls `make test`. Outside CI, `make
mismatch` runs the filter on five fixed seeds, `make response` runs
filter_sine at 150, 200 and 500 kHz for the datasheet's magnitude response,
`make thd` runs the whole filter at 10 kHz and 400 mVpp for its distortion,
and `make clock_range`, `make clock_stop`, `make psrr` and `make input_cm`
chart the clock range, a stopped clock, supply rejection and the input
common-mode range (signoff/sweeps/fossa_sweeps.toml, results in the
datasheet). `make trim` runs the trim procedure on 30 fixed seeds, `make
trim_drift` holds each seed's code at -40 and 125 C and at 3.0 and 3.6 V,
`make trim_fullscale` runs filter_dc and filter_sine at both full-scale codes,
and `make trim_codes` reads every code of the nominal die (doc/trim.rst).
doc/plots.py draws the datasheet's plots from a run's records and needs
matplotlib.

The real-number model is model/fossa.sv. The bench "model" (benches/model.py)
runs the block simulations that give its parameters at a corner (capacitor
counts from the netlists, a DC run and an operating point of fossa_ota, a
400 mV step and a larger slewing step of each integrator, and both OTAs as
buffers with the clocks running for their offsets), writes them into
params.svh and runs the model in Icarus (benches/model_run.py). The model
also takes the trim code, with the trim voltages and source resistances from a
DC run of fossa_trim. The bench "filter_noise" (benches/noise.py) makes the
noise estimate from frozen-phase .noise runs plus kT/C. The bench
"filter_trim" (benches/trim.py) trims a die as a tester does, on the nominal
die and mismatch seed 1, and "trim_dac" reads fossa_trim's full-code levels
and its current from vcm at every corner.

signoff/fossa.toml judges the filter, with the extracted fossa_ota in every
bench. signoff/fossa_ota.toml judges the drawn OTA alone: DRC, LVS,
extraction, the project's own LU.b and wide-metal spacing script
(layout/rules.py) and the planted layout fault. signoff/sweeps/fossa_sweeps.toml
is not run in CI. It adds the corners where the specification's ranges cross
(doc/crossings.rst) and the power-up bench.
signoff/fossa.toml holds three planted circuit faults: the first-stage CMFB
sensing the OTA outputs (caught by loop_outcm_int1), the damping branch K4
one unit short on both sides (caught by the model's row model_gain_tt), and
the trim's sign switches wired to the same sides for both signs (caught by
trim_dac_span).

They need xschem, ngspice (45 or later, with OSDI), Magic, Netgen, KLayout,
Icarus Verilog (12 or later), Verilator 5,
the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), Python 3 with NumPy,
pytest and the klayout module, GNU make, and `signoff`, the project's
sign-off command. signoff judges every row of the
specification. Only SIGNOFF PASS, the last line of a `signoff run`, is signed
off. SIGNOFF OPEN means that every failing item is on signoff/pending, which
CI prints.
