* fossa_clkgen with the whole switch load

.param duty=0.48 period=500n edge=2n

* SUPPLY AND CLOCK SOURCE
vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse(0 {vdd} 20n {edge} {edge} {duty*period-edge} {period})
rclk clksrc clk 50

xdut clk vdd vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fossa_clkgen

* The non-overlap latch is bistable; clk starts low, so guide the operating point to ph2
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph1e)=0 v(ph1eb)={vdd} v(ph2)={vdd} v(ph2b)=0 v(ph2e)={vdd} v(ph2eb)=0

* SWITCH LOAD
.subckt switchbank8 en enb vdd vss mid
x1 a1 en enb vdd vss b1 fossa_tg
x2 a2 en enb vdd vss b2 fossa_tg
x3 a3 en enb vdd vss b3 fossa_tg
x4 a4 en enb vdd vss b4 fossa_tg
x5 a5 en enb vdd vss b5 fossa_tg
x6 a6 en enb vdd vss b6 fossa_tg
x7 a7 en enb vdd vss b7 fossa_tg
x8 a8 en enb vdd vss b8 fossa_tg
ra1 a1 mid 1k
ra2 a2 mid 1k
ra3 a3 mid 1k
ra4 a4 mid 1k
ra5 a5 mid 1k
ra6 a6 mid 1k
ra7 a7 mid 1k
ra8 a8 mid 1k
rb1 b1 mid 1k
rb2 b2 mid 1k
rb3 b3 mid 1k
rb4 b4 mid 1k
rb5 b5 mid 1k
rb6 b6 mid 1k
rb7 b7 mid 1k
rb8 b8 mid 1k
.ends switchbank8

vmid mid 0 1.5

xl1a ph1 ph1b vdd vss mid switchbank8
xl1b ph1 ph1b vdd vss mid switchbank8
xl1c ph1 ph1b vdd vss mid switchbank8
xl1d ph1 ph1b vdd vss mid switchbank8
xl1e ph1 ph1b vdd vss mid switchbank8
xl2a ph2 ph2b vdd vss mid switchbank8
xl2b ph2 ph2b vdd vss mid switchbank8
xl2c ph2 ph2b vdd vss mid switchbank8
xl2d ph2 ph2b vdd vss mid switchbank8
xl2e ph2 ph2b vdd vss mid switchbank8
xl1early ph1e ph1eb vdd vss mid switchbank8
xl2early ph2e ph2eb vdd vss mid switchbank8

* WIRE LOAD ESTIMATE
* A full line runs about 1.5 mm past both SC networks and the CMFB cells, an early line about 300 um,
* both at 0.1 fF/um.
xw1 ph1 0 cparasitic C=150f
xw2 ph1b 0 cparasitic C=150f
xw3 ph2 0 cparasitic C=150f
xw4 ph2b 0 cparasitic C=150f
xw5 ph1e 0 cparasitic C=30f
xw6 ph1eb 0 cparasitic C=30f
xw7 ph2e 0 cparasitic C=30f
xw8 ph2eb 0 cparasitic C=30f

.control
save v(vdd) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) i(vdd)
tran 0.05n 1.6u 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata clkgen_waves.txt v(vdd) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) i(vdd)
rusage everything > cpu_time.txt
.endc

.end
