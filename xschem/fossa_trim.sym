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
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=trim6 dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=trim5 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=trim4 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=trim3 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=trim2 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=trim1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=trim0 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=vcm dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=vdd dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=vss dir=inout}
B 5 77.5 -92.5 82.5 -87.5 {name=trimp dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=trimn dir=out}
L 7 -60 -90 -80 -90 {}
T {trim6} -55 -96 0 0 0.2 0.2 {}
L 7 -60 -70 -80 -70 {}
T {trim5} -55 -76 0 0 0.2 0.2 {}
L 7 -60 -50 -80 -50 {}
T {trim4} -55 -56 0 0 0.2 0.2 {}
L 7 -60 -30 -80 -30 {}
T {trim3} -55 -36 0 0 0.2 0.2 {}
L 7 -60 -10 -80 -10 {}
T {trim2} -55 -16 0 0 0.2 0.2 {}
L 7 -60 10 -80 10 {}
T {trim1} -55 4 0 0 0.2 0.2 {}
L 7 -60 30 -80 30 {}
T {trim0} -55 24 0 0 0.2 0.2 {}
L 7 -60 50 -80 50 {}
T {vcm} -55 44 0 0 0.2 0.2 {}
L 7 -60 70 -80 70 {}
T {vdd} -55 64 0 0 0.2 0.2 {}
L 7 -60 90 -80 90 {}
T {vss} -55 84 0 0 0.2 0.2 {}
L 7 60 -90 80 -90 {}
T {trimp} 55 -96 0 1 0.2 0.2 {}
L 7 60 -70 80 -70 {}
T {trimn} 55 -76 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
