v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR BIAS} -300 -420 0 0 0.4 0.4 {}
T {nbias is the 10 uA diode, pbias and xref are diode replicas of the
OTA loads and of the second-stage PMOS at their design currents} -300 -380 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Md l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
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
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=Mn[1:0] l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {10 uA into each replica} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=pbias,xref}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=Mpl l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {replica of one first-stage load at its 10 uA} 440 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 420 -120 0 1 {name=l15 lab=pbias}
C {lab_pin.sym} 420 -150 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=Mpx l=0.5u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.38p ad=2.38p ps=14.68u pd=14.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one finger of the second-stage PMOS at a tenth of its 100 uA} 740 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -180 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -150 0 0 {name=l18 lab=xref}
C {lab_pin.sym} 720 -120 0 1 {name=l19 lab=xref}
C {lab_pin.sym} 720 -150 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=Cpx[1:0] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF decoupling to vdd, the reference of the PMOS gates;
the CMFB refresh banks draw charge from these lines every phase} 1030 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -180 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1000 -120 0 0 {name=l22 lab=pbias,xref}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cvcm model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF on vcm, which feeds every branch reset and the output CMFB} 1030 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 70 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 1000 130 0 0 {name=l24 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vcm}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -220 0 0 {name=p5 lab=nbias}
C {opin.sym} -400 -200 0 0 {name=p6 lab=pbias}
C {opin.sym} -400 -180 0 0 {name=p7 lab=xref}
