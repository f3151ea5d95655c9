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
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=enb dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=b dir=inout}
L 7 -60 -40 -80 -40 {}
T {a} -55 -46 0 0 0.2 0.2 {}
L 7 -60 -20 -80 -20 {}
T {en} -55 -26 0 0 0.2 0.2 {}
L 7 -60 0 -80 0 {}
T {enb} -55 -6 0 0 0.2 0.2 {}
L 7 -60 20 -80 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
L 7 -60 40 -80 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
L 7 60 -40 80 -40 {}
T {b} 55 -46 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
