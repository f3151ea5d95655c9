Output common mode under mismatch
=================================

Each SC-CMFB holds its control node minus its sensed common mode at bias
minus reference, so in steady state out_cm - vcm = nctl - nbias, whatever the
loop gain. Every threshold difference between a device and the replica that
sets its bias therefore reaches the OTA output common mode. Following each
current through both DC laws gives

    out_cm - vcm = (dVsink - dVxsrc) + w1 (dVxref - dVm2 + dVpbias - dVload)
                   + w2 (dVtail - dVpsrc)

with w1 = (gm/Id of the second stage) / (gm/Id of the NMOS family) and
w2 = (gm/Id of the second stage) / (gm/Id of the loads). The reference diode
drops out, because every branch current is a ratio to it. The input pair
moves the differential output only.

Sizing
------

The weights were taken down before any area was added:

- The NMOS family (reference diode, tail, both replica sources, sinks) moved
  from a 5u/2u to a 10u/2u finger for each 10 uA. That doubles its area at
  the same current and raises its gm/Id from 6.6 to 8.6, so w1 falls from
  1.28 to 0.98.
- The loads went from 8u/2u to 14u/1.5u, raising their gm/Id from 4.6 to 6.8,
  so w2 falls from 1.83 to 1.23. The loads add about 0.5 mV to the input
  offset this way, which the offset limit allows.
- The xref replica runs at 30 uA (three second-stage fingers) and the pbias
  replica at 20 uA (two loads), and their sources are copies of the tail.
- Each OTA holds its own replicas beside the devices they stand for. The
  bias cell hands each OTA only nbias.

The replica sources' drains were moved near those of the devices they copy,
to avoid a systematic error from channel-length modulation. The pbias
source sits under a cascode made of two input devices on vcm, which holds
its drain at the tail's level. The xref source sits under a diode-connected
NMOS level shift from xref, which puts its drain near 1.6 V where the sinks
sit at 1.5 V. The xref replica itself still sees 0.8 V across it where the
second stage sees 1.8 V. By a DC run of one finger this leaves the second
stage 3.8% above its share, about +4 mV at out_cm.

Budget
------

gm/Id comes from the gm_id deck, `signoff sim signoff/sweeps/fossa_sweeps.toml
gm_id --corner tt` (schematic devices at their design current density):
8.61 for the NMOS finger, 6.85 for the loads and 8.41 for the second stage.
The kit's threshold mismatch is 7 mV um for sg13_hv_nmos and 4.5 mV um for
sg13_hv_pmos.

.. list-table::
   :header-rows: 1

   * - term
     - device
     - W/L (um)
     - area (um2)
     - Vt sigma (mV)
     - weight
     - at out_cm (mV)
   * - sinks, mean of two
     - Ms[1:0]
     - 100/2
     - 200 each
     - 0.49 each
     - 1.00
     - 0.35
   * - xref source
     - Mxs
     - 30/2
     - 60
     - 0.90
     - 1.00
     - 0.90
   * - xref replica
     - Mx
     - 21/0.5
     - 10.5
     - 1.39
     - 0.98
     - 1.36
   * - second stage, mean of two
     - M2[1:0]
     - 70/0.5
     - 35 each
     - 0.76 each
     - 0.98
     - 0.53
   * - pbias replica
     - Mpb
     - 28/1.5
     - 42
     - 0.69
     - 0.98
     - 0.68
   * - loads, mean of two
     - Ml[1:0]
     - 14/1.5
     - 21 each
     - 0.98 each
     - 0.98
     - 0.68
   * - tail
     - Mt
     - 20/2
     - 40
     - 1.11
     - 1.23
     - 1.36
   * - pbias source
     - Mps
     - 20/2
     - 40
     - 1.11
     - 1.23
     - 1.36
   * - total (root sum of squares)
     -
     -
     -
     -
     -
     - 2.77

The budget allows a sigma of 4 mV with a systematic part under 8 mV, so that
the mean plus three sigma stays within 20 mV.

Refresh capacitors and their wiring
-----------------------------------

The DC law above assumes that each refresh capacitor Cr carries all the
charge that its plates exchange with the control node. The plate on the
control side also has a parasitic Cp to ground, which is charged to bias in
one phase and to ctl in the other. In steady state that gives

    ctl - bias = Cr / (Cr + Cp) * (sense - ref)

so a device offset that the control node must absorb reaches the sensed
common mode multiplied by (Cr + Cp) / Cr, once for the output CMFB and twice
for a term that passes through both.

The schematic carries only the switches' junctions on these plates. The
extracted fossa_ota has 14 to 18 fF on each plate of each refresh bank, most
of it the wiring between the switch columns and the capacitors, against a Cr
of 75.7 fF at first. We measured the weights on the nominal ota_offset deck
at tt by moving one gate by 5 mV:

============  ==============  ===================  ==========
device        term            schematic weight     extracted
============  ==============  ===================  ==========
Mt            tail            1.31                 1.89
Mps           pbias source    1.31                 1.89
Mxs           xref source     1.01                 1.22
Mx            xref replica    0.99                 1.20
============  ==============  ===================  ==========

The extracted weights are 1.2 times the schematic's for the output CMFB
terms and 1.44 = 1.2 squared for the first-stage terms, as the law above
predicts with Cp of about 17 fF. These runs are copies of the run folders of
`signoff sim signoff/fossa.toml ota_offset --corner tt --samples 0`, and of
the same command on a copy of the configuration without the layout key, with
one gate fed through a 5 mV source and run again in ngspice. At that time
the ota_offset deck drove the OTA with ideal phases in place of fossa_clkgen,
which is not allowed for a signed-off figure, and the weights do not depend
on it. The same 30 seeds were then run with the refresh capacitors of the
extracted netlist scaled in copies of the 30 run folders of a full sign-off
run with that deck:

