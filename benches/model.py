import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import capcount  # noqa: E402
import figures  # noqa: E402
import loop  # noqa: E402

WORKERS = 2  # ngspice runs at once

# OTA DC RUN
OTA_OPTIONS = ".option rshunt=1e11 itl1=1000"
TARGET_SPAN = 1.5  # V, beyond the largest swing of either OTA at full scale
TARGET_STEP = 2e-3
SERVO_SCALE = 1e3  # the servo node holds vid in mV, so the solver resolves microvolts of it
FIT_SPAN = 0.1  # V of vod on each side of zero for A0, the DC offset and VOCM
FIT_ORDER = 3
DC_COLUMNS = ("vid_mv", "outp", "outn", "vcm")

# OUTPUT LAW
FULL_SCALE = 0.5  # V differential peak at the input, 1 Vpp
SIGNAL = (10e3, 0.2)  # Hz and V differential peak of the THD row
RESPONSE_POINTS = 4000
LAW_POINTS = 50  # least sweep points within the span on each side
LAW_TOLERANCE = 0.1  # of the largest compression, the worst misfit of the odd law
LAW_FLOOR = 10e-9  # V at the input, the servo's resolution

# STEP RUNS
STEP_DECKS = {1: "benches/int1_step.spice", 2: "benches/int2_step.spice"}
OTA_INSTANCES = (1, 2)
MEASURED = {1: ("ph2", "v1p", "v1n"), 2: ("ph1", "outp", "outn")}  # integrating phase and outputs of each OTA
CLOCK_COLUMNS = ("clk", "ph1", "ph2", "ph1e", "ph2e")
PREROLL = 5e-6
RECORD_END = {1: 6.2e-6, 2: 5.95e-6}
EDGE = 10e-9  # s, rise time of each stimulus level
# Each OTA takes the 400 mV step of its settling bench in its first phase after the pre-roll, then a larger step
# back in the next one. The levels are held from the given times, which fall inside the sampling phase.
STIMULUS = {
    1: {"vinp": ((5.2e-6, 1.1667), (5.7e-6, 2.3333)), "vinn": ((5.2e-6, 1.8333), (5.7e-6, 0.6667)),
        "vfbp": ((5.2e-6, 1.8333), (5.7e-6, 0.6667)), "vfbn": ((5.2e-6, 1.1667), (5.7e-6, 2.3333))},
    2: {"vs1p": ((4.9e-6, 0.725), (5.4e-6, 2.75)), "vs1n": ((4.9e-6, 2.275), (5.4e-6, 0.25))},
}
SLEW_STEP = 0.6  # V, least size of the slewing step
TAU_BAND = (0.1, 5e-3)  # error of the log-linear fit, as fractions of the step
TAU_LEVELS = 12
SLEW_BAND = (0.2, 0.6)  # of the slewing step, where its slope is read
SLEW_LINEARITY = 0.15  # largest relative difference of the slopes of the band's two halves
# The differential output of a Miller OTA slews at the tail current over Cc, each Cc taking half of it. Parasitic
# capacitance beside Cc, current lost to the first-stage loads and a second stage short of current for the load
# only slow it, and none of them by half. A faster slope than about 1.3 times comes from charge that the
# switched-capacitor network throws into the output, or from a tail far off its operating point.
SLEW_RATIO = (0.5, 1.3)
EDGE_WINDOW = 0.125  # of the clock period, the furthest that an edge may follow the one that causes it

# OFFSET RUN
OFFSET_END = 8e-6  # a 6 us pre-roll, as in ota_offset, then four samples
OFFSET_SAMPLES = 4  # last end-of-ph1 samples
OFFSET_SPREAD = (2e-6, 0.01)  # V and fraction of the offset, the drift allowed across them
OFFSET_LOAD = "cap_cmim w=25.8u l=25.8u"

# TRIM DAC RUN
TRIM_FULL = 63
TRIM_COPIES = {"zero": 0, "plus": TRIM_FULL, "minus": -TRIM_FULL, "loaded": TRIM_FULL}
TRIM_LOAD = 10e-9  # A drawn from each output of the loaded copy, about 3 mV across 300 kOhm
TRIM_VCM = 1.5
# Each figure is a difference taken inside ngspice, so that the printed digits resolve it and not the levels.
# At a positive code the tap is on trimn and trimp sits on vcm.
TRIM_FIGURES = {"trim_v0": "v(zerop) - v(zeron)", "trim_vpos": "v(plusp) - v(plusn)",
                "trim_vneg": "v(minusp) - v(minusn)", "trim_r_tap": f"(v(plusn) - v(loadedn)) / {TRIM_LOAD:g}",
                "trim_r_zero": f"(v(plusp) - v(loadedp)) / {TRIM_LOAD:g}"}

# MODEL PARAMETERS
UNITS = ("CA", "CB", "K1", "K4", "K5", "K6", "KT")
POSITIVE = ("A0", "SPAN1", "SPAN2", "TAU1", "TAU2", "SR1", "SR2", "T_PHASE", "T_GAP", "T_LEAD", "TRIM_R_TAP",
            "TRIM_R_ZERO", "TRIM_HOLD", "TRIM_SHARE")
