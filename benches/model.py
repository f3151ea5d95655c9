"""Block runs of the FOSSA cells that give the real-number model its parameters, then the model itself."""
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

# OTA DC RUN
OTA_OPTIONS = ".option rshunt=1e11 itl1=1000"
TARGET_SPAN = 3.6  # V, beyond the differential swing at every corner
TARGET_STEP = 2e-3
SERVO_SCALE = 1e3  # the servo node holds vid in mV, so the solver resolves microvolts of it
FIT_SPAN = 0.1  # V of vod on each side of zero for A0, VOS and VOCM
FIT_ORDER = 3
DC_COLUMNS = ("vid_mv", "outp", "outn", "vcm")

# STEP RUNS
STEP_DECKS = {1: "benches/int1_step.spice", 2: "benches/int2_step.spice"}
OTA_INSTANCES = (1, 2)
MEASURED = {1: ("ph2", "v1p", "v1n"), 2: ("ph1", "outp", "outn")}  # integrating phase and outputs of each OTA
CLOCK_COLUMNS = ("clk", "ph1", "ph2", "ph1e", "ph2e")
RECORD_END = 11.2e-6
TRANSIENT = f"tran 0.5n {RECORD_END * 1e6:g}u 0 1n"
PREROLL = 10e-6
TAU_BAND = (0.1, 5e-3)  # error of the log-linear fit, as fractions of the step
TAU_LEVELS = 12
SLEW_WINDOW = 4e-9
SLOPE_GRID = 0.1e-9
EDGE_WINDOW = 0.125  # of the clock period, the furthest that an edge may follow the one that causes it

# MODEL PARAMETERS
UNITS = ("CA", "CB", "K1", "K4", "K5", "K6")
POSITIVE = ("A0", "VCLIP", "TAU1", "TAU2", "SR1", "SR2", "T_PHASE", "T_GAP", "T_LEAD")
SIGNED = ("VOS", "VOCM")
RESULTS = ("gain_100k_db", "thd_db")
FIGURES = (("a0_db", "A0", lambda value: 20 * math.log10(value)), ("vos_uv", "VOS", 1e6), ("vclip_v", "VCLIP", 1),
           ("vocm_mv", "VOCM", 1e3), ("tau1_ns", "TAU1", 1e9), ("tau2_ns", "TAU2", 1e9),
           ("sr1_v_us", "SR1", 1e-6), ("sr2_v_us", "SR2", 1e-6), ("t_phase_ns", "T_PHASE", 1e9),
           ("t_gap_ns", "T_GAP", 1e9), ("t_lead_ns", "T_LEAD", 1e9))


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
        f"binn inn 0 v = v({vcm}) - v(vid_mv) / {2 * SERVO_SCALE:g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vtarget {-TARGET_SPAN:g} {TARGET_SPAN:g} {TARGET_STEP:g}",
        f"let vcm = v({vcm})", "wrdata ota_dc.txt target vid_mv outp outn vcm",
        "rusage everything > ota_dc_cpu.txt", ".endc"]
    return lines


# INTEGRATOR STEPS
def step_deck(ota, header, netlist):
    phase, positive, negative = MEASURED[ota]
    columns = CLOCK_COLUMNS + (positive, negative)
    return "\n".join([
        f"* FOSSA OTA {ota} integrator step", f".include {header}", f".include {netlist}", ".option rshunt=1e11",
        f".include {ROOT / STEP_DECKS[ota]}", ".control", "save " + " ".join(f"v({name})" for name in columns),
        "set wr_singlescale", "set wr_vecnames", TRANSIENT, f"wrdata step{ota}.txt " + " ".join(columns),
        f"rusage everything > step{ota}_cpu.txt", ".endc", ".end"]) + "\n"


# DC FIGURES
def half_gain_output(vod, gain, a0, side):
    """|vod| nearest zero on one side at which the incremental gain has fallen to A0/2."""
    order = np.nonzero(vod > 0)[0] if side > 0 else np.nonzero(vod < 0)[0][::-1]
    label = "positive" if side > 0 else "negative"
    if not len(order):
        raise ModelError(f"the sweep holds no {label} output")
    low = np.nonzero(gain[order] < a0 / 2)[0]
    if not len(low):
        raise ModelError(f"the incremental gain never falls to A0/2 on the {label} side")
    k = low[0]
    if k == 0:
        raise ModelError("the incremental gain is below A0/2 next to zero output")
    inner, outer = order[k - 1], order[k]
    fraction = (gain[inner] - a0 / 2) / (gain[inner] - gain[outer])
    return abs(vod[inner] + fraction * (vod[outer] - vod[inner]))


def ota_transfer(table):
    """A0, VOS, VCLIP and VOCM of the OTA from its servo sweep."""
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

    # incremental gain, both derivatives taken along the uniform target
    vid_rate, vod_rate = np.gradient(vid, target), np.gradient(vod, target)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.where(vid_rate > 0, vod_rate / vid_rate, 0.0)
    worst = min(half_gain_output(vod, gain, a0, side) for side in (1, -1))
    order = np.argsort(vod[near])
    vocm = np.interp(0.0, vod[near][order], common[near][order])
    return {"A0": float(a0), "VOS": float(vos), "VCLIP": float(math.sqrt(2) * worst), "VOCM": float(vocm)}


