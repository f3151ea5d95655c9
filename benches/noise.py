import math
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import capcount  # noqa: E402
import loop  # noqa: E402

# SAMPLING AND BAND
CLOCK_HZ = loop.CLOCK_HZ
BAND_HZ = 100e3
SWEEP = "dec 20 1 10g"
GRID_PER_DECADE = 50
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# CHECKS
CM_LIMIT_MV = 50.0
SUM_TOLERANCE = 1e-3  # device contributions against the total, relative
FOLD_TOLERANCE = 0.05  # change of vn_uv when the top decade of the sweep is left out of the folding
GROUND_BAND = (1e3, 100e3)  # where an OTA's noise on its capacitor follows that on its virtual ground
GAIN_RANGE = (0.95, 1.5)  # the upper end allows a virtual-ground parasitic of half the branch capacitance
DENSITY_FILE = "output_noise.txt"
CPU_FILES = {2: "cpu_time.txt", 1: "cpu_time_phase1.txt"}

# DECK OPTIONS
LEVEL_OPTIONS = ".option rshunt=1e11 itl1=1000"
# The loop benches' 1e11 Ohm shunt sits on about 35 nodes of each virtual-ground net (every capacitor unit has an
# inner node), which holds those floating nets below about 10 Hz and inflates the capacitor noise there. A 1e15
# Ohm shunt still lets the extracted OTA converge. Sparse is asked for because KLU breaks .noise.
NOISE_OPTIONS = ".option rshunt=1e15 itl1=1000 sparse"

# NOISE RUNS
# Each integrator is read on its integrating capacitor, whose charge is what a phase hands on. The switches that
# are on while it integrates move that charge but hardly the virtual ground, and above 100 MHz the virtual ground
# carries the output stage's noise, which leaves the charge alone. OTA 2's own noise is read on its virtual ground
# as well, because the output sample is the charge on CB plus that voltage.
# The trim outputs are read in phase 1, where the trim unit samples them, and the output takes each sample through
# KT as it takes an input sample through K1.
RUNS = {
    "ground1": (2, 1, "ground"),  # only for the check against capacitor1
    "capacitor1": (2, 1, "capacitor"),
    "ground2": (1, 2, "ground"),
    "capacitor2": (1, 2, "capacitor"),
    "trim": (1, None, "trim"),
}
PARTS = ("ota1", "ota2", "switch", "trim", "ktc", "other")
BRANCHES = ("K1", "K6", "KT", "K4", "K5")

# Shot noise of the junction and gate leakage charges a floating net without bound in a frozen phase, while the
# clocked filter adds only what leaks in one period, so it is counted by its increment over a period.
LEAKAGE_PARTS = ("ibd", "ibs", "igig", "igs", "igd")


class NoiseError(Exception):
    pass


# TRANSFER TO THE OUTPUT
def ratios(units):
    return {"k1": units["K1"] / units["CA"], "k6": units["K6"] / units["CA"], "kt": units["KT"] / units["CA"],
            "k4": units["K4"] / units["CB"], "k5": units["K5"] / units["CB"]}


def transfers(k, frequency, fs=CLOCK_HZ):
    """|H| from each sampled source to the output read at the end of phase 1."""
    delay = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fs)
    denominator = np.abs((1 + k["k4"] - delay) * (1 - delay) + k["k5"] * k["k6"] * delay)
    difference = np.abs(1 - delay)
    return {
        "capacitor1": k["k5"] / denominator,
        "capacitor2": (1 + k["k4"]) * difference / denominator,
        "ground2": difference * np.abs(1 + k["k4"] + k["k5"] - delay) / denominator,
        "period": difference,
        "K1": k["k1"] * k["k5"] / denominator,
        "K6": k["k6"] * k["k5"] / denominator,
        "KT": k["kt"] * k["k5"] / denominator,
        "trim": k["kt"] * k["k5"] / denominator,
        "K4": k["k4"] * difference / denominator,
        "K5": k["k5"] * difference / denominator,
    }


def ktc_density(capacitance, kelvin, fs=CLOCK_HZ):
    """One-sided density of a differential kT/C sample, both sides, white over 0 to fs/2."""
    if not capacitance > 0 or not kelvin > 0:
        raise NoiseError(f"kT/C needs a positive capacitance and temperature, got {capacitance} F at {kelvin} K")
    return 2 * BOLTZMANN * kelvin / capacitance / (fs / 2)


