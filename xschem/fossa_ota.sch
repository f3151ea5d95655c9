v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TWO-STAGE MILLER OTA WITH TWO SC CMFB LOOPS} -300 -620 0 0 0.4 0.4 {}
T {the first-stage CMFB compares x with xref and drives the load gates (pctl);
the output CMFB compares outp, outn with vcm and drives the sinks (nctl)} -300 -580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1[1:0] l=1.5u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=10.2p ad=5.7p ps=61.36u pd=30.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input pair, 45 um2 each for 1 mV Vt sigma;
10 uA each at gm/Id near 18} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xn,xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp,inn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Mt l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail 20 uA, two fingers of the 10u/2u bias diode;
40 um2 for the output common mode under mismatch} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Ml[1:0] l=1.5u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
as=4.76p ad=2.66p ps=29.36u pd=14.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {current-source loads at gm/Id near 6.8: high enough to halve
the tail's weight on out_cm, low enough for the offset} 40 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=pctl}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=xn,xp}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M2[1:0] l=0.5u w=70u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
as=15.4p ad=13.3p ps=88.4u pd=73.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {second stage 100 uA each at gm/Id near 8 for the
non-dominant pole with 4 pF; short L keeps x light} 440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=xn,xp}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=outp,outn}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Ms[1:0] l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sinks, ten fingers of the 10u/2u bias diode: 100 uA at nctl = nbias} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=outp,outn}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=nctl}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 800 -230 0 0 {name=Rz[1:0] w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rz 2.1 kOhm, near 1.7/gm2,
moves the Miller zero into the left half-plane} 830 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -260 0 0 {name=l21 lab=xn,xp}
C {lab_pin.sym} 800 -200 0 0 {name=l22 lab=zp,zn}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=Cc[1:0] model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {Cc 1.5 pF: GBW near 14 MHz at tt, 10.6 MHz at ss_hot} 830 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -130 0 0 {name=l23 lab=zp,zn}
C {lab_pin.sym} 800 -70 0 0 {name=l24 lab=outp,outn}
C {fossa_cmfb.sym} 0 500 0 0 {name=xcmx}
T {first-stage CMFB: pctl = x_cm + pbias - xref} -80 380 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 410 0 0 {name=l30 lab=xp}
C {lab_pin.sym} -80 430 0 0 {name=l31 lab=xn}
C {lab_pin.sym} -80 450 0 0 {name=l32 lab=xref}
C {lab_pin.sym} -80 470 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} -80 490 0 0 {name=l34 lab=ph1}
C {lab_pin.sym} -80 510 0 0 {name=l35 lab=ph1b}
C {lab_pin.sym} -80 530 0 0 {name=l36 lab=ph2}
C {lab_pin.sym} -80 550 0 0 {name=l37 lab=ph2b}
C {lab_pin.sym} -80 570 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -80 590 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 80 410 0 1 {name=l40 lab=pctl}
C {fossa_cmfb.sym} 400 500 0 0 {name=xcmo}
T {output CMFB: nctl = out_cm + nbias - vcm} 320 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 320 430 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 320 450 0 0 {name=l52 lab=vcm}
C {lab_pin.sym} 320 470 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 320 490 0 0 {name=l54 lab=ph1}
C {lab_pin.sym} 320 510 0 0 {name=l55 lab=ph1b}
C {lab_pin.sym} 320 530 0 0 {name=l56 lab=ph2}
C {lab_pin.sym} 320 550 0 0 {name=l57 lab=ph2b}
C {lab_pin.sym} 320 570 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 320 590 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 480 410 0 1 {name=l60 lab=nctl}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=ph1}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -400 -340 0 0 {name=p9 lab=ph2}
C {ipin.sym} -400 -320 0 0 {name=p10 lab=ph2b}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p12 lab=vss}
C {opin.sym} -400 -260 0 0 {name=p13 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p14 lab=outn}
T {BIAS REPLICAS} 800 200 0 0 0.3 0.3 {}
T {out_cm - vcm = nctl - nbias, so every replica sits beside the device it stands for
and its NMOS source shares the 10u/2u finger of the tail and sinks} 800 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=Mpb l=1.5u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=7.42p ad=5.32p ps=44.12u pd=29.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pbias: two loads at 20 uA} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 820 430 0 1 {name=l72 lab=pbias}
C {lab_pin.sym} 820 400 0 1 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 550 0 0 {name=Mpc l=1.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
as=15.9p ad=11.4p ps=92.12u pd=61.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {two input devices on vcm hold the source below
at the tail's level, to avoid a length-modulation error} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 520 0 1 {name=l74 lab=pbias}
C {lab_pin.sym} 780 550 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 820 580 0 1 {name=l76 lab=pcas}
C {lab_pin.sym} 820 550 0 1 {name=l77 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=Mps l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pbias source, a copy of the tail} 840 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 670 0 1 {name=l78 lab=pcas}
C {lab_pin.sym} 780 700 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 820 730 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=Mx l=0.5u w=21u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.04p ad=5.04p ps=29.44u pd=29.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {xref: three fingers of the second stage at 30 uA} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l83 lab=xref}
C {lab_pin.sym} 1220 430 0 1 {name=l84 lab=xref}
C {lab_pin.sym} 1220 400 0 1 {name=l85 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 550 0 0 {name=Mxc l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {level shift: the source below sits near the
sinks' drains at 1.5 V instead of at xref} 1240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 520 0 1 {name=l86 lab=xref}
C {lab_pin.sym} 1180 550 0 0 {name=l87 lab=xref}
C {lab_pin.sym} 1220 580 0 1 {name=l88 lab=xcas}
C {lab_pin.sym} 1220 550 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=Mxs l=2u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
as=7.2p ad=7.2p ps=41.44u pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {xref source, three fingers} 1240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 670 0 1 {name=l90 lab=xcas}
C {lab_pin.sym} 1180 700 0 0 {name=l91 lab=nbias}
C {lab_pin.sym} 1220 730 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l93 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=Cpb model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=Cxr model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF each to vdd, the PMOS gates' reference: the
CMFB refresh banks draw charge from these nodes every phase} 1630 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 370 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1600 430 0 0 {name=l95 lab=pbias}
C {lab_pin.sym} 1600 570 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1600 630 0 0 {name=l97 lab=xref}
