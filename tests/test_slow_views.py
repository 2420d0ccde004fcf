import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from swarf import kit as pdk
from swarf.bench_cell import Pins

from bench_runs import one_line_failure

REPO = Path(__file__).resolve().parent.parent
BENCH = REPO / "benches" / "slow_views.py"
EXTRACTED = REPO / "build" / "extracted_wells" / "sw_bnd_inv_x8.spice"
TEMPLATE = REPO / "tests" / "cases" / "views" / "template.lib"
RISE_CASES = REPO / "tests" / "cases" / "rise"
CELL = "sw_bnd_inv_x8"
FIGURES = {"rise_over_slow_views", "fall_over_slow_views"}
FIGURE_LINE = r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$"
NOTE = r"(?m)^A: (rise|fall) (\S+) ps against (\S+) ps in (\S+)$"

# the slow corner's process and supply at the typical corner's temperature, where the rise is slowest
VDD = 1.08
TEMPERATURE = 25
LOAD = "0.5p"

# SECOND CALCULATION
# A pulse source in place of the bench's piecewise-linear one, and the same edges: A rises at
# 0.1 ns and falls 3.133 ns later, each ramp 0.08 ns from 20% to 80%.
SECOND_DECK = """\
sw_bnd_inv_x8 delays at ss, 1.08 V and 25 C, second calculation
.include {header}
.include {cell}
vsupply vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 100p 133.333p 133.333p 3n 10n)
xdut y a vdd 0 sw_bnd_inv_x8
cload y 0 {load}
.tran 1p 6.5n 0 5p
.meas tran fall_delay trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
.meas tran rise_delay trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
.end
"""


# RUNNING THE BENCH

def bench(*arguments, environment=None):
    done = subprocess.run([sys.executable, BENCH, CELL, *map(str, arguments)], cwd=REPO, capture_output=True,
                          text=True, env=environment, check=False)
    figures = {name: float(value) for name, value in re.findall(FIGURE_LINE, done.stdout)}
    notes = {edge: (float(delay), float(limit), view) for edge, delay, limit, view in re.findall(NOTE, done.stdout)}
    return done.returncode, figures, notes, done.stderr


def failure(code, figures, notes, stderr, *words):
    one_line_failure("slow_views", code, figures, stderr, *words)


def view(folder, name, rise_ps, fall_ps, function="!A"):
    """A Liberty view of the cell whose delays are rise_ps and fall_ps at every point."""
    path = folder / f"{name}.lib"
    path.write_text(TEMPLATE.read_text().format(name=name, rise=rise_ps / 1000, fall=fall_ps / 1000,
                                                function=function))
    return path


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(REPO)} is missing: run make extract first", pytrace=False)
    return EXTRACTED


def cold_header(folder, kit):
    models = kit / pdk.NGSPICE_MODELS
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_ss", f".lib {models}/cornerHBT.lib hbt_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs", f".lib {models}/cornerRES.lib res_wcs",
        f".temp {TEMPERATURE}", f".param vdd = {VDD}"]) + "\n")
    return header


def signoff_environment(folder, kit, netlist, **changed):
    """signoff's variables for a run at ss, 1.08 V and 25 C."""
    folder.mkdir(parents=True, exist_ok=True)
    found = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(cold_header(folder, kit)),
             "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CLOAD": LOAD} | changed
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")} | {
        name: value for name, value in found.items() if value is not None}


def spiceinit(folder, kit):
    osdi = kit / pdk.NGSPICE_OSDI
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi '{osdi}/psp103.osdi'\nosdi '{osdi}/psp103_nqs.osdi'\n")


def module():
    spec = importlib.util.spec_from_file_location("slow_views", BENCH)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


@pytest.fixture(scope="module")
def cold(tmp_path_factory, kit):
    """The bench on the extracted netlist at ss, 1.08 V and 25 C and 0.5 pF, against a view of 300 ps
    rising and 250 ps falling."""
    folder = tmp_path_factory.mktemp("cold")
    views = view(folder, "flat", 300, 250)
    code, figures, notes, stderr = bench("--views", views, environment=signoff_environment(folder, kit, extracted()))
    assert code == 0, stderr
    assert set(figures) == FIGURES
    return figures, notes, folder


# DELAYS ON THE EXTRACTED NETLIST

def test_delays_agree_with_a_second_deck(cold, kit):
    _, notes, folder = cold
    second = folder / "second"
    second.mkdir()
    spiceinit(second, kit)
    (second / "run.sp").write_text(SECOND_DECK.format(header=folder / "header.spice", cell=extracted(), vdd=VDD,
                                                      half=VDD / 2, load=LOAD))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=second, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    measured = {edge: float(value) * 1e12 for edge, value in re.findall(r"(?m)^(rise|fall)_delay\s*=\s*(\S+)",
                                                                           done.stdout)}
    assert set(measured) == {"rise", "fall"}, done.stdout

    # Here the rise is over 10% slower than the fall, so swapped edges would fail.
    assert measured["rise"] > 1.1 * measured["fall"]
    for edge in ("rise", "fall"):
        assert notes[edge][0] == pytest.approx(measured[edge], rel=0.01)


def test_figures_are_delays_over_the_view(cold):
    figures, notes, _ = cold
    assert figures["rise_over_slow_views"] == pytest.approx(notes["rise"][0] / 300, abs=0.05 / 300)
    assert figures["fall_over_slow_views"] == pytest.approx(notes["fall"][0] / 250, abs=0.05 / 250)


