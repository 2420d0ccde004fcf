import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from swarf import kit as pdk

REPO = Path(__file__).resolve().parent.parent
BENCH = REPO / "benches" / "safety.py"
DECK = REPO / "benches" / "safety.sp"
CASES = REPO / "tests" / "cases" / "safety"
STUB = REPO / "tests" / "cases" / "safety_stub.cdl"
REDIRECT = REPO / "tests" / "cases" / "safety_redirect.patch"
SCHEMATIC = REPO / "cells" / "sw_bnd_inv_x8.cdl"
VIEW = REPO / "lib" / "swarf_typ_1p20V_25C.lib"
EXTRACTED = REPO / "build" / "extracted_wells" / "sw_bnd_inv_x8.spice"
CELL = "sw_bnd_inv_x8"
VDD = 1.2

FIGURES = {"vce_peak", "veb_reverse_peak", "ic_peak_per_emitter_ma", "q1_share_pct", "q1_share_tmin_pct"}
PEAKS = FIGURES - {"q1_share_pct", "q1_share_tmin_pct"}
PERIODS = "foreach period_value 2n 2.2n 2.4n 2.5n 2.6n 2.8n 3n 6n"
RESTS = "foreach rest_value $rest_values"
SLEWS = "foreach slew_value 20p 100p 400p"
TRAN = "tran 1p $&stop 0 40p"

# the clock runs, which the stub numbers 0 to 8 in the order of the sweep
RUNS = [(period, rest, slew) for period, rests in (("2n", "1 0"), ("6n", "1")) for rest in rests.split()
        for slew in ("20p", "100p", "400p")]
FIRST_REST_LOW_RUN = 3
FIRST_SHARE_RUN = 6
LAST_RUN = len(RUNS) - 1

# one pulse of A from rest low at each period from 2.2 to 3 ns, between the 2 and 6 ns runs
PULSES = ["2.2n", "2.4n", "2.5n", "2.6n", "2.8n", "3n"]
SWEEP = len(RUNS) + 3 * len(PULSES)

# what tests/cases/safety_stub.cdl gives its extreme run
UNDERSHOOT = 0.08
REVERSE = 0.7

# the deck's line when its 6 ns runs serve the share alone, and where those runs end
SETTLED = "settled before every edge at T_min"
STOPS = {"whole": 10.6e-9, "share": 7.1e-9}

# the collector current per emitter that the deck reads
CURRENT = "v(xdut.q1_collector_ma)"

# steps of the stub's forward VBE from period to period
# A step of 2 mV raises the peak by at least 1.4% a period in runs 0 and 3, up to the 32nd period.
# In run 3, 0.6 mV and 0.27 mV raise the fourth period's peak by 1.29% and 0.70%. Q1's self-heating
# raises the stub's peaks too, by up to 0.7% from one period to the next early in a run, and is in
# these figures.
GROWTH_STEP = 2e-3
PAST_TOLERANCE_STEP = 0.6e-3
INSIDE_TOLERANCE_STEP = 0.27e-3


# RUNNING THE BENCH

def ngspice_kit():
    """The kit's ngspice folder, read where a test needs it, so that a missing kit fails that test with its reason."""
    try:
        return pdk.check(pdk.NGSPICE_MODELS, pdk.NGSPICE_OSDI) / "libs.tech" / "ngspice"
    except pdk.KitError as error:
        pytest.fail(str(error), pytrace=False)


