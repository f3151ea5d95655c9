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
xs4 v1n ph1 ph1b vdd vss n2 fossa_tg
xs5 vcm ph2 ph2b vdd vss n2 fossa_tg
xs6 n3 ph2e ph2eb vdd vss vcm fossa_tg
xs7 n3 ph1e ph1eb vdd vss vgp fossa_tg
xw1 n2 vss cparasitic C=20f
xc3 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xc4 n3 n2 cap_cmim w=9.95u l=9.95u m=1
xs8 o2p ph1 ph1b vdd vss n4 fossa_tg
xs9 vcm ph2 ph2b vdd vss n4 fossa_tg
xs10 n5 ph2e ph2eb vdd vss vcm fossa_tg
xs11 n5 ph1e ph1eb vdd vss vgn fossa_tg
xw2 n4 vss cparasitic C=20f
xc5 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xc6 n5 n4 cap_cmim w=9.95u l=9.95u m=1
xs12 o2n ph1 ph1b vdd vss n6 fossa_tg
xs13 vcm ph2 ph2b vdd vss n6 fossa_tg
xs14 n7 ph2e ph2eb vdd vss vcm fossa_tg
xs15 n7 ph1e ph1eb vdd vss vgp fossa_tg
xw3 n6 vss cparasitic C=20f
xc7 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc8 n7 n6 cap_cmim w=9.95u l=9.95u m=1
xc9 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc10 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc11 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc12 vgn o2p cap_cmim w=9.95u l=9.95u m=1
xc13 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc14 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc15 vgp o2n cap_cmim w=9.95u l=9.95u m=1
xc16 vgp o2n cap_cmim w=9.95u l=9.95u m=1
.ends
