* COMMON-MODE STATE AT THE END OF THE PRE-ROLL
let xcm1 = 1e3*((v(xdut.xota1.xp) + v(xdut.xota1.xn))/2 - v(xdut.xref))
let xcm2 = 1e3*((v(xdut.xota2.xp) + v(xdut.xota2.xn))/2 - v(xdut.xref))
let ocm1 = 1e3*((v(xdut.v1p) + v(xdut.v1n))/2 - 1.5)
let ocm2 = 1e3*((v(outp) + v(outn))/2 - 1.5)
meas tran preroll_xcm1_mv find xcm1 at=9.95u
meas tran preroll_xcm2_mv find xcm2 at=9.95u
meas tran preroll_ocm1_mv find ocm1 at=9.95u
meas tran preroll_ocm2_mv find ocm2 at=9.95u
echo "preroll_xcm1_mv = $&preroll_xcm1_mv"
echo "preroll_xcm2_mv = $&preroll_xcm2_mv"
echo "preroll_ocm1_mv = $&preroll_ocm1_mv"
echo "preroll_ocm2_mv = $&preroll_ocm2_mv"
