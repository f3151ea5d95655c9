import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import capcount  # noqa: E402
import loop  # noqa: E402
import noise  # noqa: E402

CASES = ROOT / "tests/cases"
FS = 2e6
UNITS = {"CA": 20, "CB": 20, "K1": 6, "K6": 6, "K4": 11, "K5": 8, "KT": 1}
K = noise.ratios(UNITS)


def close(expected, rel=1e-9):
    """Relative comparison, since pytest's default absolute tolerance would pass any noise density."""
    return pytest.approx(expected, rel=rel, abs=0)


# FOLDING
def test_white_spectrum_of_ten_sampling_rates_folds_twenty_times():
    frequency = np.logspace(0, math.log10(10 * FS), 400)
    grid = np.linspace(1e4, 9.9e5, 50)
    folded = noise.fold(frequency, np.full(len(frequency), 3e-16), grid)
    assert folded == close(np.full(len(grid), 20 * 3e-16))


def test_folding_keeps_the_variance():
    frequency = np.logspace(0, math.log10(10 * FS), 400)
    grid = noise.sampled_grid()
    folded = noise.fold(frequency, np.full(len(frequency), 3e-16), grid)
    assert noise.integrate(grid, folded, FS / 2) == close(3e-16 * 10 * FS, rel=0.01)


def tone(frequency, centre, level=1e-12, floor=1e-22):
    return np.where(np.isclose(frequency, centre, rtol=1e-9), level, floor)


@pytest.mark.parametrize("alias", [FS + 3e5, FS - 3e5, 2 * FS + 3e5])
def test_tone_above_the_sampling_rate_lands_at_its_alias(alias):
    frequency = np.unique(np.concatenate([np.logspace(0, 8, 801), [alias]]))
    grid = np.linspace(0, FS / 2, 101)
    folded = noise.fold(frequency, tone(frequency, alias), grid)
    assert grid[np.argmax(folded)] == pytest.approx(3e5)
    assert folded.max() == close(1e-12, rel=1e-6)


def test_below_the_sweep_the_first_value_holds_and_above_it_nothing():
    # at 0 and 0.5 Hz: the held 1 Hz value, and the aliases at m = +-1 but not those at m = +-2 beyond the sweep
    frequency = np.array([1.0, 10.0, 1e5, 2.1e6])
    density = np.array([4e-12, 4e-13, 4e-16, 4e-16])
    folded = noise.fold(frequency, density, np.array([0.0, 0.5]))
    assert folded == close([4e-12 + 8e-16, 4e-12 + 8e-16])