# FOLDING AND INTEGRATION
def checked_spectrum(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs equal frequency and density vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("NaN or infinite values in a spectrum")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("spectrum frequencies are not positive and increasing")
    if np.any(density < 0):
        raise NoiseError("negative noise density")
    return frequency, density


def fold(frequency, density, grid, fs=CLOCK_HZ):
    """Density of the sampled sequence on 0..fs/2: the sum of S(|f + m fs|) over every alias in the sweep.

    Below the sweep the density is held at its first value, and aliases above the sweep are left out."""
    frequency, density = checked_spectrum(frequency, density)
    grid = np.asarray(grid, dtype=float)
    if np.any(grid < 0) or np.any(grid > fs / 2 * (1 + 1e-9)):
        raise NoiseError("the folding grid must lie within 0..fs/2")
    logs = np.log(np.maximum(density, 1e-300))
    top = int(math.ceil(frequency[-1] / fs)) + 1
    aliases = np.abs(grid[:, None] + fs * np.arange(-top, top + 1)[None, :])
    inside = aliases <= frequency[-1]
    values = np.exp(np.interp(np.log(np.maximum(aliases, frequency[0])), np.log(frequency), logs))
    return np.where(inside, values, 0.0).sum(axis=1)


def integrate(frequency, density, upper):
    """Integral of a density from the first frequency to upper, trapezoidal."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("integration needs equal frequency and density vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("NaN or infinite values in a density")
    if np.any(np.diff(frequency) <= 0) or not frequency[0] <= upper <= frequency[-1]:
        raise NoiseError(f"frequencies not increasing or {upper} Hz outside {frequency[0]}..{frequency[-1]} Hz")
    inside = frequency < upper
    points = np.append(frequency[inside], upper)
    values = np.append(density[inside], np.interp(upper, frequency, density))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def sampled_grid(fs=CLOCK_HZ, band=BAND_HZ, per_decade=GRID_PER_DECADE):
    decades = math.log10(fs / 2)
    grid = np.logspace(0, decades, int(round(decades * per_decade)) + 1)
    return np.unique(np.concatenate([[0.0], grid, [band]]))


# NGSPICE OUTPUT
def read_raw(path):
    """Names and columns of a binary ngspice raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing and line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4 or parts[1] != str(len(names)):
                raise NoiseError(f"{path}: garbled variable line '{line}'")
            names.append(parts[2])
            continue
        listing = line.startswith("Variables:")
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real" or "Noise Spectral Density" not in fields.get("Plotname", ""):
        raise NoiseError(f"{path}: not a real noise spectrum ({fields.get('Plotname')}, {fields.get('Flags')})")
    if len(names) != count or points < 2:
        raise NoiseError(f"{path}: {len(names)} names for {count} variables, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return names, values


def device_table(names, values, source="noise run"):
    """Total spectrum, and each device's contribution with its parts, from a noise1 plot."""
    if not names or names[0] != "frequency":
        raise NoiseError(f"{source}: the first vector is not frequency")
    if "onoise_spectrum" not in names:
        raise NoiseError(f"{source}: no onoise_spectrum")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{source}: NaN or infinite values")
    frequency, total = values[:, 0], values[:, names.index("onoise_spectrum")]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{source}: frequency not increasing")
    columns = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            columns.setdefault(name[len("onoise_"):], []).append(values[:, index])

    # A part is named after its device and an underscore, with no further dot in the rest.
    devices = {}
    parts = {}
    for name, found in columns.items():
        owner = None
        for position in range(len(name) - 1, name.rfind("."), -1):
            if name[position] == "_" and name[:position] in columns:
                owner = name[:position]
                break
        if owner is None:
            if len(found) != 1:
                raise NoiseError(f"{source}: device {name} listed {len(found)} times")
            devices[name] = found[0]
        else:
            parts.setdefault(owner, []).extend((name, column) for column in found)
    if not devices:
        raise NoiseError(f"{source}: no device contributions (the noise run needs points per summary)")
    for name, found in parts.items():
        summed = np.sum([column for _, column in found], axis=0)
        if not np.allclose(summed, devices[name], rtol=SUM_TOLERANCE, atol=1e-6 * np.max(np.abs(total))):
            raise NoiseError(f"{source}: the parts of {name} do not add up to its total")
    summed = np.sum(list(devices.values()), axis=0)
    if not np.allclose(summed, total, rtol=SUM_TOLERANCE, atol=0):
        worst = np.max(np.abs(summed / total - 1))
        raise NoiseError(f"{source}: device contributions differ from the total by up to {100 * worst:.3g}%")
    return {"frequency": frequency, "total": total, "devices": devices, "parts": parts}


def instance_path(device):
    """Instance names from the top down, without the device letter that ngspice puts first."""
    fields = device.lower().split(".")
    return fields[1:] if len(fields) > 1 else fields


def negative_contributions(table):
    found = []
    for name, column in table["devices"].items():
        if np.any(column < 0):
            found.append((name, table["frequency"][np.argmin(column)], float(np.min(column))))
    for owner, pieces in table["parts"].items():
        for name, column in pieces:
            if np.any(column < 0):
                found.append((name, table["frequency"][np.argmin(column)], float(np.min(column))))
    return found


def resistor_failures(table, resistors):
    """Poly resistors, as instance paths, that are missing or make no noise."""
    failures = []
    for resistor in resistors:
        matched = [column for name, column in table["devices"].items()
                   if instance_path(name)[:len(resistor)] == list(resistor)]
        if not matched:
            failures.append(f"{'.'.join(resistor)} is not in the device list")
        elif not integrate(table["frequency"], np.sum(matched, axis=0), table["frequency"][-1]) > 0:
            failures.append(f"{'.'.join(resistor)} makes no positive noise")
    return failures


def check_table(table, resistors, source="noise run"):
    problems = [f"{name} is negative ({value:.3g} V2/Hz at {frequency:.3g} Hz)"
                for name, frequency, value in negative_contributions(table)]
    problems += resistor_failures(table, resistors)
    problems += [f"bench device {name} makes noise" for name in table["devices"] if "." not in name]
    if problems:
        raise NoiseError(f"{source}: " + "; ".join(problems))


def truncated(table, top):
    """The table with its sweep ended at top."""
    keep = table["frequency"] <= top
    if keep.sum() < 2:
        raise NoiseError(f"the sweep has fewer than two points below {top:g} Hz")
    return {"frequency": table["frequency"][keep], "total": table["total"][keep],
            "devices": {name: column[keep] for name, column in table["devices"].items()},
            "parts": {name: [(piece, column[keep]) for piece, column in pieces]
                      for name, pieces in table["parts"].items()}}


def select(table, keep):
    """Steady and leakage sums of the device contributions whose top instance passes keep."""
    steady, leakage = np.zeros_like(table["total"]), np.zeros_like(table["total"])
    for name, column in table["devices"].items():
        if not keep(instance_path(name)[0]):
            continue
        pieces = table["parts"].get(name)
        if not pieces:
            steady = steady + column
            continue
        for piece, values in pieces:
            if piece[len(name) + 1:] in LEAKAGE_PARTS:
                leakage = leakage + values
            else:
                steady = steady + values
    return steady, leakage


# BENCH CIRCUIT
def cell_resistors(netlist_text, cell):
    _, body = loop.subckt(netlist_text, cell)
    inside = [line.split()[0].lower() for line in body if loop.instance(line)[1][-1].lower() == "rppd"]
    if not inside:
        raise NoiseError(f"{cell} holds no rppd")
    return inside


def poly_resistors(top_text, netlist_text):
    """Instance paths of every rppd in each OTA and in the trim cell, by the instance whose run must show them."""
    inside = cell_resistors(netlist_text, "fossa_ota")
    found = {name: [(name, resistor) for resistor in inside] for name in loop.OTA_INSTANCES.values()}
    trim, _ = loop.trim_instance(top_text, netlist_text)
    found[trim] = [(trim, resistor) for resistor in cell_resistors(netlist_text, loop.TRIM_CELL)]
    return found


def networks(top_text):
    found = {cell: (name, nodes) for _, name, cell, nodes in loop.top_instances(top_text) if cell in loop.SC_CELLS}
    if sorted(found) != sorted(loop.SC_CELLS):
        raise NoiseError(f"fossa should hold one each of {loop.SC_CELLS}")
    return found


def sense_lines(top_text, netlist_text, ota, kind):
    """Lines that put the differential voltage of an OTA's virtual ground or integrating capacitor, or of the trim
    outputs, on a node."""
    if kind == "trim":
        _, wired = loop.trim_instance(top_text, netlist_text)
        return [f"esense_trim sense_trim 0 {wired['trimp']} {wired['trimn']} 1"], "sense_trim"
    ota_ports = loop.subckt(netlist_text, "fossa_ota")[0]
    name = loop.OTA_INSTANCES[ota]
    nodes = next(nodes for _, instance, cell, nodes in loop.top_instances(top_text) if instance == name)
    top = dict(zip(ota_ports, nodes))
    node = f"sense_{kind}{ota}"
    if kind == "ground":
        return [f"e{node} {node} 0 {top['inp']} {top['inn']} 1"], node

    # integrating capacitors, each from a virtual ground to the output that it feeds back
    for cell, (_, cell_nodes) in networks(top_text).items():
        cell_ports = loop.subckt(netlist_text, cell)[0]
        mapping = dict(zip(cell_ports, cell_nodes))
        pairs = [(mapping[ground], mapping[output]) for ground, output in capcount.CELLS[cell]["integrating"]]
        if {ground for ground, _ in pairs} == {top["inp"], top["inn"]}:
            if {output for _, output in pairs} != {top["outp"], top["outn"]}:
                raise NoiseError(f"the integrating capacitors of {cell} do not reach the outputs of {name}")
            (ground_a, output_a), (ground_b, output_b) = pairs
            return [f"e{node}_a {node}_a 0 {output_a} {ground_a} 1",
                    f"e{node} {node} {node}_a {output_b} {ground_b} -1"], node
    raise NoiseError(f"no integrating capacitor around {name}")


def common_mode_probes(netlist_text, otas):
    ota_ports = loop.subckt(netlist_text, "fossa_ota")[0]
    first = next(connection for _, connection in loop.cmfb_connections(netlist_text) if connection["ctl"] == "pctl")
    probes = {}
    for ota, name in loop.OTA_INSTANCES.items():
        sense = [loop.flat(first[port], name, ota_ports, otas[name]) for port in ("sp", "sn", "ref")]
        outputs = [otas[name][ota_ports.index(port)] for port in ("outp", "outn")]
        probes[f"xcm{ota}"] = f"(v({sense[0]}) + v({sense[1]})) / 2"
        probes[f"xref{ota}"] = f"v({sense[2]})"
        probes[f"outcm{ota}"] = f"(v({outputs[0]}) + v({outputs[1]})) / 2"
    return probes


def deck(top_text, netlist_text, phase, levels, includes):
    lines, guesses, otas, _ = loop.frozen_filter(top_text, netlist_text, phase, levels, quiet=True)
    runs = [(name, ota, kind) for name, (run_phase, ota, kind) in RUNS.items() if run_phase == phase]
    control = [".control", "set sqrnoise", "set filetype=binary", "op"]
    probes = common_mode_probes(netlist_text, otas)
    control += [f"let {name} = {expression}" for name, expression in probes.items()]
    control.append("print " + " ".join(probes) + f" > op_phase{phase}.txt")

    # The noise input only names the analysis: it reaches nothing, and the input-referred noise goes unread.
    lines += ["vreference reference 0 dc 0 ac 1", "rreference reference 0 1 noisy=0"]
    for index, (name, ota, kind) in enumerate(runs):
        sensing, node = sense_lines(top_text, netlist_text, ota, kind)
        lines += sensing
        control += [f"noise v({node}) vreference {SWEEP} 1", f"write noise_{name}.raw noise{2 * index + 1}.all"]
    lines.append(loop.nodeset(guesses))
    # The CI's time report finds a run by its cpu_time.txt and adds up every cpu_time*.txt beside it
    control += [f"rusage everything > {CPU_FILES[phase]}", ".endc"]
    title = f"* FOSSA noise, clocks frozen in phase {phase}"
    return "\n".join([title] + includes + lines + control + [".end"]) + "\n", [name for name, _, _ in runs]


def run_deck(folder, phase, text, outputs):
    """The deck from its node guesses, and from a cold start where Newton misses from the guesses."""
    name = f"noise_phase{phase}"
    try:
        loop.simulate(folder, name, text, outputs)
    except loop.FallbackError:
        name += "_cold"
        cold = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".nodeset")) + "\n"
        loop.simulate(folder, name, cold, outputs)
    log = (folder / f"{name}.log").read_text().lower()
    if "using sparse" not in log or "klu" in log:
        raise NoiseError(f"{name}.log does not show the Sparse solver on every analysis")


