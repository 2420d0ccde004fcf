import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from swarf import cli, lvs
from swarf.netlist import device_line, logical_lines

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "lvs"
STUBS = REPO / "tests" / "cases" / "drc"
CASE = "sw_bnd_case_x1"
CELL = "sw_bnd_inv_x8"


def checked(netlist, schematic="driver.cdl"):
    return lvs.device_checks(CASES / netlist, CASES / schematic, CASE, REPO)


def one(problems):
    assert len(problems) == 1, problems
    return problems[0]


# COUPLING CAPACITOR CLASSES

@pytest.mark.parametrize("netlist", ["recognised.spice", "driver.spice", "pieces.spice"])
def test_the_capacitor_is_recognised_in_both(netlist):
    checks = checked(netlist)
    assert checks.mismatches == [] and checks.failures == []
    capacitor = [group for group in checks.groups.values() if group.kind == "coupling"]
    assert [(group.gate, group.body, group.width) for group in capacitor] == [("qb", "x", 54.0)]


def test_fingers_of_24_and_12_merge_to_one_width():
    checks = checked("driver.spice")
    capacitor = next(group for group in checks.groups.values() if group.kind == "coupling")
    assert len(capacitor.names) == 12 and capacitor.width == pytest.approx(54.0)


def test_long_fingers_pair_as_one_coupling_capacitor():
    checks = checked("long_fingers.spice", "long_fingers.cdl")
    assert checks.mismatches == [] and checks.failures == []
    capacitor = [group for group in checks.groups.values() if group.kind == "coupling"]
    assert [(group.gate, group.body, group.width, group.length, len(group.names)) for group in capacitor] == [
        ("qb", "x", pytest.approx(13.5), 5.2, 6)]


def test_long_fingers_against_a_short_schematic_capacitor_name_both():
    problem = one(checked("long_fingers.spice", "short_fingers.cdl").mismatches)
    assert problem == ("X0 and 5 more in tests/cases/lvs/long_fingers.spice is a coupling capacitor (sg13_lv_pmos "
                       "gate qb, plate x, w = 13.5 um, l = 5.2 um) where MC in tests/cases/lvs/short_fingers.cdl is "
                       "a coupling capacitor (sg13_lv_pmos gate qb, plate x, w = 13.5 um, l = 0.13 um)")


def test_net_pieces_fold_into_their_nets():
    checks = checked("pieces.spice")
    assert {node for device in checks.extracted.mos for node in (device.drain, device.gate, device.source,
                                                                 device.body)} == {"x", "qb", "y", "a", "vdd", "vss"}


def test_a_tied_mos_against_a_switch_names_both():
    problem = one(checked("driver.spice", "mc_switch.cdl").mismatches)
    assert problem.startswith("X0 and 11 more in tests/cases/lvs/driver.spice is a coupling capacitor")
    assert "where MC in tests/cases/lvs/mc_switch.cdl is a switch" in problem


def test_a_switch_against_a_tied_mos_names_both():
    problem = one(checked("mc_switch.spice").mismatches)
    assert problem.startswith("X0 and 11 more in tests/cases/lvs/mc_switch.spice is a switch")
    assert "where MC in tests/cases/lvs/driver.cdl is a coupling capacitor" in problem


@pytest.mark.parametrize("netlist, supply", [("body_vss.spice", "vss"), ("body_vdd.spice", "vdd")])
def test_a_body_on_a_supply_couples_only_through_its_overlap(netlist, supply):
    checks = checked(netlist)
    problem = one(checks.mismatches)
    assert f"is coupling only through its overlap (sg13_lv_pmos gate qb, drain and source x, body {supply}" in problem
    assert "where MC in tests/cases/lvs/driver.cdl is a coupling capacitor" in problem


@pytest.mark.parametrize("change, agrees", [(0.0005, True), (0.002, False), (-0.002, False)])
def test_total_widths_agree_within_one_database_unit(tmp_path, change, agrees):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((CASES / "driver.spice").read_text().replace(
        "X3 x qb x x sg13_lv_pmos w=4.5u", f"X3 x qb x x sg13_lv_pmos w={4.5 + change:.4f}u"))
    problems = lvs.device_checks(netlist, CASES / "driver.cdl", CASE, tmp_path).mismatches
    if agrees:
        assert problems == []
    else:
        assert one(problems).startswith(f"X0 and 11 more in netlist.spice has w = {54 + change:g} um where MC")


# COUPLING CAPACITOR PLATES