SIGNED = ("VOS1", "VOS2", "CUBIC1", "QUINTIC1", "CUBIC2", "QUINTIC2", "VOCM", "TRIM_V0", "TRIM_VPOS", "TRIM_VNEG")
RESULTS = ("gain_100k_db", "thd_db", "trim_step_mv")
FIGURES = (("a0_db", "A0", lambda value: 20 * math.log10(value)), ("vos1_uv", "VOS1", 1e6),
           ("vos2_uv", "VOS2", 1e6), ("span1_v", "SPAN1", 1), ("cubic1_per_v2", "CUBIC1", 1),
           ("quintic1_per_v4", "QUINTIC1", 1), ("span2_v", "SPAN2", 1), ("cubic2_per_v2", "CUBIC2", 1),
           ("quintic2_per_v4", "QUINTIC2", 1), ("vocm_mv", "VOCM", 1e3), ("tau1_ns", "TAU1", 1e9),
           ("tau2_ns", "TAU2", 1e9), ("sr1_v_us", "SR1", 1e-6), ("sr2_v_us", "SR2", 1e-6),
           ("t_phase_ns", "T_PHASE", 1e9), ("t_gap_ns", "T_GAP", 1e9), ("t_lead_ns", "T_LEAD", 1e9),
           ("trim_v0_mv", "TRIM_V0", 1e3), ("trim_vpos_mv", "TRIM_VPOS", 1e3), ("trim_vneg_mv", "TRIM_VNEG", 1e3),
           ("trim_r_tap_kohm", "TRIM_R_TAP", 1e-3), ("trim_r_zero_kohm", "TRIM_R_ZERO", 1e-3),
           ("trim_hold_pf", "TRIM_HOLD", 1e12), ("trim_share_ff", "TRIM_SHARE", 1e15))


class ModelError(Exception):
    pass


# RECORDS
def shared(function, *arguments, **options):
    """A reading of figures.py, its failures raised as ours."""
    try:
        return function(*arguments, **options)
    except figures.FigureError as error:
        raise ModelError(str(error)) from None


def read_record(path, columns, scale="time"):
    return shared(figures.read_table, path, (scale,) + tuple(columns), scale=scale)


def complete(record, scale, first, last):
    """The record, after checking that its run reached both ends."""
    values = record[scale]
    tolerance = 1e-6 * (last - first)
    if abs(values[0] - first) > tolerance or abs(values[-1] - last) > tolerance:
        raise ModelError(f"the run covers {scale} {values[0]:.4g} to {values[-1]:.4g}, not {first:.4g} to {last:.4g}")
    return record


# OTA TOPOLOGY
def ota_devices(netlist_text):
    """Tail devices and Miller capacitors of fossa_ota, found by their connections, with their models."""
    ports, body = loop.subckt(netlist_text, "fossa_ota")
    mos, cmim, resistors = [], [], []
    for line in body:
        tokens, positional = loop.instance(line)
        name, cell = tokens[0].lower(), positional[-1].lower()
        nodes = [node.lower() for node in positional[1:-1]]
        if loop.mos_gate_index(line) is not None:
            mos.append((name, cell, nodes))
        elif cell == "cap_cmim":
            cmim.append((name, nodes))
        elif cell.startswith("rppd") or cell.startswith("rhigh") or cell.startswith("rsil"):
            resistors.append(nodes[:2])

    # input pair, gates on inp and inn, joined at the tail
    pair = [(name, nodes) for name, _, nodes in mos if nodes[1] in ("inp", "inn")]
    if {nodes[1] for _, nodes in pair} != {"inp", "inn"}:
        raise ModelError("fossa_ota has no input pair on inp and inn")
    shared_nets = set.intersection(*({nodes[0], nodes[2]} for _, nodes in pair))
    if len(shared_nets) != 1:
        raise ModelError("the input pair does not share one tail net")
    tail = shared_nets.pop()
    drains = {nodes[0] if nodes[2] == tail else nodes[2] for _, nodes in pair}
    paired = {name for name, _ in pair}
    tails = [(name, cell) for name, cell, nodes in mos if name not in paired and tail in (nodes[0], nodes[2])]
    if not tails:
        raise ModelError(f"no device feeds the tail net {tail}")

    # Miller capacitors, from an output to the zero resistor of a first-stage output
    zeros = {b if a in drains else a for a, b in resistors if (a in drains) != (b in drains)}
    miller = {output: [name for name, nodes in cmim if output in nodes and set(nodes) & zeros]
              for output in ("outp", "outn")}
    for output, found in miller.items():
        if not found:
            raise ModelError(f"no Miller capacitor from {output} to a zero resistor")
    return {"tail": tails, "miller": miller, "ports": ports}


def operating_vectors(devices, instance="xdut"):
    """ngspice vectors of the tail currents and the Miller capacitances inside the kit's device cells."""
    tails = [f"@n.{instance}.{name}.n{cell}[ids]" for name, cell in devices["tail"]]
    miller = {output: [f"@c.{instance}.{name}.c1[capacitance]" for name in names]
              for output, names in devices["miller"].items()}
    return tails, miller


