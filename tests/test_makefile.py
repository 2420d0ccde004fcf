import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CELL = "sw_bnd_inv_x8"

# every file that a stage reads or writes, oldest first, as a whole run leaves them
BLOCK_RESULTS = "build/block/results/ihp-sg13g2/swarf_block/base"
ORDER = ["pyproject.toml", "swarf/char.py", "swarf/build.py", "decks/swarf_double.py", f"cells/{CELL}.py",
         f"cells/{CELL}.cdl",
         "signoff/swarf.toml", "signoff/swarf.limits.toml", "block/config.mk", "lef/swarf_site.lef",
         f"lef/{CELL}.lef", "lib/swarf_typ_1p20V_25C.lib", ".venv/.installed", "build/stamps/build",
         f"build/gds/{CELL}.gds", "build/cells.gds", "build/stamps/extract", "build/stamps/char",
         "build/stamps/datasheet",
         "build/reports/flips.txt", "build/reports/abut.txt", "build/reports/abut_figures.txt",
         f"{BLOCK_RESULTS}/6_final.odb", f"{BLOCK_RESULTS}/6_final.gds", "build/reports/drc.txt",
         "build/reports/deck_figures.txt"]
ABUT = ".venv/bin/swarf qa abut > build/reports/abut_figures.txt"
DECK = (".venv/bin/swarf drc --deck-only build/cells.gds build/flips/swarf_flips.gds "
        f"{BLOCK_RESULTS}/6_final.gds > build/reports/deck_figures.txt")


