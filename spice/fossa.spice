* FOSSA switched-capacitor Butterworth low-pass, 100 kHz at fs 2 MHz

.subckt fossa inp inn outp outn clk iref vcm vdd vss trim6 trim5 trim4 trim3 trim2 trim1 trim0

* BIAS AND CLOCKS
xbias iref vcm vdd vss nbias fossa_bias
xclk clk vdd vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fossa_clkgen

* OFFSET TRIM, static code set at test; trim6 is the sign
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd vss trimp trimn fossa_trim

* CLOCK LINES, wire load estimates
* Full phases run about 1.5 mm past both SC networks and all four CMFB cells,
* early phases about 300 um to the virtual-ground switches, at 0.1 fF/um.
xwph1 ph1 vss cparasitic c=150f
xwph1b ph1b vss cparasitic c=150f
xwph2 ph2 vss cparasitic c=150f
xwph2b ph2b vss cparasitic c=150f
xwph1e ph1e vss cparasitic c=30f
xwph1eb ph1eb vss cparasitic c=30f
xwph2e ph2e vss cparasitic c=30f
xwph2eb ph2eb vss cparasitic c=30f

* FIRST INTEGRATOR, integrates in ph2
xsc1 inp inn outp outn trimp trimn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vg1p vg1n v1p v1n fossa_sc1
xota1 vg1p vg1n vcm nbias ph1 ph1b ph2 ph2b vdd vss v1p v1n fossa_ota

* SECOND INTEGRATOR, integrates in ph1, output valid at the end of ph1
xsc2 v1p v1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vg2p vg2n outp outn fossa_sc2
xota2 vg2p vg2n vcm nbias ph1 ph1b ph2 ph2b vdd vss outp outn fossa_ota

.ends fossa
