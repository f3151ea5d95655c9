FOSSA clock_settle1: OTA 1 settling a 400 mV step with its switched-capacitor load at any clock
.option rshunt=1e11
.param period=500n
.csparam period={period}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm_source 0 1.5
rcm vcm_source vcm 100

* CLOCK: clk high 52%, so the measured ph2 gets 48% of the period
* The second run holds clk low through two more periods: vstretch cancels
* two high pulses edge for edge, which stretches the measured ph2 to 2.48 periods.
.param stretch=0
vclk clk_a 0 pulse(0 {vdd} {period/5} 2n 2n {0.52*period-2n} {period})
vstretch clk_source clk_a pwl(0 0 {21.2*period} 0 {21.2*period+2n} {-stretch*vdd} {21.72*period} {-stretch*vdd} {21.72*period+2n} 0
+ {22.2*period} 0 {22.2*period+2n} {-stretch*vdd} {22.72*period} {-stretch*vdd} {22.72*period+2n} 0)
rclk clk_source clk 50

* STIMULUS: one sampling period of 0.667 V differential on K1 and K6, sampled in
* the ph1 that ends 20.72 periods in and integrated by OTA 1 in that ph2 as a 400 mV step
vinp sinp 0 pwl(0 1.5 {20.4*period} 1.5 {20.4*period+10n} 1.1667 {21.4*period} 1.1667 {21.4*period+10n} 1.5)
vinn sinn 0 pwl(0 1.5 {20.4*period} 1.5 {20.4*period+10n} 1.8333 {21.4*period} 1.8333 {21.4*period+10n} 1.5)
vfbp sfbp 0 pwl(0 1.5 {20.4*period} 1.5 {20.4*period+10n} 1.8333 {21.4*period} 1.8333 {21.4*period+10n} 1.5)
vfbn sfbn 0 pwl(0 1.5 {20.4*period} 1.5 {20.4*period+10n} 1.1667 {21.4*period} 1.1667 {21.4*period+10n} 1.5)
rinp sinp inp 1k
rinn sinn inn 1k
rfbp sfbp fbp 1k
rfbn sfbn fbn 1k

* FILTER BLOCKS, the K6 inputs taken from the stimulus instead of OTA 2
xbias iref vcm vdd vss nbias fossa_bias
xclk clk vdd vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fossa_clkgen

* CLOCK LINES, the wire load estimates of the filter top
xwph1 ph1 vss cparasitic c=150f
xwph1b ph1b vss cparasitic c=150f
xwph2 ph2 vss cparasitic c=150f
xwph2b ph2b vss cparasitic c=150f
xwph1e ph1e vss cparasitic c=30f
xwph1eb ph1eb vss cparasitic c=30f
xwph2e ph2e vss cparasitic c=30f
xwph2eb ph2eb vss cparasitic c=30f
* trim outputs at vcm, as at code 0
xsc1 inp inn fbp fbn vcm vcm vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vg1p vg1n v1p v1n fossa_sc1
xota1 vg1p vg1n vcm nbias ph1 ph1b ph2 ph2b vdd vss v1p v1n fossa_ota
xsc2 v1p v1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vg2p vg2n outp outn fossa_sc2
xota2 vg2p vg2n vcm nbias ph1 ph1b ph2 ph2b vdd vss outp outn fossa_ota
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u

.ic v(vg1p)=1.5 v(vg1n)=1.5 v(vg2p)=1.5 v(vg2n)=1.5 v(v1p)=1.5 v(v1n)=1.5 v(outp)=1.5 v(outn)=1.5
.ic v(xota1.xp)={vdd-0.82} v(xota1.xn)={vdd-0.82} v(xota2.xp)={vdd-0.82} v(xota2.xn)={vdd-0.82}
.ic v(xota1.pctl)={vdd-0.91} v(xota2.pctl)={vdd-0.91} v(xota1.nctl)=0.79 v(xota2.nctl)=0.79

.control
save v(ph2) v(ph2e) v(v1p) v(v1n) v(xota1.xp) v(xota1.xn) v(xota1.xref)
set wr_singlescale
set wr_vecnames
let tmax = period / 500
let tstop = 22.4 * period
let tlong = 23.4 * period
echo "period = $&period" > settle.par

* NORMAL RUN, 48% phase
tran 0.5n $&tstop 0 $&tmax
let phase = v(ph2)
let early = v(ph2e)
let outp = v(v1p)
let outn = v(v1n)
let xp = v(xota1.xp)
let xn = v(xota1.xn)
let xref = v(xota1.xref)
wrdata settle_normal.txt phase early outp outn xp xn xref

* STRETCHED RUN, same stimulus
rusage everything > cpu_time_1.txt
alterparam stretch=1
reset
tran 0.5n $&tlong 0 $&tmax
let phase = v(ph2)
let outp = v(v1p)
let outn = v(v1n)
wrdata settle_long.txt phase outp outn
rusage everything > cpu_time.txt
.endc
.end
