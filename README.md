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

## Block diagram

```
 clk ──► fossa_clkgen ──► ph1 ph1e ph2 ph2e and complements ──► every switch
 iref ─► fossa_bias ────► nbias pbias xref ─────────────────► both OTAs
 vcm ──────────────────────────────────────────────────────► SC networks, output CMFB

 inp/inn ─1k─► fossa_sc1 ──► fossa_ota (1) ──► fossa_sc2 ──► fossa_ota (2) ──► outp/outn ─► 1 pF each
               (K1 C, K6 C, CA)       ▲         (K5 C, K4 C, CB)                    │
                                      └──────────────── K6 branch ──────────────────┘
```

| cell | view | contents |
|---|---|---|
| fossa_bias | xschem | 10 uA reference diode, replica diodes for pbias and xref, MIM decoupling |
| fossa_ota | xschem | two-stage Miller OTA with two fossa_cmfb |
| fossa_cmfb | xschem | switched-capacitor CMFB: two sense capacitors, two refresh banks |
| fossa_clkgen | xschem, typed out by xschem/clkgen_sheet.py | non-overlapping phases, early phases, complements |
| fossa_tg | xschem | transmission gate |
| fossa_sc1, fossa_sc2 | xschem, typed out by xschem/sc_networks.py | unit-capacitor arrays with their switches |
| fossa | hand-written SPICE (spice/fossa.spice) | the filter |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| clk | input | 2 MHz, 0 to vdd, duty 48 to 52% |
| iref | input | 10 uA sunk into the filter |
| vcm | input | 1.5 V reference, decoupled inside |
| inp, inn | input | differential input, common mode 1.5 V, 1 Vpp differential full scale |
| outp, outn | output | differential output, common mode 1.5 V, valid at the end of ph1 (clk high) |

## Results

All figures below come from the schematic view (transistors with estimated wire
loads). Run A is `.ci/run` on a clean clone of commit 0f3a71b on 2026-12-25, whose
`signoff run signoff/fossa.toml` ended SIGNOFF OPEN. Rows whose corners leave out tt
take their tt figure from run B, `signoff sim signoff/fossa.toml BENCH --corner tt`
on the same tree. Rows marked open stand on signoff/pending.

| row | limit | figure at tt | worst over its corners | view | run |
|---|---|---|---|---|---|
| dc_gain | -0.3 to 0.3 dB | 0.149 dB | 0.150 dB (ss_hot) | schematic | A, filter_dc |
| out_cm | 1.48 to 1.52 V | 1.4974 V | 1.4953 V (ss_cold) | schematic | A, filter_dc |
| idd | 650 uA or less | 502.9 uA | tt only | schematic | A, filter_dc |
| gain_100k | -3.5 to -2.5 dB | -3.030 dB | tt only | schematic | A, filter_sine |
| startup_cm | 1.48 to 1.52 V | 1.4950 V (rail 0 and 1) | 1.4928 V (ss_cold, rail 0 and 1) | schematic | A, filter_startup |
| ota_offset | sigma 2.5 mV or less, 30 seeds | 1.71 mV | tt only | schematic | A, ota_offset |
| pm_diff_int1 | 60 deg or more | 79.5 / 83.9 deg (phase 1 / 2) | 79.5 deg (ss_hot, phase 1) | schematic | A at its corners; B for tt |
| pm_cmfb_int1 | 45 deg or more | no figure | no figure, open | schematic | A, int1_loop |
| pm_cmout_int1 | 45 deg or more | 116.5 / 117.0 deg | 116.8 deg (ss_hot, phase 1) | schematic | A; B for tt |
| pm_diff_int2 | 60 deg or more | 71.4 / 78.9 deg | 71.9 deg (ss_hot, phase 1) | schematic | A; B for tt |
| pm_cmfb_int2 | 45 deg or more | no figure | no figure, open | schematic | A, int2_loop |
| pm_cmout_int2 | 45 deg or more | 114.1 / 116.5 deg | 114.3 deg (ss_hot, phase 1) | schematic | A; B for tt |
| settle_int1 | 200 ns or less | 113.7 ns | 151.7 ns (ss_hot) | schematic | A; B for tt |
| settle_int2 | 200 ns or less | 90.4 ns | 113.5 ns (ss_hot) | schematic | A; B for tt |
| model_gain_100k (stretch) | -3.5 to -2.5 dB | not built | | model | |
| model_error_db (goal) | 0.2 dB or less | not built, open | | model | |
| thd (stretch) | -60 dB or less | not built | | model | |
| noise (stretch) | 150 uVrms or less | not built | | estimate | |

The project adds its own rows for the blocks and for a case of the second design
review.

| row | limit | figure at tt | worst over its corners | view | run |
|---|---|---|---|---|---|
| ota_out_cm_mismatch | -20 to 20 mV, every one of 30 seeds | mean -8.6 mV, sigma 8.8 mV | -25.5 mV (seed 23), 3 of 30 outside, open | schematic | A, ota_offset |
| tg_ron | 1000 Ohm or less, 0.9 to 2.1 V | 513 Ohm | 916 Ohm (ss_hot) | schematic | A; B for tt |
| clk_gap_min, clk_gap_max | 4 ns or more, 12 ns or less | 6.59 ns | 4.59 ns (ff_cold), 10.27 ns (ss_hot) | schematic | A, clkgen |
| clk_lead_min, clk_lead_max | 2 to 5 ns | 3.05 ns | 2.25 ns (ff_cold), 4.49 ns (ss_hot) | schematic | A, clkgen |
| clk_edge | 3 ns or less | 1.58 ns | 2.33 ns (ss_hot) | schematic | A, clkgen |
| clk_overlap | 1 | 1 | 1 | schematic | A, clkgen |
| clk_idd | 60 uA or less | 38.4 uA | tt only | schematic | A, clkgen |

The loop benches print no pm_cmfb_deg because the loop gain at pctl is negative
at low frequency with the clocks frozen. The analysis and what was tried are in
doc/cmfb_loops.rst.

In run A the whole sign-off took 848 s for the rows and 503 s for the planted
fault on 8 cores. The longest single deck is filter_sine at 542 s of ngspice
analysis time, and the whole-filter decks take 180 to 383 s each.

## Building and testing

`make` netlists the schematics into build/netlist and runs filter_dc and
filter_sine at tt, printing their figures. `make test` netlists everything from
source, runs the project's own tests (pytest in tests/) and then `signoff run`
on every configuration in signoff/. .ci/run installs the Python packages and
calls `make test`.

They need xschem, ngspice (45 or later, with OSDI), the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk), Python 3 with NumPy and pytest, GNU make, and
`signoff`, the project's sign-off command. signoff judges every row of the
specification. Only SIGNOFF PASS, the last line of a `signoff run`, is signed
off. SIGNOFF OPEN means that every failing item is on signoff/pending, which
CI prints.
