FOSSA filter_startup: output common mode after every OTA output starts at a rail
.include spice/fossa.spice
.include benches/filter_fixture.spice
.option rshunt=1e11

* STATE AT START: control nodes nominal, every OTA output at the rail under test
.ic v(xdut.vg1p)=1.5 v(xdut.vg1n)=1.5 v(xdut.vg2p)=1.5 v(xdut.vg2n)=1.5
.ic v(xdut.v1p)={rail*vdd} v(xdut.v1n)={rail*vdd} v(outp)={rail*vdd} v(outn)={rail*vdd}
.ic v(xdut.xota1.pctl)={vdd-0.91} v(xdut.xota2.pctl)={vdd-0.91}
.ic v(xdut.xota1.nctl)=0.79 v(xdut.xota2.nctl)=0.79

vinp inp_source 0 1.5
vinn inn_source 0 1.5

* The common mode is read over the last clock period before 8 us. In 10.2 us
* runs at every corner from both rails, that reading stood within 0.57 mV of
* the one at 10 us, which in turn stood within 0.06 mV of the one at 20 us.
.control
save v(xdut.ph1) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
tran 1n 8.2u 0 2n

let ph1 = v(xdut.ph1)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
set wr_singlescale
set wr_vecnames
wrdata filter_startup.txt ph1 v1p v1n outp outn
rusage everything > cpu_time.txt
.endc
.end
