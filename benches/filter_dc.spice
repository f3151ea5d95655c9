FOSSA filter_dc: DC gain, output common mode and supply current
.include spice/fossa.spice
.include benches/filter_fixture.spice
.include benches/filter_ic.spice
.option rshunt=1e11

* STIMULUS: zero through the 6 us pre-roll, then +100 mV, then -100 mV differential
* The output common mode came within 0.05 mV of its later value by 6 us at tt
* and ss_cold.
* Each level is held 20 samples and read as the final value of a second-order
* fit to its samples from 1 us after its edge. On a 25 us hold at tt the fit
* over the first 10 us gave the same gain within 0.00002 dB.
vinp inp_source 0 pwl(0 1.5 6.05u 1.5 6.07u 1.55 16.05u 1.55 16.07u 1.45 26u 1.45)
vinn inn_source 0 pwl(0 1.5 6.05u 1.5 6.07u 1.45 16.05u 1.45 16.07u 1.55 26u 1.55)

.control
save v(xdut.ph1) v(inp_source) v(inn_source) v(outp) v(outn) i(vdd) v(xdut.xota1.xref) v(xdut.xota2.xref) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.xota1.xp) v(xdut.xota1.xn) v(xdut.xota2.xp) v(xdut.xota2.xn)
tran 1n 26u 0 2n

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
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata filter_dc.txt ph1 inp inn outp outn idd x1p x1n x2p x2n xref1 xref2 v1p v1n
rusage everything > cpu_time.txt
.endc
.end