def common_mode(point, phase):
    lines, worst = [], 0.0
    for ota in loop.OTA_INSTANCES:
        errors = {f"phase{phase}_xcm{ota}_err_mv": 1e3 * (point[f"xcm{ota}"] - point[f"xref{ota}"]),
                  f"phase{phase}_outcm{ota}_err_mv": 1e3 * (point[f"outcm{ota}"] - loop.CM_TARGET)}
        lines += [f"{name} = {value:.4g}" for name, value in errors.items()]
        worst = max([worst] + [abs(value) for value in errors.values()])
    return lines, worst > CM_LIMIT_MV


# ESTIMATE
def branch_capacitances(netlist_path, netlist_text):
    units = capcount.unit_counts(netlist_path, netlist_path)
    _, body = loop.subckt(netlist_text, "fossa_sc1")
    unit = next((loop.cmim(line) for line in body if loop.instance(line)[1][-1].lower() == "cap_cmim"), None)
    if unit is None:
        raise NoiseError("fossa_sc1 holds no cap_cmim")
    return units, {branch: units[branch] * unit for branch in BRANCHES}


def routes(instances):
    """For each run, which devices it counts and the part that they belong to."""
    sc1, sc2, trim = instances["fossa_sc1"], instances["fossa_sc2"], instances[loop.TRIM_CELL]
    ota1, ota2 = loop.OTA_INSTANCES[1], loop.OTA_INSTANCES[2]

    def part(instance):
        return {ota1: "ota1", ota2: "ota2", sc1: "switch", sc2: "switch", trim: "trim"}.get(instance, "other")

    # The sampling branches of a phase (K4 and K5 reset in phase 2, K1, K6 and KT in phase 1) are left out of its
    # runs, because their noise is the kT/C that they hold at the end of the phase. OTA 2's own noise is taken
    # from its virtual ground, which both its charge and the output sample follow. The trim cell reaches the
    # output only through the samples of the trim unit, so only the trim run counts it.
    return part, {
        "capacitor1": lambda instance: instance not in (sc2, trim),
        "capacitor2": lambda instance: instance not in (sc1, ota2, trim),
        "ground2": lambda instance: instance == ota2,
        "trim": lambda instance: instance == trim,
    }


