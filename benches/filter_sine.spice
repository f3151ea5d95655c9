FOSSA filter_sine: gain at 100 kHz, sine through 1 kOhm
.include spice/fossa.spice
.include benches/filter_fixture.spice
.include benches/filter_ic.spice
.option rshunt=1e11

* STIMULUS: 0.5 Vpp differential after the 6 us pre-roll, five periods
* freq is 100 kHz for the row; the response sweep sets other values.
.param freq=100k
.csparam freq={freq}
vinp inp_source 0 sin(1.5 0.125 {freq} 6u)
vinn inn_source 0 sin(1.5 -0.125 {freq} 6u)

.control
save v(xdut.ph1) v(inp_source) v(inn_source) v(outp) v(outn) v(xdut.xota1.xref) v(xdut.xota2.xref) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.xota1.xp) v(xdut.xota1.xn) v(xdut.xota2.xp) v(xdut.xota2.xn)
let tstop = 6.2e-6 + 5 / freq
tran 1n $&tstop 0 2n

let ph1 = v(xdut.ph1)
let inp = v(inp_source)
let inn = v(inn_source)
let x1p = v(xdut.xota1.xp)
let x1n = v(xdut.xota1.xn)
let x2p = v(xdut.xota2.xp)
let x2n = v(xdut.xota2.xn)
let xref1 = v(xdut.xota1.xref)
let xref2 = v(xdut.xota2.xref)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
set wr_singlescale
set wr_vecnames
wrdata filter_sine.txt ph1 inp inn outp outn x1p x1n x2p x2n xref1 xref2 v1p v1n
echo "tstart = 6e-6" > filter_sine.par
echo "frequency = $&freq" >> filter_sine.par
rusage everything > cpu_time.txt
.endc
.end