def simulate(folder, cell, params=None, runs=None, probes="", mos=False, deck=DECK, name=CELL, view=VIEW):
    """Run the bench at typ as signoff does, with the kit's models, vdd and the given parameters in
    its header, on a copy of its deck cut to the given runs. Returns the figures, the bench's exit
    code and the console of the bench and of ngspice, whose folder is folder / "A"."""
    body = deck.read_text()
    if runs:
        body = narrowed(body, *runs)
    if probes:
        assert TRAN in body
        body = body.replace(TRAN, f"{TRAN}\n    wrdata probes.txt {probes}")
    (folder / "deck.sp").write_text(body)

    kit = ngspice_kit()
    models = kit / "models"
    header = [f".lib {models}/cornerMOSlv.lib mos_tt"] * mos + [
        f".lib {models}/cornerHBT.lib hbt_typ", ".temp 25", f".param vdd = {VDD}",
        *(f".param {key} = {value}" for key, value in (params or {}).items() if key != "cload")]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | {
        "SIGNOFF_NETLIST": str(cell), "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CLOAD": str((params or {}).get("cload", "0.5p"))}
    done = subprocess.run([sys.executable, BENCH, name, "--deck", folder / "deck.sp", "--view", view], cwd=REPO,
                          capture_output=True, text=True, env=environment, check=False)
    logs = sorted(folder.glob("*/safety.log"))
    console = done.stdout + done.stderr + "".join(log.read_text() for log in logs)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", done.stdout)}
    return figures, done.returncode, console


def failure(figures, code, console, *words):
    """A failed run: a non-zero exit, one line from the bench that names the cause, and no figure."""
    assert code != 0
    assert not figures
    lines = [line for line in console.splitlines() if line.startswith("safety: ")]
    assert len(lines) == 1, console
    for word in words:
        assert word in lines[0], console


def narrowed(body, period, rest, slew):
    """The deck with its sweep cut to the given periods, resting levels of A and slews."""
    assert PERIODS in body and RESTS in body and SLEWS in body
    return (body.replace(PERIODS, f"foreach period_value {period}").replace(RESTS, f"foreach rest_value {rest}")
            .replace(SLEWS, f"foreach slew_value {slew}"))


def stub_params(extreme=0, stuck_from=len(RUNS), stop_run=len(RUNS), tmin_least=0, growth_periods=0, growth_step=0,
                pulse_step=0, pulse_window=(0, 0)):
    return {"stub_extreme": extreme, "stub_stuck_from": stuck_from, "stub_stop_run": stop_run,
            "stub_tmin_least": tmin_least, "stub_growth_periods": growth_periods, "stub_growth_step": growth_step,
            "stub_pulse_step": pulse_step, "stub_pulse_from": pulse_window[0], "stub_pulse_to": pulse_window[1]}


def logged(folder):
    """The figures that the deck printed for one input."""
    text = (folder / "safety.log").read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text) if name in FIGURES}


def end_of(periods):
    """End of a 2 ns run of that many periods, which start at A's first edge."""
    return 100e-12 + periods * 2e-9


def last_transient(folder):
    """Time and the probed current of the run's last transient, which wrdata keeps."""
    data = np.loadtxt(folder / "A" / "probes.txt")
    return data[:, 0], data[:, 1]


def stub(folder, extreme=0, stuck_from=len(RUNS), run=None, tmin_least=0):
    """The deck on the stub cell, over the whole sweep or one run of it in a folder of its own."""
    if run is not None:
        folder = folder / f"run{run}"
        folder.mkdir()
    figures, code, console = simulate(folder, STUB, stub_params(extreme, stuck_from, tmin_least=tmin_least),
                                      None if run is None else RUNS[run])
    return figures, code, console


def settling_stub(folder, reverse_from, undershoot):
    """The stub, with its reverse VEB between edges from the given time on, or never where that is
    None, and its undershoot of Y set to 0 where undershoot is False."""
    text = STUB.read_text()
    if reverse_from is None:
        text = re.sub(r"(?m)^\.param reverse_on = .*$", ".param reverse_on = 0", text)
    else:
        assert "v = {reverse_on} *" in text
        text = text.replace("v = {reverse_on} *", f"v = {{reverse_on}} * (time > {reverse_from}) *")
    if not undershoot:
        text = re.sub(r"(?m)^\.param undershoot_on = .*$", ".param undershoot_on = 0", text)
    cell = folder / "settling_stub.cdl"
    cell.write_text(text)
    return cell


