import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

# FILTER AND CELLS
TOP = Path("spice/fossa.spice")
SCHEMATIC_OTA = Path("build/netlist/fossa_ota.spice")
OTA_INSTANCES = {1: "xota1", 2: "xota2"}
CLOCK_PORTS = ("clk", "vdd", "vss", "ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb")
HIGH_IN_PHASE = {1: {"ph1", "ph1e", "ph2b", "ph2eb"}, 2: {"ph2", "ph2e", "ph1b", "ph1eb"}}
SWITCH_PHASE = {"ph1": 1, "ph1e": 1, "ph2": 2, "ph2e": 2}
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SC_CELLS = ("fossa_sc1", "fossa_sc2")
TRIM_CELL = "fossa_trim"
TRIM_CODE = ("trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
TRIM_OUTPUTS = ("trimp", "trimn")
CUT_NETS = ("pctl", "nctl")
LOOPS = (("diff", True), ("cmfb", False), ("cmout", False))
LABELS = {"rhp_poles": "rhp_poles_{}", "encirclements": "encirclements_{}", "pm_deg": "pm_{}_deg",
          "ugf_mhz": "ugf_{}_mhz", "gm_low_db": "gm_low_{}_db"}

# SWITCHED NETWORK AVERAGE
CLOCK_HZ = 2e6
CMIM_AREA = 1.5e-3  # F/m2, the kit's typical cap_cmim
CMIM_PERIMETER = 40e-12  # F/m
FEEDBACK_OHM = "1e10"
LAG_SECONDS = 1e12
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# SWEEP AND READING
SWEEP = "dec 40 1m 10g"
FLAT_DEGREES = 2.0
FLAT_RATIO = 0.02
REAL_AXIS_DEGREES = 5.0
MAX_STEP_DEGREES = 90.0
CM_LIMIT_MV = 50.0
CM_TARGET = 1.5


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


def parameters(line):
    pairs = (token.partition("=") for token in line.split()[1:] if "=" in token)
    return {key.lower(): value for key, _, value in pairs}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise LoopError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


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


def cmim(line):
    values = parameters(line)
    try:
        width, length = spice_number(values["w"]), spice_number(values["l"])
        multiplier = spice_number(values.get("m", "1"))
    except KeyError:
        raise LoopError(f"cap_cmim without w or l: {line}") from None
    return multiplier * (CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length))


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


def cmfb_topology(netlist_text):
    """The netlist that shows the OTA's CMFB cells and their refresh capacitors."""
    if any(line.lower().split()[:2] == [".subckt", "fossa_cmfb"] for line in logical_lines(netlist_text)):
        return netlist_text
    # An extracted OTA is flat, so the CMFB wiring comes from the schematic that it was matched to.
    if not SCHEMATIC_OTA.is_file():
        raise LoopError(f"the OTA netlist has no fossa_cmfb and {SCHEMATIC_OTA} is missing")
    schematic = SCHEMATIC_OTA.read_text()
    if subckt(schematic, "fossa_ota")[0] != subckt(netlist_text, "fossa_ota")[0]:
        raise LoopError(f"fossa_ota in {SCHEMATIC_OTA} has other ports than the simulated one")
    return schematic


def cmfb_connections(netlist_text):
    netlist_text = cmfb_topology(netlist_text)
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


# SWITCHED NETWORK AVERAGE
def refresh_resistance(netlist_text):
    ports, body = subckt(cmfb_topology(netlist_text), "fossa_cmfb")
    banks = []
    for line in body:
        tokens, positional = instance(line)
        if positional[-1].lower() == "cap_cmim" and not {node.lower() for node in positional[1:3]} & set(ports):
            banks.append(cmim(line))
    if len(banks) != 4 or max(banks) > 1.001 * min(banks):
        raise LoopError(f"fossa_cmfb should hold four equal refresh capacitors, found {banks}")
    # two banks serve each side, one in each phase
    return 1 / (2 * banks[0] * CLOCK_HZ)