@pytest.mark.parametrize("frequency,density", [
    ([1.0, 10.0, 100.0], [1e-16, -1e-18, 1e-16]),
    ([1.0, 10.0, 100.0], [1e-16, np.nan, 1e-16]),
    ([1.0, 100.0, 10.0], [1e-16, 1e-16, 1e-16]),
    ([1.0, 10.0], [1e-16, 1e-16, 1e-16]),
    ([0.0, 10.0, 100.0], [1e-16, 1e-16, 1e-16]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.fold(frequency, density, np.array([1e3]))


def test_grid_beyond_half_the_sampling_rate_fails():
    with pytest.raises(noise.NoiseError, match="fs/2"):
        noise.fold([1.0, 1e9], [1e-16, 1e-16], np.array([1.2e6]))


# TRANSFERS
# By hand, with k1 = k6 = 0.3, kt = 0.05, k5 = 0.4 and k4 = 0.55: at DC the denominator is k5 k6 = 0.12, at fs/2
# it is 2.55 x 2 - 0.12 = 4.98, and at fs/4 it is |0.55 + 2.43j| = 2.491466.
HAND = {
    0.0: {"capacitor1": 3.333333, "capacitor2": 0.0, "ground2": 0.0, "K1": 1.0, "K6": 1.0, "KT": 0.166667,
          "trim": 0.166667, "K4": 0.0, "K5": 0.0},
    FS / 4: {"capacitor1": 0.160548, "capacitor2": 0.879816, "ground2": 1.243924, "K1": 0.048164,
             "K6": 0.048164, "KT": 0.008027, "trim": 0.008027, "K4": 0.312193, "K5": 0.227049},
    FS / 2: {"capacitor1": 0.080321, "capacitor2": 0.622490, "ground2": 1.184739, "K1": 0.024096,
             "K6": 0.024096, "KT": 0.004016, "trim": 0.004016, "K4": 0.220884, "K5": 0.160643},
}


@pytest.mark.parametrize("frequency", sorted(HAND))
def test_transfers_by_hand(frequency):
    found = noise.transfers(K, np.array([frequency]))
    for name, value in HAND[frequency].items():
        assert found[name][0] == pytest.approx(value, abs=2e-6), name


def recursion(source, count=4096):
    """Output at the end of phase 1 for a unit impulse on one source, by the filter's charge equations."""
    impulse = {name: np.zeros(count) for name in ("d2", "u", "c1", "e1", "e6", "et", "e4", "e5")}
    impulse[source][0] = 1.0
    k1, k4, k5, k6, kt = K["k1"], K["k4"], K["k5"], K["k6"], K["kt"]
    vo, v1 = np.zeros(count), np.zeros(count)
    for n in range(count):
        previous_vo, previous_v1 = (vo[n - 1], v1[n - 1]) if n else (0.0, 0.0)
        previous_d2 = impulse["d2"][n - 1] if n else 0.0
        vo[n] = (previous_vo - k5 * (previous_v1 + impulse["e5"][n]) - k4 * impulse["e4"][n]
                 + (1 + k4 + k5) * impulse["d2"][n] - previous_d2 + (1 + k4) * impulse["u"][n]) / (1 + k4)
        v1[n] = (previous_v1 - k1 * impulse["e1"][n] - kt * impulse["et"][n] + k6 * (vo[n] + impulse["e6"][n])
                 + impulse["c1"][n])
    return vo


@pytest.mark.parametrize("source,name", [("c1", "capacitor1"), ("u", "capacitor2"), ("d2", "ground2"),
                                         ("e1", "K1"), ("e6", "K6"), ("et", "KT"), ("et", "trim"), ("e4", "K4"),
                                         ("e5", "K5")])
def test_transfers_follow_the_charge_equations(source, name):
    response = recursion(source)
    assert abs(response[-1]) < 1e-12
    frequency = np.fft.rfftfreq(len(response), 1 / FS)
    assert np.abs(np.fft.rfft(response)) == pytest.approx(noise.transfers(K, frequency)[name], rel=1e-6, abs=1e-9)


def test_input_branch_follows_the_ideal_response():
    frequency = np.array([1e3, 50e3, 100e3, 200e3, 500e3])
    found = 20 * np.log10(noise.transfers(K, frequency)["K1"])
    expected = [capcount.response_db(capcount.coefficients(UNITS), value) for value in frequency]
    assert found == pytest.approx(expected, abs=1e-9)
    assert found[2] == pytest.approx(-3.03, abs=0.01)


# KT/C
def test_ktc_of_a_picofarad_at_300_kelvin():
    density = noise.ktc_density(1e-12, 300.0)
    assert density == close(8.283894e-15, rel=1e-6)
    variance = noise.integrate(np.array([0.0, FS / 2]), np.full(2, density), FS / 2)
    assert 1e6 * math.sqrt(variance) == pytest.approx(91.02, abs=0.01)


def test_ktc_factor_of_two_is_caught():
    def known(density):
        return abs(density / 8.283894e-15 - 1) < 1e-6
    density = noise.ktc_density(1e-12, 300.0)
    assert known(density) and not known(density / 2) and not known(2 * density)


@pytest.mark.parametrize("capacitance,kelvin", [(0.0, 300.0), (-1e-12, 300.0), (1e-12, 0.0), (math.nan, 300.0)])
def test_ktc_needs_positive_values(capacitance, kelvin):
    with pytest.raises(noise.NoiseError):
        noise.ktc_density(capacitance, kelvin)


CELLS = ("fossa_ota", "fossa_bias", "fossa_sc1", "fossa_sc2", "fossa_trim")


def combined_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS))
    return path


def test_branch_capacitances_from_the_netlist(tmp_path):
    path = combined_netlist(tmp_path)
    units, capacitances = noise.branch_capacitances(path, path.read_text())
    unit = 1.5e-3 * 9.95e-6 ** 2 + 40e-12 * 4 * 9.95e-6
    assert units == UNITS
    assert capacitances == close({"K1": 6 * unit, "K6": 6 * unit, "KT": unit, "K4": 11 * unit, "K5": 8 * unit})


# INTEGRATION
def test_white_density_over_the_band():
    grid = noise.sampled_grid()
    assert noise.integrate(grid, np.full(len(grid), 2e-15), 100e3) == close(2e-10, rel=1e-12)


def test_linear_density_between_grid_points():
    grid = np.array([0.0, 3e4, 7e4, 1.3e5])
    assert noise.integrate(grid, 1e-20 * grid, 100e3) == close(1e-20 * 1e10 / 2, rel=1e-12)


@pytest.mark.parametrize("frequency,density,upper", [
    ([0.0, 1e4, 5e4], [1.0, 1.0, 1.0], 1e5),
    ([0.0, 1e5, 5e4], [1.0, 1.0, 1.0], 1e4),
    ([0.0, 1e5], [1.0, np.inf], 1e4),
    ([0.0, 1e5], [1.0], 1e4),
])
def test_bad_integration_fails(frequency, density, upper):
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, density, upper)