def crossing(time, wave, level, rising, count=1, after=0.0):
    """Time of the count-th crossing of level after a given time, interpolated."""
    above = wave > level
    steps = np.flatnonzero((above[1:] == rising) & (above[:-1] != rising) & (time[1:] > after))
    k = steps[count - 1]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, current), points)


def probed(schematic):
    """The schematic with its devices as X instances, as the kit's models are subcircuits, and Q1
    as one npn13G2 of Nx = m emitters with 0 V probes in its collector and emitter."""
    lines = []
    for line in schematic.splitlines():
        if re.match(r"[MQ]", line):
            line = "X" + line
        if line.startswith("XQ1 "):
            collector, base, emitter, substrate = line.split()[1:5]
            emitters = re.search(r"\bm=(\d+)", line)[1]
            line = (f"XQ1 probe_collector {base} probe_emitter {substrate} npn13G2 Nx={emitters}\n"
                    f"VQC {collector} probe_collector 0\nVQE probe_emitter {emitter} 0")
        lines.append(line)
    assert any(line.startswith("XQ1 ") for line in lines)
    return "\n".join(lines) + "\n"


# WORST OF THE SWEEP

@pytest.mark.parametrize("extreme", [0, FIRST_REST_LOW_RUN, LAST_RUN], ids=["first_run", "rest_low_run", "last_run"])
def test_deck_prints_the_worst_run(tmp_path, extreme):
    figures, code, console = stub(tmp_path, extreme)
    assert code == 0, console
    assert set(figures) == FIGURES

    # peaks that the stub's sources set
    assert figures["vce_peak"] == pytest.approx(VDD + UNDERSHOOT, abs=1e-4)
    assert figures["veb_reverse_peak"] == pytest.approx(REVERSE, abs=1e-4)

    # each end of the sweep alone, for the current and for the share
    least = max(extreme, FIRST_SHARE_RUN)
    ends = {extreme, LAST_RUN - extreme, least, LAST_RUN + FIRST_SHARE_RUN - least}
    alone = {run: stub(tmp_path, extreme, run=run)[0] for run in ends}

    current = "ic_peak_per_emitter_ma"
    assert figures[current] == pytest.approx(alone[extreme][current], rel=1e-5)
    assert alone[extreme][current] > 1.1 * alone[LAST_RUN - extreme][current]

    share = "q1_share_pct"
    assert figures[share] == pytest.approx(alone[least][share], rel=1e-5)
    assert alone[least][share] < 0.9 * alone[LAST_RUN + FIRST_SHARE_RUN - least][share]


@pytest.mark.parametrize("tmin_least", [0, FIRST_SHARE_RUN - 1], ids=["first_2ns_run", "last_2ns_run"])
def test_share_at_tmin_is_the_least_of_the_2ns_runs(tmp_path, tmin_least):
    figures, code, console = stub(tmp_path, tmin_least=tmin_least)
    assert code == 0, console
    other = FIRST_SHARE_RUN - 1 - tmin_least
    alone = {run: stub(tmp_path, run=run, tmin_least=tmin_least)[0] for run in (tmin_least, other)}
    share = "q1_share_tmin_pct"
    assert figures[share] == pytest.approx(alone[tmin_least][share], rel=1e-5)
    assert alone[tmin_least][share] < 0.9 * alone[other][share]


# SETTLING AT T_MIN

# From 6.5 ns QB sits below Y before the last edge of the 2 ns runs resting high, and before no
# earlier edge of any run.
@pytest.mark.parametrize("reverse_from, undershoot, stop", [(None, False, "share"), (None, True, "whole"),
                                                            (0, False, "whole"), (6.5e-9, False, "whole")],
                         ids=["settled", "y_off_its_rail", "qb_below_y", "qb_below_y_at_last_edge"])
