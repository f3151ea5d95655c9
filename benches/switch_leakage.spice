FOSSA switch_leakage: leakage into a held node from one CMFB switch half, off and on
* Each device has its source on the node under test and its drain at the same
* voltage, so only junction and body currents flow. A positive figure charges
* the node up.
.param vnode=0.8
.csparam vnode={vnode}

vdd vdd 0 {vdd}
vss vss 0 0
vfar far 0 {vnode}

* PMOS HALF, gate at vdd (off) and at 0 (on), n-well at vdd
vpoff pnode_off 0 {vnode}
xpoff far vdd pnode_off vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vpon pnode_on 0 {vnode}
xpon far vss pnode_on vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NMOS HALF, gate at 0 (off) and at vdd (on), substrate at vss
vnoff nnode_off 0 {vnode}
xnoff far vss nnode_off vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vnon nnode_on 0 {vnode}
xnon far vdd nnode_on vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
op
let pmos_off = 1e12 * i(vpoff)
let pmos_on = 1e12 * i(vpon)
let nmos_off = 1e12 * i(vnoff)
let nmos_on = 1e12 * i(vnon)
echo "vnode_v = $&vnode"
echo "pmos_off_pa = $&pmos_off"
echo "pmos_on_pa = $&pmos_on"
echo "nmos_off_pa = $&nmos_off"
echo "nmos_on_pa = $&nmos_on"
rusage everything > cpu_time.txt
.endc
.end
