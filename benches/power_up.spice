FOSSA power_up: common modes 30 us after vdd ramps from 0 V in 10 us, every node starting at 0 V
.include spice/fossa.spice
.option rshunt=1e11

* SUPPLY RAMP AND REFERENCES
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm_source 0 1.5
rcm vcm_source vcm 100

* CLOCK, 2 MHz through 50 Ohm with 2 ns edges
* The driver's swing follows the ramping supply, as a gate on the same vdd would.
vclkunit clk_unit 0 pulse(0 1 100n 2n 2n 248n 500n)
bclk clk_source 0 v=v(vdd)*v(clk_unit)
rclk clk_source clk 50

* INPUTS AT VCM THROUGH 1 KOHM
rinp vcm_source inp 1k
rinn vcm_source inn 1k

* FILTER AND ADC LOAD, trim code 0 (every trim bit at vss)
xdut inp inn outp outn clk iref vcm vdd vss vss vss vss vss vss vss vss fossa
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u

.control
save v(vdd) v(clk) v(xdut.ph1) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn) v(xdut.nbias)
+ v(xdut.xota1.xp) v(xdut.xota1.xn) v(xdut.xota2.xp) v(xdut.xota2.xn)
+ v(xdut.xota1.xref) v(xdut.xota2.xref) v(xdut.xota1.pbias) v(xdut.xota2.pbias)
+ v(xdut.xota1.pctl) v(xdut.xota2.pctl) v(xdut.xota1.nctl) v(xdut.xota2.nctl)
+ v(xdut.xota1.tail) v(xdut.xota2.tail) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n)
tran 1n 30.2u 0 2n uic

let ph1 = v(xdut.ph1)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let x1p = v(xdut.xota1.xp)
let x1n = v(xdut.xota1.xn)
let x2p = v(xdut.xota2.xp)
let x2n = v(xdut.xota2.xn)
let xref1 = v(xdut.xota1.xref)
let xref2 = v(xdut.xota2.xref)
let pbias1 = v(xdut.xota1.pbias)
let pbias2 = v(xdut.xota2.pbias)
let pctl1 = v(xdut.xota1.pctl)
let pctl2 = v(xdut.xota2.pctl)
let nctl1 = v(xdut.xota1.nctl)
let nctl2 = v(xdut.xota2.nctl)
let tail1 = v(xdut.xota1.tail)
let tail2 = v(xdut.xota2.tail)
let nbias = v(xdut.nbias)
let vg1p = v(xdut.vg1p)
let vg1n = v(xdut.vg1n)
let vg2p = v(xdut.vg2p)
let vg2n = v(xdut.vg2n)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata power_up.txt ph1 v1p v1n outp outn x1p x1n x2p x2n xref1 xref2
wrdata power_up_nodes.txt supply nbias pbias1 pbias2 pctl1 pctl2 nctl1 nctl2 tail1 tail2 vg1p vg1n vg2p vg2n
rusage everything > cpu_time.txt
.endc
.end
