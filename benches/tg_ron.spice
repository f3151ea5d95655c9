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
let ron = 1m / abs(i(vdrop))
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
rusage totanalysis > cpu_time.txt
.endc

.end