def test_sampled_grid_holds_zero_the_band_edge_and_half_the_rate():
    grid = noise.sampled_grid()
    assert grid[0] == 0 and grid[-1] == pytest.approx(FS / 2) and 100e3 in grid
    assert np.all(np.diff(grid) > 0)


# DEVICE TABLES
FREQUENCY = np.logspace(0, 9, 10)
SWITCH = "n.xsc1.xk1n_right_vg.xmn.nsg13_hv_nmos"
POLY = "n.xota1.x11.nr1"
PAIR = "n.xota1.x14.nsg13_hv_nmos"


def synthetic(columns):
    """Names and values of a noise1 plot from (name, column) pairs, with the total that ngspice adds."""
    names = ["frequency", "inoise_spectrum"]
    values = [FREQUENCY, np.full(len(FREQUENCY), 1e20)]
    total = np.zeros(len(FREQUENCY))
    for name, column in columns:
        names.append(f"onoise_{name}")
        values.append(np.asarray(column, dtype=float))
        if name in DEVICES:
            total = total + column
    names.append("onoise_spectrum")
    values.append(total)
    return names, np.column_stack(values)


DEVICES = (SWITCH, POLY, PAIR, "rinp")


def sound_columns(**changes):
    """A sound table; the flicker part is listed twice, as the kit's PSP model does."""
    columns = [(PAIR, 3e-16), (f"{PAIR}_flicker", 0.0), (f"{PAIR}_flicker", 1e-16), (f"{PAIR}_idid", 2e-16),
               (POLY, 5e-18), (f"{POLY}_body thermal noise", 5e-18), (SWITCH, 7e-18), (f"{SWITCH}_idid", 7e-18)]
    found = [(name, changes.get(name, np.full(10, level))) for name, level in columns]
    return found + [(name, column) for name, column in changes.items() if name not in dict(columns)]


RESISTORS = [("xota1", "x11")]


def test_sound_table_passes():
    table = noise.device_table(*synthetic(sound_columns()))
    noise.check_table(table, RESISTORS)
    assert sorted(table["devices"]) == sorted([PAIR, POLY, SWITCH])
    assert len(table["parts"][PAIR]) == 3