@pytest.mark.parametrize("share", [1.049, 1.051])
def test_ratio_either_side_of_the_rows_limit(cold, tmp_path, kit, share):
    """A view 1.049 and 1.051 times faster than the cell gives those ratios, either side of the rows' 1.05."""
    _, notes, _ = cold
    views = view(tmp_path, "near", notes["rise"][0] / share, notes["fall"][0] / share)
    code, figures, _, stderr = bench("--views", views, environment=signoff_environment(tmp_path, kit, extracted()))
    assert code == 0, stderr
    assert figures["rise_over_slow_views"] == pytest.approx(share, abs=2e-4)
    assert figures["fall_over_slow_views"] == pytest.approx(share, abs=2e-4)


# THE SLOWEST VIEW AND THE WORST INPUT

@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_bound_is_the_slowest_view_in_either_order(tmp_path, order):
    slow_views = module()
    delays = {"hot": (310, 280), "cold": (350, 270)}
    paths = [view(tmp_path, name, *delays[name]) for name in order]
    description = Pins(CELL, ["Y", "A", "VDD", "VSS"], {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "!A"})
    tables = slow_views.view_tables(paths, description, "A")
    assert slow_views.bound(tables, "rise", 0.5e-12) == (pytest.approx(350e-12), "cold.lib")
    assert slow_views.bound(tables, "fall", 0.5e-12) == (pytest.approx(280e-12), "hot.lib")


def test_bound_reads_the_table_between_its_points(tmp_path):
    slow_views = module()
    path = view(tmp_path, "sloped", 300, 250)
    text = path.read_text().replace('values ("0.3, 0.3", "0.3, 0.3")', 'values ("0.1, 0.5", "0.3, 0.7")')
    path.write_text(text)
    description = Pins(CELL, ["Y", "A"], {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "!A"})
    tables = slow_views.view_tables([path], description, "A")

    # at 0.08 ns and 0.5 pF, 3/7 of the way in slew and 4/19 of the way in load
    across, down = (0.08 - 0.02) / 0.14, (0.5 - 0.1) / 1.9
    expected = np.interp(across, [0, 1], [0.1 + 0.4 * down, 0.3 + 0.4 * down]) * 1e-9
    assert slow_views.bound(tables, "rise", 0.5e-12)[0] == pytest.approx(expected)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_greatest_of_each_edge_over_the_inputs(order):
    found = [{"rise": 1.04, "fall": 0.98}, {"rise": 0.97, "fall": 1.06}]
    worst = module().worst([found[index] for index in order])
    assert worst == {"rise_over_slow_views": 1.04, "fall_over_slow_views": 1.06}


# MISSING AND GARBLED INPUTS

def test_missing_view_fails(tmp_path, kit):
    failure(*bench("--views", tmp_path / "absent.lib", environment=signoff_environment(tmp_path, kit, extracted())),
            "no Liberty view", "absent.lib")


def test_no_view_fails(tmp_path, kit):
    failure(*bench(environment=signoff_environment(tmp_path, kit, extracted())), "no Liberty view")


def test_view_without_the_cell_fails(tmp_path, kit):
    path = view(tmp_path, "other", 300, 250)
    path.write_text(path.read_text().replace("cell (sw_bnd_inv_x8)", "cell (sw_bnd_inv_x4)"))
    failure(*bench("--views", path, environment=signoff_environment(tmp_path, kit, extracted())),
            "other.lib cannot serve", "no cell sw_bnd_inv_x8")


def test_view_without_its_rise_table_fails(tmp_path, kit):
    path = view(tmp_path, "torn", 300, 250)
    path.write_text(re.sub(r"(?s)cell_rise \(constant\) \{.*?\}\n", "", path.read_text(), count=1))
    failure(*bench("--views", path, environment=signoff_environment(tmp_path, kit, extracted())),
            "torn.lib cannot serve", "0 cell_rise tables")


def test_views_of_different_functions_fail(tmp_path, kit):
    views = [view(tmp_path, "inverting", 300, 250), view(tmp_path, "following", 300, 250, function="A")]
    failure(*bench("--views", *views, environment=signoff_environment(tmp_path, kit, extracted())),
            "different pins or functions")


@pytest.mark.parametrize("changed, words", [
    ({"SIGNOFF_CLOAD": None}, ["SIGNOFF_CLOAD not set"]),
    ({"SIGNOFF_CLOAD": "half a pF"}, ["SIGNOFF_CLOAD", "not a number"]),
    ({"SIGNOFF_VDD": "1.08V!"}, ["SIGNOFF_VDD", "not a number"]),
    ({"SIGNOFF_CLOAD": "0"}, ["not positive"]),
], ids=["no_load", "garbled_load", "garbled_vdd", "zero_load"])
def test_garbled_variables_fail(tmp_path, kit, changed, words):
    views = view(tmp_path, "flat", 300, 250)
    failure(*bench("--views", views, environment=signoff_environment(tmp_path, kit, extracted(), **changed)), *words)


def test_missing_netlist_fails(tmp_path, kit):
    views = view(tmp_path, "flat", 300, 250)
    failure(*bench("--views", views, environment=signoff_environment(tmp_path, kit, tmp_path / "absent.spice")),
            "no netlist at")


def test_y_that_never_moves_fails_its_measures(tmp_path, kit):
    views = view(tmp_path, "flat", 300, 250)
    failure(*bench("--views", views, "--netlist", RISE_CASES / "stuck_low.spice", "--folder", tmp_path),
            "measure fall")
