Design failures
===============

Each entry is a failure met while FOSSA was built, with its cause and the fix
that was kept. Figures are from the schematic unless an entry names the
extracted OTA or the model. The switch and clock entries come from the tg_ron
and clkgen decks run in plain ngspice while the cells were sized; the others
name their runs.

Transmission gate too weak at ss_hot
    fossa_tg at 4u/8u reached 1807 Ohm at 2.1 V at ss_hot. At 3.0 V and 125 C
    the NMOS is off near 2.1 V and the small PMOS carried that end alone. The
    PMOS was widened to 18u (the 2.1 V end) and the NMOS to 5u (the 0.9 V
    end); ron_max_ohm is now 916 Ohm at ss_hot.

Early-phase lead spread over corners
    A lead made of inverter delays ran from 2.3 to 5.4 ns over the corners,
    because MOS delay spreads by more than the 2 to 5 ns window allows. Most
    of the early-phase lead now comes from an rppd resistor into a MIM capacitor between
    two wider inverters, and the spread fell to 2.25 to 4.49 ns.

Complement lines lagging their phases
    With equal final inverters each complement line lagged its phase by 1 ns
    and its edges reached 2.9 ns at ss_hot, because the PMOS gates load a
    complement line 2.4 times as much as the NMOS gates load a phase line. The
    complement drivers are twice as wide and get larger always-on gates in
    their predriver path. Skew is 0.19 ns and edges 2.33 ns at ss_hot.

Non-overlap gap close to its limit
    The wider first inverter of the early-phase delay loaded the early node and
    pushed the ss_hot gap to 11.4 ns, against 12 ns. The gap inverters went
    from L = 4 um to 3.7 um, giving 4.6 to 10.3 ns over the corners.

Operating point of the whole filter
    The first `signoff sim signoff/fossa.toml filter_dc --corner tt` stopped
    with "Transient op failed, timestep too small", also without any .ic. The virtual grounds, the CMFB control nodes
    and some capacitor plates have no DC path, so the matrix of the operating
    point is singular. The clocked benches set `.option rshunt=1e11`, a
    conductance from every node to ground that makes the operating point
    solvable. On a control node of about 0.35 pF it is a 35 ms time constant,
    which moves the node by about 20 uV per phase.

No phase margin at pctl with the clocks frozen
    int1_loop and int2_loop found the loop gain at the first-stage load gates
    negative below about 30 kHz at every corner. A positive common-mode path
    through CA, the virtual grounds and the tail closes while pctl is cut.
    Doubling the CMFB capacitors did not remove it. The low end of a
    frozen-phase return ratio was set by leakage and the fixture, not by the
    switched capacitors that hold these nodes in the clocked circuit. The
    fixture now carries the switched network's average conductances, and
    every loop is read by the Nyquist criterion: OTA 1's pctl loop is then
    positive at the low end, and OTA 2's has one right-half-plane pole and
    encircles -1 once, which is stable. The cm_step bench shows both loops
    settling in the clocked filter. doc/cmfb_loops.rst has the numbers.

Self-cascode tail out of saturation
    A wide, short NMOS stacked on the tail, both gates on nbias, was tried to
    raise the tail output resistance. In int1_loop at ss_hot the upper device still needed
    0.7 V of gate drive, which left 0.2 V across the lower one, so the tail
    current fell and x_cm moved 48 mV (the loop bench voided the run). The
    change was reverted.

Output common mode under mismatch
    Over the 30 offset seeds at tt (ota_offset in `.ci/run`) the OTA output
    common mode spread with a sigma of 8.8 mV and three seeds fell outside 1.5 V +-20 mV (worst
    -25.5 mV). The single-finger replicas of the load and of the second-stage
    PMOS and their 10 uA mirrors are small, and each of their threshold
    errors reaches out_cm almost one for one. Each term was weighted by its
    gain and the NMOS family, the loads and the xref replica were resized, with
    one set of replicas inside each OTA (doc/mismatch.rst). Over the same 30
    seeds the sigma is now 2.60 mV, from -4.9 to 8.3 mV.

Loop bench operating point at ss_cold
    The first loop bench solved its operating point at ss_cold only through
    ngspice's transient fallback, which cannot move the 1e18 H fixture
    inductors, and out_cm came out 1.2 V off (schematic, loop.py run in a
    scratch folder). loop.py now takes its starting levels from a lone OTA
    beside fossa_bias, nodesets every floating node to them, and fails a loop
    run whose log shows the transient fallback. The starting-level deck
    itself converges at ss_cold only through the fallback, which is accepted
    there because it supplies guesses only.