def first_stage_slew(values, tails, miller):
    """Tail current over Cc, the differential slew rate of a two-stage Miller OTA, from the operating point."""
    current = sum(values[name] for name in tails)
    sides = [sum(values[name] for name in names) for names in miller.values()]
    if not current > 0:
        raise ModelError(f"the tail current is {current:.4g} A")
    if not min(sides) > 0 or max(sides) > 1.01 * min(sides):
        raise ModelError(f"the Miller capacitors of the two sides differ ({sides[0]:.4g} F, {sides[1]:.4g} F)")
    capacitance = float(np.mean(sides))
    return {"tail_ua": 1e6 * current, "cc_pf": 1e12 * capacitance, "rate": current / capacitance}


# OTA DC TRANSFER
def dc_circuit(top_text, netlist_text):
    """fossa_bias and one fossa_ota with frozen clocks, each CMFB closed by the loop bench's DC law, and a servo."""
    ota_ports = loop.subckt(netlist_text, "fossa_ota")[0]
    found = loop.top_instances(top_text)
    bias = [line for line, _, cell, _ in found if cell == "fossa_bias"]
    otas = [nodes for _, _, cell, nodes in found if cell == "fossa_ota"]
    if len(bias) != 1 or not otas:
        raise ModelError("fossa has no single fossa_bias instance or no fossa_ota")
    if len(otas[0]) != len(ota_ports):
        raise ModelError(f"fossa_ota has {len(ota_ports)} ports, its instance {len(otas[0])} nodes")

    frozen = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
              "ph1": "vss", "ph2": "vss", "ph1b": "vdd", "ph2b": "vdd"}
    nodes = [frozen.get(port, node) for port, node in zip(ota_ports, otas[0])]
    for port in ("inp", "inn", "outp", "outn", "vcm", "vdd", "vss"):
        if port not in ota_ports:
            raise ModelError(f"fossa_ota has no port {port}")
    lines = bias + [" ".join(["xdut"] + nodes + ["fossa_ota"])]

    # CMFB DC LAW
    refresh = loop.refresh_resistance(netlist_text)
    for index, (_, connection) in enumerate(loop.cmfb_connections(netlist_text)):
        net = {port: loop.flat(connection[port], "xdut", ota_ports, nodes)
               for port in ("sp", "sn", "ref", "bias", "ctl")}
        for side in ("sp", "sn"):
            lines += loop.cmfb_law(f"{index}{side}", net, side, refresh)

    # SERVO
    # The outputs are held at the target by the inputs alone, so nothing loads them.
    vcm = nodes[ota_ports.index("vcm")]
    lines += loop.sources() + [
        "vtarget target 0 0",
        f"bservo vid_mv 0 v = {SERVO_SCALE:g} * (v(target) - v(outp) + v(outn))",
        f"binp inp 0 v = v({vcm}) + v(vid_mv) / {2 * SERVO_SCALE:g}",
        f"binn inn 0 v = v({vcm}) - v(vid_mv) / {2 * SERVO_SCALE:g}"]
    return lines, vcm


def sweep_control(vcm):
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"dc vtarget {-TARGET_SPAN:g} {TARGET_SPAN:g} {TARGET_STEP:g}",
            f"let vcm = v({vcm})", "wrdata ota_dc.txt target vid_mv outp outn vcm",
            "rusage everything > cpu_time.txt", ".endc"]


def point_control(probes):
    return [".control", "op", f"print {' '.join(probes)} > ota_op.txt", "rusage everything > cpu_time_op.txt",
            ".endc"]


# OFFSET RUN
def offset_circuit(top_text, netlist_text):
    """Both OTAs of the filter as buffers with the bias cell and the clock generator running, as ota_offset."""
    ota_ports = loop.subckt(netlist_text, "fossa_ota")[0]
    found = loop.top_instances(top_text)
    lines = [line for line, _, cell, _ in found if cell in ("fossa_bias", "fossa_clkgen")]
    otas = {name: nodes for _, name, cell, nodes in found if cell == "fossa_ota"}
    if len(lines) != 2 or sorted(otas) != sorted(loop.OTA_INSTANCES.values()):
        raise ModelError("fossa has no single fossa_bias and fossa_clkgen or not the two OTAs xota1 and xota2")
    lines += loop.sources() + [
        "vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)", "rclk clk_source clk 50"]

    # each output fed back to the opposite input
    probes, guesses = [], []
    for ota, name in loop.OTA_INSTANCES.items():
        outputs = {"outp": f"out{ota}p", "outn": f"out{ota}n", "inp": f"out{ota}n", "inn": f"out{ota}p"}
        nodes = [outputs.get(port, node) for port, node in zip(ota_ports, otas[name])]
        lines += [" ".join([name] + nodes + ["fossa_ota"]),
                  f"xload{ota}p out{ota}p vss {OFFSET_LOAD}", f"xload{ota}n out{ota}n vss {OFFSET_LOAD}"]
        probes += [f"out{ota}p", f"out{ota}n"]
        guesses += [f"v(out{ota}p)=1.5", f"v(out{ota}n)=1.5", f"v({name}.xp)={{vdd-0.82}}",
                    f"v({name}.xn)={{vdd-0.82}}", f"v({name}.pctl)={{vdd-0.91}}", f"v({name}.nctl)=0.79"]
    lines += [".ic " + " ".join(guesses),
              ".control", "save v(ph1) " + " ".join(f"v({probe})" for probe in probes),
              f"tran 1n {OFFSET_END * 1e6:g}u 0 2n", "let ph1 = v(ph1)", "set wr_singlescale", "set wr_vecnames",
              "wrdata offset.txt ph1 " + " ".join(probes), "rusage everything > cpu_time_offset.txt", ".endc"]
    return lines