def test_6ns_runs_are_whole_unless_every_edge_starts_settled(tmp_path, reverse_from, undershoot, stop):
    cell = settling_stub(tmp_path, reverse_from, undershoot)
    figures, code, console = simulate(tmp_path, cell, stub_params(), probes="v(a)")
    assert code == 0, console
    assert set(figures) == FIGURES
    assert (SETTLED in console) == (stop == "share")

    # wrdata keeps the last run, at 6 ns
    assert np.loadtxt(tmp_path / "A" / "probes.txt")[-1, 0] == pytest.approx(STOPS[stop], rel=1e-3)


def test_share_of_a_settled_cell_is_that_of_whole_6ns_runs(tmp_path):
    cell = settling_stub(tmp_path, reverse_from=None, undershoot=False)
    params = stub_params()
    (tmp_path / "sweep").mkdir()
    (tmp_path / "whole").mkdir()
    sweep, _, console = simulate(tmp_path / "sweep", cell, params)
    assert SETTLED in console

    # the 6 ns runs alone, with no 2 ns run to find them settled
    whole, _, console = simulate(tmp_path / "whole", cell, params, runs=("6n", "1", "20p 100p 400p"))
    assert SETTLED not in console
    assert sweep["q1_share_pct"] == pytest.approx(whole["q1_share_pct"], rel=1e-3)


# RUNNING ON AT T_MIN

@pytest.mark.parametrize("run", [0, FIRST_REST_LOW_RUN], ids=["rest_high", "rest_low"])
def test_run_at_tmin_goes_on_while_its_peak_grows(tmp_path, run):
    # The peak grows until the sixth period, so the run goes on from 4 to 8 periods and no further.
    params = stub_params(growth_periods=5, growth_step=GROWTH_STEP)
    figures, code, console = simulate(tmp_path, STUB, params, RUNS[run], probes=CURRENT)
    assert code == 0, console
    time, current = last_transient(tmp_path)
    assert time[-1] == pytest.approx(end_of(8), rel=1e-3)

    # the later peak, past that of the first four periods
    assert figures["ic_peak_per_emitter_ma"] == pytest.approx(current.max(), rel=1e-5)
    assert current.max() > 1.02 * current[time < end_of(4)].max()


@pytest.mark.parametrize("step, periods", [(PAST_TOLERANCE_STEP, 8), (INSIDE_TOLERANCE_STEP, 4)],
                         ids=["past_1pct", "inside_1pct"])
def test_growth_past_1pct_in_the_last_period_runs_on(tmp_path, step, periods):
    params = stub_params(growth_periods=3, growth_step=step)
    figures, code, console = simulate(tmp_path, STUB, params, RUNS[FIRST_REST_LOW_RUN], probes=CURRENT)
    assert code == 0, console
    time, current = last_transient(tmp_path)
    assert time[-1] == pytest.approx(end_of(periods), rel=1e-3)

    # growth of the fourth period's peak, a little either side of 1%
    # The first four periods of a run of 8 repeat those of its first transient sample for sample.
    fourth = (time >= end_of(3)) & (time < end_of(4))
    growth = 100 * (current[fourth].max() / current[time < end_of(3)].max() - 1)
    assert (growth > 1) == (periods == 8)
    assert abs(growth - 1) < 0.5


@pytest.mark.parametrize("growth_periods, verdict", [
    (30, None),
    (31, "no peaks: the peak collector current still grew in the 32nd period in 2 of 2 runs at T_min"),
], ids=["flat_in_32nd_period", "growing_in_32nd_period"])
def test_peak_growing_in_the_32nd_period_fails_the_bench(tmp_path, growth_periods, verdict):
    # a run of each resting state at T_min, through 4, 8, 16 and 32 periods, and one 6 ns run
    params = stub_params(growth_periods=growth_periods, growth_step=GROWTH_STEP)
    figures, code, console = simulate(tmp_path, STUB, params, ("2n 6n", "$rest_values", "20p"))
    assert (tmp_path / "A" / "safety.log").read_text().count("No. of Data Rows") == 9
    if verdict:
        failure(figures, code, console, f"safety: A: {verdict}")
    else:
        assert code == 0, console
        assert set(figures) == FIGURES