Clock bench operating point
    The first whole `signoff run` noted that the clkgen operating point had
    converged only by the transient fallback, because the non-overlap latch is
    bistable. The deck now nodesets the phases to the state clk = 0 gives
    (ph2 high), and the operating point converges by gmin stepping.

Wire-load estimates low
    The schematic carried 20 fF on each OTA output, 5 fF on each first-stage
    output and 5 fF on each CMFB control node. The extracted fossa_ota
    (`signoff run signoff/fossa_ota.toml`, 1124 fF of wiring in all) has
    about 130 fF on each output, 95 fF on each first-stage output, 60 fF on
    pctl and 150 fF on nctl. The estimates were removed from the schematic,
    and every filter bench now simulates the extracted OTA. pm_diff_int2 at
    ss_hot in phase 1 fell from 72.9 to 71.2 deg (int2_loop, schematic
    against extracted), still above its 60 deg.

Loop bench operating point with the extracted OTA
    With the extracted OTA the frozen-phase loop decks found no operating
    point without the transient fallback, which loop.py refuses. The
    extracted netlist holds floating wire pieces and many more nodes. The
    loop decks now set rshunt to 1e11 Ohm and allow 1000 Newton iterations,
    and converge at every corner and phase.

    With parallel fingers merged (`make pex`), five of the eight loop decks
    again needed the fallback, from the nodesets this time. Without them all
    eight converged directly, with the same first-stage levels within
    0.05 mV. loop.py now runs the deck from its nodesets first and, where
    ngspice falls back, once more from a cold start. In the runs of the loop note only the two
    ss_cold phase 2 decks take the second run.

Planted circuit fault in the schematic only
    Once the filter simulated the project's own extraction of fossa_ota,
    cmfb_senses_outputs, which patched only the schematic, made that netlist
    fail signoff's match with the schematic. Every loop run then gave no
    value, which signoff counts as an error and not as a caught fault. A
    designer's slip lands in the drawing too, so the patch now changes
    layout/fossa_ota.tcl as well (the first-stage CMFB's sense inputs on
    outp and outn, with their own spines), LVS stays clean, and the fault
    is caught by loop_outcm_int1 from a figure of 0.71 V.

Extracted benches over their time limits
    The first `signoff run signoff/fossa.toml` on signoff's own extraction of
    fossa_ota (five cores, beside three other runs) took 3034 s for the rows,
    and filter_dc at tt, ss_cold and ff_cold and filter_sine at tt did not
    finish within their 12 and 15 minutes. That extraction keeps every finger
    and dummy as a device of its own (152 MOS in each OTA against 83 after
    merging), and the model evaluation of the devices takes most of the
    analysis time. The filter configuration now simulates the netlist of
    `make pex` (layout/extract.tcl), in which Magic merges parallel fingers of
    equal size into one device with M. That cut the ota_offset deck of seed
    1 from 106 s to 70 s of analysis time. In a nominal ota_offset run on the
    merged netlist (78 s) the transistor clock generator took 68 s. We drove
    that deck with ideal phases for a while (10 s a run) and then took it
    back, because a bench must feed its clocks through a real source
    impedance and no ideal source may stand in for one of the IP's blocks.
    ota_offset keeps fossa_clkgen.

Common-mode step inside the pre-roll
    The first extracted run of cm_step missed cm_step_nctl at ss_cold
    (5.1 %, OTA 1). The first charge step came at 6.2 us, while the filter was
    still settling from its initial state, about 2 mV short of its final
    common mode at ss_cold, and that drift was read as the remaining error. The
    loop itself had settled to within 0.1 mV within 8 us of the step. The
    steps came at 10.2 and 20.7 us after that, after the 10 us pre-roll, and
    the four steps of both OTAs now share one run from 10.2 us, 10.5 us apart.

Output common-mode spread on the extracted OTA
    On the extracted fossa_ota the spread of the OTA output common mode over
    the 30 seeds rose to 4.27 to 4.95 mV against the row's 4 mV (4.27 mV with
    ideal phases and merged fingers, 4.40 mV on signoff's own extraction, 4.95
    mV with the transistor clock), where the schematic gave 2.60 and 3.44 mV.
    The wiring on the control-side plate of each refresh capacitor, about
    17 fF against a Cr of 75.7 fF, scales the CMFB's DC law by Cr/(Cr + Cp),
    so every threshold difference that a control node absorbs reached the
    output 1.2 to 1.44 times as strongly. Cr was doubled to 151 fF (7.05 by
    14.1 um), which brought the spread to 4.19 mV with the transistor clock
    (3.69 mV with ideal phases) and the mean from -3.8 to about 0 mV. A
    third attempt with 302 fF gave 4.15 mV and was not kept. The row stays on
    the open list, and the analysis and runs are in the mismatch note.