def test_negative_switch_fails():
    dip = np.array([7e-18] * 5 + [-2e-18] + [7e-18] * 4)
    table = noise.device_table(*synthetic(sound_columns(**{SWITCH: dip, f"{SWITCH}_idid": dip})))
    with pytest.raises(noise.NoiseError, match="xk1n_right_vg.*negative"):
        noise.check_table(table, RESISTORS)


@pytest.mark.parametrize("first,second", [(-2e-18, -5e-18), (-5e-18, -2e-18)])
def test_most_negative_point_is_reported_in_both_orders(first, second):
    dips = np.array([7e-18] * 3 + [first] + [7e-18] * 3 + [second] + [7e-18] * 2)
    table = noise.device_table(*synthetic(sound_columns(**{SWITCH: dips, f"{SWITCH}_idid": dips})))
    found = {name: (frequency, value) for name, frequency, value in noise.negative_contributions(table)}
    assert found[SWITCH][1] == -5e-18
    assert found[SWITCH][0] == FREQUENCY[3 if first < second else 7]


def test_missing_poly_resistor_fails():
    columns = [(name, column) for name, column in sound_columns() if not name.startswith(POLY)]
    table = noise.device_table(*synthetic(columns))
    with pytest.raises(noise.NoiseError, match="xota1.x11 is not in the device list"):
        noise.check_table(table, RESISTORS)


def test_silent_poly_resistor_fails():
    silent = {POLY: np.zeros(10), f"{POLY}_body thermal noise": np.zeros(10)}
    table = noise.device_table(*synthetic(sound_columns(**silent)))
    with pytest.raises(noise.NoiseError, match="no positive noise"):
        noise.check_table(table, RESISTORS)


def test_noisy_bench_resistor_fails():
    table = noise.device_table(*synthetic(sound_columns(rinp=np.full(10, 1e-17))))
    with pytest.raises(noise.NoiseError, match="bench device rinp"):
        noise.check_table(table, RESISTORS)


def test_parts_that_do_not_add_up_fail():
    with pytest.raises(noise.NoiseError, match="do not add up"):
        noise.device_table(*synthetic(sound_columns(**{f"{PAIR}_idid": np.full(10, 1e-16)})))


def test_devices_that_miss_the_total_fail():
    names, values = synthetic(sound_columns())
    values[:, names.index("onoise_spectrum")] *= 1.01
    with pytest.raises(noise.NoiseError, match="differ from the total"):
        noise.device_table(names, values)


def test_table_without_devices_fails():
    names, values = synthetic([])
    with pytest.raises(noise.NoiseError, match="no device contributions"):
        noise.device_table(names, values)


def test_nan_in_a_table_fails():
    names, values = synthetic(sound_columns())
    values[4, 3] = np.nan
    with pytest.raises(noise.NoiseError, match="NaN"):
        noise.device_table(names, values)


def test_table_without_total_fails():
    names, values = synthetic(sound_columns())
    with pytest.raises(noise.NoiseError, match="onoise_spectrum"):
        noise.device_table(names[:-1], values[:, :-1])


# RAW FILES
def write_raw(path, names, values, plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz", flags="real"):
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(values, "<f8").tobytes())


def test_raw_round_trip(tmp_path):
    names, values = synthetic(sound_columns())
    write_raw(tmp_path / "run.raw", names, values)
    found_names, found_values = noise.read_raw(tmp_path / "run.raw")
    assert found_names == names
    assert np.array_equal(found_values, values)


