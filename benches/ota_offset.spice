FOSSA ota_offset: OTA input-referred offset as a unity-gain buffer, clocks running
.option rshunt=1e11

* SUPPLIES, REFERENCES, CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm_source 0 1.5
rcm vcm_source vcm 100
vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
rclk clk_source clk 50
xbias iref vcm vdd vss nbias fossa_bias
xclk clk vdd vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fossa_clkgen

* OTA AS A BUFFER, each output fed back to the opposite input
xota outn outp vcm nbias ph1 ph1b ph2 ph2b vdd vss outp outn fossa_ota
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u

.ic v(outp)=1.5 v(outn)=1.5 v(xota.xp)={vdd-0.82} v(xota.xn)={vdd-0.82}
.ic v(xota.pctl)={vdd-0.91} v(xota.nctl)=0.79

* The offset is read over the two clock periods after the 6 us pre-roll. On the
* 30 seeds at tt the output common mode read there lay within 13 uV of its
* reading at 11 us, and the offset within 0.1 uV.
.control
save v(ph1) v(outp) v(outn) v(xota.xp) v(xota.xn) v(xota.xref)
tran 1n 7u 0 2n
let ph1 = v(ph1)
let xp = v(xota.xp)
let xn = v(xota.xn)
let xref = v(xota.xref)
set wr_singlescale
set wr_vecnames
wrdata ota_offset.txt ph1 outp outn xp xn xref
rusage everything > cpu_time.txt
.endc
.end
