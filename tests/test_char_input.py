import re
import shutil
from pathlib import Path

from swarf import char, cli
from swarf import kit as pdk

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "char"
STUB = "sw_bnd_stub_x1"
NETLIST = Path("build") / "extracted_wells" / f"{STUB}.spice"


def stub_project(tmp_path):
    """A project of the stub inverter alone, with its description, schematic and extracted netlist."""
    project = tmp_path / "project"
    shutil.copytree(REPO / "signoff", project / "signoff")
    (project / "cells").mkdir()
    for suffix in (".py", ".cdl"):
        shutil.copy(CASES / f"{STUB}{suffix}", project / "cells")
    (project / NETLIST).parent.mkdir(parents=True)
    shutil.copy(CASES / "inverter.spice", project / NETLIST)
    return project


def fewer_points(monkeypatch):
    # the stated slew and load stay on the grid
    monkeypatch.setattr(char, "SLEWS", (0.02e-9, char.STATED_SLEW))
    monkeypatch.setattr(char, "LOAD_SHARES", (0.125, 1))


# PROGRESS

def test_each_finished_job_gives_one_progress_line(tmp_path, monkeypatch, capsys, kit):
    project = stub_project(tmp_path)
    fewer_points(monkeypatch)
    monkeypatch.chdir(project)
    assert cli.main(["char", "--corner", "typ,slow"]) == 0
    captured = capsys.readouterr()
    progress = captured.err.splitlines()
    reported = re.findall(rf"^({STUB} at \w+: \d+ points in \d+ ngspice process(?:es)?), ", captured.out, re.M)
    assert len(progress) == 2 and len(reported) == 2
    assert sorted(re.sub(r", [\d.]+ s \([12] of 2\)$", "", line) for line in progress) == sorted(reported)
    assert captured.out.startswith("swarf char\n")


# KEEP COMMITTED

def test_keep_committed_leaves_the_committed_comparison_alone(tmp_path, monkeypatch, capsys, kit):
    project = stub_project(tmp_path)
    committed = project / "doc" / "compare" / f"{STUB}.rst"
    committed.parent.mkdir(parents=True)
    committed.write_text("a local edit\n")
    # the stub inverter stands in for the kit cell, and the comparison is only a line
    kit_netlist = tmp_path / "sg13g2_inv_8.spice"
    kit_netlist.write_text((CASES / "inverter.spice").read_text().replace(STUB, "sg13g2_inv_8"))
    monkeypatch.setattr(pdk, "cell_netlist", lambda root, cell, name, kit_root: kit_netlist)
    monkeypatch.setattr(char, "comparison", lambda *args: "comparison\n")
    fewer_points(monkeypatch)
    monkeypatch.chdir(project)
    assert cli.main(["char", "--corner", "typ", "--compare", "--keep-committed"]) == 0
    assert committed.read_text() == "a local edit\n"
    assert (project / "build" / "doc" / "compare" / f"{STUB}.rst").read_text() == "comparison\n"
    assert not (project / "lib").exists() and not (project / "verilog").exists()
    assert f"wrote build/doc/compare/{STUB}.rst" in capsys.readouterr().out
