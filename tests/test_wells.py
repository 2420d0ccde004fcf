import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pya
import pytest

from swarf import cli, wells
from swarf import kit as pdk
from swarf.netlist import read

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "wells"
CASE = "sw_bnd_well_case"
CELL = "sw_bnd_inv_x8"

# HAND CALCULATION
# doutcaparea_mod of ddnwpsub in the kit's diodes.lib, at xd = 0.
# Its area is in um2 and its pj in um, so cj is 70.13 aF/um2 and cjsw 471.3008 aF/um.
# The case's signal well is 8 by 5 um, 40 um2 and 26 um.
#   at 0 V      area       40 um2 * 70.13 aF/um2    =  2.8052 fF
#               perimeter  26 um * 471.3008 aF/um    = 12.2538 fF
#               total                                  15.0590 fF
# Charge from 0 to 1.2 V over 1.2 V, C0 * v / (1 - m) * ((1 + 1.2 / v) ** (1 - m) - 1) / 1.2
#               area       mj 0.3874, vj 0.3357 V     0.3357 / 0.6126 * (4.5746 ** 0.6126 - 1) / 1.2 = 0.70246
#               perimeter  mjsw 0.2843, php 0.6372 V  0.6372 / 0.7157 * (2.8832 ** 0.7157 - 1) / 1.2 = 0.84115
#               total      2.8052 * 0.70246 + 12.2538 * 0.84115 = 12.2778 fF
AREA_FF_PER_UM2 = 0.07013
PERIMETER_FF_PER_UM = 0.4713008
AREA_FACTOR = 0.70246
PERIMETER_FACTOR = 0.84115
CASE_ZERO_BIAS_FF = 15.0590
CASE_CAPACITANCE_FF = 12.2778


def by_hand(area, perimeter):
    return AREA_FF_PER_UM2 * area * AREA_FACTOR + PERIMETER_FF_PER_UM * perimeter * PERIMETER_FACTOR


def femtofarads(farads):
    """fF, since pytest.approx would pass any two values in F within its absolute 1e-12."""
    return farads * 1e15


@pytest.fixture
def root(tmp_path, monkeypatch, kit):
    """A project holding the case as its built GDS and Magic's netlist."""
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    (project / "signoff" / "swarf.toml").write_text("")
    (project / "cells").mkdir()

    # the case is drawn afresh, since no GDS is committed
    subprocess.run([sys.executable, str(CASES / "make_case.py"), str(tmp_path)], check=True)
    for folder, suffix in (("gds", "gds"), ("extracted", "spice")):
        (project / "build" / folder).mkdir(parents=True)
        shutil.copyfile(tmp_path / f"{CASE}.{suffix}", project / "build" / folder / f"{CASE}.{suffix}")
    monkeypatch.chdir(project)
    return project


def case_paths(root):
    return root / "build" / "gds" / f"{CASE}.gds", root / "build" / "extracted" / f"{CASE}.spice"


def add_well(root, left, gate_length):
    """One more NWell of 4 by 4 um off the supplies, holding a PMOS 2 um wide."""
    gds, netlist = case_paths(root)
    layout = pya.Layout()
    layout.read(str(gds))
    top = layout.cell(CASE)
    for layer, box in (((31, 0), (left, 0, left + 4, 4)), ((1, 0), (left + 1, 1, left + 3, 3)),
                       ((14, 0), (left + 0.8, 0.8, left + 3.2, 3.2)),
                       ((5, 0), (left + 2 - gate_length / 2, 0.8, left + 2 + gate_length / 2, 3.2))):
        top.shapes(layout.layer(*layer)).insert(pya.DBox(*box))
    layout.write(str(gds))

    # newer than the GDS, as signoff extract leaves it
    netlist.touch()


def add_pmos(netlist, body, length):
    text = netlist.read_text()
    line = f"X9 {body} qb {body} {body} sg13_lv_pmos w=2u l={length}u\n"
    netlist.write_text(text.replace(f".ends {CASE}", line + f".ends {CASE}"))


def error_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def nothing_written(root):
    assert not (root / "build" / "extracted_wells").exists() or not any((root / "build" / "extracted_wells").iterdir())
    assert not list((root / "build").rglob(".*"))


