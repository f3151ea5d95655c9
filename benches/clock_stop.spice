FOSSA clock_stop: hold and recovery with the clock stopped, held high or low
.include spice/fossa.spice
.include benches/filter_ic.spice
* rshunt of 1e15 Ohm so that only the devices leak the floating nodes while
* the clock stands; the operating point at tt needs shunt=1e11
.param shunt=1e15
.option rshunt={shunt}

* hold=1 stops clk high (ph1 on), hold=0 stops it low (ph2 on), for stop_length;
* a whole number of periods keeps the restart in the held level
.param period=500n
.param hold=1
.param tplus={20.1*period}
.param tstop={(60.95-0.5*hold)*period}
.param stop_length=100u
.param tstart={tstop+stop_length}
.csparam period={period}
.csparam hold={hold}
.csparam tplus={tplus}
.csparam tstop={tstop}
.csparam tstart={tstart}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm_source 0 1.5
rcm vcm_source vcm 100

* CLOCK, 2 MHz through 50 Ohm with 2 ns edges, stopped from tstop to tstart
* Both instants fall inside a pulse of the held level, so the clock source
* never steps.
vclkunit clk_unit 0 pulse(0 1 {period/5} 2n 2n {0.5*period-2n} {period})
bclk clk_source 0 v=v(vdd)*((time > tstop && time < tstart) ? hold : v(clk_unit))
rclk clk_source clk 50

* STIMULUS: +100 mV differential after a 20-period pre-roll, through 1 kOhm
vinp inp_source 0 pwl(0 1.5 {tplus} 1.5 {tplus+20n} 1.55)
vinn inn_source 0 pwl(0 1.5 {tplus} 1.5 {tplus+20n} 1.45)
rinp inp_source inp 1k
rinn inn_source inn 1k

* FILTER AND ADC LOAD, trim code 0 (every trim bit at vss)
xdut inp inn outp outn clk iref vcm vdd vss vss vss vss vss vss vss vss fossa
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u

.control
save v(clk) v(xdut.ph1) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.xota1.xp) v(xdut.xota1.xn) v(xdut.xota2.xp) v(xdut.xota2.xn) v(xdut.xota1.xref) v(xdut.xota2.xref)
+ v(xdut.xota1.pctl) v(xdut.xota2.pctl) v(xdut.xota1.nctl) v(xdut.xota2.nctl)
+ v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n)
let tend = tstart + 60 * period
let tmax = period / 50
tran 1n $&tend 0 $&tmax

let ph1 = v(xdut.ph1)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let x1p = v(xdut.xota1.xp)
let x1n = v(xdut.xota1.xn)
let x2p = v(xdut.xota2.xp)
let x2n = v(xdut.xota2.xn)
let xref1 = v(xdut.xota1.xref)
let xref2 = v(xdut.xota2.xref)
let pctl1 = v(xdut.xota1.pctl)
let pctl2 = v(xdut.xota2.pctl)
let nctl1 = v(xdut.xota1.nctl)
let nctl2 = v(xdut.xota2.nctl)
let vg1p = v(xdut.vg1p)
let vg1n = v(xdut.vg1n)
let vg2p = v(xdut.vg2p)
let vg2n = v(xdut.vg2n)
set wr_singlescale
set wr_vecnames
wrdata clock_stop.txt ph1 outp outn v1p v1n x1p x1n x2p x2n xref1 xref2 pctl1 pctl2 nctl1 nctl2 vg1p vg1n vg2p vg2n
echo "period = $&period" > clock_stop.par
echo "plus = $&tplus" >> clock_stop.par
echo "stop = $&tstop" >> clock_stop.par
echo "start = $&tstart" >> clock_stop.par
echo "hold = $&hold" >> clock_stop.par
rusage everything > cpu_time.txt
.endc
.end