# PULSES FROM REST LOW

def test_pulse_is_one_period_from_rest_low_with_no_share(tmp_path):
    body = narrowed(DECK.read_text(), "2.5n", "$rest_values", "20p 100p 400p")
    (tmp_path / "run").mkdir()
    deck = tmp_path / "pulse.sp"
    deck.write_text(body)
    figures, code, console = simulate(tmp_path / "run", STUB, stub_params(), deck=deck, probes="v(a)")
    assert code == 0, console
    assert set(figures) == PEAKS
    assert "in 0 of 0 runs at 6 ns" in console
    assert "in 0 of 0 runs at T_min" in console

    # the last of the three runs, from A low until A's next period would start
    data = np.loadtxt(tmp_path / "run" / "A" / "probes.txt")
    assert data[0, 1] == pytest.approx(0, abs=1e-6)
    assert data[-1, 0] == pytest.approx(100e-12 + 2.5e-9, rel=1e-3)


# A step of 0.15 V, past the stub's extreme run, lifts Y's rise after a high phase of A of 1.05 to
# 1.15 ns, the pulse at 2.2 ns alone, or of 1.45 to 1.55 ns, the pulse at 3 ns alone. Without it
# the pulses read low.
@pytest.mark.parametrize("window, pulse", [((1.05, 1.15), "2.2n"), ((1.45, 1.55), "3n"), (None, None)],
                         ids=["first_pulse", "last_pulse", "no_step"])
def test_peak_of_a_pulse_is_in_the_worst(tmp_path, window, pulse):
    params = stub_params(pulse_step=0.15 if window else 0, pulse_window=window or (0, 0))
    (tmp_path / "sweep").mkdir()
    figures, code, console = simulate(tmp_path / "sweep", STUB, params)
    assert code == 0, console
    assert set(figures) == FIGURES

    current = "ic_peak_per_emitter_ma"
    pulses = {}
    for period in PULSES:
        (tmp_path / period).mkdir()
        found, code, console = simulate(tmp_path / period, STUB, params, runs=(period, "$rest_values", "20p 100p 400p"))
        assert code == 0, console
        pulses[period] = found[current]
    clocks, code, console = simulate(tmp_path, STUB, params, runs=("2n 6n", "$rest_values", "20p 100p 400p"))
    assert code == 0, console

    if pulse:
        assert figures[current] == pytest.approx(pulses[pulse], rel=1e-5)
        assert pulses[pulse] > 1.1 * max([clocks[current]] + [pulses[other] for other in PULSES if other != pulse])
    else:
        assert figures[current] == pytest.approx(clocks[current], rel=1e-5)
        assert clocks[current] > 1.1 * max(pulses.values())


# FAILED MEASUREMENTS AND MISSING INPUTS

@pytest.mark.parametrize("stuck_from, shares", [
    (FIRST_SHARE_RUN, {"q1_share_tmin_pct"}),
    (LAST_RUN, {"q1_share_tmin_pct"}),
    (0, set()),
    (FIRST_SHARE_RUN - 1, set()),
], ids=["every_6ns_run", "last_run", "every_run", "last_2ns_run"])
def test_share_is_left_out_when_y_stays_below_half(tmp_path, stuck_from, shares):
    # Each share stands only where every run of its period gave one.
    figures, code, console = stub(tmp_path, stuck_from=stuck_from)
    assert code == 0, console
    assert re.search(r"meas tran crossing .* failed!", console)
    assert set(figures) == PEAKS | shares


def test_sweep_leaves_no_stray_file(tmp_path):
    figures, code, console = stub(tmp_path)
    assert code == 0, console
    assert set(figures) == FIGURES
    assert sorted(path.name for path in (tmp_path / "A").iterdir()) == [
        ".spiceinit", "dut.spice", "measures.txt", "safety.log", "safety.sp"]


