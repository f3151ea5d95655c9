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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Mt l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail 20 uA, two 5 um fingers of the 10 uA bias diode} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Ml[1:0] l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {current-source loads at gm/Id near 5, so little gate
capacitance on pctl; 2 um long for matching and gain} 40 -260 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Ms[1:0] l=2u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
as=11p ad=9.5p ps=64.4u pd=53.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sinks, ten fingers of the bias diode: 100 uA at nctl = nbias} 440 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=Cwo[1:0] model=cparasitic C=20f spiceprefix=X}
T {wire load estimate, outputs to the SC network} 1220 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -130 0 0 {name=l25 lab=outp,outn}
C {lab_pin.sym} 1200 -70 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=Cwx[1:0] model=cparasitic C=5f spiceprefix=X}
T {wire load estimate, first-stage outputs} 1220 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 70 0 0 {name=l27 lab=xn,xp}
C {lab_pin.sym} 1200 130 0 0 {name=l28 lab=vss}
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
C {ipin.sym} -400 -420 0 0 {name=p5 lab=pbias}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=xref}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=ph1}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -400 -340 0 0 {name=p9 lab=ph2}
C {ipin.sym} -400 -320 0 0 {name=p10 lab=ph2b}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p12 lab=vss}
C {opin.sym} -400 -260 0 0 {name=p13 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p14 lab=outn}