Transistor response point at 50 kHz over its time limit
    The first sweep of filter_sine for the datasheet's magnitude response
    asked for 50, 200 and 500 kHz (`signoff sim signoff/fossa.toml filter_sine
    --corner tt --at freq=...`, one core each, beside three other jobs). Five
    periods at 50 kHz make a 110 us run, and it had not finished after the
    bench's 15 minutes. The sweep (`make response`) now takes 150, 200 and
    500 kHz, which with filter_sine's own 100 kHz and filter_dc give five
    transistor points.

Noise fixture with inductors
    The noise bench first held the floating nodes through very large
    inductors (1e18 H, then 1e6 H), so that the fixture would add no noise
    gain in band. ngspice's operating point then went to NaN, even from the
    exact solution. Each fixture path is now the loop bench's resistor, made
    noiseless, behind a transconductance with a 1e12 s lag, which is the same
    resistor in series with R times 1e12 H.

Noise of the floating virtual grounds held by rshunt
    With the loop benches' rshunt of 1e11 Ohm on every node, each virtual
    ground (about 35 nodes, one inside each capacitor unit) was held to
    ground below about 10 Hz, and OTA 1's flicker noise on CA read 1000 times
    too high at 1 Hz. The noise decks use 1e15 Ohm, with which the extracted
    OTA still converges.

Switch noise missing from the virtual-ground reading
    The first noise estimate read each integrator on its virtual ground. The
    switches that are on while an OTA integrates move charge onto its
    integrating capacitor but hardly move the virtual ground, so their noise
    was left out, and above about 100 MHz the virtual ground carries the
    output stage's noise, which made the folded figure depend on the top of
    the sweep (119.5 uV to 10 GHz, 91.6 uV to 100 MHz, from `signoff sim` of
    filter_noise at tt in a scratch copy of signoff/fossa.toml that listed
    the bench before it was added, extracted OTA). Each integrator is
    now read as the voltage across its integrating capacitor (102.3 uV to
    10 GHz, 95.0 uV to 100 MHz), and the bench fails when dropping the top
    decade moves the estimate by 5% or more.

Settling time constant of a ringing output
    OTA 2 overshoots by about 9 mV at tt in its 400 mV step (step run of
    the model bench, extracted OTA), so a fit of
    single points of the error tail gave a time constant that moved with the
    ringing. The model bench fits the envelope of the error between 10% and
    0.5% of the step, which the tests show reads up to 15% slow for a ring
    period like the decay time. The model's gain at 100 kHz moves by about
    0.14 dB for a TAU2 of 100 ns (model runs with the typed-in parameters of
    tests/cases/model_params_nominal.svh), so the effect on model_error_db is far
    below its 0.2 dB.

DC gain reading the step's overshoot
    filter_dc read 0.148 to 0.155 dB at every corner, and an ideal filter
    with exactly 0 dB read +0.15 dB in the same windows. The samples 7.5 to
    15 us after each input step still held the Butterworth overshoot, which
    decays by 0.803 a sample. Each level is now held 25 us and read over its
    last quarter, where the ideal response reads 0.0007 dB. The extracted
    filter now reads -0.0012 dB at tt (`signoff sim signoff/fossa.toml
    filter_dc --corner tt --out build/dc_new`), near the -0.002 dB that the
    OTA's 81 dB of gain predicts.

filter_dc over its time limit
    With its levels lengthened, filter_dc ran 60 us and did not finish
    within its 12 minutes at tt while the rest of the machine was busy (the
    same `signoff sim` command, first attempt). Its CPU is about 380 to 500 s,
    and wall time on a loaded machine is up to twice that, so its limit is
    20 minutes.

Model compression, slew and offset not the transistors'
    The model's tanh compression was set where the OTA's gain has halved,
    far beyond OTA 1's swing, so it gave -136.9 dB of THD. Its slew rates
    came from a 400 mV step that never slews and were 2 to 4 times the tail
    current over Cc, and one offset served both OTAs. Each OTA now has an
    odd law fitted over its own swing, a slew rate from a larger step checked
    against the tail current over Cc (0.98 and 1.06 times it at tt), and its
    own offset from a buffer run with the clocks running. The model reads
    -144.1 dB and the transistors -108.7 dB at 400 mVpp and 10 kHz (the
    model bench at tt and `make thd`), so the model's THD stays an optimistic
    figure of the OTAs' output law alone.

