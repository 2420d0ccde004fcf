import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from swarf import cli
from swarf import cell as cells
from swarf import kit as pdk
from swarf.corners import model_lines, read_corners, spice_init
from swarf.leakage import Budget, LeakageError, State
from swarf.size import standby, standby_line
from swarf.size_report import standby_leakage, standby_verdict
from swarf.netlist import Mos
from swarf.sizing import (INPUT_RAMP, INPUT_WINDOW, Corner, Inputs, Roles, SizeError, design_point, edge_capacitance,
                          input_edges, static_states, sweep_points, zero_bias_slope)

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "size"
CELL = "sw_bnd_inv_x8"
REPORT = Path("doc") / "sizing" / f"{CELL}.rst"
ATTEMPTS = Path("doc") / "sizing" / CELL
# our netlist with the well junctions, then Magic's netlist and the GDS that swarf wells reads
BUILT = (Path("build") / "extracted_wells" / f"{CELL}.spice", Path("build") / "extracted" / f"{CELL}.spice",
         Path("build") / "gds" / f"{CELL}.gds")
# MC of the first layout, 12 fingers of 2.25 by 0.13 um in each half
FIRST_LAYOUT_MC = 'capacitor=Capacitor("MC", gate="QB", plate="X", w=2.25, fingers=12)'

# The report gives each figure to three or four digits.
ROUNDING = 0.005

# KIT CELL
NEAREST = "sg13g2_inv_8"
LIBERTY = Path("libs.ref") / "sg13g2_stdcell" / "lib"
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
SLOW = "sg13g2_stdcell_slow_1p08V_125C.lib"
# the bench against the kit's own characterisation
LIBERTY_FACTOR = 1.35


def new_project(root, descriptions, netlist=None):
    (root / "signoff").mkdir(parents=True)
    for name in ("swarf.toml", "swarf.limits.toml"):
        shutil.copyfile(REPO / "signoff" / name, root / "signoff" / name)
    shutil.copytree(descriptions, root / "cells")
    if netlist is not None:
        (root / BUILT[0]).parent.mkdir(parents=True)
        shutil.copyfile(netlist, root / BUILT[0])
    return root


def figure(report, label, corner="typ"):
    """A figure from the report's tables, by its row and corner."""
    lines = report.splitlines()
    column = next(line for line in lines if line.startswith("Corner ")).split().index(corner) - 1
    for line in lines:
        if line.startswith(label + "  "):
            return float(line[len(label):].split()[column])
    pytest.fail(f"the report has no row '{label}'", pytrace=False)


def first_layout_cells(folder):
    """Our cells/, with MC at the 12 fingers per half of the first layout, which the stub netlists of
    tests/cases/size come from, so that MC's gate area matches them."""
    folder.mkdir(parents=True)
    text, found = re.subn(r"capacitor=Capacitor\([^)]*\)", FIRST_LAYOUT_MC, (REPO / "cells" / f"{CELL}.py").read_text())
    if found != 1:
        pytest.fail(f"cells/{CELL}.py gives no one capacitor=Capacitor(...) to set back to the first layout's",
                    pytrace=False)
    (folder / f"{CELL}.py").write_text(text)
    return folder


def built():
    missing = [str(path) for path in BUILT if not (REPO / path).is_file()]
    if missing:
        pytest.fail(f"{' and '.join(missing)} missing: CI makes them with make extract before the tests",
                    pytrace=False)


@pytest.fixture(scope="module")
def sized_project(tmp_path_factory, kit):
    """A copy of the project, with the study's attempt records, after swarf size on the netlist that CI extracts."""
    built()
    root = new_project(tmp_path_factory.mktemp("sized"), REPO / "cells")
    for path in BUILT:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        # swarf wells refuses a netlist older than its GDS, so the copies keep their times
        shutil.copy2(REPO / path, root / path)
    shutil.copytree(REPO / ATTEMPTS, root / ATTEMPTS)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(root)
        assert cli.main(["size", CELL]) == 0
    return root


@pytest.fixture(scope="module")
def sized(sized_project):
    """The report on the netlist that CI extracts before the tests."""
    return (sized_project / REPORT).read_text()