def offsets(table, a0):
    """Input offset of each OTA, from its buffer output at the last ends of ph1."""
    instants = figures.end_of_ph1(table)
    if len(instants) < OFFSET_SAMPLES:
        raise ModelError(f"only {len(instants)} end-of-ph1 samples in the offset run")
    chosen = instants[-OFFSET_SAMPLES:]
    found = {}
    for ota in OTA_INSTANCES:
        output = figures.sample(table, f"out{ota}p", chosen) - figures.sample(table, f"out{ota}n", chosen)
        # inp follows outn, so vod = A0 (-vod - VOS)
        vos = -float(np.mean(output)) * (1 + 1 / a0)
        spread = float(np.ptp(output))
        if spread > OFFSET_SPREAD[0] + OFFSET_SPREAD[1] * abs(vos):
            raise ModelError(f"OTA {ota} offset still moves by {1e6 * spread:.3g} uV over its last samples")
        found[f"VOS{ota}"] = vos
    return found


# TRIM DAC
def trim_levels(code):
    """Rails of trim6 (the sign) to trim0 for a signed code."""
    if not -TRIM_FULL <= code <= TRIM_FULL:
        raise ModelError(f"trim code {code} is outside -{TRIM_FULL}..{TRIM_FULL}")
    bits = [code < 0] + [bool(abs(code) >> bit & 1) for bit in range(5, -1, -1)]
    return {port: "vdd" if high else "vss" for port, high in zip(loop.TRIM_CODE, bits)}


def trim_circuit(netlist_text):
    """Copies of fossa_trim at code 0, at both full codes and at +63 with a small load on each output."""
    ports = loop.subckt(netlist_text, loop.TRIM_CELL)[0]
    known = set(loop.TRIM_CODE + loop.TRIM_OUTPUTS) | {"vcm", "vdd", "vss"}
    if set(ports) != known or len(ports) != len(known):
        raise ModelError(f"{loop.TRIM_CELL} has ports {' '.join(ports)}, expected {' '.join(sorted(known))}")
    lines = ["vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vvcm vcm 0 {TRIM_VCM:g}"]
    for name, code in TRIM_COPIES.items():
        nodes = {**trim_levels(code), "vcm": "vcm", "vdd": "vdd", "vss": "vss", "trimp": f"{name}p",
                 "trimn": f"{name}n"}
        lines.append(" ".join([f"x{name}"] + [nodes[port] for port in ports] + [loop.TRIM_CELL]))
    lines += [f"iloadp loadedp 0 {TRIM_LOAD:g}", f"iloadn loadedn 0 {TRIM_LOAD:g}"]
    return lines


def trim_dac(point):
    """Trim voltages at code 0 and both full codes, and the resistance of the tap side and the vcm side."""
    found = {name.upper(): point[name] for name in TRIM_FIGURES}
    for name in ("TRIM_R_TAP", "TRIM_R_ZERO"):
        if not found[name] > 0:
            raise ModelError(f"{name} is {found[name]:.4g} Ohm: the loaded output did not fall")
    return found


def node_capacitance(body, node, cell):
    """Capacitance of the cap_cmim and cparasitic instances on a node of a cell, F."""
    total = 0.0
    for line in body:
        tokens, positional = loop.instance(line)
        model, nodes = positional[-1].lower(), [word.lower() for word in positional[1:-1]]
        if node not in nodes:
            continue
        if model == "cap_cmim":
            total += loop.cmim(line)
        elif model == "cparasitic":
            value = loop.parameters(line).get("c")
            if value is None:
                raise ModelError(f"{cell}: {tokens[0]} has no C")
            total += loop.spice_number(value)
    return total


def trim_capacitances(netlist_text):
    """Hold capacitance of each trim output, and the bottom plate of the trim unit that attaches to it in ph1."""
    _, trim_body = loop.subckt(netlist_text, loop.TRIM_CELL)
    sc1_ports, sc1_body = loop.subckt(netlist_text, "fossa_sc1")
    hold, share = [], []
    for output in loop.TRIM_OUTPUTS:
        hold.append(node_capacitance(trim_body, output, loop.TRIM_CELL))
        if output not in sc1_ports:
            raise ModelError(f"fossa_sc1 has no port {output}")
        plates = []
        for line in sc1_body:
            _, positional = loop.instance(line)
            nodes = [word.lower() for word in positional[1:-1]]
            if positional[-1].lower() == "fossa_tg" and len(nodes) == 6 and output in (nodes[0], nodes[5]):
                plates.append(nodes[5] if nodes[0] == output else nodes[0])
        if len(plates) != 1:
            raise ModelError(f"fossa_sc1: {output} should reach one bottom plate through one switch, found {plates}")
        share.append(node_capacitance(sc1_body, plates[0], "fossa_sc1"))
    for name, sides in (("hold", hold), ("trim unit", share)):
        if not min(sides) > 0 or max(sides) > 1.01 * min(sides):
            raise ModelError(f"the {name} capacitances of trimp and trimn differ or are missing "
                             f"({1e15 * sides[0]:.4g} fF, {1e15 * sides[1]:.4g} fF)")
    return {"TRIM_HOLD": float(np.mean(hold)), "TRIM_SHARE": float(np.mean(share))}


