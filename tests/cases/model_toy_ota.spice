* Toy cells for the OTA DC run: a tanh OTA with A0 = 2000, VOS = 300 uV, VCLIP = 1.8 V and VOCM = +15 mV

.subckt cap_cmim plus minus w=1e-6 l=1e-6
c1 plus minus {1.5e-3 * w * l}
.ends

.subckt fossa_bias iref vcm vdd vss nbias
rin iref vss 100k
rbias nbias vss 100k
ibias vdd nbias 8u
.ends

.subckt fossa_cmfb sp sn ref bias ph1 ph1b ph2 ph2b vdd vss ctl
xcs1 sp ctl cap_cmim w=10e-6 l=10e-6 m=1
xcs2 sn ctl cap_cmim w=10e-6 l=10e-6 m=1
xcr1 ap_r ap_l cap_cmim w=5e-6 l=10e-6 m=1
xcr2 an_r an_l cap_cmim w=5e-6 l=10e-6 m=1
xcr3 bp_r bp_l cap_cmim w=5e-6 l=10e-6 m=1
xcr4 bn_r bn_l cap_cmim w=5e-6 l=10e-6 m=1
.ends

.subckt fossa_ota inp inn vcm nbias ph1 ph1b ph2 ph2b vdd vss outp outn
rxref xref vss 1meg
rpbias pbias vss 1meg
bxp xp 0 v = 2.5 - 0.1 * tanh(v(inp) - v(inn))
bxn xn 0 v = 2.5 + 0.1 * tanh(v(inp) - v(inn))
bod od 0 v = 1.8 * tanh(2000 * (v(inp) - v(inn) - 300u) / 1.8)
boutp outp 0 v = v(vcm) + 15m + v(od) / 2
boutn outn 0 v = v(vcm) + 15m - v(od) / 2
xcmx xp xn xref pbias ph1 ph1b ph2 ph2b vdd vss pctl fossa_cmfb
xcmo outp outn vcm nbias ph1 ph1b ph2 ph2b vdd vss nctl fossa_cmfb
.ends
