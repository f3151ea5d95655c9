v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="xschem/symbols.py"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 -60 180 60 180 {}
L 4 -60 -180 -60 180 {}
L 4 60 -180 60 180 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=inp dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=inn dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=fbp dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=fbn dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=trimp dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=trimn dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcm dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ph1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ph1b dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ph1e dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ph1eb dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ph2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=ph2b dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=ph2e dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=ph2eb dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=vdd dir=inout}
B 5 -82.5 157.5 -77.5 162.5 {name=vss dir=inout}
B 5 77.5 -162.5 82.5 -157.5 {name=vgp dir=inout}
B 5 77.5 -142.5 82.5 -137.5 {name=vgn dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=o1p dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=o1n dir=inout}
L 7 -60 -160 -80 -160 {}
T {inp} -55 -166 0 0 0.2 0.2 {}
L 7 -60 -140 -80 -140 {}
T {inn} -55 -146 0 0 0.2 0.2 {}
L 7 -60 -120 -80 -120 {}
T {fbp} -55 -126 0 0 0.2 0.2 {}
L 7 -60 -100 -80 -100 {}
T {fbn} -55 -106 0 0 0.2 0.2 {}
L 7 -60 -80 -80 -80 {}
T {trimp} -55 -86 0 0 0.2 0.2 {}
L 7 -60 -60 -80 -60 {}
T {trimn} -55 -66 0 0 0.2 0.2 {}
L 7 -60 -40 -80 -40 {}
T {vcm} -55 -46 0 0 0.2 0.2 {}
L 7 -60 -20 -80 -20 {}
T {ph1} -55 -26 0 0 0.2 0.2 {}
L 7 -60 0 -80 0 {}
T {ph1b} -55 -6 0 0 0.2 0.2 {}
L 7 -60 20 -80 20 {}
T {ph1e} -55 14 0 0 0.2 0.2 {}
L 7 -60 40 -80 40 {}
T {ph1eb} -55 34 0 0 0.2 0.2 {}
L 7 -60 60 -80 60 {}
T {ph2} -55 54 0 0 0.2 0.2 {}
L 7 -60 80 -80 80 {}
T {ph2b} -55 74 0 0 0.2 0.2 {}
L 7 -60 100 -80 100 {}
T {ph2e} -55 94 0 0 0.2 0.2 {}
L 7 -60 120 -80 120 {}
T {ph2eb} -55 114 0 0 0.2 0.2 {}
L 7 -60 140 -80 140 {}
T {vdd} -55 134 0 0 0.2 0.2 {}
L 7 -60 160 -80 160 {}
T {vss} -55 154 0 0 0.2 0.2 {}
L 7 60 -160 80 -160 {}
T {vgp} 55 -166 0 1 0.2 0.2 {}
L 7 60 -140 80 -140 {}
T {vgn} 55 -146 0 1 0.2 0.2 {}
L 7 60 -120 80 -120 {}
T {o1p} 55 -126 0 1 0.2 0.2 {}
L 7 60 -100 80 -100 {}
T {o1n} 55 -106 0 1 0.2 0.2 {}
T {@symname} 0 -200 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
