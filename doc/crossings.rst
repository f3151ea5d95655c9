Corner crossings and power-up
=============================

The four CI corners pair the slow process with 3.0 V and wcs passives and the
fast process with 3.6 V and bcs passives. The specification's ranges (3.0 to
3.6 V, -40 to 125 C, each process and passive corner) also allow the pairings
in between, and a block can fail at one of those while passing every CI
corner. We ran each block's shortest bench once at three crossings, outside
CI, and the whole filter's power-up at the four CI corners.

Crossings
---------

The crossings are defined in signoff/sweeps/fossa_sweeps.toml.

============  =======  =====  ======  ========  ================================================
corner        process  vdd    temp    passives  reason
============  =======  =====  ======  ========  ================================================
ff_hot_low    ff       3.0 V  125 C   bcs       fast and hot at the low supply, with the most
                                                leakage on the floating nodes
ss_hot_bcs    ss       3.0 V  125 C   bcs       slow transistors against the other extreme of
                                                the passives
ff_cold_wcs   ff       3.6 V  -40 C   wcs       fast transistors against the other extreme of
                                                the passives
============  =======  =====  ======  ========  ================================================

Each run is

    signoff sim signoff/sweeps/fossa_sweeps.toml BENCH --corner CORNER --out build/runs/crossings/BENCH_CORNER -j 1

from the project's root, pinned to three cores with taskset. These runs
simulated signoff's own Magic extraction of fossa_ota, with every finger a
device of its own, before the filter configuration took the merged netlist of
`make pex` and before the refresh capacitors of fossa_cmfb were doubled to
151 fF. The loop benches
add `--at phase=1`, and ota_offset adds `--samples 0`, because its rows hold 30
mismatch seeds and a crossing gets one run. The sweeps configuration includes
signoff/fossa.toml, so every bench that contains fossa_ota simulates the
extracted fossa_ota, with the other cells as schematics. tg_ron and clkgen
contain no OTA and simulate the schematics of fossa_tg and fossa_clkgen.

Each figure is judged against the limits of the rows that read it, whatever
the row's own corner list. Every run ended with exit 0 except the first
filter_dc run at ff_cold_wcs (see below).

Filter
~~~~~~

filter_dc, extracted fossa_ota.

=========  =========  ================  ==========  ==========  ===========  ===
figure     row        limit             ff_hot_low  ss_hot_bcs  ff_cold_wcs  met
=========  =========  ================  ==========  ==========  ===========  ===
gain_db    dc_gain    -0.3 to 0.3 dB    0.148       0.149       0.149        yes
vocm_v     out_cm     1.48 to 1.52 V    1.5046      1.5011      1.5020       yes
idd_ua     idd        650 uA or less    596.5       583.9       615.6        yes
=========  =========  ================  ==========  ==========  ===========  ===

The first run at ff_cold_wcs did not finish within the bench's 12 minutes and
exited 1 with no figure. It was run again with every time-out doubled, from a
configuration file outside the tree of two lines,
`include = "signoff/sweeps/fossa_sweeps.toml"` and `patience = 2`, with the
same bench, corner and options. That run took 832 s and gave the figures above. The other two took 654 s and
684 s, so filter_dc with the extracted OTA runs close to its 12-minute limit
at these corners.

Integrators
~~~~~~~~~~~

int1_settle and int2_settle, extracted fossa_ota.

=====================  ===========  ===============  ==========  ==========  ===========  ===
figure                 row          limit            ff_hot_low  ss_hot_bcs  ff_cold_wcs  met
=====================  ===========  ===============  ==========  ==========  ===========  ===
int1_settle.settle_ns  settle_int1  200 ns or less   111.5 ns    116.5 ns    115.2 ns     yes
int2_settle.settle_ns  settle_int2  200 ns or less   106.7 ns    119.3 ns    89.8 ns      yes
=====================  ===========  ===============  ==========  ==========  ===========  ===

OTA
~~~

ota_offset, extracted fossa_ota, one nominal run (no mismatch).

=======  ===================  ==================  ==========  ==========  ===========  ==========
figure   row                  limit               ff_hot_low  ss_hot_bcs  ff_cold_wcs  met
=======  ===================  ==================  ==========  ==========  ===========  ==========
ocm_mv   ota_out_cm_mismatch  -20 to 20 mV        -3.29       -4.03       -1.74        yes
vos_mv   ota_offset           sigma 2.5 mV or     0.0005      0.0007      0.0003       not judged
                              less, 30 seeds
=======  ===================  ==================  ==========  ==========  ===========  ==========

ota_offset and ota_out_cm_sigma are statistics over 30 seeds, which one run
cannot judge. The nominal vos_mv only shows that the bench reads no
systematic offset.

Loops
~~~~~

int1_loop and int2_loop in phase 1, extracted fossa_ota. Phase 2 was not run
at the crossings. The rows "P, turns (cmfb)" give the right-half-plane poles
of the cut first-stage CMFB loop and its counterclockwise encirclements of -1.
The differential and output loops have P = 0 and no encirclement in every run.

