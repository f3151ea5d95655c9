import cmath
import math
import re
import sys
from collections import Counter
from pathlib import Path

UNIT_SIDE = 9.95e-6
FS = 2e6
TG_PORTS = ("a", "en", "enb", "vdd", "vss", "b")
DEVICES = {"cap_cmim": 2, "fossa_tg": 6, "cparasitic": 2}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Each switched branch is named by the node its bottom plate samples and the virtual ground its top plate feeds.
CELLS = {
    "fossa_sc1": {
        "integrating": {("vgn", "o1p"): ("CA", "n"), ("vgp", "o1n"): ("CA", "p")},
        "branches": {("inn", "vgn"): ("K1", "n"), ("inp", "vgp"): ("K1", "p"),
                     ("fbp", "vgn"): ("K6", "n"), ("fbn", "vgp"): ("K6", "p"),
                     ("trimn", "vgn"): ("KT", "n"), ("trimp", "vgp"): ("KT", "p")},
        "transfer": "ph2e",
        "shared": {"KT": "K1"},  # the trim unit switches its top plate with K1's
    },
    "fossa_sc2": {
        "integrating": {("vgn", "o2p"): ("CB", "n"), ("vgp", "o2n"): ("CB", "p")},
        "branches": {("v1p", "vgn"): ("K5", "n"), ("v1n", "vgp"): ("K5", "p"),
                     ("o2p", "vgn"): ("K4", "n"), ("o2n", "vgp"): ("K4", "p")},
        "transfer": "ph1e",
        "shared": {},
    },
}
COEFFICIENTS = ("CA", "CB", "K1", "K4", "K5", "K6", "KT")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_lines(path, cell):
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((raw, line))
    body, inside = [], False
    for raw, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            ports = words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise ValueError(f"{path}: no complete .subckt {cell}")


def devices(path, cell):
    """Yield (name, model, nodes, params) of every instance in the cell, refusing anything unexpected."""
    ports, body = subckt_lines(path, cell)
    for line in body:
        words = line.split()
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if not words[0].lower().startswith("x") or not positional:
            raise ValueError(f"{path}: unexpected line in {cell}: {line!r}")
        model, nodes = positional[-1], positional[:-1]
        if model not in DEVICES:
            raise ValueError(f"{path}: unknown device {model!r} in {cell}: {line!r}")
        if len(nodes) != DEVICES[model]:
            raise ValueError(f"{path}: {model} needs {DEVICES[model]} nodes: {line!r}")
        yield words[0], model, nodes, params


def unit_groups(path, cell):
    """Count the unit capacitors between each (top, bottom) pair and map each node to its switches."""
    groups = Counter()
    switches = {}
    for name, model, nodes, params in devices(path, cell):
        if model == "cap_cmim":
            if "w" not in params or "l" not in params:
                raise ValueError(f"{path}: {name} has no w or l")
            for key in ("w", "l"):
                if not math.isclose(spice_number(params[key]), UNIT_SIDE, rel_tol=1e-6):
                    raise ValueError(f"{path}: {name} is not a unit capacitor ({key}={params[key]})")
            if spice_number(params.get("m", "1")) != 1:
                raise ValueError(f"{path}: {name} has m={params['m']}, units must be repeated instances")
            groups[tuple(nodes)] += 1
        elif model == "fossa_tg":
            pins = dict(zip(TG_PORTS, nodes))
            switches.setdefault(pins["a"], []).append((pins["b"], pins["en"]))
            switches.setdefault(pins["b"], []).append((pins["a"], pins["en"]))
    return groups, switches


def plate_switches(switches, node, path):
    """Return (signal node, its phase, vcm phase) of a plate switched between vcm and one other node."""
    found = switches.get(node, [])
    to_vcm = [phase for other, phase in found if other == "vcm"]
    to_signal = [(other, phase) for other, phase in found if other != "vcm"]
    if len(to_vcm) != 1 or len(to_signal) != 1:
        raise ValueError(f"{path}: plate {node} is not switched between vcm and one node: {found}")
    return to_signal[0][0], to_signal[0][1], to_vcm[0]


def read_cell(path, cell):
    """Units per (coefficient, side) of one network, identified by how each group is wired."""
    table = CELLS[cell]
    transfer = table["transfer"]
    hold = "ph1e" if transfer == "ph2e" else "ph2e"
    groups, switches = unit_groups(path, cell)
    counts = Counter()
    top_plates = {}
    for (top, bottom), units in groups.items():
        if (top, bottom) in table["integrating"]:
            counts[table["integrating"][(top, bottom)]] += units
            continue
        source, sample, reset = plate_switches(switches, bottom, path)
        virtual_ground, dump, rest = plate_switches(switches, top, path)
        key = (source, virtual_ground)
        if key not in table["branches"]:
            raise ValueError(f"{path}: {units} units {top}-{bottom} from {source} into {virtual_ground} "
                             f"is no branch of {cell}")
        if (sample, reset, dump, rest) != ("ph1", "ph2", transfer, hold):
            raise ValueError(f"{path}: branch {source} into {virtual_ground} has phases "
                             f"{sample}/{reset} and {dump}/{rest}")
        counts[table["branches"][key]] += units
        top_plates.setdefault(table["branches"][key], set()).add(top)

    # SHARED TOP PLATES
    for (name, side), plates in top_plates.items():
        host = table["shared"].get(name)
        if host and not plates <= top_plates.get((host, side), set()):
            raise ValueError(f"{path}: {name} {side} side on {', '.join(sorted(plates))} does not share the top "
                             f"plate of {host}")
    return counts


def unit_counts(sc1_path, sc2_path):
    """Units per coefficient, after checking that both sides of each are built alike."""
    counts = read_cell(sc1_path, "fossa_sc1") + read_cell(sc2_path, "fossa_sc2")
    result = {}
    for name in COEFFICIENTS:
        n_side, p_side = counts[(name, "n")], counts[(name, "p")]
        if n_side == 0 or p_side == 0:
            raise ValueError(f"{name} is missing (n side {n_side}, p side {p_side} units)")
        if n_side != p_side:
            raise ValueError(f"{name} sides differ: n side {n_side}, p side {p_side} units")
        result[name] = n_side
    return result


def coefficients(units):
    return {"K1": units["K1"] / units["CA"], "K6": units["K6"] / units["CA"],
            "K5": units["K5"] / units["CB"], "K4": units["K4"] / units["CB"]}


def response_db(k, frequency, fs=FS):
    z = cmath.exp(2j * math.pi * frequency / fs)
    h = k["K1"] * k["K5"] * z / ((1 + k["K4"]) * z * z + (k["K5"] * k["K6"] - k["K4"] - 2) * z + 1)
    return 20 * math.log10(abs(h))


if __name__ == "__main__":
    units = unit_counts(sys.argv[1], sys.argv[2])
    print(" ".join(f"{name}={count}" for name, count in units.items()))
    for frequency in (0, 50e3, 100e3, 200e3, 500e3):
        print(f"{frequency / 1e3:g} kHz: {response_db(coefficients(units), frequency):.3f} dB")
