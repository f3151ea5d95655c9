* Switched branches and CMFB refresh banks for the fixture: an input branch, a damping branch and a CMFB

.subckt fossa_tg a en enb vdd vss b
.ends

.subckt fossa_cmfb sp sn ref bias ph1 ph1b ph2 ph2b vdd vss ctl
XCs[1] ctl sp cap_cmim w=14.1e-6 l=14.1e-6 m=1
XCs[0] ctl sn cap_cmim w=14.1e-6 l=14.1e-6 m=1
XCr[3] ap_r ap_l cap_cmim w=10e-6 l=10e-6 m=1
XCr[2] an_r an_l cap_cmim w=10e-6 l=10e-6 m=1
XCr[1] bp_r bp_l cap_cmim w=10e-6 l=10e-6 m=1
XCr[0] bn_r bn_l cap_cmim w=10e-6 l=10e-6 m=1
XCw ctl vss cparasitic C=5f
.ends

* Input branch into vgn in ph2, damping branch from outp into vgn in ph1, integrating capacitor, wire loads
.subckt fossa_sc_test inn outp vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vgn
xin_left_in inn ph1 ph1b vdd vss in_l fossa_tg
xin_left_cm vcm ph2 ph2b vdd vss in_l fossa_tg
XCin[1] in_r in_l cap_cmim w=10e-6 l=10e-6 m=1
XCin[0] in_r in_l cap_cmim w=10e-6 l=10e-6 m=1
XCw_in_l in_l vss cparasitic C=22f
xin_right_cm in_r ph1e ph1eb vdd vss vcm fossa_tg
xin_right_vg in_r ph2e ph2eb vdd vss vgn fossa_tg
xdamp_left_in outp ph1 ph1b vdd vss damp_l fossa_tg
xdamp_left_cm vcm ph2 ph2b vdd vss damp_l fossa_tg
XCdamp damp_r damp_l cap_cmim w=10e-6 l=10e-6 m=3
xdamp_right_cm damp_r ph2e ph2eb vdd vss vcm fossa_tg
xdamp_right_vg damp_r ph1e ph1eb vdd vss vgn fossa_tg
XCint vgn outp cap_cmim w=10e-6 l=10e-6 m=1
.ends
