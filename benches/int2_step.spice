* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm_source 0 1.5
rcm vcm_source vcm 100

* CLOCK: clk high 48%, the measured ph1
* The second run holds clk high through two more periods: vstretch fills two
* low intervals edge for edge, which stretches the measured ph1 to 1.24 us.
.param stretch=0
vclk clk_a 0 pulse(0 {vdd} 100n 2n 2n 238n 500n)
vstretch clk_source clk_a pwl(0 0 5.84u 0 5.842u {stretch*vdd} 6.1u {stretch*vdd} 6.102u 0
+ 6.34u 0 6.342u {stretch*vdd} 6.6u {stretch*vdd} 6.602u 0)
rclk clk_source clk 50

* STIMULUS: 1.55 V differential on the K5 inputs in the ph2 before 5.601 us;
* OTA 2 takes K5/(CB + K4) = 8/31 of it in that ph1, a 400 mV step
* The step follows a 5 us pre-roll instead of the usual 10 us, which moved
* settle_ns by less than 0.04 ns at ss_hot and ss_cold.
vs1p s1p 0 pwl(0 1.5 5.4u 1.5 5.41u 0.725)
vs1n s1n 0 pwl(0 1.5 5.4u 1.5 5.41u 2.275)
rs1p s1p k5p 1k
rs1n s1n k5n 1k
vinp sinp 0 1.5
vinn sinn 0 1.5
rinp sinp inp 1k
rinn sinn inn 1k

* FILTER BLOCKS, the K5 inputs taken from the stimulus instead of OTA 1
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
xsc1 inp inn outp outn vcm vcm vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vg1p vg1n v1p v1n fossa_sc1
xota1 vg1p vg1n vcm nbias ph1 ph1b ph2 ph2b vdd vss v1p v1n fossa_ota
xsc2 k5p k5n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vg2p vg2n outp outn fossa_sc2
xota2 vg2p vg2n vcm nbias ph1 ph1b ph2 ph2b vdd vss outp outn fossa_ota
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u

.ic v(vg1p)=1.5 v(vg1n)=1.5 v(vg2p)=1.5 v(vg2n)=1.5 v(v1p)=1.5 v(v1n)=1.5 v(outp)=1.5 v(outn)=1.5
.ic v(xota1.xp)={vdd-0.82} v(xota1.xn)={vdd-0.82} v(xota2.xp)={vdd-0.82} v(xota2.xn)={vdd-0.82}
.ic v(xota1.pctl)={vdd-0.91} v(xota2.pctl)={vdd-0.91} v(xota1.nctl)=0.79 v(xota2.nctl)=0.79