=====================  ============  ===========
Cr                     ocm mean      ocm sigma
=====================  ============  ===========
75.7 fF (7.05 x 7.05)  -3.78 mV      4.27 mV
151 fF (10 x 10)       0.07 mV       3.64 mV
303 fF (14.1 x 14.1)   1.89 mV       3.36 mV
=====================  ============  ===========

Cr is now 7.05 by 14.1 um (151 fF), drawn at the old width so that the four
banks keep their pitch, with the sense capacitors moved up by 7 um. The
refresh conductance doubles, and the loop benches and the common-mode step
bench were run again with it.

With fossa_clkgen back in the deck, the drawn capacitors give the figures
below, each from `signoff sim signoff/fossa.toml ota_offset --corner tt -j 8`
on the extracted fossa_ota. The 302 fF case was drawn as 7.05 by 28.2 um,
passed DRC and LVS in `signoff run signoff/fossa_ota.toml`, and was not kept.

=====================  ============  ===========  =====================
Cr                     ocm mean      ocm sigma    without seed 26
=====================  ============  ===========  =====================
151 fF (kept)          0.24 mV       4.19 mV      3.67 mV
302 fF                 2.18 mV       4.15 mV      3.65 mV
=====================  ============  ===========  =====================

The row ota_out_cm_sigma (4 mV) is therefore missed and stands on the open
list. Seed 26 lies at 11.6 mV (151 fF) and 13.3 mV (302 fF), with a
first-stage error of -4.4 and -6.0 mV in its pre-roll, and alone takes the spread from
3.7 to 4.2 mV. Its clock phases are within 0.1 ns of those of other seeds.
Doubling Cr again buys 0.04 mV, so the plate wiring is no longer the limit,
and the remaining terms are the NMOS family and the xref replica of the
budget, with the terms that the budget leaves out. Every seed stays within
the 20 mV of ota_out_cm_mismatch.

Results
-------

The first table is from the schematic at tt, before the drawing existed.

.. list-table::
   :header-rows: 1

   * - run
     - figure
     - result
   * - ota_offset, 30 seeds
     - ocm_mv
     - mean 1.97 mV, sigma 2.60 mV, from -4.93 to 8.28 mV
   * - ota_offset, 30 seeds
     - vos_mv
     - sigma 1.20 mV
   * - ota_offset, no mismatch
     - ocm_mv
     - 2.30 mV
   * - filter_dc, no mismatch
     - vocm_v, idd_ua
     - 1.5062 V, 615.8 uA

The 30-seed run is `signoff sim signoff/fossa.toml ota_offset --corner tt
--samples 30 -j 3`, the runs without mismatch are the same command with
`--samples 0` and `signoff sim signoff/fossa.toml filter_dc --corner tt`.
The measured sigma of 2.60 mV agrees with the 2.77 mV of the budget. The
first filter, with the replicas shared in the bias cell, had a sigma of
8.8 mV against a budget of 6.6 mV, and 3 of 30 seeds outside 20 mV.

The second table is from the extracted fossa_ota with refresh capacitors of
151 fF and fossa_clkgen in every deck. The ota_offset figures are from
`signoff sim signoff/fossa.toml ota_offset --corner tt -j 8` (30 seeds) and
the same command with `--samples 0`, and filter_dc from `signoff run
signoff/fossa.toml` on 2026-12-25, with the filter_dc windows of that time.

.. list-table::
   :header-rows: 1

   * - run
     - figure
     - result
   * - ota_offset, 30 seeds
     - ocm_mv
     - mean 0.24 mV, sigma 4.19 mV, from -7.23 to 11.57 mV
   * - ota_offset, 30 seeds
     - vos_mv
     - sigma 1.52 mV
   * - ota_offset, no mismatch
     - ocm_mv
     - 0.17 mV
   * - filter_dc, no mismatch
     - vocm_v, idd_ua
     - 1.5038 V, 608.4 uA

The extracted sigma of 4.19 mV is above the budget's 2.77 mV. The budget
leaves out the wiring on the refresh plates, a factor of 1.1 to 1.2 on its
terms with 151 fF, and the kit's length and mobility mismatch, which we have
not estimated.

The filter on five seeds
------------------------

`make mismatch` runs `signoff sim signoff/fossa.toml filter_dc --corner tt
--samples 5 -j 5 --out build/mismatch`, the whole filter with the extracted
fossa_ota on seeds 1 to 5 and once without mismatch. Each seed's figures are
in build/mismatch/spec/filter_dc/tt_sample_N/post.log. The run on the tree of
the `signoff run signoff/fossa.toml` of 2026-12-25 gave:

=========  ==========  ========  =======
seed       out_cm (V)  dc_gain   idd
                       (dB)      (uA)
=========  ==========  ========  =======
none       1.50375     0.1490    608.4
1          1.49819     0.1462    611.6
2          1.50294     0.1533    607.1
3          1.49625     0.1461    590.4
4          1.49816     0.1548    598.8
5          1.50311     0.1533    595.3
=========  ==========  ========  =======

Every seed meets out_cm (1.48 to 1.52 V), dc_gain (-0.3 to 0.3 dB) and idd
(650 uA or less). The standard deviation of out_cm over the five seeds is
3.1 mV, which five seeds cannot tell apart from the 4.19 mV of the OTA's
30-seed run on the same extracted netlist. The dc_gain column was read with
the earlier filter_dc windows (15 us levels, second half averaged), which
read an ideal filter 0.15 dB high, so it shows the spread between seeds
rather than their gain.