def switched_branches(netlist_text, cell, grounds):
    ports, body = subckt(netlist_text, cell)
    switches, capacitors = defaultdict(list), defaultdict(float)
    for line in body:
        tokens, positional = instance(line)
        model, nodes = positional[-1].lower(), [node.lower() for node in positional[1:-1]]
        if model == "fossa_tg":
            if len(nodes) != 6 or nodes[1] not in SWITCH_PHASE:
                raise LoopError(f"{cell}: switch {tokens[0]} is not clocked by a phase: {line}")
            a, b, phase = nodes[0], nodes[5], SWITCH_PHASE[nodes[1]]
            switches[a].append((phase, b))
            switches[b].append((phase, a))
        elif model == "cap_cmim":
            capacitors[tuple(sorted(nodes[:2]))] += cmim(line)

    # Averaged over a clock period, a branch is C fs from its virtual ground toward the node that its far plate
    # holds while the near plate is on that ground. That is vcm for a branch that samples an input in the other
    # phase (its signal is left out), and the output that it reads for a branch wired straight across (K4, K5).
    branches = []
    for plates, capacitance in capacitors.items():
        for near, far in (plates, plates[::-1]):
            phases = [phase for phase, node in switches[near] if node in grounds]
            if not phases:
                continue
            if len(phases) != 1:
                raise LoopError(f"{cell}: plate {near} reaches a virtual ground in both phases")
            seen = [node for phase, node in switches[far] if phase == phases[0]]
            if len(seen) != 1 or seen[0] not in ports:
                raise LoopError(f"{cell}: far plate {far} of {near} sees {seen} while {near} is on a virtual ground")
            ground = next(node for phase, node in switches[near] if node in grounds)
            branches.append((ground, seen[0], capacitance))
    if not branches:
        raise LoopError(f"{cell}: no switched branch reaches a virtual ground")
    return ports, branches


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


def top_instances(top_text):
    _, body = subckt(top_text, "fossa")
    found = []
    for line in body:
        tokens, positional = instance(line)
        cell = positional[-1].lower() if tokens[0][0].lower() == "x" else ""
        found.append((line, tokens[0].lower(), cell, [node.lower() for node in positional[1:-1]]))
    return found


def trim_instance(top_text, netlist_text):
    """Name of the fossa_trim instance and the filter nodes on its ports, after checking its wiring."""
    trim_ports = subckt(netlist_text, TRIM_CELL)[0]
    for port in TRIM_CODE + TRIM_OUTPUTS + ("vcm", "vss"):
        if port not in trim_ports:
            raise LoopError(f"{TRIM_CELL} has no port {port}")
    top_ports = subckt(top_text, "fossa")[0]
    found = top_instances(top_text)
    trims = [(name, nodes) for _, name, cell, nodes in found if cell == TRIM_CELL]
    if len(trims) != 1:
        raise LoopError(f"fossa holds {len(trims)} {TRIM_CELL} instances, not one")
    name, nodes = trims[0]
    if len(nodes) != len(trim_ports):
        raise LoopError(f"{name} has {len(nodes)} nodes, {TRIM_CELL} has {len(trim_ports)} ports")
    wired = dict(zip(trim_ports, nodes))
    loose = [port for port in TRIM_CODE if wired[port] not in top_ports]
    if loose:
        raise LoopError(f"{name}: code bits {', '.join(loose)} are not driven from the ports of fossa")

    # each trim output must reach the trim unit of its own side in fossa_sc1
    sc1_ports = subckt(netlist_text, "fossa_sc1")[0]
    sc1 = [nodes for _, _, cell, nodes in found if cell == "fossa_sc1"]
    if len(sc1) != 1 or len(sc1[0]) != len(sc1_ports):
        raise LoopError("fossa has no single fossa_sc1 instance with its ports")
    for port in TRIM_OUTPUTS:
        if port not in sc1_ports or dict(zip(sc1_ports, sc1[0]))[port] != wired[port]:
            raise LoopError(f"{name}: {port} does not reach the {port} port of fossa_sc1")
    return name, wired


def level_circuit(top_text, netlist_text):
    """A lone OTA beside the bias cell, with each CMFB control held at its bias, for the replica levels."""
    ota_ports = subckt(netlist_text, "fossa_ota")[0]
    connections = cmfb_connections(netlist_text)
    found = top_instances(top_text)
    lines = [line for line, _, cell, _ in found if cell == "fossa_bias"]
    otas = [nodes for _, _, cell, nodes in found if cell == "fossa_ota"]
    if len(lines) != 1 or not otas:
        raise LoopError("fossa has no single fossa_bias instance or no fossa_ota")
    nodes = []
    for port, node in zip(ota_ports, otas[0]):
        if port in ("inp", "inn", "outp", "outn"):
            node = "level_cm"
        elif port in ("ph1", "ph2"):
            node = "vss"
        elif port in ("ph1b", "ph2b"):
            node = "vdd"
        nodes.append(node)
    lines.append(" ".join(["xlevel"] + nodes + ["fossa_ota"]))
    levels = {}
    for index, (_, connection) in enumerate(connections):
        net = {port: flat(connection[port], "xlevel", ota_ports, nodes) for port in ("ref", "bias", "ctl")}
        lines.append(f"rlevel{index} {net['ctl']} {net['bias']} 1k")
        levels.update({connection["ref"]: net["ref"], connection["bias"]: net["bias"]})
    names = sorted(levels)
    probes = " ".join(f"v({levels[name]})" for name in names)
    lines += sources() + [f"vlevel_cm level_cm 0 {CM_TARGET}"]
    return lines + [".control", "op", f"print {probes} > levels.txt", ".endc"], names, levels