def estimate(tables, k, capacitances, kelvin, instances, grid):
    """Output density of each part on the grid, V2/Hz."""
    transfer = transfers(k, grid)
    part, chosen = routes(instances)
    densities = {name: np.zeros_like(grid) for name in PARTS}
    for run, keep in chosen.items():
        table = tables[run]
        for name in PARTS:
            steady, leakage = select(table, lambda instance: keep(instance) and part(instance) == name)
            # the trim outputs sit on resistors, so their leakage noise does not build up over a period either
            if RUNS[run][2] in ("ground", "trim"):
                steady, leakage = steady + leakage, np.zeros_like(leakage)
            for spectrum, weight in ((steady, 1), (leakage, transfer["period"] ** 2)):
                if np.any(spectrum):
                    densities[name] += fold(table["frequency"], spectrum, grid) * weight * transfer[run] ** 2
    branches = {branch: ktc_density(capacitances[branch], kelvin) * transfer[branch] ** 2 for branch in BRANCHES}
    densities["ktc"] = sum(branches.values())
    return densities, branches


def check_convergence(tables, k, capacitances, kelvin, instances, grid, densities):
    """Aliases beyond the sweep are left out, which is sound only if the top decade adds little."""
    top = min(table["frequency"][-1] for table in tables.values()) / 10
    shorter, _ = estimate({run: truncated(table, top) for run, table in tables.items()}, k, capacitances, kelvin,
                          instances, grid)
    whole, short = (integrate(grid, sum(found.values()), BAND_HZ) for found in (densities, shorter))
    change = math.sqrt(whole / short) - 1
    if abs(change) > FOLD_TOLERANCE:
        raise NoiseError(f"folding the top decade of the sweep moves vn_uv by {100 * change:.3g}%, so aliases "
                         "beyond the sweep matter")


