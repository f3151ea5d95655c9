"""Phase margins of one FOSSA OTA inside the filter with its clocks frozen, by Tian's double injection."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# FILTER AND CELLS
TOP = Path("spice/fossa.spice")
OTA_INSTANCES = {1: "xota1", 2: "xota2"}
CLOCK_PORTS = ("clk", "vdd", "vss", "ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb")
HIGH_IN_PHASE = {1: {"ph1", "ph1e", "ph2b", "ph2eb"}, 2: {"ph2", "ph2e", "ph1b", "ph1eb"}}
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
CUT_NETS = ("pctl", "nctl")

# FIXTURE AND SWEEP
FIXTURE_HENRY = "1e18"  # resonates with 1 fF below 1 mHz, so the fixture only sets the operating point
SWEEP = "dec 40 10 10g"
CM_LIMIT_MV = 50.0
CM_TARGET = 1.5
MIN_LOW_GAIN = 10.0


class LoopError(Exception):
    pass


# NETLIST TEXT
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    definitions, inside = [], False
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            if inside:
                raise LoopError(f"subckt {name} has no .ends")
            definitions.append(([token for token in tokens[2:] if "=" not in token], []))
            inside = True
        elif inside and tokens[0] == ".ends":
            inside = False
        elif inside:
            definitions[-1][1].append(line)
    if not definitions:
        raise LoopError(f"no subckt {name}")
    if inside:
        raise LoopError(f"subckt {name} has no .ends")
    # a cell netlisted with its parent can appear more than once, which is harmless only if every copy is the same
    if any(definition != definitions[0] for definition in definitions[1:]):
        raise LoopError(f"subckt {name} defined twice, differently")
    return definitions[0]


def instance(line):
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    return tokens, positional


def mos_gate_index(line):
    tokens, positional = instance(line)
    kind = tokens[0][0].lower()
    is_mos = (kind == "m" and len(positional) >= 6) or (
        kind == "x" and len(positional) == 6 and positional[5].lower() in MOS_MODELS)
    if not is_mos:
        return None
    return [k for k, token in enumerate(tokens) if "=" not in token][2]


def subckt_instances(body, cell):
    found = []
    for line in body:
        tokens, positional = instance(line)
        if tokens[0][0].lower() == "x" and positional[-1].lower() == cell:
            found.append((tokens[0].lower(), [node.lower() for node in positional[1:-1]]))
    return found


# OTA CUT
def cut_ota(text):
    ports, body = subckt(text, "fossa_ota")
    for net in CUT_NETS:
        if net in ports:
            raise LoopError(f"fossa_ota has {net} as a port")
    moved = dict.fromkeys(CUT_NETS, 0)
    lines = []
    for line in body:
        gate = mos_gate_index(line)
        if gate is not None:
            tokens = line.split()
            net = tokens[gate].lower()
            if net in moved:
                tokens[gate] = f"{net}_g"
                moved[net] += 1
                line = " ".join(tokens)
        lines.append(line)
    for net, count in moved.items():
        if not count:
            raise LoopError(f"fossa_ota has no MOS gate on {net}")
    extra = [name for net in CUT_NETS for name in (net, f"{net}_g")]
    text = "\n".join([".subckt fossa_ota_cut " + " ".join(ports + extra)] + lines + [".ends fossa_ota_cut"])
    return text + "\n", ports + extra


def cmfb_connections(netlist_text):
    cmfb_ports, _ = subckt(netlist_text, "fossa_cmfb")
    for port in ("sp", "sn", "ref", "bias", "ctl"):
        if port not in cmfb_ports:
            raise LoopError(f"fossa_cmfb has no port {port}")
    _, ota_body = subckt(netlist_text, "fossa_ota")
    connections = []
    for name, nodes in subckt_instances(ota_body, "fossa_cmfb"):
        if len(nodes) != len(cmfb_ports):
            raise LoopError(f"{name} has {len(nodes)} nodes, fossa_cmfb has {len(cmfb_ports)} ports")
        connections.append((name, dict(zip(cmfb_ports, nodes))))
    controls = sorted(connection["ctl"] for _, connection in connections)
    if controls != sorted(CUT_NETS):
        raise LoopError(f"fossa_ota's CMFB instances drive {controls}, expected {sorted(CUT_NETS)}")
    return connections


# BENCH CIRCUIT
def flat(net, instance_name, ota_ports, nodes):
    if net in ota_ports:
        return nodes[ota_ports.index(net)]
    return f"{instance_name}.{net}"


def injection(name, x, y):
    if isinstance(x, tuple):
        return [f"vinj_{name}p {y[0]} {x[0]} dc 0 ac 0", f"vinj_{name}n {x[1]} {y[1]} dc 0 ac 0",
                f"iinj_{name}p 0 {x[0]} dc 0 ac 0", f"iinj_{name}n {x[1]} 0 dc 0 ac 0"]
    return [f"vinj_{name} {y} {x} dc 0 ac 0", f"iinj_{name} 0 {x} dc 0 ac 0"]


def vectors(name, x, y):
    if isinstance(x, tuple):
        return [f"v({x[0]})", f"v({x[1]})", f"v({y[0]})", f"v({y[1]})", f"i(vinj_{name}p)", f"i(vinj_{name}n)"]
    return [f"v({x})", f"v({y})", f"i(vinj_{name})"]


def control(breaks, probes):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"let {name} = {expression}" for name, expression in probes.items()]
    lines.append("print " + " ".join(probes) + " > op.txt")
    for name, (x, y) in breaks.items():
        sources = [f"{name}p", f"{name}n"] if isinstance(x, tuple) else [name]
        for kind in ("v", "i"):
            lines += [f"alter {kind}inj_{source} acmag=1" for source in sources]
            lines.append(f"ac {SWEEP}")
            lines.append(f"wrdata {name}_{kind}.txt " + " ".join(vectors(name, x, y)))
            lines += [f"alter {kind}inj_{source} acmag=0" for source in sources]
    return lines + ["rusage everything > cpu_time.txt", ".endc"]


def sources():
    return ["vvdd vdd 0 {vdd}", "vvss vss 0 0", "iiref vdd iref dc 10u", "rref vdd iref 10meg",
            "vvcm vcm_source 0 1.5", "rvcm vcm_source vcm 100"]


def bias_circuit(top_text):
    _, body = subckt(top_text, "fossa")
    lines = [line for line in body if instance(line)[1][-1].lower() == "fossa_bias"]
    if len(lines) != 1:
        raise LoopError("fossa has no single fossa_bias instance")
    nodes = [node.lower() for node in instance(lines[0])[1][1:-1]]
    if nodes != ["iref", "vcm", "vdd", "vss", "nbias", "pbias", "xref"]:
        raise LoopError(f"fossa_bias is connected to {nodes}")
    return lines + sources() + [".control", "op", "print v(nbias) v(pbias) v(xref) > bias.txt", ".endc"]


def bench(top_text, netlist_text, ota, phase, levels):
    ota_ports = subckt(netlist_text, "fossa_ota")[0]
    cut_text, cut_ports = cut_ota(netlist_text)
    connections = cmfb_connections(netlist_text)
    _, body = subckt(top_text, "fossa")
    under_test = OTA_INSTANCES[ota]

    lines, otas, clock = [], {}, None
    for line in body:
        tokens, positional = instance(line)
        cell = positional[-1].lower() if tokens[0][0].lower() == "x" else ""
        if cell == "fossa_clkgen":
            clock = [node.lower() for node in positional[1:-1]]
            continue
        if cell == "fossa_ota":
            nodes = [node.lower() for node in positional[1:-1]]
            if len(nodes) != len(ota_ports):
                raise LoopError(f"{tokens[0]} has {len(nodes)} nodes, fossa_ota has {len(ota_ports)} ports")
            otas[tokens[0].lower()] = nodes
            if tokens[0].lower() == under_test:
                network = nodes[:]
                for index, port in enumerate(ota_ports):
                    if port in ("outp", "outn"):
                        nodes[index] = f"xinj_diff{port[-1]}"
                nodes += ["xinj_cmfb", "yinj_cmfb", "xinj_cmout", "yinj_cmout"]
                line = " ".join([tokens[0]] + nodes + ["fossa_ota_cut"])
                otas[tokens[0].lower()] = nodes
                outputs = [network[ota_ports.index(port)] for port in ("outp", "outn")]
        lines.append(line)
    if clock is None or len(clock) != len(CLOCK_PORTS):
        raise LoopError("fossa has no fossa_clkgen instance with the expected ports")
    if under_test not in otas or len(otas) != 2:
        raise LoopError(f"fossa has no {under_test} or not two fossa_ota instances")

    # BENCH SOURCES AND LOADS
    lines += sources() + ["vinput input_source 0 1.5", "rinp input_source inp 1k", "rinn input_source inn 1k",
              "xloadp outp vss cap_cmim w=25.8e-6 l=25.8e-6 m=1", "xloadn outn vss cap_cmim w=25.8e-6 l=25.8e-6 m=1"]
    rails = dict(zip(CLOCK_PORTS, clock))
    for net in CLOCK_PORTS[3:]:
        lines.append(f"vphase_{net} {rails[net]} {rails['vdd'] if net in HIGH_IN_PHASE[phase] else rails['vss']} 0")

    # OPERATING POINT FIXTURE
    count, guesses = 0, {}
    for name, nodes in otas.items():
        ports = cut_ports if name == under_test else ota_ports
        for _, connection in connections:
            net = {port: flat(connection[port], name, ports, nodes) for port in ("sp", "sn", "ref", "bias", "ctl")}
            for port in ("sp", "sn", "ctl"):
                guesses[net[port]] = levels[net["bias" if port == "ctl" else "ref"]]
            for side in ("sp", "sn"):
                count += 1
                lines.append(f"efix{count} {net[side]} fix{count} {net['ref']} {net['bias']} 1")
                lines.append(f"lfix{count} fix{count} {net['ctl']} {FIXTURE_HENRY}")
        inputs = [nodes[ota_ports.index(port)] for port in ("inp", "inn")]
        returns = outputs if name == under_test else [nodes[ota_ports.index(port)] for port in ("outp", "outn")]
        guesses.update((node, CM_TARGET) for node in inputs + returns)
        count += 1
        lines.append(f"lfix{count} {returns[0]} {inputs[1]} {FIXTURE_HENRY}")
        count += 1
        lines.append(f"lfix{count} {returns[1]} {inputs[0]} {FIXTURE_HENRY}")

    # INJECTION
    breaks = {"diff": (("xinj_diffp", "xinj_diffn"), tuple(outputs)), "cmfb": ("xinj_cmfb", "yinj_cmfb"),
              "cmout": ("xinj_cmout", "yinj_cmout")}
    for name, (x, y) in breaks.items():
        lines += injection(name, x, y)
    guesses["yinj_cmfb"], guesses["yinj_cmout"] = guesses["xinj_cmfb"], guesses["xinj_cmout"]

    # Newton misses the fixture's operating point at ss_cold from a cold start, and its transient fallback cannot
    # move the fixture inductors, so every floating node starts from its nominal reference
    lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(guesses.items())))

    first = next(connection for _, connection in connections if connection["ctl"] == "pctl")
    sense = [flat(first[port], under_test, cut_ports, otas[under_test]) for port in ("sp", "sn")]
    probes = {"xcm": f"(v({sense[0]}) + v({sense[1]})) / 2", "xref_v": "v(xref)",
              "outcm": "(v(xinj_diffp) + v(xinj_diffn)) / 2"}
    return cut_text, lines + control(breaks, probes)


# LOOP GAIN
def read_ac(path, count):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if len(names) != 1 + 2 * count:
        raise LoopError(f"{path}: expected {count} complex vectors, header has {len(names)} names")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LoopError(f"{path}: not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 20:
        raise LoopError(f"{path}: too few or ragged rows")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: NaN or infinite values")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequency not increasing")
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def port_quantities(path, differential):
    if differential:
        frequency, (xp, xn, yp, yn, ip, inn) = read_ac(path, 6)
        return frequency, xp - xn, yp - yn, (-ip - inn) / 2
    frequency, (x, y, current) = read_ac(path, 3)
    return frequency, x, y, -current


def loop_gain(folder, name, differential):
    frequency, vx, vy, _ = port_quantities(Path(folder) / f"{name}_v.txt", differential)
    check, _, _, network = port_quantities(Path(folder) / f"{name}_i.txt", differential)
    if len(check) != len(frequency) or np.any(check != frequency):
        raise LoopError(f"{name}: voltage and current runs differ in frequency")
    if np.any(vy == 0) or np.any(network == 0):
        raise LoopError(f"{name}: injection did not reach the loop")
    # Middlebrook's voltage and current return ratios from a unit injection, combined after Tian
    voltage_gain = -vx / vy
    current_gain = (1 - network) / network
    return frequency, (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    if gain[0].real <= 0 or magnitude[0] < MIN_LOW_GAIN:
        raise LoopError(f"loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, not positive and large")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(down):
        raise LoopError("loop gain never crosses unity")
    margins = []
    for k in down:
        fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        crossing = math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k]))
        margins.append((180 + phase[k] + fraction * (phase[k + 1] - phase[k]), crossing))
    return min(margins)


# OPERATING POINT
def read_operating_point(path, names):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                values[name.strip().lower()] = float(value)
            except ValueError:
                raise LoopError(f"{path}: bad line '{line}'") from None
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise LoopError(f"{path}: no value for {name}")
    return values


# RUN
def simulate(folder, name, deck, outputs):
    (folder / f"{name}.spice").write_text(deck)
    for stale in outputs:
        (folder / stale).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text().lower()
    if result.returncode or "error" in text:
        raise LoopError(f"ngspice failed (exit {result.returncode}), see {folder / name}.log")
    if "transient op" in text:
        raise LoopError(f"no operating point without the transient fallback, see {folder / name}.log")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ota", type=int, choices=sorted(OTA_INSTANCES))
    options = parser.parse_args(arguments)
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        phase = int(environment("SIGNOFF_PHASE"))
        if phase not in HIGH_IN_PHASE:
            raise LoopError(f"SIGNOFF_PHASE is {phase}, not 1 or 2")
        top = TOP.read_text()
        includes = [f".include {header}", f".include {netlist}"]
        simulate(folder, "bias", "\n".join(["* FOSSA bias levels"] + includes + bias_circuit(top) + [".end"]) + "\n",
                 ["bias.txt"])
        levels = {name[2:-1]: value for name, value in
                  read_operating_point(folder / "bias.txt", ("v(nbias)", "v(pbias)", "v(xref)")).items()}
        levels["vcm"] = CM_TARGET

        cut_text, lines = bench(top, netlist.read_text(), options.ota, phase, levels)
        (folder / "fossa_ota_cut.spice").write_text(cut_text)
        deck = "\n".join([f"* FOSSA OTA {options.ota} loops, clocks frozen in phase {phase}"]
                         + includes + [".include fossa_ota_cut.spice"] + lines + [".end"]) + "\n"
        outputs = ["op.txt"] + [f"{name}_{kind}.txt" for name in ("diff", "cmfb", "cmout") for kind in "vi"]
        simulate(folder, "loop", deck, outputs)

        point = read_operating_point(folder / "op.txt", ("xcm", "xref_v", "outcm"))
        errors = {"xcm_err_mv": 1e3 * (point["xcm"] - point["xref_v"]),
                  "outcm_err_mv": 1e3 * (point["outcm"] - CM_TARGET)}
        for name, value in errors.items():
            print(f"{name} = {value:.4g}")
        if max(abs(value) for value in errors.values()) > CM_LIMIT_MV:
            raise LoopError(f"operating point is more than {CM_LIMIT_MV:.0f} mV off, the run is void")

        figures, failures = {}, []
        for name, differential in (("diff", True), ("cmfb", False), ("cmout", False)):
            try:
                margin, crossing = phase_margin(*loop_gain(folder, name, differential))
            except LoopError as error:
                failures.append(f"{name} loop: {error}")
                continue
            figures[f"pm_{name}_deg"] = margin
            figures[f"ugf_{name}_mhz"] = crossing / 1e6
    except (LoopError, OSError, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    # A loop with no valid margin prints no figure, so its row reads as not
    # measured; the simulation itself ran, so the other loops still count.
    for failure in failures:
        print(f"loop.py: no figure, {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