def fixture_path(name, a, b, ohms, quiet):
    """A fixture path. A quiet one is noiseless and opens above 1 mHz."""
    if not quiet:
        return [f"r{name} {a} {b} {ohms}"]
    # The resistor in series with an inductor of R x LAG_SECONDS, built as a transconductance behind a slow lag,
    # because the filter's operating point diverged in ngspice with real inductors in these paths
    return [f"e{name}_lag {name}_sense 0 {a} {b} 1", f"r{name}_lag {name}_sense {name}_slow 1 noisy=0",
            f"c{name}_lag {name}_slow 0 {LAG_SECONDS:g}", f"g{name} {a} {b} {name}_slow 0 {1 / float(ohms):.6g}"]


def cmfb_law(name, net, side, refresh, quiet=False):
    """One sensed side of a CMFB held at DC by its network's law, ctl = sensed + bias - ref."""
    return ([f"efix{name} {net[side]} fix{name} {net['ref']} {net['bias']} 1"]
            + fixture_path(f"fix{name}", f"fix{name}", net["ctl"], f"{refresh:.6g}", quiet))


def frozen_filter(top_text, netlist_text, phase, levels, under_test=None, quiet=False):
    """The filter with its clocks frozen in a phase and its floating nodes held by the switched network's DC law.

    The OTA named by under_test is cut for injection. A quiet bench keeps the same operating point but its fixture
    and every bench resistor make no noise, and the fixture opens above 1 mHz."""
    ota_ports = subckt(netlist_text, "fossa_ota")[0]
    cut_ports = cut_ota(netlist_text)[1] if under_test else ota_ports
    connections = cmfb_connections(netlist_text)
    refresh = refresh_resistance(netlist_text)

    trim, trim_nodes = trim_instance(top_text, netlist_text)
    lines, otas, clock, networks, outputs = [], {}, None, [], None
    for line, name, cell, nodes in top_instances(top_text):
        if cell == "fossa_clkgen":
            clock = nodes
            continue
        if name == trim:
            # code 0, every bit tied to the trim cell's own vss
            code = {trim_nodes[port] for port in TRIM_CODE}
            line = " ".join([name] + [trim_nodes["vss"] if node in code else node for node in nodes] + [cell])
        if cell in SC_CELLS:
            networks.append((cell, nodes))
        if cell == "fossa_ota":
            if len(nodes) != len(ota_ports):
                raise LoopError(f"{name} has {len(nodes)} nodes, fossa_ota has {len(ota_ports)} ports")
            otas[name] = nodes
            if name == under_test:
                network = nodes[:]
                nodes = [f"xinj_diff{port[-1]}" if port in ("outp", "outn") else node
                         for port, node in zip(ota_ports, nodes)]
                nodes += ["xinj_cmfb", "yinj_cmfb", "xinj_cmout", "yinj_cmout"]
                line = " ".join([name] + nodes + ["fossa_ota_cut"])
                otas[name] = nodes
                outputs = [network[ota_ports.index(port)] for port in ("outp", "outn")]
        lines.append(line)
    if clock is None or len(clock) != len(CLOCK_PORTS):
        raise LoopError("fossa has no fossa_clkgen instance with the expected ports")
    if len(otas) != 2 or (under_test and under_test not in otas):
        raise LoopError(f"fossa has no {under_test} or not two fossa_ota instances")
    if sorted(cell for cell, _ in networks) != sorted(SC_CELLS):
        raise LoopError(f"fossa should hold one each of {SC_CELLS}")

    # BENCH SOURCES AND LOADS
    bench_lines = sources() + ["vinput input_source 0 1.5", "rinp input_source inp 1k", "rinn input_source inn 1k",
                               "xloadp outp vss cap_cmim w=25.8e-6 l=25.8e-6 m=1",
                               "xloadn outn vss cap_cmim w=25.8e-6 l=25.8e-6 m=1"]
    lines += [f"{line} noisy=0" if quiet and line.startswith("r") else line for line in bench_lines]
    rails = dict(zip(CLOCK_PORTS, clock))
    for net in CLOCK_PORTS[3:]:
        lines.append(f"vphase_{net} {rails[net]} {rails['vdd'] if net in HIGH_IN_PHASE[phase] else rails['vss']} 0")

    # REFRESH BANKS
    count, guesses = 0, {trim_nodes[port]: CM_TARGET for port in TRIM_OUTPUTS}
    for name, nodes in otas.items():
        ports = cut_ports if name == under_test else ota_ports
        for _, connection in connections:
            net = {port: flat(connection[port], name, ports, nodes) for port in ("sp", "sn", "ref", "bias", "ctl")}
            for port in ("sp", "sn", "ctl"):
                guesses[net[port]] = levels[name][connection["bias" if port == "ctl" else "ref"]]
            for side in ("sp", "sn"):
                count += 1
                lines += cmfb_law(count, net, side, refresh, quiet)

    # SWITCHED BRANCHES ON THE VIRTUAL GROUNDS
    inputs = {name: [nodes[ota_ports.index(port)] for port in ("inp", "inn")] for name, nodes in otas.items()}
    returns = {name: outputs if name == under_test else [nodes[ota_ports.index(port)] for port in ("outp", "outn")]
               for name, nodes in otas.items()}
    grounds = {node for pair in inputs.values() for node in pair}
    fed_back = set()
    for cell, nodes in networks:
        cell_ports = subckt(netlist_text, cell)[0]
        if len(nodes) != len(cell_ports):
            raise LoopError(f"{cell} has {len(cell_ports)} ports, its instance {len(nodes)} nodes")
        top = dict(zip(cell_ports, nodes))
        local_grounds = {port for port in cell_ports if top[port] in grounds}
        for ground, target, capacitance in switched_branches(netlist_text, cell, local_grounds)[1]:
            count += 1
            lines += fixture_path(f"fix{count}", top[ground], top[target], f"{1 / (capacitance * CLOCK_HZ):.6g}", quiet)
            fed_back.update(name for name in otas if top[ground] in inputs[name] and top[target] in returns[name])

    # DIFFERENTIAL OPERATING POINT
    # OTA 1 reaches its own inputs only through OTA 2 and K6, whose signal the fixture leaves out, so its outputs
    # return to the opposite inputs through 10 GOhm. That sets the operating point and, unlike an inductor, keeps
    # the lowest decade flat, because it outweighs CA below 5 Hz while staying 3e-5 of the switched conductance.
    for name in otas:
        guesses.update((node, CM_TARGET) for node in inputs[name] + returns[name])
        if name not in fed_back:
            lines += fixture_path(f"feedback_{name}p", returns[name][0], inputs[name][1], FEEDBACK_OHM, quiet)
            lines += fixture_path(f"feedback_{name}n", returns[name][1], inputs[name][0], FEEDBACK_OHM, quiet)
    return lines, guesses, otas, outputs