# RUNS THAT END EARLY

@pytest.mark.parametrize("stop_run", [0, FIRST_REST_LOW_RUN, FIRST_SHARE_RUN, LAST_RUN],
                         ids=["first_run", "first_rest_low_run", "first_6ns_run", "last_run"])
def test_run_that_ends_early_fails_the_bench(tmp_path, stop_run):
    figures, code, console = simulate(tmp_path, STUB, stub_params(stop_run=stop_run))
    failure(figures, code, console, f"safety: A: no peaks: {SWEEP - 1} of {SWEEP} runs reached their stop time")
    assert "Timestep too small" in console

    # the stub's runs cross VDD/2 before they stop, and the deck still gives a stopped run's period no share
    assert set(logged(tmp_path / "A")) == ({"q1_share_pct"} if stop_run < FIRST_SHARE_RUN else {"q1_share_tmin_pct"})


def test_empty_sweep_fails(tmp_path):
    failure(*simulate(tmp_path, STUB, stub_params(), runs=("", "", "")), "safety: A: no peaks: 0 of 0 runs")


def test_redirect_in_the_finished_test_counts_every_run(tmp_path):
    deck = tmp_path / "redirect.sp"
    subprocess.run(["patch", "--quiet", "-o", deck, DECK, REDIRECT], check=True)
    (tmp_path / "run").mkdir()
    figures, code, console = simulate(tmp_path / "run", STUB, stub_params(stop_run=0), deck=deck)
    assert code == 0, console
    assert "Timestep too small" in console
    assert PEAKS <= set(figures)
    assert (tmp_path / "run" / "A" / "0.999").is_file()


def test_missing_cell_fails(tmp_path):
    cell = tmp_path / "empty.cdl"
    cell.write_text("* no subcircuit\n")
    failure(*simulate(tmp_path, cell), "holds 0 subcircuits")


def test_missing_netlist_fails(tmp_path):
    failure(*simulate(tmp_path, tmp_path / "absent.spice"), "no netlist at")


@pytest.mark.parametrize("case, words", [("no_npn.spice", ["has 0 npn13g2 lines"]),
                                         ("two_npn.spice", ["has 2 npn13g2 lines"]),
                                         ("no_nx.spice", ["gives no whole nx"])])
def test_netlist_needs_one_npn_with_its_nx(tmp_path, case, words):
    failure(*simulate(tmp_path, CASES / case, stub_params()), *words)


def test_other_cell_fails(tmp_path):
    cell = tmp_path / "other.cdl"
    cell.write_text(STUB.read_text().replace(f".SUBCKT {CELL} ", ".SUBCKT sw_bnd_other_x8 "))
    failure(*simulate(tmp_path, cell, stub_params()), "holds the subcircuit sw_bnd_other_x8, not sw_bnd_inv_x8")


def test_garbled_console_fails(tmp_path):
    # Deliberate test bug: the deck prints the first peak only, as a deck cut short would.
    deck = tmp_path / "cut.sp"
    deck.write_text(DECK.read_text().replace('echo "veb_reverse_peak = $&veb_worst"', ""))
    (tmp_path / "run").mkdir()
    failure(*simulate(tmp_path / "run", STUB, stub_params(), deck=deck), "neither the peaks nor why")


def test_missing_probe_fails(tmp_path):
    # Deliberate test bug: the deck reads a base node that the cell does not have, so its reverse
    # VEB would stay at its starting value of 0.
    deck = tmp_path / "misnamed.sp"
    deck.write_text(DECK.read_text().replace("let veb = v(xdut.q1_emitter) - v(xdut.q1_base)",
                                             "let veb = v(xdut.q1_emitter) - v(xdut.q1_bse)"))
    assert "q1_bse" in deck.read_text()
    (tmp_path / "run").mkdir()
    failure(*simulate(tmp_path / "run", STUB, stub_params(), runs=RUNS[0], deck=deck), "ngspice: ")