Output common mode drifting while the clock is stopped
    With the clock held for 2 ms at ss_hot, the output common mode of both
    OTAs fell by about 16 mV/ms and left 1.5 V - 20 mV after 1.18 ms (`make
    clock_stop`, extracted OTA). No switch refreshes the CMFB control nodes
    while the clock stands, and the PMOS halves of the four CMFB switches on
    nctl leak into it from their n-well at vdd (9.3 pA each at ss_hot), which
    raises nctl by 19.5 mV/ms and turns up the output sinks. The circuit is
    unchanged, and the datasheet limits a stopped clock to 1 ms at ss, 3.0 V
    and 125 C, and a 1 ms stop fails at ff, 3.6 V and 125 C.

Supply ripple near the clock in the output common mode
    50 mV of ripple on vdd at 1.99 MHz moved the sampled output common mode
    from 1.461 to 1.548 V at tt, a PSRR of 3.6 dB, while the differential
    output rejected it by 65 dB (`make psrr`, extracted OTA). The output CMFB
    loop has little gain left at the clock frequency, so the outputs follow
    vdd there, and sampling folds that to 10 kHz. No row covers it, the
    circuit is unchanged, and the datasheet asks for supply ripple near the
    clock and its multiples below about 20 mV peak.

Slow-clock runs stopping in ngspice
    The clock_range runs at ss_hot with periods of 25 us and longer stopped
    with "timestep too small" at iref on a clock edge after 6 to 8 periods,
    with a time step of a 250th of the period, and neither a larger itl4 nor
    1 pF on iref helped. Capping the step at 40 ns let ss_hot run at 25 and
    100 us. tt at 25 us still stops after 180 us, so tt was not run below
    0.25 MHz.

Operating point at tt with a small shunt conductance
    The range decks hold the floating nodes with rshunt of 1e15 Ohm, so that
    only the devices leak them. At tt the operating point did not converge
    with 1e15, 1e13 or 1e12 Ohm, so every tt run of the operating-range
    targets uses the CI decks' 1e11 Ohm, which itself drains nctl and makes
    the tt stopped-clock runs show the bench rather than the circuit.

Trim ladder referred to a divider tap
    The trim ladder was first laid out between vcm and the lower tap of an rppd
    divider of vcm, 154 mV below it. With 2 uA or less from vcm the tap has a
    source resistance of about 95 kOhm, and the ladder draws a code-dependent
    current from it, so each code moves the tap. A nodal analysis of the
    ladder (R = 200 kOhm) gave an INL of 6.9 steps and a DNL of 5.9 steps,
    against 0.2 step. Only a unit resistance near 9 MOhm (170 MOhm of rppd in
    the ladder) would bring it within 0.2 step. The ladder now spans vcm to
    vss, whose sources do not move with the code, and an rppd attenuator
    toward vcm scales its output by 1/9. The same analysis gives 0.01 step of
    INL, and the trim_dac bench reads 1.52 uA from vcm at the worst code at tt
    (1.70 uA at ff_cold, bcs).

Trim offset that followed the sign bit
    The first trim procedure on the whole filter (filter_trim at tt, nominal
    die) read every code with the sign bit high about 0.08 mV above the line
    through code 0, so the step from -1 to 0 was 0.306 mV against 0.385 mV from
    0 to +1, a DNL of -0.206 step and an INL of +0.206 step against 0.2. Two
    20 us runs at +1 and -1 without any extrapolation gave the same. The sign
    bit only exchanges the two trim outputs, and the zero side then took vcm
    through a single 300 kOhm resistor while the tap side saw the attenuator's
    two long resistors, with several times the resistor capacitance. The
    switch charge of the trim unit kicks each 1 pF hold capacitor every phase,
    and the two sides recovered from it differently. The zero side is now a
    replica of the tap side at code 0 (vcm behind R, then the same attenuator),
    and the same run reads an INL of 0.010 step and a DNL of -0.010 step.

filter_dc over its time limit on a slower machine
    The first filter_dc at tt with the trim in (`signoff sim ... filter_dc
    --corner tt`, 60 us) did not finish within its 20 minutes, while other
    simulations shared the machine. This machine runs the same decks three to
    four times slower than the one that set the limits (a 60 us filter_dc at
    tt took 1,498 s of CPU, beside other runs, against 386 s). filter_dc now holds each
    level 10 us and reads it by a second-order fit (26 us in all), and the
    time limits of the long benches allow for a machine four times slower.
