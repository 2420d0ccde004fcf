import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from swarf import kit as pdk

from bench_runs import one_line_failure

REPO = Path(__file__).resolve().parent.parent
BENCH = REPO / "benches" / "bleeder.py"
EXTRACTED = REPO / "build" / "extracted_wells" / "sw_bnd_inv_x8.spice"
VIEW = REPO / "lib" / "swarf_typ_1p20V_25C.lib"
CASES = REPO / "tests" / "cases" / "bleeder"
CELL = "sw_bnd_inv_x8"
FIGURES = {"c1_decay_after_rise_ns", "c1_decay_after_fall_ns"}
FIGURE_LINE = r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$"
VDD = 1.2

# THE STAND-IN
# In tests/cases/bleeder/rc_cell.spice QB, with 10 pF to VSS, follows X through one resistor R. The
# excursion of V(X) - V(QB) grows while A ramps and decays as exp(-t / (R 10 pF)) from its peak at
# the ramp's end, so it comes within 10% of that peak R 10 pF ln 10 after the ramp's end, half a ramp
# after the input's 50% crossing. The bench's slowest ramp, 400 ps from 20% to 80%, sets the figure.
BASE = 10e-12
SLOWEST_RAMP = 400e-12 / 0.6


def stand_in_decay(resistance):
    return (SLOWEST_RAMP / 2 + resistance * BASE * math.log(10)) * 1e9


def resistance_for(decay_ns):
    return (decay_ns * 1e-9 - SLOWEST_RAMP / 2) / (BASE * math.log(10))


# SECOND CALCULATION
# A plain deck on the extracted cell, with a pulse source in place of the bench's piecewise-linear
# one: A starts to fall at 0.1 ns and to rise at 128.1 ns, each ramp 20 ps from 20% to 80%, so the
# pulse is low for 128 ns less one ramp. Rest is the value
# at the end of each edge's 128 ns, eight times the bench's window, where the cell has long settled, and
# .meas finds the last time that V(X) - V(QB) lies more than 10% of its peak from rest.
SECOND_DECK = """\
sw_bnd_inv_x8 decay of C1 at typ and 10 fF, second calculation
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 25
.include {cell}
vsupply vdd 0 {vdd}
vin a 0 pulse({vdd} 0 100p 33.333p 33.333p 127.96667n 400n)
xdut y a vdd 0 sw_bnd_inv_x8
cload y 0 10f
.control
tran 1p 256.1n 0 20p
let c1 = v(xdut.x) - v(xdut.qb)
meas tran rest_after_rise find c1 at=128.1n
meas tran rest_after_fall find c1 at=256.1n
let away_rise = abs(c1 - rest_after_rise)
let away_fall = abs(c1 - rest_after_fall)
meas tran peak_rise max away_rise from=0.1n to=128.1n
meas tran peak_fall max away_fall from=128.1n to=256.1n
let limit_rise = 0.1 * peak_rise
let limit_fall = 0.1 * peak_fall
meas tran last_rise when away_rise=$&limit_rise fall=last from=0.1n to=128.1n
meas tran last_fall when away_fall=$&limit_fall fall=last from=128.1n to=256.1n
let decay_rise = (last_rise - 0.116667n) * 1e9
let decay_fall = (last_fall - 128.116667n) * 1e9
print decay_rise decay_fall
.endc
.end
"""


# RUNNING THE BENCH

def bench(*arguments, environment=None):
    done = subprocess.run([sys.executable, BENCH, CELL, *map(str, arguments)], cwd=REPO, capture_output=True,
                          text=True, env=environment, check=False)
    figures = {name: float(value) for name, value in re.findall(FIGURE_LINE, done.stdout)}
    return done.returncode, figures, done.stderr


def failure(code, figures, stderr, *words):
    one_line_failure("bleeder", code, figures, stderr, *words)


def signoff_environment(folder, kit, netlist, resistance=None, **changed):
    """signoff's variables for a run at typ, with the stand-in's resistance in the header."""
    folder.mkdir(parents=True, exist_ok=True)
    models = kit / pdk.NGSPICE_MODELS
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerCAP.lib cap_typ", ".temp 25", f".param vdd = {VDD}",
        *([f".param rbleed = {resistance}"] if resistance else [])]) + "\n")
    found = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder),
             "SIGNOFF_VDD": str(VDD), "SIGNOFF_CLOAD": "10f"} | changed
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")} | {
        name: value for name, value in found.items() if value is not None}


def module():
    spec = importlib.util.spec_from_file_location("bleeder", BENCH)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(REPO)} is missing: run make extract first", pytrace=False)
    return EXTRACTED


# DECAY BY HAND

@pytest.mark.parametrize("decay_ns", [0.99, 1.01], ids=["inside_t_min_half", "past_t_min_half"])
def test_decay_of_the_stand_in_is_r_c_ln_10(tmp_path, kit, decay_ns):
    # The bench's 100 ps cap on the step and the stand-in's npn13G2 and MC move the figure by up to
    # 0.4%, so each case still lies on its own side of the rows' 1 ns.
    resistance = resistance_for(decay_ns)
    code, figures, stderr = bench("--view", VIEW, environment=signoff_environment(
        tmp_path, kit, CASES / "rc_cell.spice", resistance))
    assert code == 0, stderr
    assert figures == {name: pytest.approx(stand_in_decay(resistance), rel=0.005) for name in FIGURES}
    assert all((value < 1.0) == (decay_ns < 1.0) for value in figures.values())


# SECOND DECK ON THE CELL

