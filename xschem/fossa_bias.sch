v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR BIAS} -300 -420 0 0 0.4 0.4 {}
T {nbias is the 10 uA diode; each OTA holds its own replicas} -300 -380 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Md l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {reference diode, the finger of every tail and sink} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -30 0 0 {name=Rf w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kOhm with 2 pF: 4 MHz filter keeps the
iref pin and its noise off the tails and sinks} 230 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -60 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=Cnb model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 200 130 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cvcm model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF on vcm, which feeds every branch reset and the output CMFB} 1030 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 70 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 1000 130 0 0 {name=l24 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vcm}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -220 0 0 {name=p5 lab=nbias}
