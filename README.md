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

RESULTS_TABLE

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
