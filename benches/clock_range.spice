FOSSA clock_range: DC gain, output common mode and gain at fs/20 at any clock
.include spice/fossa.spice
.include benches/range_fixture.spice
.include benches/filter_ic.spice

* rshunt of 1e15 Ohm instead of the CI decks' 1e11, so that only the devices
* leak the floating nodes at slow clocks. The operating point at tt needs
* shunt=1e11.
.param shunt=1e15
.option rshunt={shunt}

.param period=500n
.param duty=0.5
.param incm=1.5
.param ripple=0 ripple_freq=10k
.csparam period={period}
.csparam incm={incm}

* At periods of 25 us and more, steps above about 40 ns stop the run with
* 'timestep too small' at iref on a clock edge, so the step is capped there.
.param tmax={min(period/250, 40n)}
.csparam tmax={tmax}

* STIMULUS: 20 periods at zero, +100 mV for 50, -100 mV for 50, then five
* periods of a 0.5 Vpp differential sine at fs/20
.param tplus={20.1*period} tminus={70.1*period} tsine={120.1*period} tedge={0.04*period}
.csparam tplus={tplus}
.csparam tminus={tminus}
.csparam tsine={tsine}
vstepp stepp 0 pwl(0 {incm} {tplus} {incm} {tplus+tedge} {incm+0.05} {tminus} {incm+0.05} {tminus+tedge} {incm-0.05}
+ {tsine} {incm-0.05} {tsine+tedge} {incm})
vstepn stepn 0 pwl(0 {incm} {tplus} {incm} {tplus+tedge} {incm-0.05} {tminus} {incm-0.05} {tminus+tedge} {incm+0.05}
+ {tsine} {incm+0.05} {tsine+tedge} {incm})
vsinep inp_source stepp sin(0 0.125 {1/(20*period)} {tsine})
vsinen inn_source stepn sin(0 -0.125 {1/(20*period)} {tsine})

.control
save v(xdut.ph1) v(inp_source) v(inn_source) v(outp) v(outn) i(vdd) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.xota1.xp) v(xdut.xota1.xn) v(xdut.xota2.xp) v(xdut.xota2.xn) v(xdut.xota1.xref) v(xdut.xota2.xref)
+ v(xdut.xota1.pctl) v(xdut.xota2.pctl) v(xdut.xota1.nctl) v(xdut.xota2.nctl)
+ v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n)
let tstop = tsine + 100.1 * period
tran 1n $&tstop 0 $&tmax

let ph1 = v(xdut.ph1)
let inp = v(inp_source)
let inn = v(inn_source)
let idd = -i(vdd)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let x1p = v(xdut.xota1.xp)
let x1n = v(xdut.xota1.xn)
let x2p = v(xdut.xota2.xp)
let x2n = v(xdut.xota2.xn)
let xref1 = v(xdut.xota1.xref)
let xref2 = v(xdut.xota2.xref)
let pctl1 = v(xdut.xota1.pctl)
let pctl2 = v(xdut.xota2.pctl)
let nctl1 = v(xdut.xota1.nctl)
let nctl2 = v(xdut.xota2.nctl)
let vg1p = v(xdut.vg1p)
let vg1n = v(xdut.vg1n)
let vg2p = v(xdut.vg2p)
let vg2n = v(xdut.vg2n)
set wr_singlescale
set wr_vecnames
wrdata clock_range.txt ph1 inp inn outp outn idd v1p v1n x1p x1n x2p x2n xref1 xref2
wrdata clock_range_nodes.txt ph1 pctl1 pctl2 nctl1 nctl2 vg1p vg1n vg2p vg2n
echo "period = $&period" > clock_range.par
echo "plus = $&tplus" >> clock_range.par
echo "minus = $&tminus" >> clock_range.par
echo "sine = $&tsine" >> clock_range.par
echo "incm = $&incm" >> clock_range.par
rusage everything > cpu_time.txt
.endc
.end
