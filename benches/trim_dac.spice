FOSSA trim_dac: trim levels at code 0 and both full codes, and the current from vcm
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 1.5
rcm vcm_source vcm 100

* THREE TRIMS, each fed from vcm through its own sense source; trim6 is the sign
vsense0 vcm vcm0 0
vsenseplus vcm vcmplus 0
vsenseminus vcm vcmminus 0
vsensemost vcm vcmmost 0
xzero vss vss vss vss vss vss vss vcm0 vdd vss zerop zeron fossa_trim
xplus vss vdd vdd vdd vdd vdd vdd vcmplus vdd vss plusp plusn fossa_trim
xminus vdd vdd vdd vdd vdd vdd vdd vcmminus vdd vss minusp minusn fossa_trim
* code +43 (101011) draws the most current of all codes from vcm, 1.5 uA by hand analysis of the ladder
xmost vss vdd vss vdd vss vdd vdd vcmmost vdd vss mostp mostn fossa_trim

.control
op
let code0_mv = 1e3*(v(zerop) - v(zeron))
let plus_mv = 1e3*(v(plusp) - v(plusn))
let minus_mv = 1e3*(v(minusp) - v(minusn))
let icm0_ua = 1e6*i(vsense0)
let icm_plus_ua = 1e6*i(vsenseplus)
let icm_minus_ua = 1e6*i(vsenseminus)
let icm_most_ua = 1e6*i(vsensemost)

* the smaller full-code level, negative where a sign fails
let span_mv = plus_mv
if -minus_mv < plus_mv
  let span_mv = -minus_mv
end
print code0_mv plus_mv minus_mv span_mv icm0_ua icm_plus_ua icm_minus_ua icm_most_ua
rusage everything > cpu_time.txt
.endc
.end