def nodeset(guesses):
    # Newton missed the schematic's operating point at ss_cold from a cold start, so every floating node starts
    # from its nominal reference. The merged extracted OTA converges from a cold start and can miss from these.
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(guesses.items()))


def bench(top_text, netlist_text, ota, phase, levels):
    under_test = OTA_INSTANCES[ota]
    cut_text, cut_ports = cut_ota(netlist_text)
    connections = cmfb_connections(netlist_text)
    lines, guesses, otas, outputs = frozen_filter(top_text, netlist_text, phase, levels, under_test)

    # INJECTION
    breaks = {"diff": (("xinj_diffp", "xinj_diffn"), tuple(outputs)), "cmfb": ("xinj_cmfb", "yinj_cmfb"),
              "cmout": ("xinj_cmout", "yinj_cmout")}
    for name, (x, y) in breaks.items():
        lines += injection(name, x, y)
    guesses["yinj_cmfb"], guesses["yinj_cmout"] = guesses["xinj_cmfb"], guesses["xinj_cmout"]
    lines.append(nodeset(guesses))

    first = next(connection for _, connection in connections if connection["ctl"] == "pctl")
    sense = [flat(first[port], under_test, cut_ports, otas[under_test]) for port in ("sp", "sn", "ref")]
    probes = {"xcm": f"(v({sense[0]}) + v({sense[1]})) / 2", "xref_v": f"v({sense[2]})",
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


# NYQUIST READING
def checked(frequency, gain):
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 20:
        raise LoopError("loop gain and frequency are not two equal vectors of 20 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("NaN or infinite values in the loop gain")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency not increasing")
    return frequency, gain


def right_half_plane_poles(frequency, gain):
    """P of a negative-feedback loop from the sign of its flat low end."""
    decade = frequency <= 10 * frequency[0] * (1 + 1e-9)
    if frequency[-1] < 10 * frequency[0] * (1 - 1e-9) or decade.sum() < 2:
        raise LoopError("the sweep holds less than a decade")
    phase = np.degrees(np.unwrap(np.angle(gain[decade])))
    ratio = np.abs(gain[decade]) / abs(gain[0])
    if np.ptp(phase) > FLAT_DEGREES or np.max(np.abs(ratio - 1)) > FLAT_RATIO:
        raise LoopError(f"lowest decade not flat (phase moves {np.ptp(phase):.2f} deg, "
                        f"magnitude {100 * np.max(np.abs(ratio - 1)):.2f}%)")
    angle = abs(math.degrees(math.atan2(gain[0].imag, abs(gain[0].real))))
    if angle > REAL_AXIS_DEGREES:
        raise LoopError(f"low end is {angle:.1f} deg off the real axis, so its sign is not defined")
    return 0 if gain[0].real > 0 else 1


def encirclements(gain):
    """Counterclockwise turns of T and its mirror about -1, from the low end up and back down the mirror."""
    if abs(gain[-1]) >= 1:
        raise LoopError(f"loop gain is {abs(gain[-1]):.3g} at the top of the sweep, not below unity")
    path = np.concatenate([gain, np.conj(gain[::-1])]) + 1
    steps = np.angle(path[1:] / path[:-1])
    if np.max(np.abs(steps)) > math.radians(MAX_STEP_DEGREES):
        raise LoopError("sweep too coarse where the loop gain passes near -1")
    # The mirror returns to the low end across the real axis at T(0), which lies on it, so the closing step is short
    closing = np.angle(path[0] / path[-1])
    return int(round((steps.sum() + closing) / (2 * math.pi)))


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    crossings = np.nonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1))[0]
    if not len(crossings):
        raise LoopError("loop gain never crosses unity")
    margins = []
    for k in crossings:
        fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        crossing = math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k]))
        point = gain[k] * (gain[k + 1] / gain[k]) ** fraction
        # angle from -1, which is 180 deg plus the phase of a lagging T
        margins.append((180 - abs(math.degrees(np.angle(point))), crossing))
    return min(margins)


