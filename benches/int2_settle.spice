FOSSA int2_settle: OTA 2 settling a 400 mV step with its switched-capacitor load
.option rshunt=1e11

* STEP CIRCUIT, shared with the model's step run
.include benches/int2_step.spice

.control
save v(ph1) v(outp) v(outn) v(xota2.xp) v(xota2.xn) v(xota2.xref)
set wr_singlescale
set wr_vecnames

* NORMAL RUN, 48% phase
tran 0.5n 6.2u 0 1n
let phase = v(ph1)
let xp = v(xota2.xp)
let xn = v(xota2.xn)
let xref = v(xota2.xref)
wrdata settle_normal.txt phase outp outn xp xn xref

* STRETCHED RUN, same stimulus
rusage everything > cpu_time_1.txt
alterparam stretch=1
reset
tran 0.5n 6.9u 0 1n
let phase = v(ph1)
wrdata settle_long.txt phase outp outn
rusage everything > cpu_time.txt
.endc
.end
