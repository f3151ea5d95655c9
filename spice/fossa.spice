* FOSSA switched-capacitor Butterworth low-pass, 100 kHz at fs 2 MHz

.subckt fossa inp inn outp outn clk iref vcm vdd vss

* BIAS AND CLOCKS
xbias iref vcm vdd vss nbias pbias xref fossa_bias
xclk clk vdd vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fossa_clkgen

* FIRST INTEGRATOR, integrates in ph2
xsc1 inp inn outp outn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vg1p vg1n v1p v1n fossa_sc1
xota1 vg1p vg1n vcm nbias pbias xref ph1 ph1b ph2 ph2b vdd vss v1p v1n fossa_ota

* SECOND INTEGRATOR, integrates in ph1, output valid at the end of ph1
xsc2 v1p v1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vg2p vg2n outp outn fossa_sc2
xota2 vg2p vg2n vcm nbias pbias xref ph1 ph1b ph2 ph2b vdd vss outp outn fossa_ota

.ends fossa