@pytest.mark.parametrize("damage", ["truncated", "no binary", "other plot", "complex", "renumbered", "missing"])
def test_garbled_raw_fails(tmp_path, damage):
    names, values = synthetic(sound_columns())
    path = tmp_path / "run.raw"
    write_raw(path, names, values, plot="AC Analysis" if damage == "other plot" else
              "Noise Spectral Density Curves", flags="complex" if damage == "complex" else "real")
    data = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(data[:-8])
    elif damage == "no binary":
        path.write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
    elif damage == "renumbered":
        path.write_bytes(data.replace(b"\t3\t", b"\t7\t", 1))
    elif damage == "missing":
        path.unlink()
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    """Small kit deck in ngspice: the .noise output format, noisy=0 and the on-switch sign."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    if not kit.is_dir():
        pytest.fail(f"{kit} is missing")
    folder = tmp_path_factory.mktemp("kit")
    osdi = [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + osdi
                                                 + [f"setcs sourcepath = ( $sourcepath {kit / 'models'} )"]) + "\n")
    shutil.copy(CASES / "noise_devices.spice", folder)
    subprocess.run(["ngspice", "-b", "noise_devices.spice"], cwd=folder, check=True, capture_output=True,
                   timeout=120, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return noise.device_table(*noise.read_raw(folder / "noise_devices.raw"), source="noise_devices")


def test_kit_devices_pass_the_checks(kit_run):
    assert sorted(kit_run["devices"]) == ["n.xmn.nsg13_hv_nmos", "n.xmp.nsg13_hv_pmos", "n.xpoly.nr1", "rnoisy"]
    assert noise.resistor_failures(kit_run, [("xpoly",)]) == []
    assert noise.negative_contributions(kit_run) == []


def test_noiseless_bench_resistor_is_left_out(kit_run):
    # rquiet (noisy=0) is missing, while rnoisy makes 4kT R times the divider's square
    assert "rquiet" not in kit_run["devices"]
    low = kit_run["devices"]["rnoisy"][0]
    assert low == close(4 * 1.380649e-23 * 300.15 * 1e3 * (1e6 / (1e6 + 1e3)) ** 2, rel=0.02)


# ESTIMATE
def flat_table(columns, top=1e6):
    frequency = np.logspace(0, math.log10(top), int(round(10 * math.log10(top))) + 1)
    devices = {name: np.full(len(frequency), level) for name, level in columns.items()}
    parts = {}
    for name in list(devices):
        if name.endswith("_ibd"):
            owner = name[:-len("_ibd")]
            parts.setdefault(owner, []).append((name, devices.pop(name)))
    for owner, pieces in parts.items():
        pieces.append((f"{owner}_idid", devices[owner] - sum(column for _, column in pieces)))
    return {"frequency": frequency, "total": sum(devices.values()), "devices": devices, "parts": parts}


SC = {"fossa_sc1": "xsc1", "fossa_sc2": "xsc2", "fossa_trim": "xtrim"}
CAPACITANCES = {"K1": 0.9e-12, "K6": 0.9e-12, "KT": 0.15e-12, "K4": 1.65e-12, "K5": 1.2e-12}
QUIET = {"trim": flat_table({"n.xtrim.xrterm.nr1": 1e-30})}


def test_routes_and_parts():
    tables = {
        "capacitor1": flat_table({"n.xota1.xm1.n": 4e-16, "n.xsc1.xk1.xmn.n": 1e-16, "n.xsc2.xk4.xmn.n": 9e-16,
                                  "n.xtrim.xrterm.nr1": 8e-16}),
        "capacitor2": flat_table({"n.xota1.xm1.n": 2e-16, "n.xota2.xm1.n": 5e-16, "n.xsc1.xk6.xmn.n": 9e-16,
                                  "n.xsc2.xk5.xmn.n": 3e-16, "n.xtrim.xrtop.nr1": 8e-16}),
        "ground2": flat_table({"n.xota2.xm1.n": 6e-16, "n.xota1.xm1.n": 9e-16, "n.xsc2.xk5.xmn.n": 9e-16}),
        "trim": flat_table({"n.xtrim.xrterm.nr1": 7e-15, "n.xtrim.xmnt.n_ibd": 1e-15, "n.xtrim.xmnt.n": 2e-15,
                            "n.xsc1.xktn_left_in.xmn.n": 5e-15, "n.xota1.xm1.n": 9e-16}),
    }
    grid = np.linspace(0, 9e5, 10)
    densities, branches = noise.estimate(tables, K, CAPACITANCES, 300.0, SC, grid)
    transfer = noise.transfers(K, grid)
    assert densities["ota1"] == close(4e-16 * transfer["capacitor1"] ** 2 + 2e-16 * transfer["capacitor2"] ** 2)
    assert densities["ota2"] == close(6e-16 * transfer["ground2"] ** 2)
    assert densities["switch"] == close(1e-16 * transfer["capacitor1"] ** 2 + 3e-16 * transfer["capacitor2"] ** 2)
    # the trim cell counts from the trim run alone, its leakage as it stands, through KT
    assert densities["trim"] == close(9e-15 * transfer["KT"] ** 2)
    assert densities["other"] == close(np.zeros(len(grid)))
    expected = sum(noise.ktc_density(CAPACITANCES[name], 300.0) * transfer[name] ** 2 for name in noise.BRANCHES)
    assert densities["ktc"] == close(expected)
    assert sorted(branches) == sorted(noise.BRANCHES)


def test_leakage_counts_by_its_increment_over_a_period():
    tables = {"capacitor1": flat_table({"n.xsc1.xk1.xmn.n": 5e-16, "n.xsc1.xk1.xmn.n_ibd": 4e-16}),
              "capacitor2": flat_table({"n.xbias.xm1.n": 1e-18}), "ground2": flat_table({"n.xota2.xm1.n": 1e-18}),
              **QUIET}
    grid = np.linspace(0, 9e5, 10)
    densities, _ = noise.estimate(tables, K, CAPACITANCES, 300.0, SC, grid)
    transfer = noise.transfers(K, grid)
    steady, increment = 1e-16 * transfer["capacitor1"] ** 2, 4e-16 * (transfer["period"] * transfer["capacitor1"]) ** 2
    assert densities["switch"] == close(steady + increment)
    assert densities["other"] == close(1e-18 * transfer["capacitor2"] ** 2)


def test_figures_of_a_white_output():
    grid = noise.sampled_grid()
    densities = {name: np.full(len(grid), 1e-14 if name == "ktc" else 0.0) for name in noise.PARTS}
    branches = {name: np.full(len(grid), 2.5e-15) for name in noise.BRANCHES}
    found = noise.figures(grid, densities, branches)
    assert found["vn_uv"] == pytest.approx(1e6 * math.sqrt(1e-14 * 1e5))
    assert found["vn_ktc_k1_uv"] == pytest.approx(found["vn_uv"] / 2)
    assert found["vn_ota1_uv"] == 0


# CHECKS ON THE RUNS
def gain_tables(gain1, gain2):
    tables = {}
    for ota, gain in ((1, gain1), (2, gain2)):
        tables[f"ground{ota}"] = flat_table({f"n.xota{ota}.xm1.n": 1e-15, "n.xsc1.xm.n": 1e-13})
        tables[f"capacitor{ota}"] = flat_table({f"n.xota{ota}.xm1.n": gain ** 2 * 1e-15, "n.xsc1.xm.n": 5e-14})
    return tables


def test_capacitor_gains_with_a_parasitic_pass():
    one, two = K["k1"] + K["k6"] + K["kt"], K["k5"] / (1 + K["k4"])
    tables = gain_tables(1.19 * one, 1.29 * two)
    assert noise.capacitor_gain(tables, 1) == pytest.approx(1.19 * one)
    noise.check_capacitor_gains(tables, K)


@pytest.mark.parametrize("gain1,gain2", [(0.5, 1.0), (1.0, 0.5), (4.5, 1.0), (1.0, 8.0)])
def test_capacitor_gains_off_the_charge_balance_fail(gain1, gain2):
    one, two = K["k1"] + K["k6"] + K["kt"], K["k5"] / (1 + K["k4"])
    with pytest.raises(noise.NoiseError, match=f"OTA {1 if gain1 != 1 else 2}"):
        noise.check_capacitor_gains(gain_tables(gain1 * one, gain2 * two), K)


def test_alias_beyond_the_sweep_fails_the_convergence_check():
    grid = noise.sampled_grid()
    tables = {run: flat_table({"n.xota1.xm1.n": 1e-16}, top=1e9) for run in ("capacitor1", "capacitor2", "ground2")}
    tables.update(QUIET)
    densities, _ = noise.estimate(tables, K, CAPACITANCES, 300.0, SC, grid)
    with pytest.raises(noise.NoiseError, match="top decade"):
        noise.check_convergence(tables, K, CAPACITANCES, 300.0, SC, grid, densities)
    falling = {run: dict(table) for run, table in tables.items()}
    for table in falling.values():
        table["devices"] = {name: column * (1 + table["frequency"] / 1e3) ** -2
                            for name, column in table["devices"].items()}
    densities, _ = noise.estimate(falling, K, CAPACITANCES, 300.0, SC, grid)
    noise.check_convergence(falling, K, CAPACITANCES, 300.0, SC, grid, densities)


@pytest.mark.parametrize("xcm,outcm,void", [(2.52, 1.5, False), (2.56, 1.5, True), (2.5, 1.449, True),
                                            (2.5, 1.549, False), (2.449, 1.5, True)])
def test_common_mode_of_both_otas_in_both_orders(xcm, outcm, void):
    sound = {"xcm1": 2.5, "xref1": 2.5, "outcm1": 1.5}
    for first, second in (("1", "2"), ("2", "1")):
        point = {f"xcm{first}": xcm, f"xref{first}": 2.5, f"outcm{first}": outcm,
                 **{name.replace("1", second): value for name, value in sound.items()}}
        lines, voided = noise.common_mode(point, 2)
        assert voided == void
        assert f"phase2_xcm{first}_err_mv = {1e3 * (xcm - 2.5):.4g}" in lines
        assert f"phase2_outcm{first}_err_mv = {1e3 * (outcm - 1.5):.4g}" in lines


# DECKS
def filter_text():
    return (ROOT / "spice/fossa.spice").read_text(), "\n".join(
        (ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS)


LEVELS = {name: {net: 1.0 for net in ("vcm", "nbias", "pbias", "xref")} for name in loop.OTA_INSTANCES.values()}


def test_sense_lines_of_grounds_and_capacitors():
    top, netlist = filter_text()
    assert noise.sense_lines(top, netlist, 2, "ground") == (["esense_ground2 sense_ground2 0 vg2p vg2n 1"],
                                                           "sense_ground2")
    lines, node = noise.sense_lines(top, netlist, 1, "capacitor")
    assert node == "sense_capacitor1"
    assert sorted(lines) == ["esense_capacitor1 sense_capacitor1 sense_capacitor1_a v1n vg1p -1",
                             "esense_capacitor1_a sense_capacitor1_a 0 v1p vg1n 1"]
    lines, _ = noise.sense_lines(top, netlist, 2, "capacitor")
    assert "esense_capacitor2_a sense_capacitor2_a 0 outp vg2n 1" in lines


@pytest.mark.parametrize("phase", [1, 2])
def test_quiet_deck_keeps_the_loop_operating_point_without_noise(phase):
    top, netlist = filter_text()
    loud, _, _, _ = loop.frozen_filter(top, netlist, phase, LEVELS)
    text, runs = noise.deck(top, netlist, phase, LEVELS, [".include header.spice", noise.NOISE_OPTIONS])
    lines = text.splitlines()
    assert runs == [name for name, (run_phase, _, _) in noise.RUNS.items() if run_phase == phase]
    assert "sparse" in lines[2] and "klu" not in text.lower()
    circuit = lines[:lines.index(".control")]
    assert not [line for line in circuit if line.startswith("l")]
    assert all(line.endswith("noisy=0") for line in circuit if line.startswith("r"))

    # every fixture resistor of the loop bench becomes the same conductance behind a lag
    resistors = {line.split()[0]: line.split() for line in loud if line.startswith("r") and "fix" in line or
                 line.startswith("rfeedback")}
    conductances = {line.split()[0]: line.split() for line in lines if line.startswith("g")}
    assert len(resistors) == len(conductances) > 8
    for name, (_, a, b, ohms) in resistors.items():
        words = conductances["g" + name[1:]]
        assert words[1:3] == [a, b] and float(words[5]) == close(1 / float(ohms), rel=1e-5)
    assert [line for line in lines if line.startswith("noise ")][0].endswith(f"vreference {noise.SWEEP} 1")
    assert "write noise_capacitor{}.raw noise3.all".format(2 // phase) in lines


# TRIM RUN
TRIM_RESISTORS = ["xrterm", "xrleg0", "xrleg1", "xrleg2", "xrleg3", "xrleg4", "xrleg5", "xrs1", "xrs2", "xrs3",
                  "xrs4", "xrs5", "xrtop", "xrbottom", "xrzero", "xrztop", "xrzbottom"]


def test_trim_outputs_are_sensed_in_phase_one_only():
    top, netlist = filter_text()
    assert noise.sense_lines(top, netlist, None, "trim") == (["esense_trim sense_trim 0 trimp trimn 1"], "sense_trim")
    texts = {phase: noise.deck(top, netlist, phase, LEVELS, [".include header.spice"]) for phase in (1, 2)}
    assert texts[1][1] == ["ground2", "capacitor2", "trim"] and "trim" not in texts[2][1]
    lines = texts[1][0].splitlines()
    assert f"noise v(sense_trim) vreference {noise.SWEEP} 1" in lines
    assert "write noise_trim.raw noise5.all" in lines
    assert "sense_trim" not in texts[2][0]


def test_every_trim_resistor_must_make_noise():
    top, netlist = filter_text()
    resistors = noise.poly_resistors(top, netlist)
    assert sorted(resistors) == ["xota1", "xota2", "xtrim"]
    assert sorted(name for _, name in resistors["xtrim"]) == sorted(TRIM_RESISTORS)
    table = flat_table({f"n.xtrim.{name}.nr1": 1e-17 for name in TRIM_RESISTORS})
    noise.check_table(table, resistors["xtrim"])
    del table["devices"]["n.xtrim.xrzero.nr1"]
    with pytest.raises(noise.NoiseError, match="xtrim.xrzero is not in the device list"):
        noise.check_table(table, resistors["xtrim"])


def test_trim_without_resistors_or_instance_fails():
    top, netlist = filter_text()
    with pytest.raises(noise.NoiseError, match="fossa_trim holds no rppd"):
        trim = (ROOT / "build/netlist/fossa_trim.spice").read_text()
        noise.poly_resistors(top, netlist.replace(trim, trim.replace(" rppd ", " rhigh ")))
    with pytest.raises(loop.LoopError, match="0 fossa_trim instances"):
        noise.poly_resistors(top.replace("xtrim trim6", "* xtrim trim6"), netlist)
    with pytest.raises(loop.LoopError, match="has 11 nodes"):
        noise.sense_lines(top.replace("trimp trimn fossa_trim", "trimp fossa_trim"), netlist, None, "trim")


# ENVIRONMENT
@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"])
def test_missing_environment_fails(monkeypatch, tmp_path, capsys, missing):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv(missing)
    assert noise.main() == 1
    assert f"{missing} is not set" in capsys.readouterr().err


def test_garbled_temperature_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    assert noise.main() == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1
    assert "cells.spice" in capsys.readouterr().err
