* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm_source 0 1.5
rcm vcm_source vcm 100

* CLOCK, 2 MHz through 50 Ohm with 2 ns edges
vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
rclk clk_source clk 50

* INPUTS THROUGH 1 KOHM
rinp inp_source inp 1k
rinn inn_source inn 1k

* FILTER AND ADC LOAD, trim code 0 (every trim bit at vss)
xdut inp inn outp outn clk iref vcm vdd vss vss vss vss vss vss vss vss fossa
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u
