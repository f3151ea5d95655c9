* written by tests/cases/capcount_cases.py
* synthetic fossa_sc1
.subckt fossa_sc1 inp inn fbp fbn trimp trimn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vgp vgn o1p o1n
xs0 inn ph1 ph1b vdd vss n0 fossa_tg
xs1 vcm ph2 ph2b vdd vss n0 fossa_tg
xs2 n1 ph1e ph1eb vdd vss vcm fossa_tg
xs3 n1 ph2e ph2eb vdd vss vgn fossa_tg
xw0 n0 vss cparasitic C=20f
xc1 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc2 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc3 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc4 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc5 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc6 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xs4 inp ph1 ph1b vdd vss n2 fossa_tg
xs5 vcm ph2 ph2b vdd vss n2 fossa_tg
xs6 n3 ph1e ph1eb vdd vss vcm fossa_tg
xs7 n3 ph2e ph2eb vdd vss vgp fossa_tg
xw1 n2 vss cparasitic C=20f
xc7 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc8 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc9 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc10 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc11 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc12 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xs8 fbp ph1 ph1b vdd vss n4 fossa_tg
xs9 vcm ph2 ph2b vdd vss n4 fossa_tg
xs10 n5 ph1e ph1eb vdd vss vcm fossa_tg
xs11 n5 ph2e ph2eb vdd vss vgn fossa_tg
xw2 n4 vss cparasitic C=20f
xc13 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc14 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc15 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc16 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc17 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc18 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xs12 fbn ph1 ph1b vdd vss n6 fossa_tg
xs13 vcm ph2 ph2b vdd vss n6 fossa_tg
xs14 n7 ph1e ph1eb vdd vss vcm fossa_tg
xs15 n7 ph2e ph2eb vdd vss vgp fossa_tg
xw3 n6 vss cparasitic C=20f
xc19 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc20 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc21 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc22 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc23 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc24 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xt0 trimn ph1 ph1b vdd vss n8 fossa_tg
xt1 vcm ph2 ph2b vdd vss n8 fossa_tg
xwt0 n8 vss cparasitic C=12f
xc25 n1 n8 cap_cmim w=9.95u l=9.95u m=1
xt2 trimp ph2 ph2b vdd vss n9 fossa_tg
xt3 vcm ph1 ph1b vdd vss n9 fossa_tg
xwt1 n9 vss cparasitic C=12f
xc26 n3 n9 cap_cmim w=9.95u l=9.95u m=1
xc27 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc28 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc29 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc30 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc31 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc32 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc33 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc34 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc35 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc36 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc37 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc38 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc39 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc40 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc41 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc42 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc43 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc44 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc45 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc46 vgn o1p cap_cmim w=9.95u l=9.95u m=1
xc47 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc48 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc49 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc50 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc51 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc52 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc53 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc54 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc55 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc56 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc57 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc58 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc59 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc60 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc61 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc62 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc63 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc64 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc65 vgp o1n cap_cmim w=9.95u l=9.95u m=1
xc66 vgp o1n cap_cmim w=9.95u l=9.95u m=1
.ends