# CASE FROM tests/cases/wells

def test_signal_well_against_the_hand_calculation(root):
    [capacitor] = wells.well_capacitors(*case_paths(root), CASE)
    assert capacitor.net == "x"
    assert capacitor.area == pytest.approx(40.0)
    assert capacitor.perimeter == pytest.approx(26.0)
    assert femtofarads(capacitor.zero_bias) == pytest.approx(CASE_ZERO_BIAS_FF, rel=1e-4)
    assert femtofarads(capacitor.capacitance) == pytest.approx(CASE_CAPACITANCE_FF, rel=1e-4)
    assert femtofarads(capacitor.capacitance) == pytest.approx(by_hand(40.0, 26.0), rel=1e-4)


def test_sources_name_the_kit_model_and_parameters(root):
    [capacitor] = wells.well_capacitors(*case_paths(root), CASE)
    for source in (capacitor.capacitance_source, capacitor.zero_bias_source):
        assert "diodes.lib, subckt ddnwpsub, model doutcaparea_mod at xd = 0" in source
        assert "/" not in source.replace("aF/um", "")
    assert all(name in capacitor.capacitance_source for name in ("mj", "vj", "mjsw", "php"))
    assert all(name in capacitor.zero_bias_source for name in ("cj ", "cjsw"))


def test_charge_agrees_with_ngspice_on_the_kit_diode(root, tmp_path, kit):
    """The kit's ddnwpsub under ngspice, less its fixed corner term, takes the same charge."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the kit's diode cannot be simulated", pytrace=False)
    [capacitor] = wells.well_capacitors(*case_paths(root), CASE)
    deck = tmp_path / "well.sp"
    deck.write_text(f"""* well junction charge
.include "{kit / pdk.NGSPICE_MODELS / 'diodes.lib'}"
Vwell well 0 pwl(0 0 1n 1.2)
Xwell well 0 ddnwpsub ab=40p pb=26u
Vcorner corner 0 pwl(0 0 1n 1.2)
Xcorner corner 0 ddnwpsub ab=1e-30 pb=1e-30
.control
tran 1p 1n
let qwell = integ(-i(vwell))
let qcorner = integ(-i(vcorner))
meas tran well_charge find qwell at=1n
meas tran corner_charge find qcorner at=1n
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(well_charge|corner_charge)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(found) == {"well_charge", "corner_charge"}, run.stdout + run.stderr
    simulated = (float(found["well_charge"]) - float(found["corner_charge"])) / 1.2
    assert femtofarads(capacitor.capacitance) == pytest.approx(femtofarads(simulated), rel=5e-3)


def test_supply_well_gets_no_capacitor(root):
    capacitors, supply_wells, _ = wells.survey(*case_paths(root), CASE)
    assert [capacitor.net for capacitor in capacitors] == ["x"]
    assert [(well.supply, well.area, well.perimeter) for well in supply_wells] == [("VDD", 24.0, 20.0)]


def test_wells_are_paired_by_gate_area(root):
    add_well(root, 20, 0.4)
    add_pmos(case_paths(root)[1], "y", 0.4)
    capacitors = wells.well_capacitors(*case_paths(root), CASE)
    assert [(capacitor.net, capacitor.box.left, capacitor.gate_area) for capacitor in capacitors] == [
        ("x", 10, pytest.approx(0.4)), ("y", 20, pytest.approx(0.8))]


# COMMAND

