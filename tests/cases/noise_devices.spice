* Noise of single kit devices: a poly resistor, a fully on switch, a noisy and a noiseless bench resistor
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.option sparse
.temp 27

vsource in 0 dc 1.5 ac 1
vdd vdd 0 3.3
rnoisy in a 1k
rquiet a 0 1meg noisy=0
xpoly a b 0 rppd w=1e-6 l=8e-6 m=1 b=0
xmn b vdd c 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp b 0 c vdd sg13_hv_pmos w=18u l=0.45u ng=1 m=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
cload c 0 1p

.control
set sqrnoise
set filetype=binary
noise v(c) vsource dec 10 1 1g 1
write noise_devices.raw noise1.all
.endc
.end