def capacitor_gain(tables, ota, band=GROUND_BAND):
    """Median ratio, in the band, of the OTA's own noise on its integrating capacitor to that on its ground."""
    name = loop.OTA_INSTANCES[ota]
    ground, capacitor = (sum(select(tables[f"{kind}{ota}"], lambda instance: instance == name))
                         for kind in ("ground", "capacitor"))
    frequency = tables[f"ground{ota}"]["frequency"]
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any() or not np.all(ground[inside] > 0):
        raise NoiseError(f"no virtual-ground noise of OTA {ota} in {band[0]:g}..{band[1]:g} Hz")
    return float(np.sqrt(np.median(capacitor[inside] / ground[inside])))


def check_capacitor_gains(tables, k):
    """Charge conservation on each virtual ground with its parasitic capacitance Cp sets the OTA's own noise on
    its capacitor: (K1 + K6 + KT + Cp/CA) times the ground voltage for OTA 1, (K5 + Cp/CB) / (1 + K4) for OTA 2."""
    expected = {1: k["k1"] + k["k6"] + k["kt"], 2: k["k5"] / (1 + k["k4"])}
    for ota, gain in expected.items():
        ratio = capacitor_gain(tables, ota) / gain
        if not GAIN_RANGE[0] <= ratio <= GAIN_RANGE[1]:
            raise NoiseError(f"OTA {ota} noise on its integrating capacitor is {ratio:.3g} times the charge-balance "
                             f"gain, outside {GAIN_RANGE[0]:g}..{GAIN_RANGE[1]:g}")