@pytest.fixture
def finished(tmp_path):
    """A project as a whole run leaves it, with empty files standing in for the real ones."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH", pytrace=False)
    shutil.copyfile(REPO / "Makefile", tmp_path / "Makefile")
    for number, name in enumerate(ORDER):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.touch()
        os.utime(path, (1_000_000 + number, 1_000_000 + number))
    return tmp_path


def planned(root, target, **variables):
    """The commands that make would run for target, without running them."""
    done = subprocess.run(["make", "-n", target, *(f"{key}={value}" for key, value in variables.items())],
                          cwd=root, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    return [line for line in done.stdout.splitlines() if not line.startswith(("echo", "make"))]


def touch(root, name):
    os.utime(root / name, (2_000_000, 2_000_000))


@pytest.mark.parametrize("target", ["build", "extract", "char", "datasheet", "qa", "block"])
def test_a_finished_run_has_nothing_to_do(finished, target):
    assert planned(finished, target) == []


def test_the_sign_off_always_runs_again(finished):
    assert planned(finished, "signoff") == ["signoff run signoff/swarf.toml"]


def test_a_changed_schematic_extracts_again_without_building(finished):
    commands = planned(finished, "char")
    assert commands == []
    touch(finished, f"cells/{CELL}.cdl")
    commands = planned(finished, "char")
    assert not any("swarf build" in command for command in commands)
    assert "signoff extract signoff/swarf.toml -D wells=" in commands
    assert any(command.startswith(".venv/bin/swarf char") for command in commands)


def test_a_changed_layout_extracts_and_runs_the_abutment_gate_again(finished):
    flow, _ = stand_in_flow(finished)
    touch(finished, f"build/gds/{CELL}.gds")
    assert "signoff extract signoff/swarf.toml -D wells=" in planned(finished, "extract")
    assert ABUT in planned(finished, "qa", FLOW_HOME=flow)


@pytest.mark.parametrize("changed", [f"lef/{CELL}.lef", "signoff/swarf.toml", "decks/swarf_double.py"])
def test_what_the_abutment_check_reads_brings_its_gate_back(finished, changed):
    # a LEF places and routes the block again too
    flow, _ = stand_in_flow(finished)
    touch(finished, changed)
    assert ABUT in planned(finished, "qa", FLOW_HOME=flow)


def test_a_changed_description_builds_again(finished):
    touch(finished, f"cells/{CELL}.py")
    assert ".venv/bin/swarf build all --keep-committed" in planned(finished, "build")


def test_the_stages_leave_the_committed_views_alone_unless_told(finished):
    touch(finished, "swarf/char.py")
    assert ".venv/bin/swarf char --corner typ,slow,slow_cold --compare --keep-committed" in planned(finished, "char")
    assert ".venv/bin/swarf char --corner typ,slow,slow_cold --compare " in planned(finished, "char", BUILD_FLAGS="")
    assert ".venv/bin/swarf datasheet all --keep-committed" in planned(finished, "datasheet")
    assert ".venv/bin/swarf datasheet all " in planned(finished, "datasheet", BUILD_FLAGS="")


# DATASHEETS

DATASHEET = ".venv/bin/swarf datasheet all --keep-committed"


@pytest.mark.parametrize("changed", ["lib/swarf_typ_1p20V_25C.lib", f"cells/{CELL}.cdl", "signoff/swarf.toml",
                                     "build/stamps/char"])
def test_a_changed_input_writes_the_datasheets_again_without_characterising(finished, changed):
    touch(finished, changed)
    commands = planned(finished, "datasheet")
    assert DATASHEET in commands
    if changed.startswith(("lib/", "build/")):
        assert not any(" char " in command for command in commands)


def test_a_changed_bench_writes_the_datasheets_again(finished):
    bench = finished / "benches" / "safety.sp"
    bench.parent.mkdir()
    bench.touch()
    assert DATASHEET in planned(finished, "datasheet")


def test_a_commit_writes_the_datasheets_again(finished):
    # the datasheet names the commit that last changed each input, which a commit can move
    subprocess.run(["git", "init", "-q"], cwd=finished, check=True)
    assert planned(finished, "datasheet") == []
    subprocess.run(["git", "-c", "user.name=swarf tests", "-c", "user.email=tests@swarf.invalid", "commit", "-q",
                    "--allow-empty", "-m", "a commit"], cwd=finished, check=True)
    assert DATASHEET in planned(finished, "datasheet")


def test_the_sign_off_waits_for_the_datasheets(finished):
    flow, _ = stand_in_flow(finished)
    bench = finished / "benches" / "safety.sp"
    bench.parent.mkdir()
    bench.touch()
    log, environment = stand_ins(finished)
    done = subprocess.run(["make", "signoff", f"FLOW_HOME={flow}"], cwd=finished, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert log.read_text().splitlines() == ["swarf datasheet all --keep-committed", "signoff run signoff/swarf.toml"]


def stand_ins(root):
    """swarf and signoff as scripts that log their arguments and print clean gate figures, the first on PATH."""
    log = root / "commands.log"
    for folder in (root / ".venv" / "bin", root / "stand_in"):
        folder.mkdir(parents=True, exist_ok=True)
    for path in (root / ".venv" / "bin" / "swarf", root / "stand_in" / "signoff"):
        path.write_text(f'#!/bin/sh\necho "{path.name} $*" >> {log}\n'
                        "printf 'kit_drc_violations = 0\\nabut_failures = 0\\nabut_not_run = 0\\n"
                        "deck_violations = 0\\ndeck_not_run = 0\\n'\n")
        path.chmod(0o755)
    environment = dict(os.environ, PATH=f"{root / 'stand_in'}{os.pathsep}{os.environ['PATH']}")
    return log, environment


def test_a_build_that_draws_the_same_layout_extracts_nothing_again(finished):
    log, environment = stand_ins(finished)
    # swarf build has left the GDS as it was, so the build stamp is now newer than the GDS
    touch(finished, f"cells/{CELL}.py")
    done = subprocess.run(["make", "extract"], cwd=finished, env=environment, capture_output=True, text=True,
                          check=False)
    assert done.returncode == 0, done.stderr
    assert log.read_text().splitlines() == ["swarf build all --keep-committed"]


@pytest.mark.parametrize("printed", ["kit_drc_violations = 3\\nabut_failures = 3\\nabut_not_run = 0",
                                     "kit_drc_violations = 0\\nabut_failures = 1\\nabut_not_run = 0",
                                     "abut_failures = 0\\nabut_not_run = 1"])
def test_a_failed_abutment_gate_leaves_no_figures_behind(finished, printed):
    (finished / "build" / "reports" / "abut_figures.txt").unlink()
    swarf = finished / ".venv" / "bin" / "swarf"
    swarf.parent.mkdir(parents=True)
    swarf.write_text(f"#!/bin/sh\nprintf '{printed}\\n'\n")
    swarf.chmod(0o755)
    done = subprocess.run(["make", "qa"], cwd=finished, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert not (finished / "build" / "reports" / "abut_figures.txt").exists()
    assert planned(finished, "qa")


@pytest.mark.parametrize("report, gates", [("build/reports/flips.txt", [ABUT, DECK]),
                                           ("build/reports/abut.txt", [ABUT, DECK]),
                                           ("build/reports/drc.txt", [DECK])])
@pytest.mark.parametrize("change", ["rewritten", "removed"])
def test_a_report_changed_after_its_figures_brings_its_gate_back(finished, report, gates, change):
    # a run by hand after the gate, as swarf qa flips, swarf qa abut or swarf drc leaves it
    if change == "rewritten":
        touch(finished, report)
    else:
        (finished / report).unlink()
    commands = planned(finished, "qa")
    assert [command for command in commands if command.startswith(".venv/bin/swarf")] == gates


def test_a_failed_hand_run_after_a_passed_gate_fails_the_gate(finished):
    figures = finished / "build" / "reports" / "abut_figures.txt"
    figures.write_text("kit_drc_violations = 0\nabut_failures = 0\nabut_not_run = 0\n")
    os.utime(figures, (1_500_000, 1_500_000))
    touch(finished, "build/reports/abut.txt")
    swarf = finished / ".venv" / "bin" / "swarf"
    swarf.parent.mkdir(parents=True)
    swarf.write_text("#!/bin/sh\necho 'abut_failures = 0'\necho 'abut_not_run = 73'\nexit 1\n")
    swarf.chmod(0o755)
    done = subprocess.run(["make", "qa"], cwd=finished, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "Nothing to be done" not in done.stdout
    assert not figures.exists()


@pytest.mark.parametrize("printed", ["deck_violations = 1\ndeck_not_run = 0", "deck_violations = 0\ndeck_not_run = 1"])
def test_a_failed_deck_gate_leaves_no_figures_behind(finished, printed):
    figures = finished / "build" / "reports" / "deck_figures.txt"
    figures.unlink()
    swarf = finished / ".venv" / "bin" / "swarf"
    swarf.parent.mkdir(parents=True)
    swarf.write_text(f"#!/bin/sh\nprintf '{printed}\\n'\n")
    swarf.chmod(0o755)
    done = subprocess.run(["make", "qa"], cwd=finished, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert not figures.exists()


def stand_in_flow(root):
    """A flow folder whose Makefile only logs the goal and the design it was given."""
    flow = root / "flow"
    flow.mkdir()
    log = root / "flow.log"
    (flow / "Makefile").write_text(f"finish:\n\techo \"$(MAKECMDGOALS) $(DESIGN_CONFIG)\" >> {log}\n")
    return flow, log


@pytest.mark.parametrize("changed", ["block/config.mk", f"lef/{CELL}.lef", "lib/swarf_typ_1p20V_25C.lib",
                                     f"build/gds/{CELL}.gds"])
def test_a_changed_input_of_the_block_runs_the_whole_flow_once_in_a_fresh_folder(finished, changed):
    flow, log = stand_in_flow(finished)
    stale = finished / BLOCK_RESULTS / "5_route.odb"
    stale.touch()
    touch(finished, changed)
    done = subprocess.run(["make", "block", f"FLOW_HOME={flow}"], cwd=finished, capture_output=True, text=True,
                          check=False)
    assert done.returncode == 0, done.stderr
    assert log.read_text().splitlines() == ["finish block/config.mk"]
    assert not stale.exists()


def test_the_sign_off_waits_for_the_block(finished):
    flow, log = stand_in_flow(finished)
    touch(finished, "block/config.mk")
    log_swarf, environment = stand_ins(finished)
    done = subprocess.run(["make", "signoff", f"FLOW_HOME={flow}"], cwd=finished, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert log.read_text().splitlines() == ["finish block/config.mk"]
    # the deck judges the new block before the sign-off
    assert log_swarf.read_text().splitlines() == [
        f"swarf drc --deck-only build/cells.gds build/flips/swarf_flips.gds {BLOCK_RESULTS}/6_final.gds",
        "signoff run signoff/swarf.toml"]


# CI STAGE TIMES
# .ci/run times each stage from its line "=== STAGE: ...", named by the words before the colon.

def test_every_stage_heads_its_work_with_a_line_that_ci_can_time():
    headers = re.findall(r'@echo "=== ([^"]*)"', (REPO / "Makefile").read_text())
    names = [header.split(":", 1)[0] for header in headers]
    assert all(":" in header for header in headers), headers
    assert len(names) == len(set(names)), names
    assert {"build", "extract", "char", "datasheet", "qa", "deck", "block", "signoff"} <= set(names)
