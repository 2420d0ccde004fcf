import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from swarf import char, cli, kit_liberty, logic
from swarf.corners import model_lines, read_corners, spice_init
from swarf.liberty import library_text
from swarf.netlist import read

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "char"
STUB = "sw_bnd_stub_x1"
CELL = "sw_bnd_inv_x8"
TYPICAL = REPO / "lib" / "swarf_typ_1p20V_25C.lib"
VERILOG = REPO / "verilog" / f"{CELL}.v"


def corner(name="typ"):
    return next(found for found in read_corners(REPO) if found.name == name)


def stub_job(tmp_path, netlist, slews, loads, kit):
    subject = char.Subject(STUB, str(CASES / netlist), ["Y", "A", "VDD", "VSS"], {"Y": "!A"}, ["A"],
                           slews, loads)
    ngspice = kit / "libs.tech" / "ngspice"
    return char.Job(subject, corner(), str(tmp_path / "run"), str(ngspice / "models"), str(ngspice / "osdi"))


# BENDS

def test_a_sharp_bend_gets_the_middles_beside_it():
    index = [1.0, 2.0, 3.0, 4.0, 5.0]
    # flat to the knee at 3, then steep
    row = [100e-12, 100e-12, 100e-12, 300e-12, 500e-12]
    assert char.bending(index, [row]) == [2.5, 3.5]


def test_a_straight_table_gets_no_points():
    index = [0.01, 0.0625, 0.125, 0.25, 0.5, 1.0, 2.0]
    row = [20e-12 + 280e-12 * load for load in index]
    assert char.bending(index, [row]) == []


def parabola(base, curvature):
    """y = base + c x^2 on x = 0, 1, 2: linear interpolation misses by c / 4 at each interval's middle."""
    return [0.0, 1.0, 2.0], [base + curvature * x * x for x in (0.0, 1.0, 2.0)]


# Near 100 ps the 5% share is the limit: the first middle lies near 100 ps + c / 2, and its miss
# c / 4 passes 5% of that once c passes 22.22 ps. The second interval's limit stays higher.
@pytest.mark.parametrize("curvature, added", [(22.5e-12, [0.5]), (22.0e-12, [])])
def test_a_bend_against_the_share_limit(curvature, added):
    index, row = parabola(100e-12, curvature)
    assert char.bending(index, [row]) == added


# Near 10 ps the 2 ps floor is the limit on both intervals: the miss c / 4 passes it once c passes 8 ps.
@pytest.mark.parametrize("curvature, added", [(8.2e-12, [0.5, 1.5]), (7.8e-12, [])])
def test_a_bend_against_the_floor(curvature, added):
    index, row = parabola(10e-12, curvature)
    assert char.bending(index, [row]) == added


# LEAKAGE

@pytest.mark.parametrize("leakage, worst", [
    ({"!A": 574.9e-12, "A": 1419.6e-12}, "A"),
    ({"!A": 1419.6e-12, "A": 574.9e-12}, "!A"),
])
def test_the_worst_state_is_picked_in_either_order(leakage, worst):
    assert char.worst_state(leakage) == (worst, max(leakage.values()))


def fake_result(leakage):
    table = [[1e-10, 2e-10], [1.5e-10, 2.5e-10]]
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate", "cell_rise": table, "rise_transition": table,
           "cell_fall": table, "fall_transition": table, "rise_power": table, "fall_power": table}
    return {"name": STUB, "slews": [2e-11, 4e-11], "loads": [1e-14, 2e-14], "arcs": [arc], "leakage": leakage,
            "capacitance": {"A": {"rise": [1e-15, 2e-15, 3e-15], "fall": [1e-15, 2e-15, 3e-15]}}}


@pytest.mark.parametrize("leakage", [{"!A": 100e-12, "A": 300e-12}, {"!A": 300e-12, "A": 100e-12}])
def test_the_library_gives_the_worst_state_as_the_cell_leakage(leakage):
    result = fake_result(leakage)
    text = library_text(corner(), [(result, char.worst_state(leakage)[1], 1.0, {"Y": "!A"}, ["Y", "A", "VDD", "VSS"])])
    assert re.search(r"cell_leakage_power : 300;", text)
    assert re.search(r'when : "!A";\s+value : ' + ("100" if leakage["!A"] < leakage["A"] else "300") + ";", text)


# FAILED RUNS

def points(count=2):
    return [char.Point("A", {}, slew, 1e-13) for slew in (2e-11, 4e-11)[:count]]


def console(points_done, extra=""):
    lines = ["swarf_supply_0 = 4.0e-10", "swarf_power_0 = 4.8e-10",
             "swarf_supply_1 = 9.0e-10", "swarf_power_1 = 1.2e-9"]
    lines += [f"swarf_point_{index} = {index}" for index in range(points_done)]
    return "\n".join(lines) + "\n" + extra


