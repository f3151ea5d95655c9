FOSSA int1_settle: OTA 1 settling a 400 mV step with its switched-capacitor load
.option rshunt=1e11

* STEP CIRCUIT, shared with the model's step run
.include benches/int1_step.spice

.control
save v(ph2) v(v1p) v(v1n) v(xota1.xp) v(xota1.xn) v(xota1.xref)
set wr_singlescale
set wr_vecnames

* NORMAL RUN, 48% phase
tran 0.5n 6.2u 0 1n
let phase = v(ph2)
let outp = v(v1p)
let outn = v(v1n)
let xp = v(xota1.xp)
let xn = v(xota1.xn)
let xref = v(xota1.xref)
wrdata settle_normal.txt phase outp outn xp xn xref

* STRETCHED RUN, same stimulus
rusage everything > cpu_time_1.txt
alterparam stretch=1
reset
tran 0.5n 6.7u 0 1n
let phase = v(ph2)
let outp = v(v1p)
let outn = v(v1n)
wrdata settle_long.txt phase outp outn
rusage everything > cpu_time.txt
.endc
.end