# INTEGRATOR STEPS
def pwl(levels, start=1.5):
    points = [(0.0, start)]
    for time, level in levels:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def step_circuit(ota):
    """The step bench of the OTA with its stimulus sources replaced by the model's two steps."""
    text = (ROOT / STEP_DECKS[ota]).read_text()
    lines, replaced = [], set()
    for line in loop.logical_lines(text):
        tokens = line.split()
        name = tokens[0].lower()
        if name in STIMULUS[ota]:
            if name in replaced:
                raise ModelError(f"{STEP_DECKS[ota]} has two sources {name}")
            lines.append(f"{tokens[0]} {tokens[1]} {tokens[2]} {pwl(STIMULUS[ota][name])}")
            replaced.add(name)
        else:
            lines.append(line)
    missing = sorted(set(STIMULUS[ota]) - replaced)
    if missing:
        raise ModelError(f"{STEP_DECKS[ota]} has no source {', '.join(missing)}")
    return lines


def step_deck(ota, header, netlist):
    phase, positive, negative = MEASURED[ota]
    columns = CLOCK_COLUMNS + (positive, negative)
    return "\n".join([
        f"* FOSSA OTA {ota} integrator steps", f".include {header}", f".include {netlist}", ".option rshunt=1e11",
        *step_circuit(ota), ".control", "save " + " ".join(f"v({name})" for name in columns),
        "set wr_singlescale", "set wr_vecnames", f"tran 0.5n {RECORD_END[ota] * 1e6:g}u 0 1n",
        f"wrdata step{ota}.txt " + " ".join(columns), f"rusage everything > cpu_time_step{ota}.txt", ".endc",
        ".end"]) + "\n"


# OUTPUT LAW
def swings(units, amplitude=FULL_SCALE, frequency=None):
    """Peak differential output of OTA 1 and OTA 2 for an input sine, the worst over frequency unless given."""
    k = capcount.coefficients(units)
    if frequency is None:
        grid = np.linspace(0, 0.5 * capcount.FS, RESPONSE_POINTS)[1:]
    else:
        grid = np.array([frequency])
    z = np.exp(2j * math.pi * grid / capcount.FS)
    second = k["K1"] * k["K5"] * z / ((1 + k["K4"]) * z * z + (k["K5"] * k["K6"] - k["K4"] - 2) * z + 1)
    first = second * (1 - (1 + k["K4"]) * z) / (k["K5"] * z)
    return amplitude * float(np.max(np.abs(first))), amplitude * float(np.max(np.abs(second)))


def output_law(vod, vid, a0, vos, span):
    """CUBIC and QUINTIC of A0 (vid - VOS) = vod (1 + CUBIC vod^2 + QUINTIC vod^4), fitted over |vod| <= span."""
    inside = np.abs(vod) <= span
    for side, label in ((vod > 0, "positive"), (vod < 0, "negative")):
        if np.count_nonzero(inside & side) < LAW_POINTS:
            raise ModelError(f"fewer than {LAW_POINTS} sweep points within {span:.3g} V on the {label} side")
    if vod.max() < span or vod.min() > -span:
        raise ModelError(f"the sweep does not reach {span:.3g} V on both sides")
    output = vod[inside]
    excess = a0 * (vid[inside] - vos) - output
    basis = np.column_stack((output ** 3, output ** 5))
    (cubic, quintic), *_ = np.linalg.lstsq(basis, excess, rcond=None)
    misfit = np.max(np.abs(basis @ (cubic, quintic) - excess)) / a0
    if misfit > LAW_TOLERANCE * np.max(np.abs(excess)) / a0 + LAW_FLOOR:
        raise ModelError(f"the odd law misses the sweep by {1e6 * misfit:.3g} uV at the input within {span:.3g} V")
    return float(cubic), float(quintic)


def gain_drop(cubic, quintic, vod):
    """Fall of the incremental gain at vod, as a fraction of A0."""
    return 1 - 1 / (1 + 3 * cubic * vod ** 2 + 5 * quintic * vod ** 4)


def ota_transfer(table, spans):
    """A0, the DC offset, VOCM and each OTA's output law from the servo sweep."""
    target, vid = table["target"], table["vid_mv"] / SERVO_SCALE
    vod = table["outp"] - table["outn"]
    common = 0.5 * (table["outp"] + table["outn"]) - table["vcm"]
    if np.any(np.diff(target) <= 0):
        raise ModelError("the servo target does not increase")
    near = np.abs(vod) <= FIT_SPAN
    if np.count_nonzero(near & (vod > 0)) < FIT_ORDER + 1 or np.count_nonzero(near & (vod < 0)) < FIT_ORDER + 1:
        raise ModelError(f"too few points within {FIT_SPAN} V of zero output on either side")
    fit = np.polynomial.Polynomial.fit(vod[near], vid[near], FIT_ORDER).convert().coef
    vos, slope = fit[0], fit[1]
    if not slope > 0:
        raise ModelError(f"the output moves against the input (dvid/dvod = {slope:.3g})")
    a0 = 1 / slope
    if np.any(np.diff(vod) <= 0):
        raise ModelError("the output does not rise with the target")
    found = {"A0": float(a0), "VOS_DC": float(vos), "VOCM": float(np.interp(0.0, vod, common))}
    for ota, span in zip(OTA_INSTANCES, spans):
        found[f"CUBIC{ota}"], found[f"QUINTIC{ota}"] = output_law(vod, vid, a0, vos, span)
        found[f"SPAN{ota}"] = float(span)
    return found