@pytest.mark.parametrize("name", ["driver", "mc_reversed"])
def test_a_capacitor_from_the_pre_driver_node_to_the_base_passes(name):
    assert checked(f"{name}.spice", f"{name}.cdl").mismatches == []


@pytest.mark.parametrize("name, plates", [("mc_on_input", "qb and a"), ("mc_on_emitter", "y and x")])
def test_a_capacitor_off_the_pre_driver_node_or_the_base_fails_in_both(name, plates):
    problems = checked(f"{name}.spice", f"{name}.cdl").mismatches
    assert len(problems) == 2, problems
    assert problems[0].endswith(f"{name}.spice couples {plates}, not a pre-driver node and an npn13G2 base")
    assert problems[1].endswith(f"{name}.cdl couples {plates}, not a pre-driver node and an npn13G2 base")


# BASE PATH

def test_a_base_with_a_bleeder_switch_passes():
    checks = checked("driver.spice")
    assert checks.failures == []
    assert checks.paths == {"tests/cases/lvs/driver.spice": {"XQ1": ["X14"]},
                            "tests/cases/lvs/driver.cdl": {"Q1": ["MBN"]}}


def test_a_base_reached_only_through_an_rppd_passes():
    checks = checked("rppd.spice", "rppd.cdl")
    assert checks.failures == [] and checks.mismatches == []
    assert checks.paths["tests/cases/lvs/rppd.spice"] == {"XQ1": ["X14"]}


@pytest.mark.parametrize("name", ["floating", "clamp"])
def test_a_base_without_a_path_to_its_emitter_fails(name):
    checks = checked(f"{name}.spice", f"{name}.cdl")
    assert checks.mismatches == []
    assert checks.failures == [
        f"XQ1 in tests/cases/lvs/{name}.spice: its base qb has no DC path through a switch or a resistor to its "
        "emitter y",
        f"Q1 in tests/cases/lvs/{name}.cdl: its base qb has no DC path through a switch or a resistor to its "
        "emitter y"]


def test_the_extracted_base_floats_beside_a_schematic_bleeder():
    checks = checked("floating.spice")
    assert len(checks.failures) == 1 and one(checks.mismatches).startswith("MBN in tests/cases/lvs/driver.cdl")


# INPUTS THAT CANNOT BE JUDGED

@pytest.mark.parametrize("netlist, reason", [
    ("missing.spice", "no extracted netlist tests/cases/lvs/missing.spice"),
    ("garbled.spice", "tests/cases/lvs/garbled.spice:6: cannot read the device line"),
    ("unknown.spice", "tests/cases/lvs/unknown.spice:21: a device of model dantenna_unknown on 2 nodes is none of"),
    ("split_wire.spice", "tests/cases/lvs/split_wire.spice: the wire resistor Rw0 joins two nets, qb and x"),
])
def test_an_input_that_cannot_be_read_fails(netlist, reason):
    with pytest.raises(lvs.LvsError) as error:
        checked(netlist)
    assert str(error.value).startswith(reason)


def test_an_unknown_schematic_device_fails(tmp_path):
    schematic = tmp_path / "diode.cdl"
    schematic.write_text((CASES / "driver.cdl").read_text().replace(".ENDS", "D1 VSS QB dantenna\n.ENDS"))
    with pytest.raises(lvs.LvsError, match=r"diode.cdl:11: D1 of model dantenna on 2 nodes is none of a MOS"):
        lvs.device_checks(CASES / "driver.spice", schematic, CASE, tmp_path)


