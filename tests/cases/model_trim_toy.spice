* Toy fossa_trim with known values for the trim DAC run: 2.5 mV a code on the tap, 200 kOhm behind the tap and
* 100 kOhm behind the side on vcm, the two sides exchanged by the sign

.model toyswitch sw vt={vdd/2} vh=0.1 ron=1 roff=1e15

.subckt fossa_trim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd vss trimp trimn
bmagnitude magnitude 0 v = (32 * v(trim5) + 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1)
+ + v(trim0)) / v(vdd)
btap tap_source 0 v = v(vcm) - 2.5m * v(magnitude)
rtap tap_source tap 200k
rzero vcm zero 100k
bsign trim6b 0 v = v(vdd) - v(trim6)
stap_n tap trimn trim6b 0 toyswitch
szero_p zero trimp trim6b 0 toyswitch
stap_p tap trimp trim6 0 toyswitch
szero_n zero trimn trim6 0 toyswitch
.ends