# STEP FIGURES
def step_phases(table):
    """The first two measured phases after the pre-roll, as (rise, fall, step)."""
    found = shared(figures.pulses, table)
    found = found[found[:, 0] > PREROLL][:2]
    if len(found) < 2:
        raise ModelError(f"fewer than two whole measured phases after {PREROLL:.3g} s")
    vod = table["outp"] - table["outn"]
    ends = np.interp(found[:, 1] - figures.SAMPLE_LEAD, table["time"], vod)
    steps = ends - np.interp(found[:, 0], table["time"], vod)
    return [(rise, fall, step) for (rise, fall), step in zip(found, steps)]


def phase_trace(table, rise, fall):
    end = fall - figures.SAMPLE_LEAD
    inside = (table["time"] > rise) & (table["time"] < end)
    time = np.concatenate(([rise], table["time"][inside], [end]))
    return time, np.interp(time, table["time"], table["outp"] - table["outn"])


def last_exit(time, error, level):
    """Last instant at which |error| falls through level."""
    above = np.nonzero(np.abs(error) > level)[0]
    if not len(above):
        raise ModelError(f"the error never exceeds {1e3 * level:.3g} mV in the phase")
    if above[-1] == len(error) - 1:
        raise ModelError(f"the error never settles below {1e3 * level:.3g} mV in the phase")
    k = above[-1]
    before, after = abs(error[k]), abs(error[k + 1])
    return time[k] + (before - level) / (before - after) * (time[k + 1] - time[k])


def settling_tau(time, vod):
    """TAU of the tail of a step, from the last exits through a ladder of error levels."""
    step = vod[-1] - vod[0]
    error = vod - vod[-1]

    # The last exit from each level traces the envelope of the tail, so ringing about the final value does not
    # bend the fit.
    high, low = (fraction * abs(step) for fraction in TAU_BAND)
    levels = np.geomspace(high, low, TAU_LEVELS)
    exits = np.array([last_exit(time, error, level) for level in levels])
    slope = np.polyfit(exits, np.log(levels), 1)[0]
    if not slope < 0:
        raise ModelError("the error does not decay through the fit band")
    return float(-1 / slope)


def slew_rate(time, vod):
    """Slope of the slewing part of a large step, between the last crossings of the band's levels."""
    step = vod[-1] - vod[0]
    direction = math.copysign(1.0, step)
    progress = direction * (vod - vod[0]) / abs(step)

    # last upward crossing of each level, after the feedthrough that throws the output back
    def crossing(level):
        below = np.nonzero(progress < level)[0]
        if not len(below) or below[-1] == len(progress) - 1:
            raise ModelError(f"the output never passes {level:.0%} of its step")
        k = below[-1]
        return time[k] + (level - progress[k]) / (progress[k + 1] - progress[k]) * (time[k + 1] - time[k])

    low, high = SLEW_BAND
    middle = 0.5 * (low + high)
    edges = [crossing(level) for level in (low, middle, high)]
    if not edges[0] < edges[1] < edges[2]:
        raise ModelError("the output crosses the slew band out of order")
    halves = [(b - a) * abs(step) / (t1 - t0) for (a, b), (t0, t1) in
              zip(((low, middle), (middle, high)), ((edges[0], edges[1]), (edges[1], edges[2])))]
    if abs(halves[0] - halves[1]) > SLEW_LINEARITY * max(halves):
        raise ModelError(f"the step does not slew: its slope is {1e-6 * halves[0]:.3g} V/us, "
                         f"then {1e-6 * halves[1]:.3g} V/us")
    inside = (time >= edges[0]) & (time <= edges[2])
    if np.count_nonzero(inside) < 3:
        raise ModelError("too few points in the slew band")
    return float(abs(np.polyfit(time[inside], vod[inside], 1)[0]))


def step_response(table):
    """TAU from the 400 mV step and SR from the larger step that follows it."""
    (rise, fall, step), (slew_rise, slew_fall, slew_step) = step_phases(table)
    if abs(abs(step) - figures.SETTLE_STEP) > figures.SETTLE_STEP_TOLERANCE * figures.SETTLE_STEP:
        raise ModelError(f"the first step is {1e3 * step:.1f} mV, not about {1e3 * figures.SETTLE_STEP:.0f} mV")
    if abs(slew_step) < SLEW_STEP:
        raise ModelError(f"the second step is {1e3 * slew_step:.1f} mV, less than {1e3 * SLEW_STEP:.0f} mV")
    return {"TAU": settling_tau(*phase_trace(table, rise, fall)),
            "SR": slew_rate(*phase_trace(table, slew_rise, slew_fall)), "STEP": float(step),
            "SLEW_STEP": float(slew_step)}