def write_density(path, grid, densities, branches, temperature):
    columns = {"total": sum(densities.values()), **densities, **{f"ktc_{b.lower()}": v for b, v in branches.items()}}
    header = [f"# FOSSA output noise density, V^2/Hz, sampled at the end of phase 1, {temperature:g} C, "
              "from benches/noise.py", "frequency_hz " + " ".join(columns)]
    rows = [" ".join(f"{value:.6e}" for value in row) for row in zip(grid, *columns.values())]
    Path(path).write_text("\n".join(header + rows) + "\n")


def figures(grid, densities, branches):
    total = sum(densities.values())
    values = {"vn_uv": total, **{f"vn_{name}_uv": densities[name] for name in PARTS},
              **{f"vn_ktc_{branch.lower()}_uv": branches[branch] for branch in BRANCHES}}
    return {name: 1e6 * math.sqrt(integrate(grid, density, BAND_HZ)) for name, density in values.items()}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        try:
            temperature = float(environment("SIGNOFF_TEMP"))
        except ValueError:
            raise NoiseError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']}, not a number") from None
        top, netlist_text = loop.TOP.read_text(), netlist.read_text()
        units, capacitances = branch_capacitances(netlist, netlist_text)
        k = ratios(units)
        resistors = poly_resistors(top, netlist_text)
        instances = {cell: name for cell, (name, _) in networks(top).items()}
        instances[loop.TRIM_CELL] = loop.trim_instance(top, netlist_text)[0]

        includes = [f".include {header}", f".include {netlist}"]
        levels = loop.replica_levels(folder, includes + [LEVEL_OPTIONS], top, netlist_text)
        includes.append(NOISE_OPTIONS)

        tables, lines, void = {}, [], False
        for phase in (2, 1):
            text, names = deck(top, netlist_text, phase, levels, includes)
            run_deck(folder, phase, text, [f"op_phase{phase}.txt"] + [f"noise_{name}.raw" for name in names])
            point = loop.read_operating_point(folder / f"op_phase{phase}.txt",
                                              [name for ota in loop.OTA_INSTANCES
                                               for name in (f"xcm{ota}", f"xref{ota}", f"outcm{ota}")])
            found, off = common_mode(point, phase)
            lines += found
            void = void or off
            for name in names:
                _, ota, kind = RUNS[name]
                owner = instances[loop.TRIM_CELL] if kind == "trim" else loop.OTA_INSTANCES[ota]
                table = device_table(*read_raw(folder / f"noise_{name}.raw"), source=name)
                check_table(table, resistors[owner], source=name)
                tables[name] = table
        print("\n".join(lines), flush=True)
        if void:
            raise NoiseError(f"the operating point is more than {CM_LIMIT_MV:.0f} mV off in common mode")

        check_capacitor_gains(tables, k)
        grid = sampled_grid()
        kelvin = temperature + ZERO_CELSIUS
        densities, branches = estimate(tables, k, capacitances, kelvin, instances, grid)
        check_convergence(tables, k, capacitances, kelvin, instances, grid, densities)
        write_density(folder / DENSITY_FILE, grid, densities, branches, temperature)
        results = figures(grid, densities, branches)
    except (NoiseError, loop.LoopError, ValueError, OSError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(f"{name} = {value:.4g}" for name, value in results.items()))
    refresh = ", ".join(f"{name}.{cmfb}" for name in loop.OTA_INSTANCES.values()
                        for cmfb, _ in loop.cmfb_connections(netlist_text))
    bank = 1e15 / (2 * loop.refresh_resistance(netlist_text) * CLOCK_HZ)
    print(f"noise.py: the four {bank:.0f} fF refresh capacitors in each of {refresh} reach only the common mode, "
          "so their kT/C is taken as zero differentially", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