# COMMAND

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project with the case cell built and extracted, beside a stand-in for signoff."""
    root = tmp_path / "project"
    shutil.copytree(REPO / "signoff", root / "signoff")
    (root / "cells").mkdir()
    shutil.copyfile(CASES / "driver.cdl", root / "cells" / f"{CASE}.cdl")
    (root / "cells" / f"{CASE}.py").write_text("")
    for path in (f"build/gds/{CASE}.gds", f"lef/{CASE}.lef", "lef/swarf_site.lef"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text("stand-in")
    (root / "build" / "extracted").mkdir()
    shutil.copyfile(CASES / "driver.spice", root / "build" / "extracted" / f"{CASE}.spice")
    monkeypatch.setenv("PATH", f"{STUBS}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SWARF_LOG", str(tmp_path / "signoff.log"))
    monkeypatch.chdir(root)
    return root


def signoff_run(root, folder="swarf", status="pass", age=10, emitters=True):
    """signoff's report and netgen inputs of a run, age seconds newer than the cell's layout."""
    report = root / "build" / "signoff" / folder / "report.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({"verdict": "OPEN", "checks": {"lvs": {"items": [
        {"name": CASE, "status": status, "text": "7 devices and 4 ports match"},
        {"name": f"{CASE}/port_order", "status": "pass", "text": "as the LEF's pins"}]}}}))
    for side in ("layout", "schematic"):
        inputs = report.parent / "cells" / CASE / f"netgen.{side}.spice"
        inputs.parent.mkdir(parents=True, exist_ok=True)
        inputs.write_text("*\n* npn13g2 emitters=2\n.subckt class2 p0 p1 p2 p3\n.ends\n" if emitters else "*\n")
    layout = root / "build" / "gds" / f"{CASE}.gds"
    os.utime(report, (layout.stat().st_mtime + age, layout.stat().st_mtime + age))
    return report


def lines(capsys):
    out = capsys.readouterr()
    return out.out.splitlines(), out.err.splitlines()


def report_of(root, cell=CASE):
    return (root / "build" / "reports" / f"lvs_{cell}.txt").read_text()


def test_a_fresh_whole_run_and_clean_devices_pass(project, capsys):
    signoff_run(project)
    assert cli.main(["lvs", CASE]) == 0
    assert lines(capsys) == (["device_mismatches = 0", "base_path_failures = 0", "lvs_not_run = 0"], [])
    report = report_of(project)
    assert "signoff LVS    from build/signoff/swarf/report.json, a run whose verdict was OPEN" in report
    assert f"  {CASE}: pass, 7 devices and 4 ports match" in report
    assert "  npn13G2 emitters: 2 in the layout, 2 in the schematic" in report
    assert "  X0 and 11 more as MC: a coupling capacitor, sg13_lv_pmos gate qb, plate x, w = 54 um" in report
    assert "\nnot run\n  nothing\n" in report
    assert report.endswith("device_mismatches = 0\nbase_path_failures = 0\nlvs_not_run = 0\n")
    assert not (project.parent / "signoff.log").exists()


def test_a_signoff_lvs_failure_fails(project, capsys):
    signoff_run(project, status="fail")
    assert cli.main(["lvs", CASE]) == 1
    assert f"signoff LVS: {CASE} did not pass" in lines(capsys)[0]


def test_a_device_mismatch_fails_beside_a_passing_signoff_lvs(project, capsys):
    signoff_run(project)
    shutil.copyfile(CASES / "body_vdd.spice", project / "build" / "extracted" / f"{CASE}.spice")
    assert cli.main(["lvs", CASE]) == 1
    assert lines(capsys)[0][-3:] == ["device_mismatches = 1", "base_path_failures = 0", "lvs_not_run = 0"]


STALE = ("build/signoff/swarf/report.json is older than the cell's layout, schematic or LEF, and signoff run "
         "signoff/swarf.toml --only lvs -D variant=-lvs wrote no newer report (exit code 0)")


def test_a_stale_report_that_cannot_be_renewed_is_not_run(project, capsys):
    signoff_run(project, age=-10)
    assert cli.main(["lvs", CASE]) == 1
    assert lines(capsys) == ([f"{CASE}: signoff LVS not run, {STALE}", "device_mismatches = 0",
                              "base_path_failures = 0", "lvs_not_run = 1"], [])
    report = report_of(project)
    assert "signoff LVS    not run\n" in report and "npn13G2 emitters" not in report
    assert f"\nnot run\n  signoff LVS: {STALE}\n" in report
    assert report.endswith("device_mismatches = 0\nbase_path_failures = 0\nlvs_not_run = 1\n")


def test_a_stale_report_is_renewed_in_its_own_folder(project, capsys, monkeypatch, tmp_path):
    signoff_run(project, age=-10)
    fresh = signoff_run(project, folder="swarf-lvs")
    kept = tmp_path / "fresh.json"
    shutil.copyfile(fresh, kept)
    monkeypatch.setenv("SWARF_REPORT", str(kept))
    assert cli.main(["lvs", CASE]) == 0
    assert (tmp_path / "signoff.log").read_text() == "run signoff/swarf.toml --only lvs -D variant=-lvs\n"
    assert "signoff LVS    from build/signoff/swarf-lvs/report.json" in \
        (project / "build" / "reports" / f"lvs_{CASE}.txt").read_text()


def test_a_schematic_newer_than_the_report_renews_it(project, capsys):
    report = signoff_run(project)
    schematic = project / "cells" / f"{CASE}.cdl"
    os.utime(schematic, (report.stat().st_mtime + 5, report.stat().st_mtime + 5))
    assert cli.main(["lvs", CASE]) == 1
    assert "is older than the cell's layout, schematic or LEF" in lines(capsys)[0][0]


def test_a_run_without_emitter_counts_is_not_run(project, capsys):
    signoff_run(project, emitters=False)
    assert cli.main(["lvs", CASE]) == 1
    reason = f"build/signoff/swarf/cells/{CASE}/netgen.layout.spice gives no npn13G2 emitter count"
    assert lines(capsys)[0] == [f"{CASE}: npn13G2 emitter counts not run, {reason}", "device_mismatches = 0",
                                "base_path_failures = 0", "lvs_not_run = 1"]
    report = report_of(project)
    assert f"  {CASE}: pass, 7 devices and 4 ports match" in report and "npn13G2 emitters:" not in report
    assert f"\nnot run\n  npn13G2 emitter counts: {reason}\n" in report


@pytest.mark.parametrize("netlist, reason", [
    ("garbled.spice", f"build/extracted/{CASE}.spice:6: cannot read the device line"),
    ("no_npn", f"build/extracted/{CASE}.spice holds no npn13G2, so the base-path rule has nothing to judge"),
])
def test_a_netlist_the_device_checks_cannot_read_is_not_run(project, capsys, netlist, reason):
    signoff_run(project)
    extracted = project / "build" / "extracted" / f"{CASE}.spice"
    if netlist == "no_npn":
        extracted.write_text("".join(line for line in extracted.read_text().splitlines(True)
                                     if "npn13g2" not in line.lower()))
    else:
        shutil.copyfile(CASES / netlist, extracted)
    assert cli.main(["lvs", CASE]) == 1
    out, err = lines(capsys)
    assert err == [] and len(out) == 3
    assert out[0].startswith(f"{CASE}: device checks not run, {reason}")
    assert out[1].startswith(f"{CASE}: base path not run, {reason}")
    assert out[2] == "lvs_not_run = 2"
    report = report_of(project)
    assert f"  {CASE}: pass, 7 devices and 4 ports match" in report
    assert "device checks  not run\n\nbase path      not run\n" in report
    assert f"\n  device checks: {reason}" in report and f"\n  base path: {reason}" in report
    assert "device_mismatches" not in report and "base_path_failures" not in report
    assert report.endswith("\nlvs_not_run = 2\n")


def test_nothing_run_leaves_no_earlier_report(project, capsys):
    signoff_run(project)
    assert cli.main(["lvs", CASE]) == 0
    (project / "build" / "extracted" / f"{CASE}.spice").unlink()
    assert cli.main(["lvs", CASE]) == 1
    assert not (project / "build" / "reports" / f"lvs_{CASE}.txt").exists()


def test_a_missing_extracted_netlist_fails_before_signoff_runs(project, capsys):
    (project / "build" / "extracted" / f"{CASE}.spice").unlink()
    assert cli.main(["lvs", CASE]) == 1
    assert lines(capsys)[1] == [f"swarf lvs: no extracted netlist build/extracted/{CASE}.spice; make extract writes it"]
    assert not (project.parent / "signoff.log").exists()
    assert not (project / "build" / "reports" / f"lvs_{CASE}.txt").exists()


@pytest.mark.parametrize("netlist", [[], ["--netlist", str(CASES / "driver.spice")]])
def test_a_cell_without_a_description_fails_before_anything_runs(project, capsys, netlist):
    (project / "build" / "extracted" / "sw_bnd_inv_x9.spice").write_text("")
    assert cli.main(["lvs", "sw_bnd_inv_x9", *netlist]) == 1
    assert lines(capsys) == ([], ["swarf lvs: unknown cell 'sw_bnd_inv_x9': there is no cells/sw_bnd_inv_x9.py "
                                  f"(cells: {CASE})"])
    assert not (project.parent / "signoff.log").exists()
    assert not (project / "build" / "reports" / "lvs_sw_bnd_inv_x9.txt").exists()


def test_a_missing_schematic_fails_before_anything_runs(project, capsys):
    (project / "cells" / f"{CASE}.cdl").unlink()
    assert cli.main(["lvs", CASE]) == 1
    assert lines(capsys)[1] == [f"swarf lvs: no schematic cells/{CASE}.cdl of {CASE}"]
    assert not (project.parent / "signoff.log").exists()


def test_one_cell_not_extracted_stops_every_cell_before_anything_runs(project, capsys):
    signoff_run(project)
    (project / "cells" / "sw_bnd_other_x1.py").write_text("")
    shutil.copyfile(CASES / "driver.cdl", project / "cells" / "sw_bnd_other_x1.cdl")
    assert cli.main(["lvs", "all"]) == 1
    assert lines(capsys) == ([], ["swarf lvs: no extracted netlist build/extracted/sw_bnd_other_x1.spice; "
                                  "make extract writes it"])
    assert not (project / "build" / "reports" / f"lvs_{CASE}.txt").exists()


@pytest.mark.parametrize("netlist, mismatches, failures, code", [
    ("driver.spice", 0, 0, 0), ("mc_switch.spice", 1, 0, 1), ("floating.spice", 1, 1, 1)])
def test_the_netlist_option_prints_the_two_figures(project, capsys, netlist, mismatches, failures, code):
    assert cli.main(["lvs", CASE, "--netlist", str(CASES / netlist)]) == code
    assert lines(capsys)[0][-2:] == [f"device_mismatches = {mismatches}", f"base_path_failures = {failures}"]
    assert not (project / "build" / "reports" / f"lvs_{CASE}.txt").exists()
    assert not (project.parent / "signoff.log").exists()


def test_the_netlist_option_takes_one_cell(project, capsys):
    (project / "cells" / "sw_bnd_other_x1.py").write_text("")
    assert cli.main(["lvs", "all", "--netlist", str(CASES / "driver.spice")]) == 1
    assert lines(capsys)[1][-1] == "swarf lvs: --netlist takes the netlist of one cell, not all"


# THE REAL CELL

def test_the_built_cell_passes_the_device_checks():
    netlist = REPO / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(REPO)} is missing: make extract writes it", pytrace=False)
    checks = lvs.device_checks(netlist, REPO / "cells" / f"{CELL}.cdl", CELL, REPO)
    assert checks.mismatches == [] and checks.failures == []
    assert [(group.width, group.length) for group in checks.groups.values() if group.kind == "coupling"] == [
        (pytest.approx(12.54), 5.59)]


# THE BLEEDER FAULT

@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    """Magic's netlist of sw_bnd_inv_x8 built with tests/faults/bleeder_contact_removed.patch in a copy.

    signoff extract writes no CELL.spice for a layout that does not match its schematic, so the
    netlist is the flat.spice that Magic leaves in the extraction's folder.
    """
    copy = tmp_path_factory.mktemp("bleeder") / "project"
    copy.mkdir()
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True, check=True).stdout
    for name in filter(None, tracked.decode().split("\0")):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / name, copy / name)
    subprocess.run(["git", "apply", str(REPO / "tests" / "faults" / "bleeder_contact_removed.patch")],
                   cwd=copy, check=True)
    # python -m runs the patched swarf of the copy, not the one installed from the repository
    built = subprocess.run([sys.executable, "-m", "swarf.cli", "build", CELL, "--keep-committed"], cwd=copy,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    subprocess.run(["signoff", "extract", "signoff/swarf.toml", "-D", "wells=", "--out", "build/extraction", CELL],
                   cwd=copy, capture_output=True, text=True)
    flat = copy / "build" / "extraction" / "cells" / CELL / "flat.spice"
    if not flat.is_file():
        pytest.fail(f"signoff extract left no {flat.relative_to(copy)} in the faulted copy", pytrace=False)
    devices = []
    for number, line in logical_lines(flat, flat.name):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            devices.append((words[0], *device_line(words, f"{flat.name}:{number}")))
    return devices


def test_the_bleeder_fault_cuts_qb_from_both_bleeder_devices(kit, faulted):
    fingers = [nodes for _, nodes, model, _ in faulted
               if model == "sg13_lv_pmos" and nodes[0] == nodes[2] == nodes[3] != nodes[1]]
    capacitor, plates = {nodes[1] for nodes in fingers}, {nodes[0] for nodes in fingers}
    bases = {nodes[1] for _, nodes, model, _ in faulted if model == "npn13g2"}
    assert len(capacitor) == 1 and bases == capacitor, (capacitor, bases)
    qb = capacitor.pop()

    # The bleeder's fingers, MBN's two and MBP's one, are the switches with no diffusion on a supply
    # or on X, the capacitor's plate, which MNXY's three join to Y. Magic names the nets of this
    # netlist by place, so the supplies are found as the switches' bodies.
    switches = [(name, nodes) for name, nodes, model, _ in faulted
                if model.startswith("sg13_lv_") and not nodes[0] == nodes[2] == nodes[3]]
    supplies = {nodes[3] for _, nodes in switches}
    bleeders = [(name, nodes) for name, nodes in switches if not {nodes[0], nodes[2]} & (supplies | plates)]
    assert len(bleeders) == 3, bleeders
    for name, nodes in bleeders:
        assert qb not in nodes, f"{name} still reaches QB ({qb}) in the faulted netlist"