def slew_check(rates, expected):
    """Lines of each measured slew rate against the tail current over Cc, and the ratios outside the band."""
    lines, bad = [f"tail_ua = {expected['tail_ua']:.6g}", f"cc_pf = {expected['cc_pf']:.6g}",
                  f"sr_tail_v_us = {1e-6 * expected['rate']:.6g}"], []
    for ota, rate in rates.items():
        ratio = rate / expected["rate"]
        lines.append(f"sr{ota}_ratio = {ratio:.6g}")
        if not SLEW_RATIO[0] <= ratio <= SLEW_RATIO[1]:
            bad.append(f"SR{ota} is {ratio:.3g} times the tail current over Cc, outside {SLEW_RATIO[0]:g} "
                       f"to {SLEW_RATIO[1]:g}")
    return lines, bad


# CLOCK FIGURES
def following(events, instants, window, what):
    """Delay from each instant to the first event after it, every delay within the window."""
    delays = []
    for instant in instants:
        later = events[events > instant]
        if not len(later):
            continue
        delay = later[0] - instant
        if delay > window:
            raise ModelError(f"{what} comes {1e9 * delay:.1f} ns late, beyond {1e9 * window:.1f} ns")
        delays.append(delay)
    if not delays:
        raise ModelError(f"no {what} in the record")
    return delays


def clock_timing(table):
    """T_PHASE, T_GAP and T_LEAD from the 50% crossings after the pre-roll."""
    time = table["time"]
    edges = {name: {rising: shared(figures.crossings, time, table[name], rising) for rising in (True, False)}
             for name in CLOCK_COLUMNS}
    starts = edges["clk"][True]
    if len(starts) < 2:
        raise ModelError("clk has fewer than two rising edges")
    window = EDGE_WINDOW * np.median(np.diff(starts))
    after = {name: {rising: found[found > PREROLL] for rising, found in sides.items()} for name, sides in edges.items()}

    # clk falls end ph1, clk rises end ph2
    phase = (following(edges["ph1"][False], after["clk"][False], window, "ph1 fall after a clk fall"),
             following(edges["ph2"][False], after["clk"][True], window, "ph2 fall after a clk rise"))
    gap = (following(edges["ph2"][True], after["ph1"][False], window, "ph2 rise after a ph1 fall"),
           following(edges["ph1"][True], after["ph2"][False], window, "ph1 rise after a ph2 fall"))
    lead = (following(edges["ph1"][False], after["ph1e"][False], window, "ph1 fall after a ph1e fall"),
            following(edges["ph2"][False], after["ph2e"][False], window, "ph2 fall after a ph2e fall"))
    # each side weighs the same, however many of its edges the record holds
    phase, gap, lead = ([np.mean(delays) for delays in sides] for sides in (phase, gap, lead))
    return {"T_PHASE": float(np.mean(phase)), "T_GAP": float(np.mean(gap)), "T_LEAD": float(np.mean(lead))}


# PARAMETERS
def checked(parameters):
    for name in UNITS:
        value = parameters.get(f"{name}_UNITS")
        if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
            raise ModelError(f"{name}_UNITS is {value!r}, not a positive whole number")
    for name in POSITIVE + SIGNED:
        value = parameters.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"{name} is {value!r}, not a finite number")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"{name} is {value:.4g}, not positive")
    return parameters


def figure_lines(parameters):
    lines = [f"{name.lower()}_units = {parameters[name + '_UNITS']}" for name in UNITS]
    for label, name, scale in FIGURES:
        value = scale(parameters[name]) if callable(scale) else scale * parameters[name]
        lines.append(f"{label} = {value:.6g}")
    return lines


def law_lines(parameters):
    """Swing of each OTA at the THD row's signal and at full scale, and the gain that it loses there."""
    units = {name: parameters[f"{name}_UNITS"] for name in UNITS}
    signal = swings(units, SIGNAL[1], SIGNAL[0])
    lines = []
    for ota in OTA_INSTANCES:
        law = parameters[f"CUBIC{ota}"], parameters[f"QUINTIC{ota}"]
        swing, span = signal[ota - 1], parameters[f"SPAN{ota}"]
        lines += [f"swing{ota}_400mvpp_v = {swing:.6g}", f"drop{ota}_400mvpp_pct = {100 * gain_drop(*law, swing):.6g}",
                  f"drop{ota}_full_scale_pct = {100 * gain_drop(*law, span):.6g}"]
    return lines


# RUN
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def step_table(record, ota):
    phase, positive, negative = MEASURED[ota]
    return {"time": record["time"], "phase": record[phase], "outp": record[positive], "outn": record[negative]}


def ota_dc_run(folder, header, netlist, spans):
    circuit, vcm = dc_circuit(loop.TOP.read_text(), netlist.read_text())
    deck = ["* FOSSA OTA open-loop DC transfer", f".include {header}", f".include {netlist}", OTA_OPTIONS]
    loop.simulate(folder, "ota_dc", "\n".join(deck + circuit + sweep_control(vcm) + [".end"]) + "\n", ["ota_dc.txt"])
    record = read_record(folder / "ota_dc.txt", DC_COLUMNS, scale="target")
    return ota_transfer(complete(record, "target", -TARGET_SPAN, TARGET_SPAN), spans)


