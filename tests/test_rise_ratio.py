import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from swarf import kit as pdk

from bench_runs import one_line_failure

REPO = Path(__file__).resolve().parent.parent
BENCH = REPO / "benches" / "rise_ratio.py"
EXTRACTED = REPO / "build" / "extracted" / "sw_bnd_inv_x8.spice"
CASES = REPO / "tests" / "cases" / "rise"
CELL = "sw_bnd_inv_x8"
NAND = "sw_bnd_stub_nand2_x4"
NAND_VIEW = REPO / "tests" / "cases" / "safety" / f"{NAND}.lib"
VIEW = REPO / "lib" / "swarf_typ_1p20V_25C.lib"
VDD = 1.2

FIGURES = {"rise_ratio", "fall_ratio", "q1_share_pct", "rise_with_q1_ps", "rise_without_q1_ps",
           "fall_with_q1_ps", "fall_without_q1_ps"}
FIGURE_LINE = r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$"

# SECOND CALCULATION
# A pulse source in place of the bench's piecewise-linear one: A falls at 0.1 ns, rises at 3.1 ns
# and falls again at 6.1 ns, each ramp 50 ps from 20% to 80%, so rise=2 is a rise after a fall.
SECOND_DECK = """\
sw_bnd_inv_x8 rise delay at 1 pF, second calculation
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerHBT.lib hbt_typ
.temp 25
.include {cell}
vsupply vdd 0 {vdd}
vin a 0 pulse({vdd} 0 100p 83.333p 83.333p 2916.67p 6n)
xdut y a vdd 0 sw_bnd_inv_x8
cload y 0 1p
.tran 1p 7n 0 5p
.meas tran rise_delay trig v(a) val={half} fall=2 targ v(y) val={half} rise=2
.end
"""


# RUNNING THE BENCH

def bench(*arguments, environment=None, cell=CELL, view=VIEW):
    """The bench's exit code, figures and stderr."""
    done = subprocess.run([sys.executable, BENCH, cell, "--view", view, *map(str, arguments)], cwd=REPO,
                          capture_output=True,
                          text=True, env=environment, check=False)
    figures = {name: float(value) for name, value in re.findall(FIGURE_LINE, done.stdout)}
    return done.returncode, figures, done.stderr


def notes(arguments, cell, view):
    """The figures of each input, which the bench notes for a cell of several inputs."""
    done = subprocess.run([sys.executable, BENCH, cell, "--view", view, *map(str, arguments)], cwd=REPO,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    found = re.findall(r"(?m)^(\w+): rise ratio (\S+), share (\S+)%$", done.stdout)
    figures = {name: float(value) for name, value in re.findall(FIGURE_LINE, done.stdout)}
    return {pin: (float(ratio), float(share)) for pin, ratio, share in found}, figures


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(REPO)} is missing: run signoff extract signoff/swarf.toml first",
                    pytrace=False)
    return EXTRACTED


def spiceinit(folder, kit):
    osdi = kit / pdk.NGSPICE_OSDI
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi '{osdi}/psp103.osdi'\nosdi '{osdi}/psp103_nqs.osdi'\n")


def rise_delay(folder, cell, kit):
    """The 50% rise delay of the second deck on one netlist, in its own ngspice run."""
    folder.mkdir()
    spiceinit(folder, kit)
    (folder / "run.sp").write_text(SECOND_DECK.format(models=kit / pdk.NGSPICE_MODELS, cell=cell, vdd=VDD,
                                                      half=VDD / 2))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, check=False)
    console = done.stdout + done.stderr
    assert done.returncode == 0, console
    assert not re.search(r"(?im)^\s*error|failed!", console), console
    found = re.search(r"(?m)^rise_delay\s*=\s*(\S+)", done.stdout)
    assert found, console
    return float(found[1])


def failure(code, figures, stderr, *words):
    one_line_failure("rise_ratio", code, figures, stderr, *words)


def with_fake_ngspice(folder, changed):
    """The bench on rc_inverter.spice at 1 pF, with an ngspice that prints good figures apart from the changed ones."""
    printed = {"run_end": "7.6E-09", "fall_with": "3.0e-10", "fall_without": "3.0e-10", "rise_with": "3.6e-10",
               "rise_without": "3.7e-10", "y_half_with": "6.5e-09", "emitter_charge": "2.8e-14",
               "load_charge": "6.0e-13"} | changed
    console = "\n".join(f"{name} = {value}" for name, value in printed.items())
    fake = folder / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat <<'END'\n{console}\nEND\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}")
    return bench("--netlist", CASES / "rc_inverter.spice", "--cload", "1p", "--folder", folder / "run",
                 environment=environment)


@pytest.fixture(scope="module")
def typical(tmp_path_factory, kit):
    code, figures, stderr = bench("--netlist", extracted(), "--corner", "typ", "--cload", "1p",
                                  "--folder", tmp_path_factory.mktemp("bench"))
    assert code == 0, stderr
    assert set(figures) == FIGURES
    return figures


# FIGURES ON THE EXTRACTED NETLIST

def test_rise_ratio_agrees_with_a_second_deck(typical, tmp_path, kit):
    cell = extracted()
    text = cell.read_text()
    assert re.search(r"(?im)^\.subckt sw_bnd_inv_x8 y a vdd vss\s*$", text)

    # the netlist and its Q1-less copy, each in its own run
    without, removed = re.subn(r"(?im)^x\S*\s.*\bnpn13g2\b.*\n", "", text)
    assert removed == 1
    (tmp_path / "without_q1.spice").write_text(without)
    with_q1 = rise_delay(tmp_path / "with_q1", cell, kit)
    without_q1 = rise_delay(tmp_path / "without_q1", tmp_path / "without_q1.spice", kit)

    assert typical["rise_ratio"] == pytest.approx(with_q1 / without_q1, rel=0.01)
    assert typical["rise_with_q1_ps"] == pytest.approx(with_q1 * 1e12, rel=0.01)