def size_fails(root, monkeypatch, capsys):
    """The one error line of swarf size, which must exit 1 and write no report."""
    monkeypatch.chdir(root)
    assert cli.main(["size", CELL]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert not (root / REPORT).exists()
    return lines[0]


# REPORT AND STUDY APART

def test_the_report_leaves_the_attempt_records_alone(sized_project):
    records = sorted((REPO / ATTEMPTS).glob("attempt_*.rst"))
    assert [record.name for record in records] == [f"attempt_{number}.rst" for number in range(1, 8)]
    for record in records:
        assert (sized_project / ATTEMPTS / record.name).read_bytes() == record.read_bytes(), record.name
    written = {path.relative_to(sized_project) for path in (sized_project / "doc").rglob("*") if path.is_file()}
    assert written == {REPORT, *(ATTEMPTS / record.name for record in records)}


# SECOND CALCULATION

def test_c1_is_equation_5_by_hand(sized):
    assert sized.startswith(f".. generated by swarf size {CELL}\n")
    vdd = figure(sized, "VDD (V)")
    current = figure(sized, "Design current I_C (mA)")
    vbe = figure(sized, "VBE (V)")
    beta = figure(sized, "Beta")
    tau = figure(sized, "tau_F (ps)")
    c_be = figure(sized, "C_BE (fF)")
    c_bc = figure(sized, "C_BC (fF)")
    load = cells.load(CELL, REPO / "cells").design_load  # pF
    reported = figure(sized, "C1 by equation (5) (fF)")

    # equation (4) term by term in fC, Q_xs being zero
    terms = {
        "tau_F I_C": tau * current,
        "C_BE VBE": c_be * vbe,
        "C_BC VBE": c_bc * vbe,
        "C_L VDD / beta": 1000 * load * vdd / beta,
    }

    # equation (5) in fF
    def c1(charges):
        return sum(charges.values()) / (0.9 * (vdd - vbe))

    assert reported == pytest.approx(c1(terms), rel=ROUNDING, abs=0)

    # every term moves C1 beyond the rounding
    for name in terms:
        doubled = {**terms, name: 2 * terms[name]}
        assert reported != pytest.approx(c1(doubled), rel=ROUNDING, abs=0), name


# REFUSALS

def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    root = new_project(tmp_path / "project", first_layout_cells(tmp_path / "cells"))
    line = size_fails(root, monkeypatch, capsys)
    assert f"no extracted netlist of {CELL}" in line


def test_netlist_without_the_well_junctions_fails(tmp_path, monkeypatch, capsys):
    built()
    root = new_project(tmp_path / "project", REPO / "cells")
    for path in BUILT[1:]:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / path, root / path)
    line = size_fails(root, monkeypatch, capsys)
    assert f"build/extracted_wells/{CELL}.spice" in line and "make extract" in line
    assert not (root / "doc").exists()


def test_ngspice_failure_fails(tmp_path, monkeypatch, capsys, kit):
    root = new_project(tmp_path / "project", first_layout_cells(tmp_path / "cells"), CASES / "garbled.spice")
    line = size_fails(root, monkeypatch, capsys)
    assert "ngspice failed at" in line and "error" in line.lower()


def test_netlist_without_mc_fails(tmp_path, monkeypatch, capsys):
    root = new_project(tmp_path / "project", first_layout_cells(tmp_path / "cells"), CASES / "no_mc.spice")
    line = size_fails(root, monkeypatch, capsys)
    assert "no MC" in line


def test_netlist_without_npn_fails(tmp_path, monkeypatch, capsys):
    root = new_project(tmp_path / "project", first_layout_cells(tmp_path / "cells"), CASES / "no_npn.spice")
    line = size_fails(root, monkeypatch, capsys)
    assert "0 npn13G2 devices" in line


# FT PEAK

def console(peak):
    """An ngspice console whose fT is highest at the given sweep point."""
    points = sweep_points()
    lines = [f"npn {vbe} 1e-3 2e-6 0.04 2e-14 0 1e-15 0 2e-15" for vbe in points]
    for index, vbe in enumerate(points):
        gain = 10.0 - abs(index - peak) * 1e-3
        lines.append(f"gain {vbe} {2 * gain} {gain}")
    lines.append("card 2e-13 4e-16 1e-15 10 0.29")
    return "\n".join(lines)


