* Toy buffer output for the ota_offset figure, 1 mV at the end of ph1

vph1 ph1 0 pulse(0 3.3 5n 2n 2n 238n 500n)
bp outp 0 v = v(ph1) > 1.65 ? 1.501 : 1.490
bn outn 0 v = 1.499 + 0.001 * v(ph1) / 3.3
rp outp 0 1meg
rn outn 0 1meg
vxp xp 0 2.49
vxn xn 0 2.47
vxref xref 0 2.475

.control
set wr_singlescale
set wr_vecnames
tran 1n 14u
let outp = v(outp)
let outn = v(outn)
let ph1 = v(ph1)
let xp = v(xp)
let xn = v(xn)
let xref = v(xref)
wrdata ota_offset.txt ph1 outp outn xp xn xref
.endc

.end
