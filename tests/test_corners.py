import shutil
from pathlib import Path

import pytest

from swarf import cell as cells
from swarf import char, cli, liberty
from swarf.corners import CornerError, chosen, read_corners

from test_char_input import CASES, STUB, edit, no_run, small_kit, stub_project  # noqa: F401

REPO = Path(__file__).resolve().parent.parent
COLD = """
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 25
hbt = "wcs"
lib = ["lib/swarf_slow_1p08V_25C.lib"]
"""


def project_with(tmp_path, added):
    """The project's signoff/ with these corners in place of the ones that signoff/swarf.toml adds."""
    project = tmp_path / "project"
    shutil.copytree(REPO / "signoff", project / "signoff")
    path = project / "signoff" / "swarf.toml"
    head, _, rest = path.read_text().partition("[[corner]]\nname = \"slow_cold\"")
    assert rest, "signoff/swarf.toml adds no corner slow_cold"
    path.write_text(head + added + rest.partition("\n\n")[2])
    return project


# CORNERS OF THE SPECIFICATION AND ADDED ONES

def test_the_project_adds_a_slow_view_at_25_c():
    corners = {corner.name: corner for corner in read_corners(REPO, added=True)}
    assert list(corners) == ["typ", "slow", "slow_cold"]
    cold = corners["slow_cold"]
    assert (cold.process, cold.vdd, cold.temp, cold.hbt, cold.added) == ("ss", 1.08, 25, "wcs", True)
    assert not corners["slow"].added
    assert [liberty.library_name(corner) for corner in corners.values()] == \
        ["swarf_typ_1p20V_25C", "swarf_slow_1p08V_125C", "swarf_slow_1p08V_25C"]


def test_the_specification_alone_without_added():
    assert [corner.name for corner in read_corners(REPO)] == ["typ", "slow"]


def test_an_added_corner_is_chosen_by_name(tmp_path):
    project = project_with(tmp_path, COLD)
    corners = read_corners(project, added=True)
    assert [corner.name for corner in chosen(corners, "slow_cold,typ")] == ["typ", "slow_cold"]
    with pytest.raises(CornerError, match="no corner cold in signoff/swarf.limits.toml or signoff/swarf.toml"):
        chosen(corners, "cold")


def test_a_corner_that_gives_a_file_alone_adds_no_corner(tmp_path):
    project = project_with(tmp_path, "")
    assert [corner.name for corner in read_corners(project, added=True)] == ["typ", "slow"]


def test_an_added_corner_without_its_process_fails(tmp_path):
    project = project_with(tmp_path, COLD.replace('process = "ss"\n', ""))
    with pytest.raises(CornerError, match="signoff/swarf.toml: a corner lacks process"):
        read_corners(project, added=True)


def test_a_process_the_kit_does_not_name_fails(tmp_path):
    project = project_with(tmp_path, COLD.replace('process = "ss"', 'process = "xx"'))
    cold = read_corners(project, added=True)[-1]
    with pytest.raises(CornerError, match="the process xx is none of tt, ss, ff"):
        liberty.library_name(cold)


# CHARACTERISATION AT AN ADDED CORNER

def test_the_kit_liberty_is_sought_at_the_specifications_corners_alone(tmp_path):
    # the kit ships no Liberty at ss, 1.08 V and 25 C, and small_kit holds none either
    root = small_kit(tmp_path, True, True, True)
    corners = read_corners(REPO, added=True)
    char.check_nearest(root, cells.load(STUB, CASES), corners, {}, compare=True)
    with pytest.raises(liberty.LibertyError, match="no Liberty for the corner slow_cold at 1.08 V and 25 C"):
        liberty.kit_file(root, corners[-1])


def test_compare_at_an_added_corner_alone_fails_before_any_run(tmp_path, monkeypatch, capsys, no_run, kit):
    project = stub_project(tmp_path)
    monkeypatch.chdir(project)
    assert cli.main(["char", "--corner", "slow_cold", "--compare"]) == 1
    assert capsys.readouterr().err.splitlines()[0] == (
        "swarf char: --compare needs a corner of signoff/swarf.limits.toml, where the kit ships its Liberty, and "
        "--corner slow_cold names none")
