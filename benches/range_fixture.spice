* SUPPLIES AND REFERENCES
* vdd carries ripple (peak amplitude) from time 0 where a deck asks for it
vdd vdd 0 sin({vdd} {ripple} {ripple_freq} 0 0 0)
vss vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm_source 0 1.5
rcm vcm_source vcm 100

* CLOCK, period and duty from the deck, 2 ns edges through 50 Ohm
* The driver's swing follows vdd, as a gate on the same supply would.
vclkunit clk_unit 0 pulse(0 1 {period/5} 2n 2n {duty*period-2n} {period})
bclk clk_source 0 v=v(vdd)*v(clk_unit)
rclk clk_source clk 50

* INPUTS THROUGH 1 KOHM
rinp inp_source inp 1k
rinn inn_source inn 1k

* FILTER AND ADC LOAD, trim code 0 (every trim bit at vss)
xdut inp inn outp outn clk iref vcm vdd vss vss vss vss vss vss vss vss fossa
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u
