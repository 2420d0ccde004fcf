import re

import pytest

from swarf import liberty
from swarf.corners import Corner

CELL = "sw_bnd_stub_x1"
PORTS = ["Y", "A", "VDD", "VSS"]
TYPICAL = Corner("typ", "tt", "typ", 1.2, 25)
LIBRARY = "swarf_typ_1p20V_25C"

# GRID AND TABLES
# Each table holds its own values, in ns and pJ as the library should give them, so that a
# scaled, swapped or shared table shows.
SLEWS_NS = [0.02, 0.16]
LOADS_PF = [0.01, 0.5]
TABLES_NS = {
    "cell_rise": [[0.031, 0.212], [0.047, 0.236]],
    "rise_transition": [[0.018, 0.305], [0.052, 0.318]],
    "cell_fall": [[0.027, 0.181], [0.044, 0.203]],
    "fall_transition": [[0.015, 0.262], [0.049, 0.277]],
}
TABLES_PJ = {
    "rise_power": [[0.0121, 0.0134], [0.0158, 0.0169]],
    "fall_power": [[0.0087, 0.0093], [0.0112, 0.0125]],
}


def scaled(rows, factor):
    return [[value * factor for value in row] for row in rows]


def result(rise, fall):
    """One inverting arc from A to Y, and A's low, middle and high capacitance on each edge, in F."""
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate",
           **{kind: scaled(rows, 1e-9) for kind, rows in TABLES_NS.items()},
           **{kind: scaled(rows, 1e-12) for kind, rows in TABLES_PJ.items()}}
    return {"name": CELL, "slews": [slew * 1e-9 for slew in SLEWS_NS], "loads": [load * 1e-12 for load in LOADS_PF],
            "arcs": [arc], "leakage": {"!A": 100e-12, "A": 300e-12},
            "capacitance": {"A": {"rise": rise, "fall": fall}}}


def written(rise=(1e-15, 2e-15, 3e-15), fall=(1e-15, 2e-15, 3e-15)):
    text = liberty.library_text(TYPICAL, [(result(list(rise), list(fall)), 300e-12, 1.0, {"Y": "!A"}, PORTS)])
    body = liberty.group(text, "library", LIBRARY)
    assert body is not None
    return body


def pin(body, name):
    found = liberty.group(liberty.group(body, "cell", CELL), "pin", name)
    assert found is not None, name
    return found


def listed(body, name):
    """The rows of a quoted list such as index_1 or values, read apart from swarf."""
    found = re.search(rf"\b{name}\s*\(([^;]*)\);", body)
    assert found is not None, name
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found[1])]


# INPUT CAPACITANCE

@pytest.mark.parametrize("rise, fall", [
    ((1.1e-15, 1.2e-15, 1.3e-15), (2.1e-15, 2.2e-15, 2.4e-15)),
    ((2.1e-15, 2.2e-15, 2.4e-15), (1.1e-15, 1.2e-15, 1.3e-15)),
], ids=["fall larger", "rise larger"])
def test_rise_and_fall_capacitance_are_written_apart(rise, fall):
    body = written(rise, fall)
    assert re.search(r"capacitive_load_unit \(1, pf\);", body)
    a = pin(body, "A")
    where = f"pin A of {CELL}"
    assert liberty.attribute(a, "rise_capacitance", where) == pytest.approx(rise[1] * 1e12, rel=1e-6)
    assert liberty.attribute(a, "fall_capacitance", where) == pytest.approx(fall[1] * 1e12, rel=1e-6)
    assert liberty.attribute(a, "capacitance", where) == pytest.approx((rise[1] + fall[1]) / 2 * 1e12, rel=1e-6)
    for edge, values in (("rise", rise), ("fall", fall)):
        found = re.search(rf"\b{edge}_capacitance_range \(([^,]+), ([^)]+)\);", a)
        assert found is not None, edge
        assert [float(found[1]), float(found[2])] == pytest.approx([values[0] * 1e12, values[2] * 1e12], rel=1e-6)


# TABLE UNITS

def test_tables_read_back_in_ns_and_pj():
    body = written()
    assert re.search(r'time_unit : "1ns";', body)
    y = pin(body, "Y")
    timing = liberty.group(y, "timing", "")
    power = liberty.group(y, "internal_power", "")
    assert timing is not None and power is not None
    assert liberty.attribute(pin(body, "A"), "max_transition", f"pin A of {CELL}") == pytest.approx(SLEWS_NS[-1])
    for group, template, tables in ((timing, f"{CELL}_timing", TABLES_NS), (power, f"{CELL}_energy", TABLES_PJ)):
        for kind, rows in tables.items():
            table = liberty.group(group, kind, template)
            assert table is not None, kind
            assert listed(table, "index_1") == [pytest.approx(SLEWS_NS)], kind
            assert listed(table, "index_2") == [pytest.approx(LOADS_PF)], kind
            assert listed(table, "values") == [pytest.approx(row) for row in rows], kind