def job_for(tmp_path):
    subject = char.Subject(STUB, "stub.spice", ["Y", "A", "VDD", "VSS"], {"Y": "!A"}, ["A"], [2e-11], [1e-13])
    return char.Job(subject, corner(), str(tmp_path), "models", "osdi")


def write_wave(path, point, stop_share=1.0, garble=False):
    time = np.linspace(0, point.stop * stop_share, 50)
    rows = [" time v(a) v(y) i(vvdd) i(va)"]
    rows += [f" {t:.12e} 0 1.2 0 0" for t in time]
    if garble:
        rows[10] = " 1.0e-10 0 nan? 0 0"
    path.write_text("\n".join(rows) + "\n")


def test_a_run_that_stops_early_names_the_next_point(tmp_path):
    with pytest.raises(char.CharError, match=r"sw_bnd_stub_x1 at typ: ngspice stopped early, before A at slew "
                                             r"0\.04 ns, load 0\.1 pF \(1 of 2 points done"):
        char.read_console(console(1), 0, tmp_path, job_for(tmp_path), points())


def test_an_ngspice_error_names_the_point_it_stopped_at(tmp_path):
    text = console(1, "Error: timestep too small; time = 1.2e-10\n")
    with pytest.raises(char.CharError, match=r"ngspice failed at A at slew 0\.04 ns, load 0\.1 pF: "
                                             r"Error: timestep too small"):
        char.read_console(text, 1, tmp_path, job_for(tmp_path), points())


def test_a_garbled_console_value_fails(tmp_path):
    text = console(2).replace("swarf_power_1 = 1.2e-9", "swarf_power_1 = 1.2e-9x")
    with pytest.raises(char.CharError, match="printed 'swarf_power_1 = 1.2e-9x', not a number"):
        char.read_console(text, 0, tmp_path, job_for(tmp_path), points())


def test_a_missing_state_fails(tmp_path):
    text = console(2).replace("swarf_power_1 = 1.2e-9\n", "")
    with pytest.raises(char.CharError, match="no static power in the state A"):
        char.read_console(text, 0, tmp_path, job_for(tmp_path), points())


@pytest.mark.parametrize("power", [0.0, -4.8e-10], ids=["zero", "negative"])
def test_a_static_power_not_above_zero_fails(tmp_path, power):
    text = console(2).replace("swarf_power_0 = 4.8e-10", f"swarf_power_0 = {power!r}")
    with pytest.raises(char.CharError, match=rf"the static power in the state !A is {power:g} W, not positive"):
        char.read_console(text, 0, tmp_path, job_for(tmp_path), points())


def test_a_garbled_waveform_fails(tmp_path):
    point = points(1)[0]
    write_wave(tmp_path / "point_0.txt", point, garble=True)
    with pytest.raises(char.CharError, match=r"A at slew 0\.02 ns, load 0\.1 pF: point_0\.txt holds a line "
                                             "that is not numbers"):
        char.read_wave(tmp_path / "point_0.txt", point, job_for(tmp_path))


def test_a_waveform_row_short_of_a_column_fails(tmp_path):
    point = points(1)[0]
    write_wave(tmp_path / "point_0.txt", point)
    path = tmp_path / "point_0.txt"
    lines = path.read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(char.CharError, match="point_0.txt holds no table of 5 columns"):
        char.read_wave(path, point, job_for(tmp_path))


def test_a_waveform_that_ends_early_fails(tmp_path):
    point = points(1)[0]
    write_wave(tmp_path / "point_0.txt", point, stop_share=0.5)
    with pytest.raises(char.CharError, match="the transient stopped at .* ns of .* ns"):
        char.read_wave(tmp_path / "point_0.txt", point, job_for(tmp_path))


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(char.CharError, match="ngspice wrote no waveform point_0.txt"):
        char.read_wave(tmp_path / "point_0.txt", points(1)[0], job_for(tmp_path))


def synthetic_wave(point, vdd, rest):
    """Straight input ramps, Y following each within 100 ps, and Y resting rest volts off its rail."""
    first, second = char.START, char.START + point.window
    time = np.array([0, first, first + point.ramp, first + 100e-12, second, second + point.ramp,
                     second + 100e-12, point.stop])
    a = np.array([0, 0, vdd, vdd, vdd, 0, 0, 0])
    y = np.array([vdd, vdd, 0.5 * vdd, rest, rest, 0.5 * vdd, vdd - rest, vdd - rest])
    zero = np.zeros_like(time)
    return {"time": time, "v(a)": a, "v(y)": y, "i(vvdd)": zero, "i(va)": zero}