def test_base_net_is_read_from_q1(tmp_path):
    # The bench follows Q1's base whatever the extraction names it.
    cell = tmp_path / "renamed.cdl"
    cell.write_text(re.sub(r"\bQB\b", "BASE", STUB.read_text()))
    (tmp_path / "renamed").mkdir()
    (tmp_path / "named").mkdir()
    renamed, code, console = simulate(tmp_path / "renamed", cell, stub_params())
    assert code == 0, console
    named, _, _ = simulate(tmp_path / "named", STUB, stub_params())
    assert set(renamed) == FIGURES
    assert renamed == pytest.approx(named, rel=1e-9)


# EMITTERS OF Q1

@pytest.mark.parametrize("emitters", [1, 3])
def test_current_is_divided_by_the_cells_own_nx(tmp_path, emitters):
    # a 0 V source of the test's own in Q1's collector
    cell = tmp_path / "stub.cdl"
    cell.write_text(STUB.read_text().replace("XQ1 VDD QB Y VSS npn13G2 Nx=2",
                                             f"VQC VDD QC 0\nXQ1 QC QB Y VSS npn13G2 Nx={emitters}"))
    figures, code, console = simulate(tmp_path, cell, stub_params(), runs=RUNS[0], probes="i(v.xdut.vqc)")
    assert code == 0, console
    total = np.loadtxt(tmp_path / "A" / "probes.txt")[:, 1].max()
    assert figures["ic_peak_per_emitter_ma"] == pytest.approx(1000 * total / emitters, rel=1e-3)


def test_m_multiplies_the_emitters(tmp_path):
    one = tmp_path / "one.cdl"
    one.write_text(STUB.read_text().replace("npn13G2 Nx=2", "npn13G2 Nx=4"))
    two = tmp_path / "two.cdl"
    two.write_text(STUB.read_text().replace("npn13G2 Nx=2", "npn13G2 Nx=2 m=2"))
    found = []
    for cell in (one, two):
        (tmp_path / cell.stem).mkdir()
        figures, code, console = simulate(tmp_path / cell.stem, cell, stub_params(), runs=RUNS[0])
        assert code == 0, console
        found.append(figures["ic_peak_per_emitter_ma"])
    assert found[0] == pytest.approx(found[1], rel=0.02)


# CELLS OF TWO INPUTS

NAND = "sw_bnd_stub_nand2_x4"
NAND_VIEW = CASES / f"{NAND}.lib"


def nand_stub(folder, pulse_a, pulse_b):
    cell = folder / "nand.cdl"
    text = (CASES / f"{NAND}.cdl").read_text()
    text = re.sub(r"(?m)^\.param pulse_a = .*$", f".param pulse_a = {pulse_a}", text)
    cell.write_text(re.sub(r"(?m)^\.param pulse_b = .*$", f".param pulse_b = {pulse_b}", text))
    return cell


@pytest.mark.parametrize("pulse_a, pulse_b", [(0.7, 0.95), (0.95, 0.7)], ids=["b_drives_harder", "a_drives_harder"])
def test_each_input_has_its_own_edge(tmp_path, pulse_a, pulse_b):
    figures, code, console = simulate(tmp_path, nand_stub(tmp_path, pulse_a, pulse_b), name=NAND, view=NAND_VIEW)
    assert code == 0, console
    assert set(figures) == FIGURES

    # the other input held where Y follows the driven one
    assert "xdut y a vdd vdd 0 sw_bnd_stub_nand2_x4" in (tmp_path / "A" / "safety.sp").read_text()
    assert "xdut y vdd a vdd 0 sw_bnd_stub_nand2_x4" in (tmp_path / "B" / "safety.sp").read_text()

    # the greater peak and the least share of the two inputs, which differ
    alone = {pin: logged(tmp_path / pin) for pin in ("A", "B")}
    harder, softer = ("A", "B") if pulse_a > pulse_b else ("B", "A")
    current = "ic_peak_per_emitter_ma"
    assert alone[harder][current] > 1.1 * alone[softer][current]
    assert figures[current] == pytest.approx(alone[harder][current], rel=1e-5)
    share = "q1_share_pct"
    assert alone[softer][share] < 0.95 * alone[harder][share]
    assert figures[share] == pytest.approx(alone[softer][share], rel=1e-5)