# STEP FIGURES
def step_pulse(table):
    """The measured phase after the pre-roll that carries the step, as (rise, fall)."""
    found = shared(figures.pulses, table)
    found = found[found[:, 0] > PREROLL]
    if not len(found):
        raise ModelError(f"no whole measured phase after {PREROLL:.3g} s")
    vod = table["outp"] - table["outn"]
    moves = np.abs(np.interp(found[:, 1] - figures.SAMPLE_LEAD, table["time"], vod)
                   - np.interp(found[:, 0], table["time"], vod))
    rise, fall = found[np.argmax(moves)]
    step = np.max(moves)
    if abs(step - figures.SETTLE_STEP) > figures.SETTLE_STEP_TOLERANCE * figures.SETTLE_STEP:
        raise ModelError(f"the largest step in a measured phase is {1e3 * step:.1f} mV, "
                         f"not about {1e3 * figures.SETTLE_STEP:.0f} mV")
    return rise, fall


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


def step_response(table):
    """TAU and SR of the integrating OTA from its step phase."""
    rise, fall = step_pulse(table)
    end = fall - figures.SAMPLE_LEAD
    inside = (table["time"] > rise) & (table["time"] < end)
    time = np.concatenate(([rise], table["time"][inside], [end]))
    vod = np.interp(time, table["time"], table["outp"] - table["outn"])
    step = vod[-1] - vod[0]
    direction = math.copysign(1.0, step)
    error = vod - vod[-1]

    # The error falls through a ladder of levels between the bounds. The last exit from each level traces
    # the envelope of the tail, so ringing about the final value does not bend the fit.
    high, low = (fraction * abs(step) for fraction in TAU_BAND)
    levels = np.geomspace(high, low, TAU_LEVELS)
    exits = np.array([last_exit(time, error, level) for level in levels])
    slope = np.polyfit(exits, np.log(levels), 1)[0]
    if not slope < 0:
        raise ModelError("the error does not decay through the fit band")

    # slew after the feedthrough, which first throws the output against the step
    grid = np.arange(time[np.argmin(direction * vod)], end - SLEW_WINDOW, SLOPE_GRID)
    if not len(grid):
        raise ModelError("the phase is shorter than the slew window")
    rates = direction * (np.interp(grid + SLEW_WINDOW, time, vod) - np.interp(grid, time, vod)) / SLEW_WINDOW
    rate = np.max(rates)
    if not rate > 0:
        raise ModelError("the output never moves toward its final value")
    return {"TAU": float(-1 / slope), "SR": float(rate), "STEP": float(step)}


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
        if not isinstance(value, (int, float)) or not math.isfinite(value):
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


# RUN
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def step_table(record, ota):
    phase, positive, negative = MEASURED[ota]
    return {"time": record["time"], "phase": record[phase], "outp": record[positive], "outn": record[negative]}


def ota_dc_run(folder, header, netlist):
    deck = ["* FOSSA OTA open-loop DC transfer", f".include {header}", f".include {netlist}", OTA_OPTIONS]
    deck += dc_circuit(loop.TOP.read_text(), netlist.read_text()) + [".end"]
    loop.simulate(folder, "ota_dc", "\n".join(deck) + "\n", ["ota_dc.txt"])
    record = read_record(folder / "ota_dc.txt", DC_COLUMNS, scale="target")
    return ota_transfer(complete(record, "target", -TARGET_SPAN, TARGET_SPAN))


def block_parameters(folder, header, netlist):
    parameters = {f"{name}_UNITS": count for name, count in capcount.unit_counts(netlist, netlist).items()}
    parameters.update(ota_dc_run(folder, header, netlist))

    # both step runs at once
    def step_run(ota):
        outputs = [f"step{ota}.txt"]
        loop.simulate(folder, f"step{ota}", step_deck(ota, header, netlist), outputs)
        return complete(read_record(folder / outputs[0], CLOCK_COLUMNS + MEASURED[ota]), "time", 0.0, RECORD_END)

    with ThreadPoolExecutor(max_workers=2) as pool:
        records = dict(zip(OTA_INSTANCES, pool.map(step_run, OTA_INSTANCES)))
    timings = []
    for ota, record in records.items():
        response = step_response(step_table(record, ota))
        parameters[f"TAU{ota}"], parameters[f"SR{ota}"] = response["TAU"], response["SR"]
        timings.append(clock_timing(record))
    for name in ("T_PHASE", "T_GAP", "T_LEAD"):
        parameters[name] = float(np.mean([timing[name] for timing in timings]))
    return checked(parameters)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        for path in (folder, header, netlist):
            if not path.exists():
                raise ModelError(f"{path} is missing")
        parameters = block_parameters(folder, header, netlist)
    except (ModelError, loop.LoopError, figures.FigureError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(parameters)), flush=True)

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
