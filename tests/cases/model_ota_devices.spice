* Device search input: a reduced extracted fossa_ota, drain and source in the order the extraction writes them

.subckt fossa_ota inp inn vcm nbias ph1 ph1b ph2 ph2b vdd vss outp outn
X14 tail inn xp vss sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=1.5u M=4
X68 xn inp tail vss sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=1.5u M=4
X72 vss nbias tail vss sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=10u l=2u M=2
X22 vdd pctl xn vdd sg13_hv_pmos ad=0 pd=0 as=0 ps=0 w=7u l=1.5u M=2
X23 xp pctl vdd vdd sg13_hv_pmos ad=0 pd=0 as=0 ps=0 w=7u l=1.5u M=2
X43 vdd xn outp vdd sg13_hv_pmos ad=0 pd=0 as=0 ps=0
+ w=7u l=0.5u M=10
X49 vdd xp outn vdd sg13_hv_pmos ad=0 pd=0 as=0 ps=0 w=7u l=0.5u M=10
X7 vss nctl outn vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u M=10
X8 outp nctl vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u M=10
X11 xp zn vss rppd l=8u w=1u
X18 xn zp vss rppd l=8u w=1u
X4 zn outn cap_cmim l=22.35u w=22.35u
X5 outn zn cap_cmim l=22.35u w=22.35u
X26 nctl outn cap_cmim l=14.1u w=14.1u
X27 nctl outp cap_cmim l=14.1u w=14.1u
X30 zp outp cap_cmim l=22.35u w=22.35u
X31 zp outp cap_cmim l=22.35u w=22.35u
X58 pctl xn cap_cmim l=14.1u w=14.1u
C1 tail outn 0.5f
.ends
