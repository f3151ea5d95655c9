v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NON-OVERLAPPING TWO-PHASE CLOCK} -40 -260 0 0 0.4 0.4 {}
T {Each NOR waits for the late phase of the other side, so an early phase rises only after the opposite late phase has fallen.} -40 -220 0 0 0.25 0.25 {}
T {A phase and its complement leave final inverters sized to their own loads and cross together.} -40 -200 0 0 0.25 0.25 {}
T {The early phases drive the virtual-ground switches and fall 2 to 5 ns before their late phases.} -40 -180 0 0 0.25 0.25 {}
T {input buffer, small because clk comes through 50 Ohm} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpin1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mnin1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {input buffer, drives one input of each NOR} -40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mpin2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=Mnin2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=vss}
T {non-overlap NOR, series PMOS at 4x the NMOS width} -40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mpnor1a l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=xnor1}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=Mpnor1b l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 1 {name=l21 lab=xnor1}
C {lab_pin.sym} 180 600 0 0 {name=l22 lab=ph2}
C {lab_pin.sym} 220 630 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 220 600 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=Mnnor1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=Mnnor1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 580 600 0 0 {name=l30 lab=ph2}
C {lab_pin.sym} 620 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l32 lab=vss}
T {L=3.7u delay inverters set the gap, 4.6 ns ff_cold to 10.3 ns ss_hot} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Mpg10 l=3.7u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l34 lab=s1}
C {lab_pin.sym} 20 930 0 1 {name=l35 lab=g1_0}
C {lab_pin.sym} 20 900 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=Mng10 l=3.7u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 870 0 1 {name=l37 lab=g1_0}
C {lab_pin.sym} 180 900 0 0 {name=l38 lab=s1}
C {lab_pin.sym} 220 930 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l40 lab=vss}
T {L=3.7u delay inverters set the gap, 4.6 ns ff_cold to 10.3 ns ss_hot} -40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mpg11 l=3.7u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=g1_0}
C {lab_pin.sym} 20 1230 0 1 {name=l43 lab=g1_1}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=Mng11 l=3.7u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1170 0 1 {name=l45 lab=g1_1}
C {lab_pin.sym} 180 1200 0 0 {name=l46 lab=g1_0}
C {lab_pin.sym} 220 1230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l48 lab=vss}
T {early predriver} -40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Mpea1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l50 lab=g1_1}
C {lab_pin.sym} 20 1530 0 1 {name=l51 lab=e1n}
C {lab_pin.sym} 20 1500 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=Mnea1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1470 0 1 {name=l53 lab=e1n}
C {lab_pin.sym} 180 1500 0 0 {name=l54 lab=g1_1}
C {lab_pin.sym} 220 1530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 220 1500 0 1 {name=l56 lab=vss}
T {always-on gate stands in for the predriver delay of the complement} -40 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=Mneb1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 1 {name=l57 lab=g1_1}
C {lab_pin.sym} -20 1800 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l59 lab=e1p}
C {lab_pin.sym} 20 1800 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=Mpeb1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 1 {name=l61 lab=g1_1}
C {lab_pin.sym} 180 1800 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 220 1830 0 1 {name=l63 lab=e1p}
C {lab_pin.sym} 220 1800 0 1 {name=l64 lab=vdd}
T {early driver, 8 NMOS switch gates and wire} -40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=Mpef1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2070 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l66 lab=e1n}
C {lab_pin.sym} 20 2130 0 1 {name=l67 lab=ph1e}
C {lab_pin.sym} 20 2100 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2100 0 0 {name=Mnef1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2070 0 1 {name=l69 lab=ph1e}
C {lab_pin.sym} 180 2100 0 0 {name=l70 lab=e1n}
C {lab_pin.sym} 220 2130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 2100 0 1 {name=l72 lab=vss}
T {early complement driver, 8 PMOS gates weigh 2.4x the NMOS} -40 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=Mpefb1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2370 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l74 lab=e1p}
C {lab_pin.sym} 20 2430 0 1 {name=l75 lab=ph1eb}
C {lab_pin.sym} 20 2400 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2400 0 0 {name=Mnefb1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2370 0 1 {name=l77 lab=ph1eb}
C {lab_pin.sym} 180 2400 0 0 {name=l78 lab=e1p}
C {lab_pin.sym} 220 2430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 220 2400 0 1 {name=l80 lab=vss}
T {drives the lead RC, wide enough to stay small beside 9.9k} -40 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=Mpd1a l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2670 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l82 lab=g1_1}
C {lab_pin.sym} 20 2730 0 1 {name=l83 lab=d1a}
C {lab_pin.sym} 20 2700 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2700 0 0 {name=Mnd1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2670 0 1 {name=l85 lab=d1a}
C {lab_pin.sym} 180 2700 0 0 {name=l86 lab=g1_1}
C {lab_pin.sym} 220 2730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 220 2700 0 1 {name=l88 lab=vss}
T {rppd 9.9k with 200 fF MIM sets most of the early lead, which then spreads less over corners} -40 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=Rlead1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l89 lab=d1a}
C {lab_pin.sym} 0 3030 0 1 {name=l90 lab=d1r}
C {sg13g2_pr/cap_cmim.sym} 200 3000 0 0 {name=Clead1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2970 0 1 {name=l91 lab=d1r}
C {lab_pin.sym} 200 3030 0 1 {name=l92 lab=vss}
T {restores the RC ramp and drives both late predrivers} -40 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=Mpd1b l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3270 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l94 lab=d1r}
C {lab_pin.sym} 20 3330 0 1 {name=l95 lab=d1b}
C {lab_pin.sym} 20 3300 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3300 0 0 {name=Mnd1b l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 3270 0 1 {name=l97 lab=d1b}
C {lab_pin.sym} 180 3300 0 0 {name=l98 lab=d1r}
C {lab_pin.sym} 220 3330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 3300 0 1 {name=l100 lab=vss}
T {late predriver} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Mpla1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l102 lab=d1b}
C {lab_pin.sym} 920 30 0 1 {name=l103 lab=l1n}
C {lab_pin.sym} 920 0 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=Mnla1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -30 0 1 {name=l105 lab=l1n}
C {lab_pin.sym} 1080 0 0 0 {name=l106 lab=d1b}
C {lab_pin.sym} 1120 30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l108 lab=vss}
T {always-on gate stands in for the predriver delay of the complement} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=Mnlb1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 270 0 1 {name=l109 lab=d1b}
C {lab_pin.sym} 880 300 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l111 lab=l1p}
C {lab_pin.sym} 920 300 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=Mplb1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 270 0 1 {name=l113 lab=d1b}
C {lab_pin.sym} 1080 300 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1120 330 0 1 {name=l115 lab=l1p}
C {lab_pin.sym} 1120 300 0 1 {name=l116 lab=vdd}
T {late driver, 40 NMOS switch gates and 150 fF, edges 2.3 ns at ss_hot} 860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=Mplf1 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l118 lab=l1n}
C {lab_pin.sym} 920 630 0 1 {name=l119 lab=ph1}
C {lab_pin.sym} 920 600 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 0 {name=Mnlf1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 570 0 1 {name=l121 lab=ph1}
C {lab_pin.sym} 1080 600 0 0 {name=l122 lab=l1n}
C {lab_pin.sym} 1120 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l124 lab=vss}
T {late complement driver at twice the width for 40 PMOS gates} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=Mplfb1 l=0.45u w=26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=8.84p ad=8.84p ps=52.68u pd=52.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 870 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l126 lab=l1p}
C {lab_pin.sym} 920 930 0 1 {name=l127 lab=ph1b}
C {lab_pin.sym} 920 900 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 900 0 0 {name=Mnlfb1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 870 0 1 {name=l129 lab=ph1b}
C {lab_pin.sym} 1080 900 0 0 {name=l130 lab=l1p}
C {lab_pin.sym} 1120 930 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1120 900 0 1 {name=l132 lab=vss}
T {non-overlap NOR, series PMOS at 4x the NMOS width} 860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=Mpnor2a l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1170 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 920 1230 0 1 {name=l135 lab=xnor2}
C {lab_pin.sym} 920 1200 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1200 0 0 {name=Mpnor2b l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1170 0 1 {name=l137 lab=xnor2}
C {lab_pin.sym} 1080 1200 0 0 {name=l138 lab=ph1}
C {lab_pin.sym} 1120 1230 0 1 {name=l139 lab=s2}
C {lab_pin.sym} 1120 1200 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=Mnnor2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1170 0 1 {name=l141 lab=s2}
C {lab_pin.sym} 1280 1200 0 0 {name=l142 lab=ck}
C {lab_pin.sym} 1320 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=Mnnor2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1170 0 1 {name=l145 lab=s2}
C {lab_pin.sym} 1480 1200 0 0 {name=l146 lab=ph1}
C {lab_pin.sym} 1520 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l148 lab=vss}
T {L=3.7u delay inverters set the gap, 4.6 ns ff_cold to 10.3 ns ss_hot} 860 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1500 0 0 {name=Mpg20 l=3.7u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1470 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l150 lab=s2}
C {lab_pin.sym} 920 1530 0 1 {name=l151 lab=g2_0}
C {lab_pin.sym} 920 1500 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1500 0 0 {name=Mng20 l=3.7u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1470 0 1 {name=l153 lab=g2_0}
C {lab_pin.sym} 1080 1500 0 0 {name=l154 lab=s2}
C {lab_pin.sym} 1120 1530 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1120 1500 0 1 {name=l156 lab=vss}
T {L=3.7u delay inverters set the gap, 4.6 ns ff_cold to 10.3 ns ss_hot} 860 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=Mpg21 l=3.7u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1770 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l158 lab=g2_0}
C {lab_pin.sym} 920 1830 0 1 {name=l159 lab=g2_1}
C {lab_pin.sym} 920 1800 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1800 0 0 {name=Mng21 l=3.7u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1770 0 1 {name=l161 lab=g2_1}
C {lab_pin.sym} 1080 1800 0 0 {name=l162 lab=g2_0}
C {lab_pin.sym} 1120 1830 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1120 1800 0 1 {name=l164 lab=vss}
T {early predriver} 860 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2100 0 0 {name=Mpea2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 2070 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 880 2100 0 0 {name=l166 lab=g2_1}
C {lab_pin.sym} 920 2130 0 1 {name=l167 lab=e2n}
C {lab_pin.sym} 920 2100 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2100 0 0 {name=Mnea2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 2070 0 1 {name=l169 lab=e2n}
C {lab_pin.sym} 1080 2100 0 0 {name=l170 lab=g2_1}
C {lab_pin.sym} 1120 2130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1120 2100 0 1 {name=l172 lab=vss}
T {always-on gate stands in for the predriver delay of the complement} 860 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2400 0 0 {name=Mneb2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 2370 0 1 {name=l173 lab=g2_1}
C {lab_pin.sym} 880 2400 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 920 2430 0 1 {name=l175 lab=e2p}
C {lab_pin.sym} 920 2400 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2400 0 0 {name=Mpeb2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 2370 0 1 {name=l177 lab=g2_1}
C {lab_pin.sym} 1080 2400 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1120 2430 0 1 {name=l179 lab=e2p}
C {lab_pin.sym} 1120 2400 0 1 {name=l180 lab=vdd}
T {early driver, 8 NMOS switch gates and wire} 860 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2700 0 0 {name=Mpef2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 2670 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 880 2700 0 0 {name=l182 lab=e2n}
C {lab_pin.sym} 920 2730 0 1 {name=l183 lab=ph2e}
C {lab_pin.sym} 920 2700 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2700 0 0 {name=Mnef2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 2670 0 1 {name=l185 lab=ph2e}
C {lab_pin.sym} 1080 2700 0 0 {name=l186 lab=e2n}
C {lab_pin.sym} 1120 2730 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1120 2700 0 1 {name=l188 lab=vss}
T {early complement driver, 8 PMOS gates weigh 2.4x the NMOS} 860 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3000 0 0 {name=Mpefb2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 2970 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 880 3000 0 0 {name=l190 lab=e2p}
C {lab_pin.sym} 920 3030 0 1 {name=l191 lab=ph2eb}
C {lab_pin.sym} 920 3000 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3000 0 0 {name=Mnefb2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 2970 0 1 {name=l193 lab=ph2eb}
C {lab_pin.sym} 1080 3000 0 0 {name=l194 lab=e2p}
C {lab_pin.sym} 1120 3030 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1120 3000 0 1 {name=l196 lab=vss}
T {drives the lead RC, wide enough to stay small beside 9.9k} 860 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3300 0 0 {name=Mpd2a l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 3270 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 880 3300 0 0 {name=l198 lab=g2_1}
C {lab_pin.sym} 920 3330 0 1 {name=l199 lab=d2a}
C {lab_pin.sym} 920 3300 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3300 0 0 {name=Mnd2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 3270 0 1 {name=l201 lab=d2a}
C {lab_pin.sym} 1080 3300 0 0 {name=l202 lab=g2_1}
C {lab_pin.sym} 1120 3330 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1120 3300 0 1 {name=l204 lab=vss}
T {rppd 9.9k with 200 fF MIM sets most of the early lead, which then spreads less over corners} 1760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=Rlead2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l205 lab=d2a}
C {lab_pin.sym} 1800 30 0 1 {name=l206 lab=d2r}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=Clead2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l207 lab=d2r}
C {lab_pin.sym} 2000 30 0 1 {name=l208 lab=vss}
T {restores the RC ramp and drives both late predrivers} 1760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=Mpd2b l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 270 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l210 lab=d2r}
C {lab_pin.sym} 1820 330 0 1 {name=l211 lab=d2b}
C {lab_pin.sym} 1820 300 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=Mnd2b l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 270 0 1 {name=l213 lab=d2b}
C {lab_pin.sym} 1980 300 0 0 {name=l214 lab=d2r}
C {lab_pin.sym} 2020 330 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l216 lab=vss}
T {late predriver} 1760 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=Mpla2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l218 lab=d2b}
C {lab_pin.sym} 1820 630 0 1 {name=l219 lab=l2n}
C {lab_pin.sym} 1820 600 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=Mnla2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 570 0 1 {name=l221 lab=l2n}
C {lab_pin.sym} 1980 600 0 0 {name=l222 lab=d2b}
C {lab_pin.sym} 2020 630 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l224 lab=vss}
T {always-on gate stands in for the predriver delay of the complement} 1760 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=Mnlb2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 870 0 1 {name=l225 lab=d2b}
C {lab_pin.sym} 1780 900 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1820 930 0 1 {name=l227 lab=l2p}
C {lab_pin.sym} 1820 900 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=Mplb2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 870 0 1 {name=l229 lab=d2b}
C {lab_pin.sym} 1980 900 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 2020 930 0 1 {name=l231 lab=l2p}
C {lab_pin.sym} 2020 900 0 1 {name=l232 lab=vdd}
T {late driver, 40 NMOS switch gates and 150 fF, edges 2.3 ns at ss_hot} 1760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=Mplf2 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1170 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l234 lab=l2n}
C {lab_pin.sym} 1820 1230 0 1 {name=l235 lab=ph2}
C {lab_pin.sym} 1820 1200 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=Mnlf2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1170 0 1 {name=l237 lab=ph2}
C {lab_pin.sym} 1980 1200 0 0 {name=l238 lab=l2n}
C {lab_pin.sym} 2020 1230 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l240 lab=vss}
T {late complement driver at twice the width for 40 PMOS gates} 1760 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=Mplfb2 l=0.45u w=26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=8.84p ad=8.84p ps=52.68u pd=52.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1470 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l242 lab=l2p}
C {lab_pin.sym} 1820 1530 0 1 {name=l243 lab=ph2b}
C {lab_pin.sym} 1820 1500 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=Mnlfb2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1470 0 1 {name=l245 lab=ph2b}
C {lab_pin.sym} 1980 1500 0 0 {name=l246 lab=l2p}
C {lab_pin.sym} 2020 1530 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l248 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vss}
C {opin.sym} -300 -140 0 0 {name=p4 lab=ph1}
C {opin.sym} -300 -120 0 0 {name=p5 lab=ph1b}
C {opin.sym} -300 -100 0 0 {name=p6 lab=ph1e}
C {opin.sym} -300 -80 0 0 {name=p7 lab=ph1eb}
C {opin.sym} -300 -60 0 0 {name=p8 lab=ph2}
C {opin.sym} -300 -40 0 0 {name=p9 lab=ph2b}
C {opin.sym} -300 -20 0 0 {name=p10 lab=ph2e}
C {opin.sym} -300 0 0 0 {name=p11 lab=ph2eb}
