* Cut input: a reduced fossa_ota with both CMFB instances and a continuation line

.subckt fossa_cmfb sp sn ref bias ph1 ph1b ph2 ph2b vdd vss ctl
c1 sp ctl 100f
c2 sn ctl 100f
.ends

.subckt fossa_ota inp inn vcm nbias pbias xref ph1 ph1b ph2 ph2b vdd vss outp outn
XM1 xn inp tail vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 xp inn tail vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3 xn pctl vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 xp pctl vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 outp xn vdd vdd sg13_hv_pmos w=40u l=0.5u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM6 outn xp vdd vdd sg13_hv_pmos w=40u l=0.5u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM7 outp nctl vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM8 outn nctl vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM9 pctl pctl vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt tail nbias vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCd nctl vss cap_cmim w=9.95e-6 l=9.95e-6 m=1
xcmx xp xn xref pbias ph1 ph1b ph2 ph2b vdd vss pctl fossa_cmfb
xcmo outp outn vcm nbias ph1 ph1b ph2 ph2b vdd vss nctl fossa_cmfb
.ends