def test_command_writes_the_netlist_with_one_capacitor(root, capsys):
    assert cli.main(["wells", CASE]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"{CASE}: build/extracted_wells/{CASE}.spice, build/reports/wells_{CASE}.txt"
    assert out[1] == f"{CASE}: NWell on x, 40.00 um2, 26.00 um, 12.28 fF over 0 to 1.2 V in the netlist, 15.06 fF at 0 V"

    magic = (root / "build" / "extracted" / f"{CASE}.spice").read_text().splitlines()
    written = (root / "build" / "extracted_wells" / f"{CASE}.spice").read_text().splitlines()
    assert written[0].startswith(f"* made by swarf wells {CASE} ")
    end = magic.index(f".ends {CASE}")
    assert written[1:] == magic[:end] + ["Cwell_x x VSS 1.22778e-14"] + magic[end:]
    assert (root / "build" / "reports" / f"wells_{CASE}.txt").is_file()
    assert not list((root / "build").rglob(".*"))


def test_a_failed_write_leaves_no_file(root, monkeypatch):
    def broken(*args):
        raise RuntimeError("report failed")

    monkeypatch.setattr(wells, "report", broken)
    with pytest.raises(RuntimeError, match="report failed"):
        wells.write_extracted_wells(CASE, root)
    nothing_written(root)
    assert not (root / "build" / "reports").exists() or not any((root / "build" / "reports").iterdir())


# REFUSALS

def test_missing_gds(root, capsys):
    case_paths(root)[0].unlink()
    assert cli.main(["wells", CASE]) == 1
    assert error_line(capsys) == f"swarf wells: {CASE}: no GDS at build/gds/{CASE}.gds (swarf build makes it)"
    nothing_written(root)


def test_missing_netlist(root, capsys):
    case_paths(root)[1].unlink()
    assert cli.main(["wells", CASE]) == 1
    assert error_line(capsys) == (f"swarf wells: {CASE}: no extracted netlist at build/extracted/{CASE}.spice "
                                  "(signoff extract makes it)")
    nothing_written(root)


def test_netlist_without_the_subcircuit(root, capsys):
    netlist = case_paths(root)[1]
    netlist.write_text(netlist.read_text().replace(f".subckt {CASE}", ".subckt sw_bnd_other"))
    assert cli.main(["wells", CASE]) == 1
    assert error_line(capsys) == f"swarf wells: build/extracted/{CASE}.spice holds no .subckt {CASE}, but sw_bnd_other"
    nothing_written(root)


def test_gds_without_the_cell(root, capsys):
    other = "sw_bnd_other"
    gds, netlist = case_paths(root)
    gds.rename(gds.with_name(f"{other}.gds"))
    netlist.with_name(f"{other}.spice").write_text(netlist.read_text().replace(CASE, other))
    assert cli.main(["wells", other]) == 1
    assert error_line(capsys) == f"swarf wells: build/gds/{other}.gds holds no cell {other} (top cells: {CASE})"
    nothing_written(root)


def test_two_wells_and_one_body_net(root, capsys):
    add_well(root, 20, 0.2)
    assert cli.main(["wells", CASE]) == 1
    error = error_line(capsys)
    assert error.startswith(f"swarf wells: {CASE}: 2 NWells off the supplies and 1 PMOS body nets off them "
                            "cannot be paired one to one")
    assert "x 10.00 to 18.00" in error and "x 20.00 to 24.00" in error and "body nets: x (0.4 um2" in error
    nothing_written(root)


def test_one_well_and_two_body_nets(root, capsys):
    add_pmos(case_paths(root)[1], "y", 0.2)
    assert cli.main(["wells", CASE]) == 1
    error = error_line(capsys)
    assert "1 NWells off the supplies and 2 PMOS body nets off them cannot be paired" in error
    assert "x (0.4 um2 of PMOS gate), y (0.4 um2 of PMOS gate)" in error
    nothing_written(root)


def test_two_wells_of_equal_gate_area(root, capsys):
    add_well(root, 20, 0.2)
    add_pmos(case_paths(root)[1], "y", 0.2)
    assert cli.main(["wells", CASE]) == 1
    assert "matches 2 PMOS body nets within 2% of gate area, not one" in error_line(capsys)
    nothing_written(root)


# 12.25 and 12.5 um2 are exact in binary, and 2% of 12.5 rounds to 0.25 exactly, so these
# cases sit at the tolerance and just past it, with the larger area on either side.
@pytest.mark.parametrize("drawn, extracted, paired", [
    (12.5, 12.25, True), (12.25, 12.5, True), (12.5, 12.24, False), (12.24, 12.5, False)])
def test_gate_area_at_the_tolerance(drawn, extracted, paired):
    assert wells.GATE_TOLERANCE * 12.5 == 12.5 - 12.25
    well = wells.DrawnWell(pya.DBox(10, 0, 18, 5), 40.0, 26.0, drawn, "")
    if paired:
        assert wells.pair([well], {"x": extracted}, CASE) == [(well, "x")]
    else:
        with pytest.raises(wells.WellError, match="matches 0 PMOS body nets within 2% of gate area, not one"):
            wells.pair([well], {"x": extracted}, CASE)


def test_gate_area_that_disagrees(root, capsys):
    netlist = case_paths(root)[1]
    netlist.write_text(netlist.read_text().replace("w=2u l=0.2u", "w=3u l=0.2u"))
    assert cli.main(["wells", CASE]) == 1
    assert "matches 0 PMOS body nets within 2% of gate area, not one" in error_line(capsys)
    nothing_written(root)


def test_well_whose_tap_reaches_no_supply_label(root, capsys):
    gds = case_paths(root)[0]
    layout = pya.Layout()
    layout.read(str(gds))
    labels = layout.cell(CASE).shapes(layout.layer(8, 25))
    next(shape for shape in labels.each() if shape.text_string == "VDD").delete()
    layout.write(str(gds))
    case_paths(root)[1].touch()
    assert cli.main(["wells", CASE]) == 1
    assert "2 NWells off the supplies and 1 PMOS body nets off them" in error_line(capsys)
    nothing_written(root)


def test_netlist_older_than_the_gds(root, capsys):
    gds, netlist = case_paths(root)
    os.utime(netlist, (gds.stat().st_mtime - 60, gds.stat().st_mtime - 60))
    assert cli.main(["wells", CASE]) == 1
    assert error_line(capsys) == (f"swarf wells: build/extracted/{CASE}.spice is older than build/gds/{CASE}.gds, "
                                  "so it may not be the cell as drawn (signoff extract makes it anew)")
    nothing_written(root)


def test_netlist_that_already_holds_the_wells(root, capsys):
    """With extracted set, signoff extract copies our netlist over Magic's."""
    assert cli.main(["wells", CASE]) == 0
    netlist = case_paths(root)[1]
    netlist.write_text(f"* {CASE}, extracted by the project\n"
                       + (root / "build" / "extracted_wells" / f"{CASE}.spice").read_text())
    before = (root / "build" / "extracted_wells" / f"{CASE}.spice").read_bytes()
    capsys.readouterr()
    assert cli.main(["wells", CASE]) == 1
    assert error_line(capsys) == (f"swarf wells: build/extracted/{CASE}.spice is not Magic's netlist: its first line "
                                  f"reads '* {CASE}, extracted by the project' (signoff extract writes the project's "
                                  "own where extracted is set)")
    assert (root / "build" / "extracted_wells" / f"{CASE}.spice").read_bytes() == before


def test_unreadable_pmos_line(root, capsys):
    netlist = case_paths(root)[1]
    netlist.write_text(netlist.read_text().replace("w=2u l=0.2u", "w=2u l=short"))
    assert cli.main(["wells", CASE]) == 1
    assert error_line(capsys) == f"swarf wells: build/extracted/{CASE}.spice: X1 has no readable w, l and m"


# THE CELL AS BUILT

def test_cell_as_built(tmp_path, kit):
    gds, netlist = REPO / "build" / "gds" / f"{CELL}.gds", REPO / "build" / "extracted" / f"{CELL}.spice"
    missing = [str(path.relative_to(REPO)) for path in (gds, netlist) if not path.is_file()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}, which make extract writes", pytrace=False)
    [capacitor] = wells.well_capacitors(gds, netlist, CELL)
    assert capacitor.net == "x"
    assert capacitor.gate_area == pytest.approx(wells.body_nets(read(netlist, CELL, CELL))["x"], rel=0.02)
    assert femtofarads(capacitor.capacitance) == pytest.approx(by_hand(capacitor.area, capacitor.perimeter), rel=1e-4)

    for folder, path in (("gds", gds), ("extracted", netlist)):
        (tmp_path / "build" / folder).mkdir(parents=True)
        shutil.copyfile(path, tmp_path / "build" / folder / path.name)
    written, _, _ = wells.write_extracted_wells(CELL, tmp_path)
    lines = written.read_text().splitlines()
    assert [line for line in lines if line.startswith("Cwell")] == [f"Cwell_x x VSS {capacitor.capacitance:.6g}"]
    assert lines[lines.index(f"Cwell_x x VSS {capacitor.capacitance:.6g}") + 1].lower().startswith(".ends")
