import csv
import json
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from swarf import cell as cells
from swarf import kit, liberty, logic, runs, svg
from swarf.config import extracted_netlist, schematic
from swarf.corners import read_corners
from swarf.fragments import STATED_SLEW, kit_fragment_path
from swarf.kit_liberty import KitLibertyError, cell_pins, interpolated, kit_figures, kit_leakage, kit_library
from swarf.project import MARKER, Outputs, SwarfError, shown, worst
from swarf.rst import section, table

FOLDER = Path("doc") / "datasheets"
BUILT = Path("build")
LIBRARY_FOLDER = Path("lib")
KIT_EXTRACTED = Path("build") / "extracted"

# the loads of every delay and slew, as shares of the design load
SHARES = (0.1, 0.125, 0.25, 0.5, 1, 2, 4)

# signoff's spec rows on the npn13G2, and the run of its spec group that the datasheet reads
SAFETY_ROWS = ("vce_peak", "veb_reverse_peak", "ic_peak_per_emitter", "q1_share", "npn_rise_ratio")
VARIANT = "datasheet"
VALUES = ("row", "where", "value", "unit", "netlist")

# the committed files that each kind of figure is made from, beside the cell's own
BENCH_FILES = ("swarf/char.py",)

# the layout rules recommend at most this many npn13G2 emitters on a chip (npn13G2.bR)
CHIP_EMITTERS = 4000

COLOURS = ("black", "#1f77b4", "#2ca02c", "#d62728", "#9467bd")
ROLES = {"nearest": "the nearest cell of the same function and drive",
         "compared": "the kit cell nearest in input capacitance",
         "buffer": "the nearest kit buffer"}
TIMING = (("delay", "cell_rise", "cell_fall", "Delay"), ("slew", "rise_transition", "fall_transition", "Output slew"))
EDGES = (("rise", "rising"), ("fall", "falling"))


class DatasheetError(SwarfError):
    pass


# HISTORY

def git(root, *words):
    try:
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise DatasheetError("git is not on PATH, so the commit of each figure cannot be read") from None
    if done.returncode != 0:
        said = [line.strip() for line in done.stderr.splitlines() if line.strip()]
        raise DatasheetError(f"git cannot read the project's history: {said[-1] if said else done.returncode}")
    return done.stdout


def check_history(root):
    """A clone with its whole history, since a shallow one dates every file to its first commit."""
    if git(root, "rev-parse", "--is-shallow-repository").strip() == "true":
        raise DatasheetError("the project is a shallow clone, whose history cannot give the commit that last "
                             "changed each figure's files; fetch it whole (git fetch --unshallow)")


def last_commit(root, paths):
    """The commit that last changed paths, or None while one of them has changes not yet committed.

    Seven characters always, so that a datasheet written afresh in another clone is the same file.
    """
    if git(root, "status", "--porcelain", "--", *paths).strip():
        return None
    found = git(root, "log", "-1", "--format=%H", "--", *paths).strip()
    return found[:7] or None


@dataclass
class Source:
    name: str
    command: str
    files: list
    commit: str = None

    @property
    def stated(self):
        return self.commit or "not committed"

    def notes(self):
        files = ", ".join(self.files)
        when = (f"at {self.commit}, the last commit of {files}" if self.commit
                else f"with changes to {files} not yet committed")
        return [f"{self.name}: {self.command},", f"{when}."]


# INPUTS

@dataclass
class KitCell:
    name: str
    role: str
    output: str
    pin: str
    function: object
    figures: dict  # the kit's Liberty figures, by corner
    bench: dict  # our bench's result, by corner


@dataclass
class Safety:
    row: str
    limit: str
    unit: str
    worst: dict  # corner: (value, where)
    status: str


@dataclass
class Sheet:
    description: object
    output: str
    pin: str
    function: object
    corners: list
    ours: dict  # our Liberty figures, by corner
    kits: list
    safety: list
    sources: dict = field(default_factory=dict)
    alone: list = field(default_factory=list)  # corners of signoff/swarf.toml, where the kit ships no Liberty

    @property
    def loads(self):
        return [share * self.description.design_load * 1e-12 for share in SHARES]


