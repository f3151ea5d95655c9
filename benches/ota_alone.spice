FOSSA ota_alone: output common mode of the OTA alone as a unity-gain buffer
.option rshunt=1e11

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 10u
xdiode nbias nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vcm vcm_source 0 1.5
rcm vcm_source vcm 100

* CLOCKS, 2 MHz, phases 6 ns apart
vph1 ph1_source 0 pulse(0 {vdd} 0 2n 2n 240n 500n)
vph1b ph1b_source 0 pulse({vdd} 0 0 2n 2n 240n 500n)
vph2 ph2_source 0 pulse(0 {vdd} 250n 2n 2n 240n 500n)
vph2b ph2b_source 0 pulse({vdd} 0 250n 2n 2n 240n 500n)
rph1 ph1_source ph1 50
rph1b ph1b_source ph1b 50
rph2 ph2_source ph2 50
rph2b ph2b_source ph2b 50

* OTA AS A BUFFER, each output fed back to the opposite input
xota outn outp vcm nbias ph1 ph1b ph2 ph2b vdd vss outp outn fossa_ota
cloadp outp vss 1p
cloadn outn vss 1p
bcm out_cm 0 v=(v(outp)+v(outn))/2

* outputs start 0.2 V low, so the figure shows the loop settling and not the start
.ic v(outp)=1.3 v(outn)=1.3 v(xota.xp)={vdd-0.82} v(xota.xn)={vdd-0.82}
.ic v(xota.pctl)={vdd-0.91} v(xota.nctl)=0.79

* end of the ph1 that starts at 10 us
.tran 1n 10.3u 0 2n
.meas tran vocm_v find v(out_cm) at=10.242u
.save v(out_cm)
.end
