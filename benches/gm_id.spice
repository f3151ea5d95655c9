FOSSA gm_id: gm/Id of the OTA's matched devices at their design current density
vdd vdd 0 {vdd}

* NMOS FAMILY FINGER, 10 uA
inf vdd dnf 10u
xnf dnf dnf 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FIRST-STAGE LOAD, 10 uA
ilf dlf 0 10u
xlf dlf dlf vdd vdd sg13_hv_pmos w=14u l=1.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* SECOND-STAGE FINGER, 10 uA
imf dmf 0 10u
xmf dmf dmf vdd vdd sg13_hv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

.control
op
let gmid_nmos = @n.xnf.nsg13_hv_nmos[gm] / @n.xnf.nsg13_hv_nmos[ids]
let gmid_load = @n.xlf.nsg13_hv_pmos[gm] / @n.xlf.nsg13_hv_pmos[ids]
let gmid_m2 = @n.xmf.nsg13_hv_pmos[gm] / @n.xmf.nsg13_hv_pmos[ids]
print gmid_nmos gmid_load gmid_m2
.endc
.end
