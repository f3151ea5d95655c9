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
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=clk dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=ph1 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=ph1b dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=ph1e dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=ph1eb dir=out}
B 5 77.5 7.5 82.5 12.5 {name=ph2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=ph2b dir=out}
B 5 77.5 47.5 82.5 52.5 {name=ph2e dir=out}
B 5 77.5 67.5 82.5 72.5 {name=ph2eb dir=out}
L 7 -60 -70 -80 -70 {}
T {clk} -55 -76 0 0 0.2 0.2 {}
L 7 -60 -50 -80 -50 {}
T {vdd} -55 -56 0 0 0.2 0.2 {}
L 7 -60 -30 -80 -30 {}
T {vss} -55 -36 0 0 0.2 0.2 {}
L 7 60 -70 80 -70 {}
T {ph1} 55 -76 0 1 0.2 0.2 {}
L 7 60 -50 80 -50 {}
T {ph1b} 55 -56 0 1 0.2 0.2 {}
L 7 60 -30 80 -30 {}
T {ph1e} 55 -36 0 1 0.2 0.2 {}
L 7 60 -10 80 -10 {}
T {ph1eb} 55 -16 0 1 0.2 0.2 {}
L 7 60 10 80 10 {}
T {ph2} 55 4 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
T {ph2b} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
T {ph2e} 55 44 0 1 0.2 0.2 {}
L 7 60 70 80 70 {}
T {ph2eb} 55 64 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