def one_arc(name, functions, where):
    """The output, input and function of a cell of one input and one output."""
    if len(functions) != 1:
        raise DatasheetError(f"{where} has {len(functions)} outputs; the datasheet takes a cell of one output")
    output, text = next(iter(functions.items()))
    function = logic.parse(text, where)
    if len(function.inputs) != 1:
        raise DatasheetError(f"{where}: {output} = {text} reads {len(function.inputs)} inputs; the datasheet "
                             "takes a cell of one input")
    return output, function.inputs[0], function


def our_liberty(root, description, corner, output, pin, function):
    path = root / LIBRARY_FOLDER / f"{liberty.library_name(corner)}.lib"
    where = shown(path, root)
    if not path.is_file():
        raise DatasheetError(f"no Liberty {where} at {corner.name}; make views writes it from the signed-off netlist")
    try:
        _, body = kit_library(path)
        for attribute, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            found = liberty.attribute(body, attribute, where)
            if abs(found - value) > 1e-6:
                raise DatasheetError(f"{where} gives {attribute} {found:g}, where the corner {corner.name} "
                                     f"takes {value:g}")
        return kit_figures(path, description.name, output, pin, function)
    except (KitLibertyError, liberty.LibertyError) as error:
        raise DatasheetError(f"{where} cannot serve: {error}") from None


def kit_cells(description):
    return [(description.nearest, "nearest"), *((name, "compared") for name in description.compared),
            *([(description.buffer, "buffer")] if description.buffer else [])]


def kit_liberty_of(kit_root, description, kit_cell, role, corners):
    """A kit cell's function and its own Liberty figures at every corner."""
    figures, arc = {}, None
    for corner in corners:
        try:
            path = liberty.kit_file(kit_root, corner)
            inputs, functions = cell_pins(path, kit_cell)
        except (KitLibertyError, liberty.LibertyError) as error:
            raise DatasheetError(f"cells/{description.name}.py names the kit cell {kit_cell}, but {error}") from None
        arc = one_arc(kit_cell, functions, f"the kit's {kit_cell}")
        try:
            figures[corner.name] = kit_figures(path, kit_cell, *arc)
        except (KitLibertyError, liberty.LibertyError) as error:
            raise DatasheetError(str(error)) from None
    return KitCell(kit_cell, role, *arc, figures, {})


