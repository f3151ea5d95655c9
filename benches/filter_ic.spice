* NOMINAL COMMON-MODE STATE
* The CMFB control nodes and virtual grounds have no DC path, so the run starts
* from the nominal references; xref and pbias follow vdd within 0.2 V. rshunt
* (1e11 Ohm, 35 ms on a control node) lets the operating point solve them.
.ic v(xdut.vg1p)=1.5 v(xdut.vg1n)=1.5 v(xdut.vg2p)=1.5 v(xdut.vg2n)=1.5
.ic v(xdut.v1p)=1.5 v(xdut.v1n)=1.5 v(outp)=1.5 v(outn)=1.5
.ic v(xdut.xota1.xp)={vdd-0.82} v(xdut.xota1.xn)={vdd-0.82}
.ic v(xdut.xota2.xp)={vdd-0.82} v(xdut.xota2.xn)={vdd-0.82}
.ic v(xdut.xota1.pctl)={vdd-0.91} v(xdut.xota2.pctl)={vdd-0.91}
.ic v(xdut.xota1.nctl)=0.79 v(xdut.xota2.nctl)=0.79