def low_gain_margin(frequency, gain):
    """dB by which |T| may fall before the curve, crossing the negative real axis, no longer encloses -1."""
    radii = [-gain[0].real] if gain[0].real < 0 else []
    for k in np.nonzero(np.sign(gain[:-1].imag) * np.sign(gain[1:].imag) < 0)[0]:
        fraction = gain[k].imag / (gain[k].imag - gain[k + 1].imag)
        real = gain[k].real + fraction * (gain[k + 1].real - gain[k].real)
        if real < 0:
            radii.append(-real)
    enclosing = [radius for radius in radii if radius > 1]
    if not enclosing:
        raise LoopError("no crossing of the negative real axis beyond -1")
    return 20 * math.log10(min(enclosing))


def read_loop(frequency, gain):
    """Figures of one loop and, where it gets no margin, the reason."""
    frequency, gain = checked(frequency, gain)
    figures = {}
    try:
        poles = right_half_plane_poles(frequency, gain)
        figures["rhp_poles"] = poles
        turns = encirclements(gain)
        figures["encirclements"] = turns
        if turns != poles:
            raise LoopError(f"T encircles -1 {turns} times counterclockwise, P is {poles}, the loop is unstable")
        margin, crossing = phase_margin(frequency, gain)
        figures["pm_deg"], figures["ugf_mhz"] = margin, crossing / 1e6
        if poles == 1:
            figures["gm_low_db"] = low_gain_margin(frequency, gain)
    except LoopError as error:
        return figures, str(error)
    return figures, None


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
class FallbackError(LoopError):
    pass


def simulate(folder, name, deck, outputs, transient_op=False):
    (folder / f"{name}.spice").write_text(deck)
    for stale in outputs:
        (folder / stale).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text().lower()
    if result.returncode or "error" in text:
        raise LoopError(f"ngspice failed (exit {result.returncode}), see {folder / name}.log")
    if "transient op" in text and not transient_op:
        raise FallbackError(f"no operating point without the transient fallback, see {folder / name}.log")


