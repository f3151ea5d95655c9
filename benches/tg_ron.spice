* fossa_tg on-resistance over the signal range

* SUPPLY AND GATES
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0

* SWITCH WITH 1 mV ACROSS IT
vlevel a 0 0.9
vdrop a b 1m
xsw a en enb vdd vss b fossa_tg

.control
dc vlevel 0.9 2.1 0.01
let drop = v(a) - v(b)
let current = i(vdrop)
set wr_singlescale
set wr_vecnames
wrdata tg_ron.txt drop current
rusage everything > cpu_time.txt
.endc

.end
