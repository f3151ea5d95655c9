v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRANSMISSION GATE} -40 -160 0 0 0.4 0.4 {}
T {Ron under 1 kOhm over 0.9 to 2.1 V at ss_hot} -40 -120 0 0 0.25 0.25 {}
T {5u: carries the low half, 690 Ohm at 0.9 V ss_hot} -60 50 0 0 0.2 0.2 {}
T {18u: sets the 2.1 V end, where the NMOS is off at 3.0 V, 125 C} 140 50 0 0 0.2 0.2 {}
T {minimum L keeps gate charge low} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mp l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.12p ad=6.12p ps=36.68u pd=36.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=enb}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
C {iopin.sym} -200 0 0 0 {name=p6 lab=b}
