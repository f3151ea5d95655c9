FOSSA psrr: output ripple from 50 mV peak of supply ripple, inputs at 1.5 V
.include spice/fossa.spice
.include benches/range_fixture.spice
.include benches/filter_ic.spice
.option rshunt=1e11

* ripple_freq of 1.99 MHz folds to 10 kHz at the 2 MHz clock
.param period=500n
.param duty=0.5
.param ripple=50m ripple_freq=10k
.csparam period={period}
.csparam ripple={ripple}
.csparam ripple_freq={ripple_freq}

* INPUTS AT 1.5 V
vinp inp_source 0 1.5
vinn inn_source 0 1.5

.control
save v(xdut.ph1) v(vdd) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.xota1.xp) v(xdut.xota1.xn) v(xdut.xota2.xp) v(xdut.xota2.xn) v(xdut.xota1.xref) v(xdut.xota2.xref)
let tstart = 20 * period
let tstop = tstart + 100u + 0.5 * period
let tmax = period / 250
tran 1n $&tstop 0 $&tmax

let ph1 = v(xdut.ph1)
let supply = v(vdd)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let x1p = v(xdut.xota1.xp)
let x1n = v(xdut.xota1.xn)
let x2p = v(xdut.xota2.xp)
let x2n = v(xdut.xota2.xn)
let xref1 = v(xdut.xota1.xref)
let xref2 = v(xdut.xota2.xref)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt ph1 supply outp outn v1p v1n x1p x1n x2p x2n xref1 xref2
echo "period = $&period" > psrr.par
echo "start = $&tstart" >> psrr.par
echo "window = 100e-6" >> psrr.par
echo "ripple = $&ripple" >> psrr.par
echo "ripple_frequency = $&ripple_freq" >> psrr.par
rusage everything > cpu_time.txt
.endc
.end
