FOSSA filter_thd: distortion at 10 kHz and 400 mVpp, sine through 1 kOhm
.include spice/fossa.spice
.include benches/filter_fixture.spice
.include benches/filter_ic.spice
.option rshunt=1e11

* STIMULUS: 400 mVpp differential from 10 us
* The filter settles for 30 us (its start transient decays with 2.3 us), and
* the last two periods, 400 end-of-ph1 samples from 40 us, are analysed.
vinp inp_source 0 sin(1.5 0.1 10k 10u)
vinn inn_source 0 sin(1.5 -0.1 10k 10u)

.control
save v(xdut.ph1) v(inp_source) v(inn_source) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
tran 1n 240.2u 0 2n

let ph1 = v(xdut.ph1)
let inp = v(inp_source)
let inn = v(inn_source)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
set wr_singlescale
set wr_vecnames
wrdata filter_thd.txt ph1 inp inn outp outn v1p v1n
echo "tstart = 40e-6" > filter_thd.par
echo "frequency = 10e3" >> filter_thd.par
echo "periods = 2" >> filter_thd.par
rusage everything > cpu_time.txt
.endc
.end