def simulate_loop(folder, deck, outputs):
    """The loop deck from its node guesses, and from a cold start where Newton misses from the guesses."""
    try:
        simulate(folder, "loop", deck, outputs)
    except FallbackError:
        cold = "\n".join(line for line in deck.splitlines() if not line.lower().startswith(".nodeset")) + "\n"
        simulate(folder, "loop_cold", cold, outputs)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def clock_phase(text):
    try:
        value = float(text)
    except ValueError:
        raise LoopError(f"SIGNOFF_PHASE is {text}, not 1 or 2") from None
    if value not in HIGH_IN_PHASE:
        raise LoopError(f"SIGNOFF_PHASE is {text}, not 1 or 2")
    return int(value)


def replica_levels(folder, includes, top, netlist_text):
    lines, names, probes = level_circuit(top, netlist_text)
    # The levels only seed the loop deck's operating point, and this deck has no latch and no fixture, so the
    # transient fallback that it needs at ss_cold is accepted here
    simulate(folder, "levels", "\n".join(["* FOSSA bias and replica levels"] + includes + lines + [".end"]) + "\n",
             ["levels.txt"], transient_op=True)
    values = read_operating_point(folder / "levels.txt", [f"v({probes[name]})" for name in names])
    local = {name: values[f"v({probes[name]})"] for name in names}
    local["vcm"] = CM_TARGET
    return {name: local for name in OTA_INSTANCES.values()}


def common_mode(point):
    """Lines of the common-mode errors, and whether they void the margins."""
    errors = {"xcm_err_mv": 1e3 * (point["xcm"] - point["xref_v"]), "outcm_err_mv": 1e3 * (point["outcm"] - CM_TARGET)}
    lines = [f"{name} = {value:.4g}" for name, value in errors.items()]
    return lines, max(abs(value) for value in errors.values()) > CM_LIMIT_MV


def margins(loops):
    lines, messages = [], []
    for name, (frequency, gain) in loops.items():
        figures, failure = read_loop(frequency, gain)
        for key, value in figures.items():
            label = LABELS[key].format(name)
            lines.append(f"{label} = {value:.4g}" if isinstance(value, float) else f"{label} = {value}")
        if failure:
            messages.append(f"no margin for the {name} loop, {failure}")
    return lines, messages


def main(arguments=None):
    parser = argparse.ArgumentParser(description="loop margins of one FOSSA OTA in a frozen phase")
    parser.add_argument("ota", type=int, choices=sorted(OTA_INSTANCES))
    options = parser.parse_args(arguments)
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        phase = clock_phase(environment("SIGNOFF_PHASE"))
        top, netlist_text = TOP.read_text(), netlist.read_text()
        # The extracted OTA holds floating wire pieces and dummies. Its operating point needs a small shunt on
        # every node (1e11 Ohm, negligible beside the fixture) and more Newton iterations than ngspice's 100
        # to converge without the transient fallback.
        includes = [f".include {header}", f".include {netlist}", ".option rshunt=1e11 itl1=1000"]
        levels = replica_levels(folder, includes, top, netlist_text)

        cut_text, lines = bench(top, netlist_text, options.ota, phase, levels)
        (folder / "fossa_ota_cut.spice").write_text(cut_text)
        deck = "\n".join([f"* FOSSA OTA {options.ota} loops, clocks frozen in phase {phase}"]
                         + includes + [".include fossa_ota_cut.spice"] + lines + [".end"]) + "\n"
        outputs = ["op.txt"] + [f"{name}_{kind}.txt" for name, _ in LOOPS for kind in "vi"]
        simulate_loop(folder, deck, outputs)
        lines, void = common_mode(read_operating_point(folder / "op.txt", ("xcm", "xref_v", "outcm")))
        print("\n".join(lines), flush=True)
        # A broken operating point is a result that a row catches, not a failure of the bench, so it exits 0
        if void:
            print(f"loop.py: no margins, the operating point is more than {CM_LIMIT_MV:.0f} mV off", file=sys.stderr)
            return 0
        loops = {name: loop_gain(folder, name, differential) for name, differential in LOOPS}
    except (LoopError, OSError, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1

    lines, messages = margins(loops)
    print("\n".join(lines))
    for message in messages:
        print(f"loop.py: {message}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