def ota_point_run(folder, header, netlist):
    """Tail current over Cc at the operating point of the DC run's circuit, output at zero."""
    netlist_text = netlist.read_text()
    tails, miller = operating_vectors(ota_devices(netlist_text))
    circuit, _ = dc_circuit(loop.TOP.read_text(), netlist_text)
    deck = ["* FOSSA OTA operating point", f".include {header}", f".include {netlist}", OTA_OPTIONS]
    probes = tails + [name for names in miller.values() for name in names]
    loop.simulate(folder, "ota_op", "\n".join(deck + circuit + point_control(probes) + [".end"]) + "\n",
                  ["ota_op.txt"])
    try:
        point = loop.read_operating_point(folder / "ota_op.txt", probes)
    except loop.LoopError as error:
        raise ModelError(str(error)) from None
    return first_stage_slew(point, tails, miller)


def offset_run(folder, header, netlist):
    deck = ["* FOSSA OTA offsets with the clocks running", f".include {header}", f".include {netlist}",
            ".option rshunt=1e11"]
    deck += offset_circuit(loop.TOP.read_text(), netlist.read_text()) + [".end"]
    loop.simulate(folder, "offset", "\n".join(deck) + "\n", ["offset.txt"])
    columns = ("ph1",) + tuple(f"out{ota}{side}" for ota in OTA_INSTANCES for side in "pn")
    return complete(read_record(folder / "offset.txt", columns), "time", 0.0, OFFSET_END)


def step_run(folder, header, netlist, ota):
    outputs = [f"step{ota}.txt"]
    loop.simulate(folder, f"step{ota}", step_deck(ota, header, netlist), outputs)
    return complete(read_record(folder / outputs[0], CLOCK_COLUMNS + MEASURED[ota]), "time", 0.0, RECORD_END[ota])


def trim_run(folder, header, netlist):
    deck = ["* FOSSA trim DAC levels and output resistance", f".include {header}", f".include {netlist}"]
    deck += trim_circuit(netlist.read_text())
    deck += [".control", "op"] + [f"let {name} = {expression}" for name, expression in TRIM_FIGURES.items()]
    deck += [f"print {' '.join(TRIM_FIGURES)} > trim_op.txt", "rusage everything > cpu_time_trim.txt", ".endc",
             ".end"]
    loop.simulate(folder, "trim_dac", "\n".join(deck) + "\n", ["trim_op.txt"])
    try:
        point = loop.read_operating_point(folder / "trim_op.txt", TRIM_FIGURES)
    except loop.LoopError as error:
        raise ModelError(str(error)) from None
    return trim_dac(point)


def block_parameters(folder, header, netlist):
    units = capcount.unit_counts(netlist, netlist)
    parameters = {f"{name}_UNITS": count for name, count in units.items()}
    parameters.update(trim_capacitances(netlist.read_text()))
    spans = swings(units)

    # the two long step runs first, the short ones behind them
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        steps = {ota: pool.submit(step_run, folder, header, netlist, ota) for ota in OTA_INSTANCES}
        direct = pool.submit(ota_dc_run, folder, header, netlist, spans)
        point = pool.submit(ota_point_run, folder, header, netlist)
        buffers = pool.submit(offset_run, folder, header, netlist)
        dac = pool.submit(trim_run, folder, header, netlist)
        records = {ota: job.result() for ota, job in steps.items()}
        transfer, expected, offset_record = direct.result(), point.result(), buffers.result()
        parameters.update(dac.result())

    parameters.update({name: value for name, value in transfer.items() if name != "VOS_DC"})
    parameters.update(offsets(offset_record, transfer["A0"]))
    timings, rates = [], {}
    for ota, record in records.items():
        response = step_response(step_table(record, ota))
        parameters[f"TAU{ota}"], parameters[f"SR{ota}"] = response["TAU"], response["SR"]
        rates[ota] = response["SR"]
        timings.append(clock_timing(record))
    for name in ("T_PHASE", "T_GAP", "T_LEAD"):
        parameters[name] = float(np.mean([timing[name] for timing in timings]))
    return checked(parameters), slew_check(rates, expected)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        for path in (folder, header, netlist):
            if not path.exists():
                raise ModelError(f"{path} is missing")
        parameters, (slew_lines, slew_failures) = block_parameters(folder, header, netlist)
    except (ModelError, loop.LoopError, figures.FigureError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(parameters) + law_lines(parameters) + slew_lines), flush=True)
    if slew_failures:
        print("model.py: " + "; ".join(slew_failures), file=sys.stderr)
        return 1

    try:
        import model_run
        results = model_run.run(folder, parameters)
        bad = [name for name in RESULTS if not isinstance(results.get(name), (int, float))
               or not math.isfinite(results[name])]
        if bad:
            raise ModelError(f"the model gave no finite {', '.join(bad)} ({results})")
        lines = [f"{name} = {results[name]:.6g}" for name in RESULTS]
    except Exception as error:  # an Icarus or model failure of any kind fails the bench
        print(f"model.py: the model run failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