=========  ===============  ================  ==============  ==========  ==========  ===========  ===
bench      figure           row               limit           ff_hot_low  ss_hot_bcs  ff_cold_wcs  met
=========  ===============  ================  ==============  ==========  ==========  ===========  ===
int1_loop  xcm_err_mv       loop_xcm_int1     -50 to 50 mV    0.15        0.18        0.41         yes
int1_loop  outcm_err_mv     loop_outcm_int1   -50 to 50 mV    3.43        1.75        5.79         yes
int1_loop  pm_diff_deg      pm_diff_int1      60 deg or more  76.0        75.8        83.1         yes
int1_loop  P, turns (cmfb)                                    0, 0        0, 0        0, 0
int1_loop  pm_cmfb_deg      pm_cmfb_int1      45 deg or more  89.8        89.8        92.3         yes
int1_loop  pm_cmout_deg     pm_cmout_int1     45 deg or more  110.3       110.7       114.0        yes
int2_loop  xcm_err_mv       loop_xcm_int2     -50 to 50 mV    0.12        0.17        0.37         yes
int2_loop  outcm_err_mv     loop_outcm_int2   -50 to 50 mV    3.48        1.77        5.83         yes
int2_loop  pm_diff_deg      pm_diff_int2      60 deg or more  68.3        68.3        74.0         yes
int2_loop  P, turns (cmfb)                                    1, 1        1, 1        1, 1
int2_loop  pm_cmfb_deg      pm_cmfb_int2      45 deg or more  92.2        92.2        94.8         yes
int2_loop  gm_low_cmfb_db   gm_low_cmfb_int2  6 dB or more    56.3        52.8        52.3         yes
int2_loop  pm_cmout_deg     pm_cmout_int2     45 deg or more  107.1       107.4       110.5        yes
=========  ===============  ================  ==============  ==========  ==========  ===========  ===

The lowest pm_diff_int2, 68.3 deg, comes at both hot crossings.

Switches and clocks
~~~~~~~~~~~~~~~~~~~

tg_ron (schematic fossa_tg) and clkgen (schematic fossa_clkgen with its
switch load).

===========  ============  ================  ==========  ==========  ===========  ===
figure       row           limit             ff_hot_low  ss_hot_bcs  ff_cold_wcs  met
===========  ============  ================  ==========  ==========  ===========  ===
ron_max_ohm  tg_ron        1000 Ohm or less  651         916         296          yes
gap_min_ns   clk_gap_min   4 ns or more      9.14        10.24       4.61         yes
gap_max_ns   clk_gap_max   12 ns or less     9.14        10.24       4.61         yes
lead_min_ns  clk_lead_min  2 ns or more      3.23        3.75        2.87         yes
lead_max_ns  clk_lead_max  5 ns or less      3.23        3.75        2.87         yes
edge_max_ns  clk_edge      3 ns or less      2.34        2.30        1.25         yes
overlap_ok   clk_overlap   1                 1           1           1            yes
idd_clk_ua   clk_idd       60 uA or less     37.6        31.6        49.1         yes
===========  ============  ================  ==========  ==========  ===========  ===

No block stopped working or missed a row at a crossing. The tightest figures
are tg_ron at ss_hot_bcs (916 Ohm, the same as at ss_hot) and the clock gap at
ff_cold_wcs (4.61 ns against 4 ns).

Power-up
--------

The power_up bench ramps vdd from 0 V in 10 us with every node starting at
0 V (uic) and the clock running, and reads both OTAs' common modes over the
clock period that ends at 30 us. A healthy start has ocm1_v and ocm2_v within
1.5 V +-50 mV and each first-stage common mode near its xref. Each run is

    signoff sim signoff/sweeps/fossa_sweeps.toml power_up --corner CORNER --out build/runs/crossings/power_up_CORNER -j 1

with the extracted fossa_ota. xcm - xref is read from the bench's record
(power_up.txt) over the same period. Every run ended with exit 0.

=======  ======  ======  ======  ======  ===========  ===========  =======
corner   ocm1_v  ocm2_v  xcm1_v  xcm2_v  xcm1 - xref  xcm2 - xref  start
=======  ======  ======  ======  ======  ===========  ===========  =======
tt       1.5001  1.5007  2.4905  2.4905  6.6 mV       6.7 mV       healthy
ss_hot   1.4997  1.4999  2.2139  2.2139  4.8 mV       4.9 mV       healthy
ss_cold  1.4975  1.4977  2.0801  2.0800  5.0 mV       5.1 mV       healthy
ff_cold  1.4999  1.5008  2.8100  2.8100  8.7 mV       8.8 mV       healthy
=======  ======  ======  ======  ======  ===========  ===========  =======

No common mode hung. In power_up_nodes.txt nbias, pbias, pctl, nctl and both
tail nodes follow the ramp and lie within a few millivolts of their final
levels from 15 us on.