def test_input_that_does_not_invert_fails(tmp_path):
    view = tmp_path / f"{NAND}.lib"
    view.write_text(NAND_VIEW.read_text().replace('"!(A&B)"', '"A&B"'))
    failure(*simulate(tmp_path, nand_stub(tmp_path, 0.7, 0.95), name=NAND, view=view),
            "Y of sw_bnd_stub_nand2_x4 does not fall with A")


def test_ports_unlike_the_view_fail(tmp_path):
    cell = tmp_path / "ports.cdl"
    cell.write_text(STUB.read_text().replace(f".SUBCKT {CELL} Y A VDD VSS", f".SUBCKT {CELL} Y A B VDD VSS"))
    failure(*simulate(tmp_path, cell, stub_params()),
            f"the netlist's ports Y A B VDD VSS are not those of {CELL} in {VIEW.name}, a, y and the supplies")


# SECOND CALCULATION

# On the schematic at 100 ps the share at T_min is 41.5% and the settled one 38.1%, so a share
# taken from the other period fails here.
@pytest.mark.parametrize("period, share_name", [("6n", "q1_share_pct"), ("2n", "q1_share_tmin_pct")])
def test_copy_agrees_with_a_probe_in_the_schematic(tmp_path, period, share_name):
    cell = tmp_path / "probed.cdl"
    cell.write_text(probed(SCHEMATIC.read_text()))
    figures, code, console = simulate(tmp_path, cell, {"cload": "0.5p"}, runs=(period, "1", "100p"), mos=True,
                                      probes="v(a) v(y) i(vload) i(v.xdut.vqc) i(v.xdut.vqe)")
    assert code == 0, console

    # wrdata writes time beside every vector
    data = np.loadtxt(tmp_path / "A" / "probes.txt")
    time, a, y, load, collector, emitter = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    start = crossing(time, a, 0.99 * VDD, rising=False, count=2)
    half = crossing(time, y, VDD / 2, rising=True, after=start)
    share = 100 * charge(time, emitter, start, half) / charge(time, load, start, half)
    peak = 1000 * collector.max() / int(re.search(r"Nx=(\d+)", cell.read_text())[1])

    assert figures[share_name] == pytest.approx(share, abs=1.0)
    assert figures["ic_peak_per_emitter_ma"] == pytest.approx(peak, rel=0.02)


# THE CELL

# tests/cases/safety/copy_clock.sp, with its own copy of Q1 at Nx = 2, 16 periods in every run at
# T_min and single pulses that run on past the bench's, run by ngspice with the header that
# simulate writes, on the extracted netlist of the cell whose MNXY resets X onto Y
TODAY = {"10f": (1.2917, 0.19619, 0.1771), "2p": (1.2038, 0.48026, 2.3412)}


@pytest.mark.parametrize("cload", list(TODAY))
def test_cell_figures_are_those_of_the_deck_with_a_copy(tmp_path, cload):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(REPO)} is missing: run make extract first", pytrace=False)
    figures, code, console = simulate(tmp_path, EXTRACTED, {"cload": cload}, mos=True)
    assert code == 0, console

    # The copy keeps every run at T_min for 16 periods, so a bench that stopped before the peak
    # current no longer grew would read low here.
    found = tuple(figures[name] for name in ("vce_peak", "veb_reverse_peak", "ic_peak_per_emitter_ma"))
    assert found == pytest.approx(TODAY[cload], rel=0.01)