def test_fall_is_the_same_without_q1(typical):
    # A bench that swapped the edges would give the rise ratio here, which npn_rise_ratio holds under 0.85.
    assert typical["fall_ratio"] == pytest.approx(1.00, abs=0.01)


# FAILED RUNS AND MISSING INPUTS

@pytest.mark.parametrize("case, words", [("no_npn", ["has 0 npn13g2 lines"]), ("two_npn", ["has 2 npn13g2 lines"])])
def test_netlist_needs_one_npn(tmp_path, case, words):
    failure(*bench("--netlist", CASES / f"{case}.spice", "--folder", tmp_path), *words)


def test_missing_netlist_fails(tmp_path):
    failure(*bench("--netlist", CASES / "absent.spice", "--folder", tmp_path), "no netlist at")


def test_y_that_never_rises_fails_its_measures(tmp_path):
    failure(*bench("--netlist", CASES / "stuck_low.spice", "--folder", tmp_path), "rise_with", "failed")


def test_console_of_a_fake_ngspice_is_read(tmp_path):
    code, figures, stderr = with_fake_ngspice(tmp_path, {})
    assert code == 0, stderr
    assert figures["rise_ratio"] == pytest.approx(3.6 / 3.7, rel=1e-5)
    assert figures["q1_share_pct"] == pytest.approx(100 * 2.8e-14 / 6.0e-13, rel=1e-5)


@pytest.mark.parametrize("changed, words", [
    ({"rise_without": "3.74Warning: singular matrix\n54e-10 targ=  6.5e-09 trig=  6.1e-09"}, ["printed no rise_without"]),
    ({"run_end": "2E-09"}, ["stopped at 2 ns"]),
], ids=["garbled", "stopped_early"])
def test_console_that_cannot_be_read_fails(tmp_path, changed, words):
    failure(*with_fake_ngspice(tmp_path, changed), *words)


def test_missing_signoff_cload_fails(tmp_path, kit):
    models = kit / pdk.NGSPICE_MODELS
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerHBT.lib hbt_typ\n.temp 25\n.param vdd={VDD}\n")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")} | {
        "SIGNOFF_NETLIST": str(CASES / "rc_inverter.spice"), "SIGNOFF_HEADER": str(header),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    failure(*bench(environment=environment), "SIGNOFF_CLOAD")

    # the same variables with SIGNOFF_CLOAD
    code, figures, stderr = bench(environment=environment | {"SIGNOFF_CLOAD": "1p"})
    assert code == 0, stderr
    assert set(figures) == FIGURES


# CELLS OF TWO INPUTS

@pytest.mark.parametrize("pulse_a, pulse_b", [(0.9, 0.6), (0.6, 0.9)], ids=["a_helped_more", "b_helped_more"])
def test_each_input_has_its_own_edge(tmp_path, pulse_a, pulse_b):
    netlist = tmp_path / "nand.spice"
    text = (CASES / "rc_nand2.spice").read_text()
    text = re.sub(r"(?m)^\.param pulse_a = .*$", f".param pulse_a = {pulse_a}", text)
    netlist.write_text(re.sub(r"(?m)^\.param pulse_b = .*$", f".param pulse_b = {pulse_b}", text))
    alone, figures = notes(["--netlist", netlist, "--cload", "1p", "--folder", tmp_path / "run"], NAND, NAND_VIEW)
    assert set(alone) == {"A", "B"} and set(figures) == FIGURES

    # the other input held high, where Y follows the driven one
    assert "xwith y_with a vdd vdd 0 sw_bnd_stub_nand2_x4" in (tmp_path / "run" / "A" / "rise_ratio.sp").read_text()
    assert "xwith y_with vdd a vdd 0 sw_bnd_stub_nand2_x4" in (tmp_path / "run" / "B" / "rise_ratio.sp").read_text()

    # the greater ratio and the least share, of the input that Q1 helps less
    helped, other = ("A", "B") if pulse_a > pulse_b else ("B", "A")
    assert alone[helped][0] < alone[other][0] - 0.01
    assert alone[helped][1] > alone[other][1] + 1
    assert figures["rise_ratio"] == pytest.approx(alone[other][0], rel=1e-3)
    assert figures["q1_share_pct"] == pytest.approx(alone[other][1], rel=1e-3, abs=1e-6)


def test_other_cell_fails(tmp_path):
    failure(*bench("--netlist", CASES / "rc_inverter.spice", "--folder", tmp_path, cell="sw_bnd_other_x8"),
            "holds the subcircuit sw_bnd_inv_x8, not sw_bnd_other_x8")


def test_view_without_the_cell_fails(tmp_path):
    failure(*bench("--netlist", CASES / "rc_inverter.spice", "--folder", tmp_path, view=NAND_VIEW),
            f"the view {NAND_VIEW.name} cannot serve", "no cell sw_bnd_inv_x8")


def test_netlist_of_another_cell_fails(tmp_path):
    failure(*bench("--netlist", CASES / "rc_inverter.spice", "--folder", tmp_path, cell=NAND, view=NAND_VIEW),
            "holds the subcircuit sw_bnd_inv_x8, not sw_bnd_stub_nand2_x4")
