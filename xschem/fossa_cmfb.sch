v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCHED-CAPACITOR CMFB} -200 -420 0 0 0.4 0.4 {}
T {ctl settles at cm(sp,sn) + bias - ref; bank a refreshes in ph1 and shares in ph2, bank b the opposite} -200 -380 0 0 0.22 0.22 {}
T {sense 300 fF, twice the sink gate
capacitance it drives through nctl} 460 -250 0 0 0.2 0.2 {}
T {refresh 150 fF, half the sense cap, so ctl moves a third of its error
each phase; the ~17 fF of wiring on each plate scales the DC law by Cr/(Cr+Cp)} 660 -250 0 0 0.2 0.2 {}
T {small TGs: 150 fF needs no speed,
and their charge injection lands on ctl} -200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=Cs[1:0] model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l1 lab=ctl}
C {lab_pin.sym} 500 -120 0 0 {name=l2 lab=sp,sn}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=Cr[3:0] model=cap_cmim w=7.05e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l3 lab=ap_r,an_r,bp_r,bn_r}
C {lab_pin.sym} 700 -120 0 0 {name=l4 lab=ap_l,an_l,bp_l,bn_l}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mnr[3:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=ap_l,an_l,bp_l,bn_l}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ph1,ph1,ph2,ph2}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=ref}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mpr[3:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=ap_l,an_l,bp_l,bn_l}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=ph1b,ph1b,ph2b,ph2b}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=ref}
C {lab_pin.sym} 220 0 0 1 {name=l17 lab=vdd}
T {refresh: left plates to ref} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mnb[3:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=ap_r,an_r,bp_r,bn_r}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=ph1,ph1,ph2,ph2}
C {lab_pin.sym} 420 30 0 1 {name=l22 lab=bias}
C {lab_pin.sym} 420 0 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=Mpb[3:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l24 lab=ap_r,an_r,bp_r,bn_r}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=ph1b,ph1b,ph2b,ph2b}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=bias}
C {lab_pin.sym} 620 0 0 1 {name=l27 lab=vdd}
T {refresh: right plates to bias} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=Mns[3:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=l30 lab=ap_l,an_l,bp_l,bn_l}
C {lab_pin.sym} -20 120 0 0 {name=l31 lab=ph2,ph2,ph1,ph1}
C {lab_pin.sym} 20 150 0 1 {name=l32 lab=sp,sn,sp,sn}
C {lab_pin.sym} 20 120 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 0 {name=Mps[3:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 90 0 1 {name=l34 lab=ap_l,an_l,bp_l,bn_l}
C {lab_pin.sym} 180 120 0 0 {name=l35 lab=ph2b,ph2b,ph1b,ph1b}
C {lab_pin.sym} 220 150 0 1 {name=l36 lab=sp,sn,sp,sn}
C {lab_pin.sym} 220 120 0 1 {name=l37 lab=vdd}
T {share: left plates to the sensed nodes} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=Mnc[3:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 90 0 1 {name=l40 lab=ap_r,an_r,bp_r,bn_r}
C {lab_pin.sym} 380 120 0 0 {name=l41 lab=ph2,ph2,ph1,ph1}
C {lab_pin.sym} 420 150 0 1 {name=l42 lab=ctl}
C {lab_pin.sym} 420 120 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=Mpc[3:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 90 0 1 {name=l44 lab=ap_r,an_r,bp_r,bn_r}
C {lab_pin.sym} 580 120 0 0 {name=l45 lab=ph2b,ph2b,ph1b,ph1b}
C {lab_pin.sym} 620 150 0 1 {name=l46 lab=ctl}
C {lab_pin.sym} 620 120 0 1 {name=l47 lab=vdd}
T {share: right plates to ctl} 400 60 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=sp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=sn}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=bias}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=ph1}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=ph1b}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=ph2}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=ph2b}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p10 lab=vss}
C {opin.sym} -300 -100 0 0 {name=p11 lab=ctl}
