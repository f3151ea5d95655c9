* written by tests/cases/capcount_cases.py
* synthetic fossa_sc2
.subckt fossa_sc2 v1p v1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vgp vgn o2p o2n
xs0 v1p ph1 ph1b vdd vss n0 fossa_tg
xs1 vcm ph2 ph2b vdd vss n0 fossa_tg
xs2 n1 ph2e ph2eb vdd vss vcm fossa_tg
xs3 n1 ph1e ph1eb vdd vss vgn fossa_tg
xw0 n0 vss cparasitic C=20f
xc1 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc2 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc3 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc4 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc5 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc6 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc7 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xc8 n1 n0 cap_cmim w=9.95u l=9.95u m=1
xs4 v1n ph1 ph1b vdd vss n2 fossa_tg
xs5 vcm ph2 ph2b vdd vss n2 fossa_tg
xs6 n3 ph2e ph2eb vdd vss vcm fossa_tg
xs7 n3 ph1e ph1eb vdd vss vgp fossa_tg
xw1 n2 vss cparasitic C=20f
xc9 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc10 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc11 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc12 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc13 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc14 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc15 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc16 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xs8 o2p ph1 ph1b vdd vss n4 fossa_tg
xs9 vcm ph2 ph2b vdd vss n4 fossa_tg
xs10 n5 ph2e ph2eb vdd vss vcm fossa_tg
xs11 n5 ph1e ph1eb vdd vss vgn fossa_tg
xw2 n4 vss cparasitic C=20f
xc17 n5 n4 cap_cmim w=7u l=7u m=1
xc18 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc19 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc20 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc21 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc22 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc23 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc24 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc25 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc26 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc27 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xs12 o2n ph1 ph1b vdd vss n6 fossa_tg
xs13 vcm ph2 ph2b vdd vss n6 fossa_tg
xs14 n7 ph2e ph2eb vdd vss vcm fossa_tg
xs15 n7 ph1e ph1eb vdd vss vgp fossa_tg
xw3 n6 vss cparasitic C=20f
xc28 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc29 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc30 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc31 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc32 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc33 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc34 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc35 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc36 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc37 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc38 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc39 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc40 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc41 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc42 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc43 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc44 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc45 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc46 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc47 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc48 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc49 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc50 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc51 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc52 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc53 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc54 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc55 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc56 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc57 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc58 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc59 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc60 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc61 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc62 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc63 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc64 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc65 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc66 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc67 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc68 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc69 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc70 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc71 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc72 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc73 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc74 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc75 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc76 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc77 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc78 vgp o2n cap_cmim w=9.95u l=9.95u m=1
.ends