def bench_result(root, name, kit_cell, corner, output, pin):
    """The result of the kit cell on our bench beside our cell, newer than its netlist, at the corner's conditions."""
    path = kit_fragment_path(root, name, kit_cell, corner.name)
    where = shown(path, root)
    remedy = f"swarf char --corner {corner.name} --compare {name} makes it"
    if not path.is_file():
        raise DatasheetError(f"no bench result of {kit_cell} beside {name} at {corner.name} ({where}); {remedy}")
    netlist = root / KIT_EXTRACTED / f"{kit_cell}.spice"
    if not netlist.is_file() or netlist.stat().st_mtime > path.stat().st_mtime:
        raise DatasheetError(f"{where} is older than {shown(netlist, root)}, or that netlist is gone; {remedy}")
    try:
        result = json.loads(path.read_text())
        if result["name"] != kit_cell or result["vdd"] != corner.vdd or result["temp"] != corner.temp:
            raise DatasheetError(f"{where} holds {result['name']} at {result['vdd']} V and {result['temp']} C, "
                                 f"not {kit_cell} at the corner {corner.name}")
        arcs = [arc for arc in result["arcs"] if arc["output"] == output and arc["pin"] == pin]
        if len(arcs) != 1:
            raise DatasheetError(f"{where} holds {len(arcs)} arcs from {pin} to {output}, not one")
        tables = {kind: (np.array(result["slews"]), np.array(result["loads"]), np.array(arcs[0][kind], dtype=float))
                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        capacitance = {sense: float(result["capacitance"][pin][sense][1]) for sense in ("rise", "fall")}
        leakage = {when: float(power) for when, power in result["leakage"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, IndexError) as error:
        raise DatasheetError(f"{where} cannot be read: {type(error).__name__} {error}") from None
    return {"tables": tables, "capacitance": capacitance, "leakage": leakage, "where": where}


def check_spans(sheet):
    """Every figure is read within its table, never past its edges."""
    loads = sheet.loads
    tables = [(f"our Liberty at {corner}", figures["tables"]) for corner, figures in sheet.ours.items()]
    for kit_cell in sheet.kits:
        tables += [(f"the kit's Liberty of {kit_cell.name} at {corner}", figures["tables"])
                   for corner, figures in kit_cell.figures.items()]
        tables += [(result["where"], result["tables"]) for result in kit_cell.bench.values()]
    for where, kinds in tables:
        for kind, (slews, table_loads, values) in kinds.items():
            if values.shape != (len(slews), len(table_loads)):
                raise DatasheetError(f"{where}: {kind} holds {values.shape} values for {len(slews)} slews "
                                     f"and {len(table_loads)} loads")
            if not (slews[0] <= STATED_SLEW <= slews[-1]) or not (table_loads[0] <= loads[0] * (1 + 1e-9)
                                                                  and loads[-1] <= table_loads[-1] * (1 + 1e-9)):
                raise DatasheetError(f"{where}: {kind} does not span the slew {STATED_SLEW * 1e9:g} ns and the loads "
                                     f"{loads[0] * 1e12:g} to {loads[-1] * 1e12:g} pF")


# SPEC ROWS

def spec_rows(root, name):
    """signoff's safety rows of the cell, each with its limit and the committed files of its bench."""
    try:
        config = tomllib.loads((root / MARKER).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{MARKER} cannot be read: {error}") from None
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    rows = {row.get("name"): row for row in config.get("spec", []) if row.get("cell") == name}
    found = []
    for row_name in SAFETY_ROWS:
        row = rows.get(row_name)
        if row is None:
            raise DatasheetError(f"{MARKER} holds no spec row {row_name} of {name}")
        if ("max" in row) == ("min" in row):
            raise DatasheetError(f"{MARKER}: the spec row {row_name} has no single bound, max or min")
        bench = benches.get(str(row.get("figure", "")).split(".")[0])
        if bench is None:
            raise DatasheetError(f"{MARKER}: the spec row {row_name} names no [[bench]] of the file")
        words = [bench["deck"]] if "deck" in bench else str(bench.get("command", "")).split()
        files = [word for word in words if not word.startswith(".") and (root / word).is_file()]
        if not files:
            raise DatasheetError(f"{MARKER}: the bench {bench['name']} of {row_name} names no file of the project")
        found.append((row_name, row, files))
    return found


def read_values(path, root):
    """signoff's values.csv: each row's figure at each corner and point, refused whole where one line is garbled."""
    where = shown(path, root)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{where} cannot be read: {error.strerror}") from None
    if not lines or tuple(lines[0]) != VALUES:
        raise DatasheetError(f"{where} does not begin with the columns {','.join(VALUES)}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES) or not line[1].split():
            raise DatasheetError(f"{where}:{number}: '{','.join(line)}' is not a row, a place, a value, "
                                 "a unit and a netlist")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{where}:{number}: the value '{line[2]}' is not a number") from None
        corner, _, at = line[1].partition(" ")
        values.append((line[0], corner, at, value))
    return values


def row_worst(values, row_name, corner, bound, where):
    """The value nearest a row's bound at a corner, with its point: the greatest under a max, the least over a min."""
    points = [(value, at) for row_of, corner_of, at, value in values if row_of == row_name and corner_of == corner]
    if not points:
        raise DatasheetError(f"{where}: values.csv gives no {row_name} at {corner}")
    return worst(points, lambda point: point[0] if bound == "max" else -point[0])


def safety_of(root, description, corners):
    """The worst of each safety row at each corner, from signoff's run of the spec rows."""
    name = description.name
    rows = spec_rows(root, name)
    judged = [extracted_netlist(root, name), schematic(root, name), root / "build" / "gds" / f"{name}.gds",
              *(root / path for _, _, files in rows for path in files), root / MARKER,
              root / "signoff" / "swarf.limits.toml"]
    for path in judged:
        if not path.is_file():
            raise DatasheetError(f"{shown(path, root)} is missing, so signoff's spec rows cannot be judged; "
                                 "make extract writes the netlist and the layout")
    report, _, items = runs.latest_run(root, "spec", judged, "the cell's netlist, layout, schematic or benches",
                                       "its spec rows", DatasheetError, variant=VARIANT)
    try:
        figures = json.loads(report.read_text())["figures"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(report, root)} holds no figures: {error}") from None
    statuses = {item_name: status for item_name, status, _ in items}
    values = read_values(report.parent / "spec" / "values.csv", root)

    found = []
    for row_name, row, _ in rows:
        if row_name not in statuses:
            raise DatasheetError(f"{shown(report, root)} holds no spec item {row_name}")
        bound = "max" if "max" in row else "min"
        judged_at = row.get("corners") or [corner.name for corner in corners]
        worst_at = {corner.name: row_worst(values, row_name, corner.name, bound, shown(report, root))
                    for corner in corners if corner.name in judged_at}
        # values.csv must be the report's own: its worst is the report's figure
        overall = worst([value for value, _ in worst_at.values()], lambda value: value if bound == "max" else -value)
        figure = figures.get(f"spec.{row_name}")
        if not isinstance(figure, (int, float)) or abs(figure - overall) > 1e-6 * max(1.0, abs(overall)):
            raise DatasheetError(f"{shown(report, root)} gives the figure spec.{row_name} as {figure}, where its "
                                 f"values.csv gives at worst {overall:g}")
        limit = f"{'at most' if bound == 'max' else 'at least'} {row[bound]:g}"
        found.append(Safety(row_name, limit, row.get("unit", ""), worst_at, statuses[row_name]))
    files = sorted({shown(schematic(root, name), root), *(path for _, _, paths in rows for path in paths)})
    return found, report, files


# GATHERING

def gather(root, name, kit_root):
    description = cells.load(name, root / "cells")
    inputs = [port for port in description.ports if description.directions.get(port) == "INPUT"]
    if "EN" in inputs:
        raise DatasheetError(f"{name} has an enable, and swarf char writes no three-state arcs yet to give its "
                             "Z enable and disable times")
    output, pin, function = one_arc(name, description.function, f"cells/{name}.py")
    every = read_corners(root, added=True)
    corners = [corner for corner in every if not corner.added]

    # Liberty and benches
    ours = {corner.name: our_liberty(root, description, corner, output, pin, function) for corner in every}
    kits = [kit_liberty_of(kit_root, description, kit_cell, role, corners) for kit_cell, role in kit_cells(description)]
    for kit_cell in kits:
        kit_cell.bench = {corner.name: bench_result(root, name, kit_cell.name, corner, kit_cell.output, kit_cell.pin)
                          for corner in corners}
    sheet = Sheet(description, output, pin, function, corners, ours, kits, [],
                  alone=[corner for corner in every if corner.added])
    check_spans(sheet)

    # spec rows, the slowest part, last
    sheet.safety, report, bench_files = safety_of(root, description, every)
    description_files = [f"cells/{name}.py"]
    safety_files = sorted({*description_files, *bench_files})
    command = f"swarf char --corner {','.join(corner.name for corner in every)}"
    sources = [
        *(Source(f"Our Liberty at {corner.name}", command, [f"{LIBRARY_FOLDER}/{liberty.library_name(corner)}.lib"])
          for corner in every),
        Source("Kit benches", f"{command} --compare {name}", [*BENCH_FILES, *description_files]),
        Source("Description", "written by hand", description_files),
        Source("Spec rows", "signoff run signoff/swarf.toml, its spec group", safety_files),
    ]
    for source in sources:
        source.commit = last_commit(root, source.files)
    sheet.sources = {source.name: source for source in sources}
    return sheet, report


# FIGURES

def timing(figures, kind, slew, load):
    return interpolated(figures["tables"][kind], slew, load)


def kit_state(kit_cell, level):
    """The input state of a kit cell whose output is at level."""
    states = [levels for levels in logic.states([kit_cell.pin]) if kit_cell.function.value(levels) == level]
    if not states:
        raise DatasheetError(f"the kit's {kit_cell.name} never holds its output {kit_cell.output} at {level}")
    return states[0]


def standby_rows(sheet, corner):
    vdd = next(item.vdd for item in sheet.corners if item.name == corner)
    rows = []
    for levels in logic.states([sheet.pin]):
        level = sheet.function.value(levels)
        ours = kit_leakage(sheet.ours[corner], levels, sheet.output, sheet.function, f"our Liberty at {corner}")
        label = f"{'high' if level else 'low'} ({state_name(levels)}"
        others = [f"{kit_cell.name}: {state_name(kit_state(kit_cell, level))}" for kit_cell in sheet.kits
                  if kit_state(kit_cell, level) != levels]
        row = [label + "".join(f"; {other}" for other in others) + ")", current(ours, vdd)]
        for kit_cell in sheet.kits:
            state = kit_state(kit_cell, level)
            bench = kit_cell.bench[corner]["leakage"].get(logic.condition(state))
            if bench is None:
                raise DatasheetError(f"{kit_cell.bench[corner]['where']} gives no leakage in the state "
                                     f"{logic.condition(state)}")
            listed = kit_leakage(kit_cell.figures[corner], state, kit_cell.output, kit_cell.function,
                                 f"the kit's Liberty of {kit_cell.name} at {corner}")
            row += [current(bench, vdd), current(listed, vdd)]
        rows.append(row)
    return rows


def state_name(levels):
    return ", ".join(f"{pin} = {level}" for pin, level in levels.items())


def current(power, vdd):
    return f"{power / vdd * 1e12:.1f}"


def timing_rows(sheet, corner, rise, fall):
    rows = []
    for edge, kind in (("rise", rise), ("fall", fall)):
        for load in sheet.loads:
            row = [edge, f"{load * 1e12:g}", f"{timing(sheet.ours[corner], kind, STATED_SLEW, load) * 1e12:.1f}"]
            for kit_cell in sheet.kits:
                row += [f"{timing(kit_cell.bench[corner], kind, STATED_SLEW, load) * 1e12:.1f}",
                        f"{timing(kit_cell.figures[corner], kind, STATED_SLEW, load) * 1e12:.1f}"]
            rows.append(row)
    return rows


def own_timing_rows(sheet, corner, rise, fall):
    return [[edge, f"{load * 1e12:g}", f"{timing(sheet.ours[corner], kind, STATED_SLEW, load) * 1e12:.1f}"]
            for edge, kind in (("rise", rise), ("fall", fall)) for load in sheet.loads]


def chart_text(sheet, corner, name, rise, fall, title):
    """Output rising and falling side by side: ours, each kit cell on the bench and in its own Liberty."""
    panels = []
    for kind, (_, words) in zip((rise, fall), EDGES):
        series = [svg.Series(sheet.description.name,
                             curve(sheet.ours[corner], kind, sheet.loads), COLOURS[0])]
        for colour, kit_cell in zip(COLOURS[1:], sheet.kits):
            series += [svg.Series(f"{kit_cell.name}, bench", curve(kit_cell.bench[corner], kind, sheet.loads), colour),
                       svg.Series(f"{kit_cell.name}, kit's Liberty", curve(kit_cell.figures[corner], kind, sheet.loads),
                                  colour, dashed=True)]
        panels.append(svg.Panel(f"Output {words}", series))
    sources = [sheet.sources[f"Our Liberty at {corner}"], sheet.sources["Kit benches"]]
    library = sheet.kits[0].figures[corner]["library"]
    notes = [f"At an input slew of {STATED_SLEW * 1e9:g} ns on {sheet.pin}, each output edge beside the same edge of "
             "every kit cell.",
             *(note for source in sources for note in source.notes()),
             f"Kit's Liberty: {library}, read from the kit."]
    return svg.chart(f"generated by swarf datasheet {sheet.description.name}", title, "Load (pF)",
                     f"{name} (ps)", panels, notes)


def curve(figures, kind, loads):
    return [(load * 1e12, timing(figures, kind, STATED_SLEW, load) * 1e12) for load in loads]


# DOCUMENT

def document(sheet, charts):
    description = sheet.description
    name = description.name
    kits = sheet.kits
    design_load = description.design_load
    lines = [f".. generated by swarf datasheet {name}", "", name, "=" * len(name), ""]
    lines += [f"{name} is a BiNMOS driver of our double-height family, {sheet.output} = "
              f"{sheet.function.text}, for a design load of {design_load:g} pF. We set it beside the cells of "
              "sg13g2_stdcell below, each extracted by signoff extract and run through the bench that writes our "
              "Liberty, with the kit's own Liberty beside each of them.", ""]
    lines += table(["Kit cell", "Function", f"Beside {name} as"],
                   [[kit_cell.name, f"{kit_cell.output} = {kit_cell.function.text}", ROLES[kit_cell.role]]
                    for kit_cell in kits])
    others = [kit_cell for kit_cell in kits if kit_cell.function.value({kit_cell.pin: 1})
              != sheet.function.value({sheet.pin: 1})]
    if others:
        names = " and ".join(kit_cell.name for kit_cell in others)
        lines += ["", f"The output of {names} follows its input the other way from ours. Every table and plot "
                  "therefore lines the cells up by the edge or level of the output. Our rising output stands beside "
                  f"the rising output of {names}, although the input falls in one and rises in the other."]

    # sources
    lines += section("Sources")
    lines += ["Each figure below names its source. A source's commit is the last one that changed its files, so that "
              "a datasheet written afresh from the same inputs is the same file.", ""]
    lines += table(["Source", "Made by", "Files", "Commit"],
                   [[source.name, source.command, ", ".join(source.files), source.stated]
                    for source in sheet.sources.values()])
    libraries = " and ".join(kits[0].figures[corner.name]["library"] for corner in sheet.corners)
    lines += ["", f"The kit's own figures come from its Liberty files {libraries}, read under PDK_ROOT."]
    named = [f"Our Liberty at {corner.name}" for corner in sheet.corners] + ["Kit benches"]
    ours = f"{', '.join(named[:-1])} and {named[-1]}"

    # cell
    lines += section("Area, input capacitance and npn13G2")
    lines += [f"The area of each cell is its Liberty's. The input capacitance is the charge into {sheet.pin} over its "
              f"swing at an input slew of {STATED_SLEW * 1e9:g} ns and our design load, from our Liberty, from "
              f"each kit cell's bench run and from the kit's own Liberty (sources: {ours}).", ""]
    header = ["Cell", "Figures from", "Area (um2)"]
    for corner in sheet.corners:
        header += [f"{sheet.pin} rise at {corner.name} (fF)", f"{sheet.pin} fall at {corner.name} (fF)"]
    first = sheet.corners[0].name
    rows = [[name, "our Liberty", f"{sheet.ours[first]['area']:.2f}",
             *capacitances(sheet.corners, lambda corner: sheet.ours[corner]["capacitance"])]]
    for kit_cell in kits:
        rows.append([kit_cell.name, "bench", "",
                     *capacitances(sheet.corners, lambda corner: kit_cell.bench[corner]["capacitance"])])
        rows.append([kit_cell.name, "kit's Liberty", f"{kit_cell.figures[first]['area']:.2f}",
                     *capacitances(sheet.corners, lambda corner: kit_cell.figures[corner]["capacitance"])])
    lines += table(header, rows)
    npn = description.npn
    lines += ["", f"{npn.name} is one npn13G2 of Nx = {npn.nx}, so each cell holds {npn.nx} emitters (source: "
              f"Description). The layout rules recommend at most {CHIP_EMITTERS} npn13G2 emitters on a chip "
              f"(npn13G2.bR), which {CHIP_EMITTERS // npn.nx} of these cells reach."]

    # delay and slew
    lines += section("Delay and output slew")
    lines += [f"Each figure is at an input slew of {STATED_SLEW * 1e9:g} ns on {sheet.pin}, 20% to 80% of a straight "
              f"ramp, at loads from {SHARES[0]:g} to {SHARES[-1]:g} times our design load. Delay runs from "
              f"{sheet.pin} at 50% to the output at 50%, and slew from 20% to 80% of the output's swing. Every "
              "figure is read from its table as a timer reads it, by bilinear interpolation, which gives the grid "
              f"point itself at every load but {sheet.loads[0] * 1e12:g} pF (sources: {ours})."]
    header = ["Output", "Load (pF)", name]
    for kit_cell in kits:
        header += [f"{kit_cell.name} bench", f"{kit_cell.name} Liberty"]
    for label, rise, fall, title in TIMING:
        for corner in sheet.corners:
            chart = charts[(label, corner.name)]
            heading = f"{title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C (ps)"
            lines += ["", f".. figure:: {chart}", "", f"   {title} against load at {corner.name}.", ""]
            lines += [heading, "~" * len(heading), ""]
            lines += table(header, timing_rows(sheet, corner.name, rise, fall))
    for corner in sheet.alone:
        source = f"Our Liberty at {corner.name}"
        lines += ["", f"The kit ships no Liberty at {corner.name}, {corner.process}, {corner.vdd:g} V and "
                  f"{corner.temp:g} C, and no kit cell runs through our bench there, so these tables hold our cell "
                  f"alone (source: {source})."]
        for label, rise, fall, title in TIMING:
            heading = f"{title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C (ps)"
            lines += ["", heading, "~" * len(heading), ""]
            lines += table(["Output", "Load (pF)", name], own_timing_rows(sheet, corner.name, rise, fall))

    # standby
    lines += section("Standby current")
    lines += ["The standby current of a state is its static power over VDD, the current drawn from VDD and from the "
              "input's driver together, as the kit's Liberty counts its leakage_power. Each row is a level of the "
              f"output, with the input state that holds it (sources: {ours})."]
    header = ["Output", name]
    for kit_cell in kits:
        header += [f"{kit_cell.name} bench", f"{kit_cell.name} Liberty"]
    for corner in sheet.corners:
        heading = f"Standby current at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C (pA)"
        lines += ["", heading, "~" * len(heading), ""]
        lines += table(header, standby_rows(sheet, corner.name))

    # three-state
    lines += section("Z enable and disable times")
    lines += [f"They do not apply, since {name} has no enable input and its output never floats."]

    # device safety
    lines += section("Device safety")
    every = [*sheet.corners, *sheet.alone]
    lines += ["signoff's spec rows bound the npn13G2 on the signed-off netlist at the corners of each row. Each figure "
              "is the row's worst over its loads at that corner, with the load where it falls, and the last column is "
              "signoff's verdict on the row. A row that does not run at a corner is not judged there, and "
              "signoff/swarf.toml gives the reason (source: Spec rows).", ""]
    header = ["Row", "Limit", *(f"{corner.name}" for corner in every), "signoff"]
    rows = []
    for safety in sheet.safety:
        unit = f" {safety.unit}" if safety.unit else ""
        rows.append([safety.row, safety.limit + unit,
                     *(f"{safety.worst[corner.name][0]:#.4g}{unit} at {safety.worst[corner.name][1] or corner.name}"
                       if corner.name in safety.worst else "not judged" for corner in every), safety.status])
    lines += table(header, rows)
    return "\n".join(lines) + "\n"


def capacitances(corners, figures_at):
    return [f"{figures_at(corner.name)[sense] * 1e15:.2f}" for corner in corners for sense in ("rise", "fall")]


# COMMAND

def chart_names(name, corners):
    return {(label, corner.name): f"{name}_{label}_{corner.name}.svg" for label, _, _, _ in TIMING for corner in corners}


def write_datasheets(root, names, keep_committed=False):
    kit_root = kit.check(kit.STDCELL_LIBERTY)
    check_history(root)
    folder = (root / BUILT / FOLDER) if keep_committed else root / FOLDER
    corners = read_corners(root)
    with Outputs(keep_unchanged=True) as outputs:
        # An unwritable folder fails here, before the runs.
        staged = {name: (outputs.path(folder / f"{name}.rst"),
                         {key: outputs.path(folder / chart) for key, chart in chart_names(name, corners).items()})
                  for name in names}
        written = []
        for name in names:
            sheet, report = gather(root, name, kit_root)
            print(f"{name}: spec rows from {shown(report, root)}")
            text_path, chart_paths = staged[name]
            for (label, corner), path in chart_paths.items():
                _, rise, fall, title = next(entry for entry in TIMING if entry[0] == label)
                words = "Delay" if label == "delay" else "Slew"
                path.write_text(chart_text(sheet, corner, words, rise, fall,
                                           f"{name}: {title.lower()} against load at {corner}"))
            text_path.write_text(document(sheet, chart_names(name, corners)))
            written += [folder / f"{name}.rst", *(folder / chart for chart in chart_names(name, corners).values())]
        outputs.commit()
    for path in written:
        print(f"wrote {shown(path, root)}")
    return 0
