FOSSA cm_step: common-mode charge steps on the CMFB control nodes of the clocked filter
.include spice/fossa.spice
.include benches/filter_fixture.spice
.include benches/filter_ic.spice
.option rshunt=1e11

vinp inp_source 0 1.5
vinn inn_source 0 1.5

* CHARGE STEPS, 30 fC each, in the middle of a clock-high half period
* pctl of OTA 1, nctl of OTA 2, nctl of OTA 1, then pctl of OTA 2, each
* followed by 40 phases. 30 fC moves the common mode sensed by a CMFB by about
* 50 mV. The first step follows the 10 us pre-roll, because at ss_cold the
* filter is still settling from its initial state at 6 us.
.param pctl1=10.2u nctl2=20.7u nctl1=31.2u pctl2=41.7u charge=30f width=10n
istep1p 0 xdut.xota1.pctl pulse(0 {charge/width} {pctl1} 0.5n 0.5n {width} 1)
istep2n 0 xdut.xota2.nctl pulse(0 {charge/width} {nctl2} 0.5n 0.5n {width} 1)
istep1n 0 xdut.xota1.nctl pulse(0 {charge/width} {nctl1} 0.5n 0.5n {width} 1)
istep2p 0 xdut.xota2.pctl pulse(0 {charge/width} {pctl2} 0.5n 0.5n {width} 1)

.control
save v(xdut.ph1) v(xdut.ph2) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.xota1.xp) v(xdut.xota1.xn) v(xdut.xota2.xp) v(xdut.xota2.xn)
tran 1n 52u 0 2n

let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let x1p = v(xdut.xota1.xp)
let x1n = v(xdut.xota1.xn)
let x2p = v(xdut.xota2.xp)
let x2n = v(xdut.xota2.xn)
set wr_singlescale
set wr_vecnames
wrdata cm_step.txt ph1 ph2 v1p v1n outp outn x1p x1n x2p x2n
echo "pctl1 = 10.2e-6" > cm_step.par
echo "nctl2 = 20.7e-6" >> cm_step.par
echo "nctl1 = 31.2e-6" >> cm_step.par
echo "pctl2 = 41.7e-6" >> cm_step.par
rusage everything > cpu_time.txt
.endc
.end