@pytest.mark.parametrize("share, settles", [(0.0099, True), (0.0101, False)])
def test_an_output_just_inside_or_past_one_percent_of_its_rail(share, settles):
    vdd = 1.2
    point = char.Point("A", {}, 2e-11, 1e-13)
    subject = char.Subject(STUB, "stub.spice", ["Y", "A", "VDD", "VSS"], {"Y": "!A"}, ["A"], [2e-11], [1e-13])
    wave = synthetic_wave(point, vdd, share * vdd)
    if settles:
        edges = char.measure(wave, point, subject, vdd, [0.0, 0.0])
        assert [edge.rising for edge in edges] == [False, True]
        # Y passes half VDD as the ramp ends, half a ramp after A does
        assert [edge.delay for edge in edges] == pytest.approx([point.ramp / 2] * 2)
    else:
        with pytest.raises(char.CharError, match="Y has not settled"):
            char.measure(wave, point, subject, vdd, [0.0, 0.0])


def test_a_point_that_does_not_settle_fails(tmp_path, kit):
    job = stub_job(tmp_path, "weak_inverter.spice", [2e-11], [2e-12], kit)
    with pytest.raises(char.CharError, match=r"sw_bnd_stub_x1, A at slew 0\.02 ns, load 2 pF: Y has not settled"):
        char.run_job(job)


def test_a_stub_inverter_is_characterised(tmp_path, kit):
    job = stub_job(tmp_path, "inverter.spice", [2e-11, 8e-11], [1e-14, 1e-13], kit)
    result = char.run_job(job)
    arc = result.arcs[0]
    assert (result.slews, result.loads) == ([2e-11, 8e-11], [1e-14, 1e-13])
    assert arc["sense"] == "negative_unate"
    # a larger load is slower on both edges
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert all(row[1] > row[0] > 0 for row in arc[kind]), kind
    assert set(result.leakage) == {"!A", "A"} and all(value > 0 for value in result.leakage.values())


def test_a_missing_extracted_netlist_fails(tmp_path, monkeypatch, capsys, kit):
    project = tmp_path / "project"
    for folder in ("cells", "signoff"):
        shutil.copytree(REPO / folder, project / folder)
    monkeypatch.chdir(project)
    assert cli.main(["char", "--corner", "typ"]) == 1
    out = capsys.readouterr().out
    assert f"{CELL} at typ: not done: {CELL}: no extracted netlist build/extracted_wells/{CELL}.spice" in out
    assert "wrote nothing" in out
    assert not (project / "lib").exists()