def test_ft_peak_inside_the_sweep_is_found():
    points = sweep_points()
    point = design_point(console(len(points) // 2), Corner("typ", "tt", "typ", 1.2, 25))
    assert point.vbe == float(points[len(points) // 2])


@pytest.mark.parametrize("end", [0, len(sweep_points()) - 1], ids=["first", "last"])
def test_ft_peak_at_the_sweep_end_fails(end):
    with pytest.raises(SizeError, match="no fT peak inside the VBE sweep at typ"):
        design_point(console(end), Corner("typ", "tt", "typ", 1.2, 25))


# KIT CELL

def beside(report):
    """The rows of the table beside the kit cell, by corner and figure."""
    _, found, text = report.partition(f"\nBeside {NEAREST}\n")
    if not found:
        pytest.fail(f"the report has no section 'Beside {NEAREST}'", pytrace=False)
    rows = {}
    for line in text.splitlines():
        columns = re.split(r"\s{2,}", line.strip())
        if len(columns) == 7 and columns[0] in ("all", "typ", "slow"):
            rows[columns[0], columns[1]] = [float(column) for column in columns[2:]]
    if len(rows) != 5:
        pytest.fail(f"the section 'Beside {NEAREST}' has {len(rows)} rows, not 5", pytrace=False)
    return rows


def liberty_pin(kit, library, cell, pin):
    """rise_capacitance and fall_capacitance in fF, read apart from swarf size."""
    text = (kit / LIBERTY / library).read_text()
    assert re.search(r"capacitive_load_unit \(1,pf\);", text), library
    start = text.index(f"pin ({pin})", text.index(f"cell ({cell})"))
    block = text[start:text.index("}", start)]
    return {edge: 1000 * float(re.search(rf"\b{edge}_capacitance : ([0-9.]+);", block)[1])
            for edge in ("rise", "fall")}


def test_kit_input_capacitance_is_its_liberty(sized, kit):
    rows = beside(sized)
    liberty = liberty_pin(kit, TYPICAL, NEAREST, "A")
    description = cells.load(CELL, REPO / "cells")

    # areas by hand
    assert rows["all", "Area (um2)"][0] == pytest.approx(description.width * 7.56, abs=0.001)
    assert rows["all", "Area (um2)"][1] == pytest.approx(4.8 * 3.78, abs=0.001)

    # The kit's rise and fall capacitances of A differ by 4% at typ, well inside the factor, so the
    # factor cannot tell a swapped edge. The Liberty column can, and so can the sign of each edge's
    # charge, which test_edge_charge_flows_with_the_edge covers.
    assert abs(liberty["rise"] - liberty["fall"]) > 0.01
    for edge, label in (("rise", "A rising (fF)"), ("fall", "A falling (fF)")):
        measured, shown = rows["typ", label][1], rows["typ", label][3]
        assert shown == pytest.approx(liberty[edge], abs=0.005), label
        assert 1 / LIBERTY_FACTOR < measured / liberty[edge] < LIBERTY_FACTOR, label


def pulses(rise, fall, tail=0.0):
    """Time and a current into A that carries the given charges on the measured edges."""
    time = np.linspace(0, input_edges()[-1] + INPUT_WINDOW, 20001)
    current = np.full_like(time, tail)
    for start, charge in zip(input_edges()[1:], (rise, fall)):
        during = (time >= start) & (time < start + INPUT_RAMP)
        current[during] += charge / INPUT_RAMP
    return time, current


def test_edge_charge_over_vdd():
    found = edge_capacitance(*pulses(60e-15, -30e-15), 1.2, "bench")
    assert found.rise == pytest.approx(50e-15, rel=0.01)
    assert found.fall == pytest.approx(25e-15, rel=0.01)


def test_edge_charge_flows_with_the_edge():
    with pytest.raises(SizeError, match="enter the input on the rising edge"):
        edge_capacitance(*pulses(-60e-15, 30e-15), 1.2, "bench")


def test_unsettled_input_current_fails():
    with pytest.raises(SizeError, match="rising edge still carries .* so it has not settled"):
        edge_capacitance(*pulses(60e-15, -30e-15, tail=1e-6), 1.2, "bench")


def test_nearest_cell_outside_the_kit_fails(tmp_path, monkeypatch, capsys, kit):
    built()
    descriptions = tmp_path / "cells"
    shutil.copytree(REPO / "cells", descriptions)
    path = descriptions / f"{CELL}.py"
    path.write_text(path.read_text().replace(f'nearest="{NEAREST}"', 'nearest="sg13g2_nokit_1"'))
    root = new_project(tmp_path / "project", descriptions, REPO / BUILT[0])
    line = size_fails(root, monkeypatch, capsys)
    assert "the kit has no cell sg13g2_nokit_1" in line and "MACRO sg13g2_nokit_1" in line


def kit_with(root, kit, library, old, new):
    """A kit whose one Liberty has old replaced by new inside the kit cell, the rest linked to the kit."""
    copied = root / kit.name
    parts = (Path("."), Path("libs.ref"), Path("libs.ref") / "sg13g2_stdcell", LIBERTY)
    for part in parts:
        (copied / part).mkdir(parents=True, exist_ok=True)
    for part in parts:
        for entry in (kit / part).iterdir():
            if not (copied / part / entry.name).exists() and entry.name != library:
                (copied / part / entry.name).symlink_to(entry)
    text = (kit / LIBERTY / library).read_text()
    start = text.index(f"cell ({NEAREST})")
    end = text.index("\n  cell (", start + 1)
    assert old in text[start:end]
    (copied / LIBERTY / library).write_text(text[:start] + text[start:end].replace(old, new) + text[end:])
    return root


@pytest.mark.parametrize("old, new, message", [
    (f"cell ({NEAREST})", "cell (sg13g2_inv_gone)", f"has no cell {NEAREST}"),
    ("pin (A)", "pin (B)", f"has no pin A in the cell {NEAREST}"),
], ids=["cell", "pin"])
def test_liberty_without_the_kit_cell_fails(tmp_path, monkeypatch, capsys, kit, old, new, message):
    built()
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path / "pdk", kit, SLOW, old, new)))
    root = new_project(tmp_path / "project", REPO / "cells", REPO / BUILT[0])
    line = size_fails(root, monkeypatch, capsys)
    assert f"the kit's Liberty {Path(SLOW).stem} {message}" in line


# MC AT ZERO BIAS
# An AC run of MC's devices, read from the extracted netlist apart from swarf size, with X driven
# and QB held at 0 V, gives C = Im(I) / (2 pi f) at QB - X = 0. The comparison keeps the sign, so a
# factor of 2, a negated figure or the current read at X's source instead of QB's all fail. At zero
# bias MC is symmetric, so its gate and well ends swapped read the same there.

CV_FREQUENCY = 10e6
CV_TOLERANCE = 0.10


def agrees(sized, simulated):
    return abs(sized - simulated) <= CV_TOLERANCE * abs(simulated)


def mos_lines(path):
    """The netlist's MOS lines, lower-case and split into words, continuations joined."""
    text = path.read_text().lower().replace("\n+", " ")
    return [words for words in map(str.split, text.splitlines())
            if len(words) >= 6 and words[0].startswith(("x", "m")) and "mos" in words[5]]


def coupling_devices(path, base):
    """MOS lines with drain, source and body on one net and the gate on the base."""
    return [words for words in mos_lines(path)
            if words[1] == words[3] == words[4] and words[2] == base and words[1] != base]


def test_mc_at_zero_bias_is_an_ac_run_of_its_devices(sized, kit, tmp_path):
    description = cells.load(CELL, REPO / "cells")
    base = description.npn.base.lower()
    devices = coupling_devices(REPO / BUILT[0], base)
    plates = {words[1] for words in devices}
    assert devices and len(plates) == 1, plates
    plate = plates.pop()
    typ = next(corner for corner in read_corners(REPO) if corner.name == "typ")
    deck = [f"* {CELL} MC at QB - X = 0, small signal",
            *model_lines(typ, kit / pdk.NGSPICE_MODELS),
            f"vplate {plate} 0 dc 0 ac 1",
            f"vbase {base} 0 dc 0",
            *[" ".join(words) for words in devices],
            ".control", "option numdgt = 12",
            f"ac lin 1 {CV_FREQUENCY:g} {CV_FREQUENCY:g}",
            f"let at_base = imag(i(vbase)) / (2 * pi * {CV_FREQUENCY:g})",
            f"let at_plate = imag(i(vplate)) / (2 * pi * {CV_FREQUENCY:g})",
            "print at_base", "print at_plate", ".endc", ".end"]
    (tmp_path / "cv.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(spice_init(kit / pdk.NGSPICE_OSDI))
    done = subprocess.run(["ngspice", "-b", "cv.sp"], cwd=tmp_path, capture_output=True, text=True, check=False)
    printed = {found[1]: 1e15 * float(found[2])
               for found in re.finditer(r"^(at_base|at_plate) = (\S+)$", done.stdout, re.MULTILINE)}
    assert done.returncode == 0 and len(printed) == 2, done.stdout[-2000:] + done.stderr[-2000:]

    reported = figure(sized, f"MC at QB - {plate.upper()} = 0 (fF)")
    assert agrees(reported, printed["at_base"]), (reported, printed)
    assert not agrees(-reported, printed["at_base"]), "sign swapped"
    assert not agrees(reported, printed["at_plate"]), "terminal swapped"
    assert not agrees(2 * reported, printed["at_base"]), "twice"
    assert not agrees(reported / 2, printed["at_base"]), "half"


# The bleeder's resistance at A = 0, from the devices of the extracted netlist between QB and Y,
# by a DC run with QB 5 mV either side of Y at VDD. At A = 1 the bleeder is more than ten times
# stronger, so a row read from the other state fails here.
SPLIT = 0.005


def bleeder_devices(path, base):
    """MOS lines with the drain or the source on the base, and neither all three on one net."""
    return [words for words in mos_lines(path)
            if base in (words[1], words[3]) and not words[1] == words[3] == words[4]]


def test_bleeder_resistance_is_a_dc_run_of_its_devices(sized, kit, tmp_path):
    description = cells.load(CELL, REPO / "cells")
    base, emitter = description.npn.base.lower(), description.npn.emitter.lower()
    devices = bleeder_devices(REPO / BUILT[0], base)
    assert devices and all({words[1], words[3]} == {base, emitter} for words in devices), devices
    typ = next(corner for corner in read_corners(REPO) if corner.name == "typ")
    deck = [f"* {CELL} bleeder at A = 0, DC",
            *model_lines(typ, kit / pdk.NGSPICE_MODELS),
            f"vvdd vdd 0 {typ.vdd:g}", "vvss vss 0 0", "va a 0 0",
            f"vemitter {emitter} 0 {typ.vdd:g}",
            f"vbase {base} 0 {typ.vdd:g}",
            *[" ".join(words) for words in devices],
            ".control", "option numdgt = 12",
            f"dc vbase {typ.vdd - SPLIT:g} {typ.vdd + SPLIT:g} {2 * SPLIT:g}",
            f"let resistance = {2 * SPLIT:g} / (i(vbase)[0] - i(vbase)[1])", "print resistance", ".endc", ".end"]
    (tmp_path / "bleeder.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(spice_init(kit / pdk.NGSPICE_OSDI))
    done = subprocess.run(["ngspice", "-b", "bleeder.sp"], cwd=tmp_path, capture_output=True, text=True, check=False)
    found = re.search(r"^resistance = (\S+)$", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]

    simulated = float(found[1]) / 1e3
    reported = figure(sized, "The bleeder at A = 0 (kohm)")
    assert reported == pytest.approx(simulated, rel=0.02)
    assert figure(sized, "The bleeder at A = 1 (kohm)") < simulated / 10


# Two static states, Y low and high, each with QB on Y, and two bleeder devices, MBN on in the first
# and MBP in the second. Each line of the console is what the size deck echoes.
BLEEDER_ROLES = Roles("qb", "x", [], [Mos("mbn", "qb", "a", "y", "vss", "sg13_lv_nmos", {}),
                                      Mos("mbp", "qb", "a", "y", "vdd", "sg13_lv_pmos", {})], {}, 0.0)
BLEEDER_INPUTS = Inputs(["A"], [(1,), (0,)])


def bleeder_console(base_high=1.2, mbn_on=1e-3, mbp_on=2e-4):
    lines = ["state 0 1e-12 0 0", f"state 1 1e-12 {base_high} 1.2"]
    for index, (mbn, mbp) in enumerate(((mbn_on, 1e-12), (1e-12, mbp_on))):
        lines += [f"bleeder {index} mbn 0 0 0 0 0 0 {mbn}", f"bleeder {index} mbp 0 0 0 0 0 0 {mbp}"]
    return "\n".join(lines)


@pytest.mark.parametrize("base_high", [1.2, 1.1991], ids=["on_the_emitter", "0.9_mV_off"])
def test_bleeder_resistance_is_the_inverse_of_its_summed_conductance(base_high):
    typ = Corner("typ", "tt", "typ", 1.2, 25)
    states, low, _ = static_states(bleeder_console(base_high), typ, BLEEDER_INPUTS, BLEEDER_ROLES)
    assert low == 0
    assert states[0].bleeder == pytest.approx(1 / (1e-3 + 1e-12))
    assert states[1].bleeder == pytest.approx(1 / (2e-4 + 1e-12))


@pytest.mark.parametrize("changed, message", [
    ({"base_high": 1.1989}, "QB lies 1.1 mV from the emitter in the static state 1"),
    ({"mbp_on": -1e-12}, "no conductance in the static state 1"),
], ids=["qb_off_the_emitter", "no_conductance"])
def test_a_bleeder_without_a_resistance_of_its_own_fails(changed, message):
    typ = Corner("typ", "tt", "typ", 1.2, 25)
    with pytest.raises(SizeError, match=message):
        static_states(bleeder_console(**changed), typ, BLEEDER_INPUTS, BLEEDER_ROLES)


def test_r_max_with_mc_is_equation_1_by_hand(sized):
    mc = figure(sized, f"MC at QB - {cells.load(CELL, REPO / 'cells').capacitor.plate} = 0 (fF)")
    rest = figure(sized, "C_QB, X excluded (fF)")
    by_hand = 1000 / (2.2 * mc)  # kohm, for T_min / 2 = 1 ns
    assert figure(sized, "R_max by equation (1), MC at QB - X = 0 (kohm)") == pytest.approx(by_hand, abs=0.006)
    corrected = 1000 / (math.log(10) * (mc + rest))
    assert figure(sized, "Corrected bound, MC at QB - X = 0 (kohm)") == pytest.approx(corrected, abs=0.006)


def ramp(slope, curvature, points=501):
    drive = np.linspace(0, 1.2, points)
    return drive, slope * drive + curvature * drive ** 2


def test_zero_bias_slope_of_a_known_charge():
    at = Corner("typ", "tt", "typ", 1.2, 25)
    assert zero_bias_slope(*ramp(80e-15, 20e-15), at) == pytest.approx(80e-15, rel=1e-6)
    assert zero_bias_slope(*ramp(80e-15, -20e-15), at) == pytest.approx(80e-15, rel=1e-6)


def test_a_charge_falling_at_zero_bias_fails():
    with pytest.raises(SizeError, match="MC's charge onto QB falls as X rises"):
        zero_bias_slope(*ramp(-80e-15, 0), Corner("typ", "tt", "typ", 1.2, 25))


def test_a_ramp_too_coarse_for_the_slope_fails():
    with pytest.raises(SizeError, match="has 5 points below 0.1 V, where the slope at zero takes 10"):
        zero_bias_slope(*ramp(80e-15, 0, points=49), Corner("typ", "tt", "typ", 1.2, 25))


# STANDBY ROW

LEAKAGE_CASES = REPO / "tests" / "cases" / "leakage"
STUB = "sw_bnd_stub_x8"


def stub(folder):
    """The stub inverter of tests/cases/char with the drive of sg13g2_inv_8, as tests/test_leakage.py has it."""
    folder.mkdir()
    text = (REPO / "tests" / "cases" / "char" / "sw_bnd_stub_x1.py").read_text()
    (folder / f"{STUB}.py").write_text(text.replace("sw_bnd_stub_x1", STUB))
    return cells.load(STUB, folder)


def typical():
    return next(corner for corner in read_corners(REPO) if corner.name == "typ")


def section_rows(lines):
    """The rows of the section's table, by label."""
    return {columns[0]: columns[1:] for columns in (re.split(r"\s{2,}", line.strip()) for line in lines)
            if len(columns) > 1}


@pytest.mark.parametrize("case, inside", [("stub_inside.spice", True), ("stub_outside.spice", False)])
def test_standby_row_just_inside_and_just_outside_the_budget(kit, tmp_path, case, inside):
    description = stub(tmp_path / "cells")
    run = standby(typical(), description, LEAKAGE_CASES / case, LEAKAGE_CASES / f"{STUB}.cdl", kit,
                  tmp_path / "run", REPO)
    found, verdict = standby_verdict(run)
    assert found.ratio == pytest.approx(0.98 if inside else 1.02, rel=2e-3)
    assert verdict == ("within" if inside else "over")
    assert standby_line(STUB, description, run) == (
        f"{STUB}: standby at typ: worst state A = 0, {found.state.power * 1e12:.1f} pW, {found.ratio:.3f} of the "
        f"budget {found.budget.power * 1e12:.1f} pW, {verdict}")
    rows = section_rows(standby_leakage(description, [run]))
    assert rows["Worst state over the budget"] == [f"{found.ratio:.3f}"]
    assert rows["Standby budget"] == [verdict]


@pytest.mark.parametrize("low, high", [(100e-12, 300e-12), (300e-12, 100e-12)], ids=["rising", "falling"])
def test_standby_row_picks_the_worst_state_in_either_order(low, high):
    description = cells.load(CELL, REPO / "cells")
    budget = Budget(NEAREST, "A", 200e-12, 1, 400e-12)
    runs = [("typ", [State("!A", 0, low, 0), State("A", 0, high, 0)], budget),
            ("slow", [State("!A", 0, 2 * low, 0), State("A", 0, 2 * high, 0)], budget)]
    worst = "A = 1" if high > low else "A = 0"
    rows = section_rows(standby_leakage(description, runs))
    assert rows["A = 0 (pW)"] == [f"{low * 1e12:.1f}", f"{2 * low * 1e12:.1f}"]
    assert rows["A = 1 (pW)"] == [f"{high * 1e12:.1f}", f"{2 * high * 1e12:.1f}"]
    assert rows["Worst state"] == [worst, worst]
    assert rows["Worst state over the budget"] == ["0.750", "1.500"]
    assert rows["Standby budget"] == ["within", "over"]
    assert [standby_line(CELL, description, run).split(": ", 2)[2] for run in runs] == [
        f"worst state {worst}, 300.0 pW, 0.750 of the budget 400.0 pW, within",
        f"worst state {worst}, 600.0 pW, 1.500 of the budget 400.0 pW, over"]


def test_standby_row_on_a_missing_netlist_fails(kit, tmp_path):
    with pytest.raises(LeakageError, match=f"{STUB}: no extracted netlist nowhere.spice; make extract writes it"):
        standby(typical(), stub(tmp_path / "cells"), tmp_path / "nowhere.spice", LEAKAGE_CASES / f"{STUB}.cdl",
                kit, tmp_path / "run", tmp_path)


def test_standby_row_on_a_garbled_netlist_fails(kit, tmp_path):
    path = tmp_path / "garbled.spice"
    text = (LEAKAGE_CASES / "stub_inside.spice").read_text()
    assert "RLEAK VDD VSS 1.11434e9" in text
    path.write_text(text.replace("RLEAK VDD VSS 1.11434e9", "RLEAK VDD VSS 1.114.34e9"))
    with pytest.raises(LeakageError) as raised:
        standby(typical(), stub(tmp_path / "cells"), path, LEAKAGE_CASES / f"{STUB}.cdl", kit, tmp_path / "run",
                tmp_path)
    assert str(raised.value) == "garbled.spice:3: cannot read 'RLEAK VDD VSS 1.114.34e9'"


def test_size_without_the_standby_row_fails(tmp_path, monkeypatch, capsys, kit):
    built()
    descriptions = tmp_path / "cells"
    shutil.copytree(REPO / "cells", descriptions)
    (descriptions / f"{CELL}.cdl").unlink()
    root = new_project(tmp_path / "project", descriptions, REPO / BUILT[0])
    line = size_fails(root, monkeypatch, capsys)
    assert line == f"swarf size: {CELL}: no schematic cells/{CELL}.cdl to hold the netlist against"