def test_decay_agrees_with_a_second_deck(tmp_path, kit):
    code, figures, stderr = bench("--view", VIEW, environment=signoff_environment(tmp_path / "bench", kit,
                                                                                 extracted()))
    assert code == 0, stderr
    notes = dict(re.findall(r"(?m)^A at a 20 ps slew: after the (rise|fall), peak \S+ mV, within 10% of it (\S+) ns",
                            subprocess.run([sys.executable, BENCH, CELL, "--view", VIEW], cwd=REPO, capture_output=True,
                                           text=True, env=signoff_environment(tmp_path / "notes", kit, extracted()),
                                           check=False).stdout))
    second = tmp_path / "second"
    second.mkdir()
    osdi = kit / pdk.NGSPICE_OSDI
    (second / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}/psp103.osdi'\nosdi '{osdi}/psp103_nqs.osdi'\n")
    (second / "run.sp").write_text(SECOND_DECK.format(models=kit / pdk.NGSPICE_MODELS, cell=extracted(), vdd=VDD))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=second, capture_output=True, text=True, check=False)
    measured = dict(re.findall(r"(?m)^decay_(rise|fall)\s*=\s*(\S+)", done.stdout))
    assert set(measured) == {"rise", "fall"}, done.stdout + done.stderr

    # The two edges decay at least twice as far apart, so a swapped edge fails.
    rise, fall = float(measured["rise"]), float(measured["fall"])
    assert max(rise, fall) > 2 * min(rise, fall)
    assert float(notes["rise"]) == pytest.approx(rise, rel=0.02)
    assert float(notes["fall"]) == pytest.approx(fall, rel=0.02)
    assert figures["c1_decay_after_rise_ns"] >= float(notes["rise"])


# THE WORST AND THE DECAY ITSELF

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_longest_of_each_edge(order):
    found = [{"rise": (0.1, 2.5e-9), "fall": (0.2, 0.7e-9)}, {"rise": (0.1, 1.5e-9), "fall": (0.2, 0.9e-9)}]
    worst = module().worst([found[index] for index in order])
    assert worst == {"c1_decay_after_rise_ns": pytest.approx(2.5), "c1_decay_after_fall_ns": pytest.approx(0.9)}


def exponential(rest, peak, tau, end=16e-9):
    time = np.linspace(0, end, 64001)
    return time, rest + peak * np.exp(-time / tau)


@pytest.mark.parametrize("rest", [0.0, 0.05, -0.05])
def test_decay_is_measured_from_rest(rest):
    time, voltage = exponential(rest, 0.1, 1e-9)
    peak, decay = module().decay(time, voltage, rest, 0.0, 0.0, 16e-9, "a test")
    assert peak == pytest.approx(0.1)
    assert decay == pytest.approx(math.log(10) * 1e-9, rel=1e-4)


@pytest.mark.parametrize("tau, decays", [(6.5e-9, True), (7.5e-9, False)])
def test_a_decay_past_the_window_fails(tau, decays):
    # ln 10 time constants of 6.5 ns fit the bench's 16 ns window, and of 7.5 ns do not
    bench = module()
    time, voltage = exponential(0.0, 0.1, tau, end=bench.WINDOW)
    if decays:
        assert bench.decay(time, voltage, 0.0, 0.0, 0.0, bench.WINDOW, "a test")[1] < bench.WINDOW
        return
    with pytest.raises(bench.BenchError, match="still .* mV from rest 16 ns after the edge"):
        bench.decay(time, voltage, 0.0, 0.0, 0.0, bench.WINDOW, "a test")


def test_a_waveform_short_of_the_window_fails():
    time, voltage = exponential(0.0, 0.1, 1e-9, end=10e-9)
    with pytest.raises(module().BenchError, match="no waveform to 16 ns"):
        module().decay(time, voltage, 0.0, 0.0, 0.0, 16e-9, "a test")


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("text, words", [
    ("", "is empty"),
    ("0 1\n1 2\n", "holds 2 columns"),
    ("0 1 2\nx y z\n", "cannot be read"),
])
def test_a_garbled_waveform_fails(tmp_path, text, words):
    path = tmp_path / "c1_0.txt"
    path.write_text(text)
    with pytest.raises(module().BenchError, match=words):
        module().waveform(path)


@pytest.mark.parametrize("case, words", [
    ("no_capacitor", "MOS capacitors from its base qb to 0 nets"),
    ("two_plates", "MOS capacitors from its base qb to 2 nets"),
])
def test_c1_must_be_one_mos_capacitor_on_the_base(tmp_path, kit, case, words):
    failure(*bench("--view", VIEW, environment=signoff_environment(tmp_path, kit, CASES / f"{case}.spice")), words)


def test_missing_view_fails(tmp_path, kit):
    failure(*bench("--view", tmp_path / "absent.lib", environment=signoff_environment(tmp_path, kit, extracted())),
            "no Liberty view", "absent.lib")


def test_missing_netlist_fails(tmp_path, kit):
    failure(*bench("--view", VIEW, environment=signoff_environment(tmp_path, kit, tmp_path / "absent.spice")),
            "no netlist at")


@pytest.mark.parametrize("changed, words", [
    ({"SIGNOFF_CLOAD": None}, ["SIGNOFF_CLOAD not set"]),
    ({"SIGNOFF_CLOAD": "ten fF"}, ["SIGNOFF_CLOAD", "not a number"]),
    ({"SIGNOFF_CLOAD": "-1p"}, ["not positive"]),
], ids=["no_load", "garbled_load", "negative_load"])
def test_garbled_variables_fail(tmp_path, kit, changed, words):
    failure(*bench("--view", VIEW, environment=signoff_environment(tmp_path, kit, extracted(), **changed)), *words)