def test_an_unknown_corner_fails(monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    assert cli.main(["char", "--corner", "nokit"]) == 1
    assert ("no corner nokit in signoff/swarf.limits.toml or signoff/swarf.toml (corners: typ, slow, slow_cold)"
            in capsys.readouterr().err)


# HAND CALCULATION
# With a fast input the output falls through MN, and through MNXY and MNX in series beside it: the
# PMOS are off, Q1's base follows Y through MBN, and the load dwarfs the cell's own. So the time
# from VDD to V is near C times the integral of dV / I(V), I being the current that these fingers
# draw from Y at VGS = VDD and Y at V. We read I from DC sweeps of the fingers as drawn, m of
# each. One device as wide as MN's fingers together carries 18% more at VDS = VDD, since the
# kit's model narrows the current of a 0.74 um finger. X comes down from VDD in the first part of
# the fall and returns charge into Y through MNXY, so the delay from VDD takes MN alone. From 80%
# of VDD down X sits near its operating point between Y and VSS, so the slew takes MN with the
# pair there.

def pull_down_current(tmp_path, kit, groups, series):
    """Current from Y over a DC sweep of Y, with gate A at VDD, through groups of (width, fingers):
    the first from Y to VSS, and with series the second from Y to X and the third from X to VSS."""
    ngspice = kit / "libs.tech" / "ngspice"
    folder = tmp_path / ("series" if series else "alone")
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice_init(ngspice / "osdi"))
    ends = [("d", "0"), ("d", "x"), ("x", "0")][:3 if series else 1]
    devices = [f"xm{index} {drain} g {source} 0 sg13_lv_nmos w={width:.4g}u l=0.13u m={fingers}"
               for index, ((drain, source), (width, fingers)) in enumerate(zip(ends, groups))]
    deck = ["* pull-down of Y", *model_lines(corner(), ngspice / "models"), *devices, "vg g 0 1.2", "vd d 0 1.2",
            ".control", "set wr_singlescale", "dc vd 0 1.2 0.005", "wrdata current.txt -i(vd)", ".endc", ".end"]
    (folder / "pull_down.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "pull_down.sp"], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "current.txt")
    return data[:, 0], data[:, 1]


def discharge_time(volts, current, load, high, low):
    inside = (volts >= low) & (volts <= high)
    return load * np.trapezoid(1 / current[inside], volts[inside])


def fingers_between(netlist, one, other):
    """Width and count of the NMOS fingers on A between two nets, all of one width."""
    fingers = [device for device in netlist.mos if device.model == "sg13_lv_nmos" and device.gate.lower() == "a"
               and {device.drain.lower(), device.source.lower()} == {one, other}]
    widths = {device.params["w"] for device in fingers}
    assert len(widths) == 1, (one, other, widths)
    return float(widths.pop().rstrip("u")), len(fingers)


def test_the_largest_load_falls_as_its_nmos_discharge_it(tmp_path, kit):
    netlist = read(REPO / "build" / "extracted_wells" / f"{CELL}.spice", CELL, CELL)
    groups = [fingers_between(netlist, "y", "vss"), fingers_between(netlist, "y", "x"),
              fingers_between(netlist, "x", "vss")]
    assert groups == [(0.74, 8), (0.74, 3), (0.54, 1)]

    figures = kit_liberty.kit_figures(TYPICAL, CELL, "Y", "A", logic.parse("!A", CELL))
    slews, loads, delays = figures["tables"]["cell_fall"]
    load = loads[-1]
    delay = delays[0, -1]
    slew = figures["tables"]["fall_transition"][2][0, -1]
    rise_slew = figures["tables"]["rise_transition"][2][0, -1]
    volts, current = pull_down_current(tmp_path, kit, groups, series=False)
    by_hand_delay = discharge_time(volts, current, load, 1.2, 0.6)
    volts, current = pull_down_current(tmp_path, kit, groups, series=True)
    by_hand_slew = discharge_time(volts, current, load, 0.96, 0.24)

    assert 0.95 < delay / by_hand_delay < 1.05
    assert 0.95 < slew / by_hand_slew < 1.05
    # The rise and fall delays lie 1% apart here, but the rising slew is 63% off the falling one
    # by hand, so a swapped edge shows in the slews.
    assert not 0.95 < rise_slew / by_hand_slew < 1.05


# VERILOG

def test_the_specify_delays_are_the_liberty_at_the_stated_point():
    text = VERILOG.read_text()
    stated = re.search(r"at an input slew of ([0-9.]+) ns and a load of ([0-9.]+) pF", text)
    delays = re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", text)
    assert stated and delays
    figures = kit_liberty.kit_figures(TYPICAL, CELL, "Y", "A", logic.parse("!A", CELL))
    slew, load = float(stated[1]) * 1e-9, float(stated[2]) * 1e-12
    rise = kit_liberty.interpolated(figures["tables"]["cell_rise"], slew, load)
    fall = kit_liberty.interpolated(figures["tables"]["cell_fall"], slew, load)
    assert slew in list(figures["tables"]["cell_rise"][0]) and load in list(figures["tables"]["cell_rise"][1])
    assert (float(delays[1]), float(delays[2])) == (round(rise * 1e9, 3), round(fall * 1e9, 3))
    assert rise != fall


# COMPARISON

def test_a_kit_table_is_read_between_its_points_as_a_timer_would():
    table = (np.array([1.0, 3.0]), np.array([10.0, 20.0]), np.array([[1.0, 2.0], [3.0, 6.0]]))
    assert kit_liberty.interpolated(table, 1.0, 10.0) == 1.0
    assert kit_liberty.interpolated(table, 3.0, 20.0) == 6.0
    assert kit_liberty.interpolated(table, 2.0, 15.0) == pytest.approx(3.0)


def test_a_kit_leakage_without_the_state_fails():
    function = logic.parse("!A", CELL)
    figures = {"leakage": [(logic.parse("A&!Y", CELL), 1e-9)]}
    assert kit_liberty.kit_leakage(figures, {"A": 1}, "Y", function, "kit") == 1e-9
    with pytest.raises(kit_liberty.KitLibertyError, match="0 leakage_power groups of the kit hold in the state !A"):
        kit_liberty.kit_leakage(figures, {"A": 0}, "Y", function, "kit")


def test_a_kit_liberty_with_a_garbled_table_fails(tmp_path):
    text = TYPICAL.read_text()
    garbled = tmp_path / TYPICAL.name
    garbled.write_text(text.replace('values ( \\', 'values ( \\\n        "0.1, x", \\', 1))
    with pytest.raises(kit_liberty.KitLibertyError, match="values holds a value that is not a number"):
        kit_liberty.kit_figures(garbled, CELL, "Y", "A", logic.parse("!A", CELL))
