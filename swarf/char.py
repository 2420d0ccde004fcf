import json
import multiprocessing
import os
import signal
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from swarf import cell as cells
from swarf import compare, kit, liberty, logic
from swarf.config import extracted_netlist, schematic
from swarf.corners import LIMITS, Corner, chosen, model_lines, read_corners, spice_init
from swarf.fragments import CHAR_FOLDER, RESULT, STATED_SLEW, fragment_path, kit_fragment_path
from swarf.kit_liberty import KitLibertyError, cell_pins, kit_figures
from swarf.netlist import NetlistError, devices_against_schematic, read
from swarf.ngspice import CONSOLE, ERROR, node, printed_values, run_batch
from swarf.project import Outputs, SwarfError, ends_with_parent, holding, shown, worst
from swarf.template import HEIGHT

# GRID
# Slews are the 20% to 80% time of a straight ramp. Loads are shares of four times the design load.
SLEWS = (0.02e-9, 0.04e-9, 0.08e-9, 0.16e-9, 0.32e-9, 0.64e-9, 1.28e-9)
LOAD_SHARES = (0.005, 1 / 32, 1 / 16, 1 / 8, 1 / 4, 1 / 2, 1)
DESIGN_LOADS = 4
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP_SHARE = SLEW_HIGH - SLEW_LOW

STATED_CORNER = "typ"

# TRANSIENTS
# Each edge has a window of its ramp and 3 ns per pF of load, at least 1 ns. At 2 pF, its slowest
# load, sw_bnd_inv_x8's output came within 1% of its rail at most 2.5 ns after the ramp's end at
# typ and 3.8 ns at slow, where the window leaves 6 ns.
START = 100e-12
SETTLE_PER_FARAD = 3e-9 / 1e-12
LEAST_SETTLE = 1e-9
SETTLED = 0.01
TIME_STEP = 1e-12
STEPS_PER_WINDOW = 100

# At ngspice's default truncation bounds the maximum step alone set the step, and the slews at
# 10 fF moved by 4% from 200 to 400 steps a window. With chgtol at 0.01 fC and trtol at 1 the
# step follows the truncation error: 100 steps a window then held every delay and slew within
# 0.9% of 200, and took a fifth less time than 200 at the default bounds.
OPTIONS = ".option chgtol=1e-17 trtol=1"

# BENDS
# A table bends sharply where its curvature puts linear interpolation at an interval's middle
# more than 5% and 2 ps off, past what signoff's arcs allow against ngspice.
BEND_SHARE = 0.05
BEND_FLOOR = 2e-12
BEND_ROUNDS = 2
MOST_INDEX = 12

# FILES
LOCK = "lock"
REPORT = Path("build") / "reports" / "char.txt"
DECK = "char.sp"
LIBRARY_FOLDER = Path("lib")
VERILOG_FOLDER = Path("verilog")
COMPARE_FOLDER = Path("doc") / "compare"
KIT_EXTRACTED = Path("build") / "extracted"
BUILT = Path("build")

SUPPLY = "vdd"
GROUND = "vss"


class CharError(SwarfError):
    pass


# SUBJECTS

@dataclass
class Subject:
    """A cell to characterise: ours, or the kit's nearest cell on our grid."""
    name: str
    netlist: str
    ports: list
    functions: dict
    inputs: list
    slews: list
    loads: list


@dataclass
class Job:
    subject: Subject
    corner: Corner
    folder: str
    models: str
    osdi: str


def loads_of(description):
    largest = DESIGN_LOADS * description.design_load * 1e-12
    return [round(share * largest, 18) for share in LOAD_SHARES]


def our_subject(root, description):
    name = description.name
    path = extracted_netlist(root, name)
    if not path.is_file():
        raise CharError(f"{name}: no extracted netlist {shown(path, root)}; make extract writes it "
                        "(signoff extract, then swarf wells)")
    gds = root / "build" / "gds" / f"{name}.gds"
    if gds.is_file() and path.stat().st_mtime < gds.stat().st_mtime:
        raise CharError(f"{name}: {shown(path, root)} is older than {shown(gds, root)}; make extract renews it")
    netlist = netlist_of(root, name, path)
    check_devices(root, name, netlist)
    return subject_from(name, netlist, description, loads_of(description))


def netlist_of(root, name, path):
    try:
        return read(path, name, shown(path, root))
    except NetlistError as error:
        raise CharError(str(error)) from None


def subject_from(name, netlist, description, loads):
    path = netlist.path
    wanted = {port.lower() for port in description.ports}
    found = {port.lower() for port in netlist.ports}
    if wanted != found:
        raise CharError(f"{netlist.where}: the ports {' '.join(netlist.ports)} are not those of "
                        f"{description.name}, {' '.join(description.ports)}")
    functions = {output: description.function[output] for output in description.function}
    inputs = [port for port in description.ports if description.directions.get(port) == "INPUT"]
    return Subject(name, str(path.resolve()), list(netlist.ports), functions, inputs, list(SLEWS), loads)


def kit_subject(kit_cell, netlist, path, loads):
    """A kit cell on our grid, with its inputs and functions from the kit's Liberty at path.

    A kit cell of another function than ours, such as the buffer beside an inverter, keeps its own.
    """
    try:
        inputs, functions = cell_pins(path, kit_cell)
    except KitLibertyError as error:
        raise CharError(str(error)) from None
    wanted = {port.lower() for port in (*inputs, *functions, SUPPLY, GROUND)}
    if {port.lower() for port in netlist.ports} != wanted:
        raise CharError(f"{netlist.where}: the ports {' '.join(netlist.ports)} are not those of {kit_cell} in "
                        f"the kit's Liberty {path.stem}, {' '.join([*functions, *inputs])} and the supplies")
    return Subject(kit_cell, str(netlist.path.resolve()), list(netlist.ports), functions, inputs, list(SLEWS), loads)


# INPUT CHECKS

def check_devices(root, name, netlist):
    """Every device model of the schematic in the netlist, and as many npn13G2 emitters in both.

    A sanity check of char's input only, since signoff's LVS matches the netlist with the schematic.
    """
    path = schematic(root, name)
    try:
        devices_against_schematic(netlist, path, name, shown(path, root))
    except NetlistError as error:
        raise CharError(str(error)) from None


def check_nearest(kit_root, description, corners, texts, compare=False):
    """The kit cell named nearest, and with compare every kit cell compared, in the kit's LEF and in
    its Liberty at every corner of the specification. The kit ships no Liberty at a corner that
    signoff/swarf.toml adds.

    texts keeps each Liberty read, by path, for the next cell.
    """
    name = description.name
    named = {description.nearest: f"cells/{name}.py names the nearest kit cell {description.nearest}"}
    if compare:
        named.update({cell: f"cells/{name}.py compares with the kit cell {cell}" for cell in description.compared})
        if description.buffer is not None:
            named[description.buffer] = f"cells/{name}.py names the nearest kit buffer {description.buffer}"
    for kit_cell, naming in named.items():
        try:
            kit.lef_area(kit_root, kit_cell)
        except kit.KitError as error:
            raise CharError(f"{naming}, but {error}") from None
        for corner in kit_corners(corners):
            path = liberty.kit_file(kit_root, corner)
            if path not in texts:
                texts[path] = path.read_text(errors="replace")
            if liberty.group(texts[path], "cell", kit_cell) is None:
                raise CharError(f"{naming}, but the kit's Liberty {path} holds no cell {kit_cell}")


def kit_corners(corners):
    """The corners of the specification, where the kit ships its Liberty."""
    return [corner for corner in corners if not corner.added]


def check_writable(root, folders):
    """Each folder, or the nearest folder above it that exists, takes a new file."""
    for folder in folders:
        existing = folder
        while not existing.exists() and existing != existing.parent:
            existing = existing.parent
        if not existing.is_dir():
            raise CharError(f"{shown(folder, root)} cannot be written: {shown(existing, root)} is not a folder")
        try:
            with tempfile.NamedTemporaryFile(dir=existing, prefix=".swarf_char_"):
                pass
        except OSError as error:
            raise CharError(f"{shown(folder, root)} cannot be written: {error.strerror} in "
                            f"{shown(existing, root)}") from None


# DECK

@dataclass
class Point:
    pin: str
    side: dict
    slew: float
    load: float

    @property
    def ramp(self):
        return self.slew / RAMP_SHARE

    @property
    def window(self):
        return self.ramp + max(LEAST_SETTLE, SETTLE_PER_FARAD * self.load)

    @property
    def stop(self):
        return START + 2 * self.window

    def named(self):
        side = "".join(f", {pin}={level}" for pin, level in self.side.items())
        return f"{self.pin} at slew {self.slew * 1e9:.4g} ns, load {self.load * 1e12:.4g} pF{side}"


def arcs_of(subject):
    """Each input with every side state under which some output follows it."""
    arcs = []
    for pin in subject.inputs:
        sides = []
        for text in subject.functions.values():
            function = logic.parse(text, subject.name)
            for side in logic.side_states(function, pin, subject.inputs):
                if side not in sides:
                    sides.append(side)
        arcs += [(pin, side) for side in sides]
    return arcs


def points_of(subject, slews, loads):
    return [Point(pin, side, slew, load) for pin, side in arcs_of(subject) for slew in slews for load in loads]


def wave(point, pin, vdd):
    """The corners of an input's straight ramps at one point: up from its base, then back."""
    base = point.side.get(pin, 0) * vdd
    if pin != point.pin:
        return [0, base, point.stop, base]
    top = base + vdd
    return [0, base, START, base, START + point.ramp, top, START + point.window, top,
            START + point.window + point.ramp, base]


def deck(job, points):
    subject, corner = job.subject, job.corner
    vdd = corner.vdd
    outputs = list(subject.functions)
    lines = [f"* swarf char {subject.name} {corner.name}",
             *model_lines(corner, job.models),
             f".include {subject.netlist}",
             f"xdut {' '.join(node(port) for port in subject.ports)} {subject.name}",
             f"v{SUPPLY} {SUPPLY} 0 {vdd:g}",
             f"v{GROUND} {GROUND} 0 0",
             *(f"v{node(pin)} {node(pin)} 0 dc 0 pwl(0 0 1 0)" for pin in subject.inputs),
             *(f"cload_{node(output)} {node(output)} 0 1e-12" for output in outputs),
             OPTIONS,
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt = 12"]

    # leakage in each input state
    for index, levels in enumerate(logic.states(subject.inputs)):
        lines += [f"alter v{node(pin)} dc = {level * vdd:g}" for pin, level in levels.items()]
        # Static power counts the inputs' sources too, since a gate held at VDD leaks from its driver.
        sources = " ".join(f"- {level * vdd:g} * i(v{node(pin)})" for pin, level in levels.items())
        lines += ["op", f"let swarf_supply_{index} = -i(v{SUPPLY})",
                  f"let swarf_power_{index} = {vdd:g} * swarf_supply_{index} {sources}",
                  f"print swarf_supply_{index}", f"print swarf_power_{index}"]

    # transients
    vectors = " ".join([*(f"v({node(pin)})" for pin in subject.inputs), *(f"v({node(output)})" for output in outputs),
                        f"i(v{SUPPLY})", *(f"i(v{node(pin)})" for pin in subject.inputs)])
    for index, point in enumerate(points):
        for pin in subject.inputs:
            corners = " ".join(f"{value:.12g}" for value in wave(point, pin, vdd))
            lines.append(f"alter @v{node(pin)}[pwl] = [ {corners} ]")
        lines += [f"alter cload_{node(output)} c = {point.load:.12g}" for output in outputs]
        lines += [f"tran {TIME_STEP:g} {point.stop:.12g} 0 {point.window / STEPS_PER_WINDOW:.4g}",
                  f"wrdata point_{index}.txt {vectors}",
                  f"let swarf_point_{index} = {index}", f"print swarf_point_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUN

def run_ngspice(job, points, round_name):
    folder = Path(job.folder) / round_name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("point_*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(spice_init(job.osdi))
    (folder / DECK).write_text(deck(job, points))
    console, code = run_batch(folder, DECK, f"{job.subject.name} at {job.corner.name}", CharError)
    return read_console(console, code, folder, job, points)


def read_console(console, code, folder, job, points):
    """The leakage of each state and the waveform of each point, or the first reason there are none."""
    where = f"{job.subject.name} at {job.corner.name}"
    log = folder / CONSOLE
    errors = [line.strip() for line in console.splitlines() if ERROR.search(line)]
    printed = printed_values(console, where, log, CharError)
    done = [index for index in range(len(points)) if f"swarf_point_{index}" in printed]
    if errors:
        stopped = points[len(done)] if len(done) < len(points) else None
        at = f" at {stopped.named()}" if stopped else ""
        raise CharError(f"{where}: ngspice failed{at}: {errors[0]} ({log})")
    if code != 0:
        raise CharError(f"{where}: ngspice exited with code {code} ({log})")
    states = logic.states(job.subject.inputs)
    supply, power = [], []
    for index, levels in enumerate(states):
        current, static = printed.get(f"swarf_supply_{index}"), printed.get(f"swarf_power_{index}")
        if current is None or static is None:
            raise CharError(f"{where}: ngspice gave no static power in the state {logic.condition(levels)} ({log})")
        if static <= 0:
            raise CharError(f"{where}: the static power in the state {logic.condition(levels)} is {static:g} W, "
                            f"not positive ({log})")
        supply.append(current)
        power.append(static)
    if len(done) < len(points):
        raise CharError(f"{where}: ngspice stopped early, before {points[len(done)].named()} "
                        f"({len(done)} of {len(points)} points done, {log})")
    waves = []
    for index, point in enumerate(points):
        waves.append(read_wave(folder / f"point_{index}.txt", point, job))
    return supply, power, waves


def read_wave(path, point, job):
    where = f"{job.subject.name} at {job.corner.name}, {point.named()}"
    inputs, outputs = job.subject.inputs, list(job.subject.functions)
    names = ["time", *(f"v({node(pin)})" for pin in inputs), *(f"v({node(output)})" for output in outputs),
             f"i(v{SUPPLY})", *(f"i(v{node(pin)})" for pin in inputs)]
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"{where}: ngspice wrote no waveform {path.name}") from None
    if not lines or lines[0].split() != names:
        raise CharError(f"{where}: {path.name} does not begin with the columns {' '.join(names)}")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 3 or any(len(row) != len(names) for row in rows):
        raise CharError(f"{where}: {path.name} holds no table of {len(names)} columns")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise CharError(f"{where}: {path.name} holds a line that is not numbers") from None
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CharError(f"{where}: {path.name} holds a value that is not finite, or time that does not rise")
    if data[-1, 0] < point.stop * (1 - 1e-6):
        raise CharError(f"{where}: the transient stopped at {data[-1, 0] * 1e9:.4g} ns of {point.stop * 1e9:.4g} ns")
    return dict(zip(names, data.T))


# MEASURES

@dataclass
class Edge:
    """One output edge: delay and slew in s, energy in J, and the input's charge over its swing in F."""
    output: str
    rising: bool
    input_rising: bool
    delay: float
    slew: float
    energy: float
    capacitance: float


def crossing(time, values, level, rising, after, where, what):
    """The first time after 'after' that values cross level in the given sense."""
    start = np.searchsorted(time, after)
    above = values[start:] >= level
    steps = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    if steps.size == 0:
        sense = "rise" if rising else "fall"
        raise CharError(f"{where}: {what} does not {sense} through {level:.4g} V")
    index = start + steps[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, values, start, stop):
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return float(np.interp(stop, time, cumulative) - np.interp(start, time, cumulative))


def measure(wave, point, subject, vdd, leakage):
    """The two output edges of each output at one point: the input rises from its base, then returns."""
    where = f"{subject.name}, {point.named()}"
    time = wave["time"]
    pin = node(point.pin)
    states = logic.states(subject.inputs)
    edges = []
    for number in range(2):
        start = START + number * point.window
        stop = start + point.window
        input_rising = number == 0
        before = {name: point.side.get(name, 0) for name in subject.inputs}
        after = dict(before)
        before[point.pin], after[point.pin] = (0, 1) if input_rising else (1, 0)
        driven = crossing(time, wave[f"v({pin})"], DELAY_LEVEL * vdd, input_rising, start,
                          where, f"the input {point.pin}")
        leaking = leakage[states.index(after)]
        supply = integral(time, -vdd * wave[f"i(v{SUPPLY})"], start, stop) - vdd * leaking * point.window
        charge = integral(time, -wave[f"i(v{pin})"], start, stop) * (1 if input_rising else -1)
        for output, text in subject.functions.items():
            function = logic.parse(text, subject.name)
            old, new = function.value(before), function.value(after)
            if old == new:
                continue
            rising = new > old
            values = wave[f"v({node(output)})"]
            what = f"the output {output}"
            settled = float(np.interp(stop, time, values))
            if abs(settled - new * vdd) > SETTLED * vdd:
                raise CharError(f"{where}: {output} has not settled {point.window * 1e9:.4g} ns after the "
                                f"input edge began ({settled:.4g} V, {SETTLED:.0%} of VDD from its rail allowed)")
            middle = crossing(time, values, DELAY_LEVEL * vdd, rising, start, where, what)
            low = crossing(time, values, SLEW_LOW * vdd, rising, start, where, what)
            high = crossing(time, values, SLEW_HIGH * vdd, rising, start, where, what)
            energy = supply - (point.load * vdd * vdd if rising else 0.0)
            edges.append(Edge(output, rising, input_rising, middle - driven, abs(high - low), energy, charge / vdd))
    return edges


# TABLES

@dataclass
class Arc:
    """Tables of one input to one output, [slew][load], worst over the side states."""
    pin: str
    output: str
    sense: str
    cell_rise: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_power: list = field(default_factory=list)
    fall_power: list = field(default_factory=list)


@dataclass
class Result:
    """One subject at one corner."""
    name: str
    corner: str
    vdd: float
    temp: float
    netlist: str
    slews: list
    loads: list
    arcs: list
    leakage: dict  # Liberty when: static power in W, from every source
    capacitance: dict  # pin: {"rise": [min, stated, max], "fall": ...} in F
    points: int
    processes: int
    seconds: float
    bends: list  # intervals still bending after the last round


def tables(subject, corner, slews, loads, measured):
    """Each arc's tables from the edges measured at every point, keyed (pin, side, slew, load)."""
    arcs = []
    for output, text in subject.functions.items():
        function = logic.parse(text, subject.name)
        for pin in function.inputs:
            sense = logic.sense(function, pin, subject.inputs)
            arc = Arc(pin, output, sense)
            sides = logic.side_states(function, pin, subject.inputs)
            for slew in slews:
                rows = {key: [] for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                            "rise_power", "fall_power")}
                for load in loads:
                    edges = [edge for side in sides for edge in measured[(pin, tuple(side.items()), slew, load)]
                             if edge.output == output]
                    for rising, delay, transition, power in ((True, "cell_rise", "rise_transition", "rise_power"),
                                                             (False, "cell_fall", "fall_transition", "fall_power")):
                        chosen_edges = [edge for edge in edges if edge.rising == rising]
                        if not chosen_edges:
                            raise CharError(f"{subject.name} at {corner.name}: {output} never "
                                            f"{'rises' if rising else 'falls'} when {pin} switches")
                        # the slowest side state, as signoff's arcs ask
                        slowest = worst(chosen_edges, lambda edge: edge.delay)
                        rows[delay].append(slowest.delay)
                        rows[transition].append(worst(chosen_edges, lambda edge: edge.slew).slew)
                        rows[power].append(worst(chosen_edges, lambda edge: edge.energy).energy)
                for key, row in rows.items():
                    getattr(arc, key).append(row)
            arcs.append(arc)
    return arcs


def worst_state(leakage):
    """The when string and static power of the state that leaks most."""
    name = worst(list(leakage), lambda when: leakage[when])
    return name, leakage[name]


def pin_capacitance(subject, loads, measured):
    """Input charge over swing for each input edge: least, at the stated point, and greatest over the grid."""
    stated_load = loads_stated(loads)
    found = {}
    for pin in subject.inputs:
        values = {"rise": [], "fall": []}
        stated = {"rise": [], "fall": []}
        for (arc_pin, side, slew, load), edges in measured.items():
            if arc_pin != pin:
                continue
            for edge in edges:
                sense = "rise" if edge.input_rising else "fall"
                values[sense].append(edge.capacitance)
                if slew == STATED_SLEW and load == stated_load:
                    stated[sense].append(edge.capacitance)
        if not values["rise"] or not stated["rise"] or not stated["fall"]:
            raise CharError(f"{subject.name}: no edge of {pin} at the stated point to give its capacitance")
        found[pin] = {sense: [min(values[sense]), max(stated[sense]), max(values[sense])] for sense in values}
    return found


def loads_stated(loads):
    """The design load: a quarter of the largest."""
    target = loads[-1] / DESIGN_LOADS
    return min(loads, key=lambda load: abs(load - target))


# BENDS

def bending(index, rows, floor=BEND_FLOOR, share=BEND_SHARE):
    """Midpoints of the intervals of index where a row's curvature puts linear interpolation off.

    For three neighbouring points the second divided difference c gives the error of linear
    interpolation at an interval's middle as c h^2 / 4, h being the interval.
    """
    added = set()
    for row in rows:
        for i in range(1, len(index) - 1):
            x0, x1, x2 = index[i - 1:i + 2]
            y0, y1, y2 = row[i - 1:i + 2]
            curvature = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
            for left, right, low, high in ((x0, x1, y0, y1), (x1, x2, y1, y2)):
                error = abs(curvature) * (right - left) ** 2 / 4
                if error > max(share * abs(low + high) / 2, floor):
                    added.add((left + right) / 2)
    return sorted(added)


def timing_rows(arcs):
    """Delay and slew tables as rows along the load (first) and along the slew (second)."""
    along_load, along_slew = [], []
    for arc in arcs:
        for table in (arc.cell_rise, arc.rise_transition, arc.cell_fall, arc.fall_transition):
            along_load += [list(row) for row in table]
            along_slew += [list(column) for column in zip(*table)]
    return along_load, along_slew


def rounded(value, grid):
    return round(round(value / grid) * grid, 18)


# JOBS

def run_job(job):
    """A subject at a corner: the grid, then points wherever a table bends sharply."""
    began = time.monotonic()
    subject, corner = job.subject, job.corner
    slews, loads = list(subject.slews), list(subject.loads)
    measured = {}
    leakage = None
    processes = 0
    bends = []
    for round_number in range(BEND_ROUNDS + 1):
        points = [point for point in points_of(subject, slews, loads)
                  if (point.pin, tuple(point.side.items()), point.slew, point.load) not in measured]
        if points:
            supply, power, waves = run_ngspice(job, points, f"round_{round_number}")
            processes += 1
            if leakage is None:
                leakage = {logic.condition(levels): static
                           for levels, static in zip(logic.states(subject.inputs), power)}
            for point, wave in zip(points, waves):
                key = (point.pin, tuple(point.side.items()), point.slew, point.load)
                measured[key] = measure(wave, point, subject, corner.vdd, supply)
        arcs = tables(subject, corner, slews, loads, measured)
        along_load, along_slew = timing_rows(arcs)
        new_loads = [rounded(value, 1e-17) for value in bending(loads, along_load)]
        new_slews = [rounded(value, 1e-13) for value in bending(slews, along_slew)]
        new_loads = [value for value in new_loads if value not in loads]
        new_slews = [value for value in new_slews if value not in slews]
        bends = [f"load {value * 1e12:.4g} pF" for value in new_loads] + \
                [f"slew {value * 1e9:.4g} ns" for value in new_slews]
        if not bends or round_number == BEND_ROUNDS:
            break
        if len(loads) + len(new_loads) > MOST_INDEX or len(slews) + len(new_slews) > MOST_INDEX:
            break
        loads = sorted(loads + new_loads)
        slews = sorted(slews + new_slews)
    capacitance = pin_capacitance(subject, loads, measured)
    return Result(subject.name, corner.name, corner.vdd, corner.temp, subject.netlist, slews, loads,
                  [asdict(arc) for arc in arcs], leakage, capacitance, len(measured), processes,
                  time.monotonic() - began, bends)


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def worker_start():
    """A worker leads its own process group, which its ngspice joins, and SIGTERM ends it.

    So Ctrl-C at a terminal reaches the main process alone, and one signal to the group ends a
    worker together with its ngspice. The worker is forked, so it would otherwise keep the main
    process's SIGTERM handler.
    """
    os.setpgid(0, 0)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    ends_with_parent()


def stop_workers():
    """SIGTERM to each worker's process group, its ngspice included."""
    for process in multiprocessing.active_children():
        try:
            os.killpg(process.pid, signal.SIGTERM)
        except ProcessLookupError:
            process.terminate()


def run_jobs(jobs):
    """Every job in a process pool, one ngspice process with one thread per worker at a time.

    Results and failures are keyed by the job's folder, which is its own. Each finished job gives
    one line on standard error.
    """
    results, failures = {}, {}
    if not jobs:
        return results, failures
    pool = ProcessPoolExecutor(max_workers=min(len(jobs), workers()), initializer=worker_start)
    try:
        futures = {pool.submit(run_job, job): job for job in jobs}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            where = f"{job.subject.name} at {job.corner.name}"
            try:
                result = future.result()
            except SwarfError as error:
                failures[job.folder] = str(error)
                print(f"{where}: not done ({count} of {len(jobs)}): {error}", file=sys.stderr, flush=True)
                continue
            results[job.folder] = result
            print(f"{where}: {result.points} points in {result.processes} ngspice "
                  f"process{'es' if result.processes > 1 else ''}, {result.seconds:.1f} s ({count} of {len(jobs)})",
                  file=sys.stderr, flush=True)
    except BaseException:
        # no worker outlives a run that Ctrl-C, SIGTERM or a broken pool ends
        stop_workers()
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()
    return results, failures


# FRAGMENTS

def save_fragment(root, result):
    path = fragment_path(root, result.name, result.corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(result), indent=1) + "\n")


def load_fragment(root, name, corner):
    """A cell's result at a corner, when it is newer than the netlist it was made from."""
    path = fragment_path(root, name, corner.name)
    netlist = extracted_netlist(root, name)
    if not path.is_file():
        raise CharError(f"{name} has no characterisation at {corner.name} ({shown(path, root)}); "
                        f"swarf char --corner {corner.name} {name} makes it")
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CharError(f"{shown(path, root)} cannot be read: {error}") from None
    if not netlist.is_file() or netlist.stat().st_mtime > path.stat().st_mtime:
        raise CharError(f"{name} at {corner.name}: {shown(path, root)} is older than {shown(netlist, root)} "
                        f"or its netlist is gone; swarf char --corner {corner.name} {name} renews it")
    if result.get("vdd") != corner.vdd or result.get("temp") != corner.temp:
        raise CharError(f"{shown(path, root)} holds {result.get('vdd')} V and {result.get('temp')} C, "
                        f"not the corner {corner.name}")
    return result


# VERILOG

def verilog_text(description, result, library):
    slew, load = STATED_SLEW, loads_stated(result["loads"])
    column = result["loads"].index(load)
    row = result["slews"].index(slew)
    ports = [port for port in description.ports if port in description.directions]
    lines = [f"// swarf char wrote this model from cells/{description.name}.py and {library}.",
             f"// Its delays are the Liberty's at an input slew of {slew * 1e9:g} ns and a load of "
             f"{load * 1e12:g} pF, the design load.",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {description.name} ({', '.join(ports)});"]
    lines += [f"\t{description.directions[port].lower()} {port};" for port in ports]
    lines.append("")
    for output, text in description.function.items():
        lines.append(f"\tassign {output} = {logic.parse(text, description.name).verilog()};")
    lines += ["", "\tspecify"]
    for arc in result["arcs"]:
        rise = arc["cell_rise"][row][column] * 1e9
        fall = arc["cell_fall"][row][column] * 1e9
        lines.append(f"\t\t({arc['pin']} => {arc['output']}) = ({rise:.3f}, {fall:.3f});")
    lines += ["\tendspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


# REPORT

def report_lines(root, results, failures, written):
    lines = ["swarf char", ""]
    for (name, corner), result in sorted(results.items()):
        lines.append(f"{name} at {corner}: {result.points} points in {result.processes} ngspice "
                     f"process{'es' if result.processes > 1 else ''}, {result.seconds:.1f} s, "
                     f"{len(result.slews)} slews by {len(result.loads)} loads, from {shown(result.netlist, root)}")
        state, _ = worst_state(result.leakage)
        lines.append("  leakage: " + ", ".join(f"{when} {power * 1e12:.4g} pW" for when, power in result.leakage.items())
                     + f"; worst {state}")
        if result.bends:
            lines.append(f"  still bending after {BEND_ROUNDS} rounds of added points: {', '.join(result.bends)}")
    for what, reason in failures.items():
        lines.append(f"{what}: not done: {reason}")
    lines.append("")
    lines += [f"wrote {path}" for path in written] or ["wrote nothing"]
    return "\n".join(lines) + "\n"


# COMMAND

def characterise(root, names, corner_names, keep_committed=False, compare=False):
    corners = chosen(read_corners(root, added=True), corner_names)
    if compare and not kit_corners(corners):
        raise CharError(f"--compare needs a corner of {LIMITS}, where the kit ships its Liberty, and "
                        f"--corner {corner_names} names none")
    kit_root = kit.check(kit.NGSPICE_MODELS, kit.NGSPICE_OSDI, kit.STDCELL_LEF, kit.STDCELL_LIBERTY,
                         *((kit.STDCELL_GDS,) if compare else ()))
    every = cells.listed(root / "cells")
    descriptions = {name: cells.load(name, root / "cells") for name in names}

    # output folders
    base = root / BUILT if keep_committed else root
    folders = [root / CHAR_FOLDER, root / REPORT.parent, base / LIBRARY_FOLDER, base / VERILOG_FOLDER]
    if compare:
        folders += [base / COMPARE_FOLDER, root / KIT_EXTRACTED]
    check_writable(root, folders)

    # Two runs in one project would otherwise read each other's waveform files.
    with holding(root / CHAR_FOLDER / LOCK, "swarf char", root):
        jobs, ours, beside, failures = planned(root, kit_root, descriptions, corners, compare)
        results, written = {}, []
        with Outputs() as outputs:
            if not failures:
                done, failed = run_jobs(jobs)
                for job in jobs:
                    if job.folder in failed:
                        failures[f"{job.subject.name} at {job.corner.name}"] = failed[job.folder]
                results = {key: done[folder] for key, folder in ours.items() if folder in done}
                for result in results.values():
                    save_fragment(root, result)
                # the datasheet reads the kit cells' results
                for folder in beside.values():
                    if folder in done:
                        Path(folder, RESULT).write_text(json.dumps(asdict(done[folder]), indent=1) + "\n")
                written = views(root, outputs, base, every, descriptions, corners, failures)
                if compare and not failures:
                    written += comparisons(root, outputs, base, kit_root, descriptions, corners, results, done,
                                           beside, failures)
            if failures:
                outputs.discard()
                written = []
            report = root / REPORT
            outputs.path(report, last=True).write_text(report_lines(root, results, failures, written))
            outputs.commit()

    # the cause first, then the report
    if failures:
        what, reason = next(iter(failures.items()))
        print(f"swarf char: {what}: {reason}", file=sys.stderr, flush=True)
    for line in (root / REPORT).read_text().splitlines():
        print(line)
    return 1 if failures else 0


def planned(root, kit_root, descriptions, corners, compare):
    """The jobs of each cell, and of its nearest kit cell with compare, or none once an input check fails."""
    models = str(kit_root / kit.NGSPICE_MODELS)
    osdi = str(kit_root / kit.NGSPICE_OSDI)
    jobs, ours, beside, failures = [], {}, {}, {}

    # input checks
    subjects, texts = {}, {}
    for name, description in descriptions.items():
        try:
            check_nearest(kit_root, description, corners, texts, compare)
            subjects[name] = our_subject(root, description)
        except SwarfError as error:
            failures.update({f"{name} at {corner.name}": str(error) for corner in corners})
    if failures:
        return jobs, ours, beside, failures

    # jobs
    for name, subject in subjects.items():
        for corner in corners:
            job = Job(subject, corner, str(root / CHAR_FOLDER / name / corner.name), models, osdi)
            jobs.append(job)
            ours[(name, corner.name)] = job.folder
        if not compare:
            continue
        description = descriptions[name]
        for kit_cell in benched_cells(description):
            try:
                path = kit.cell_netlist(root, name, kit_cell, kit_root)
                beside_subject = kit_subject(kit_cell, netlist_of(root, kit_cell, path),
                                             liberty.kit_file(kit_root, kit_corners(corners)[0]), subject.loads)
            except SwarfError as error:
                failures[f"{kit_cell} beside {name}"] = str(error)
                continue
            for corner in kit_corners(corners):
                job = Job(beside_subject, corner, str(kit_fragment_path(root, name, kit_cell, corner.name).parent),
                          models, osdi)
                jobs.append(job)
                beside[(name, kit_cell, corner.name)] = job.folder
    return jobs, ours, beside, failures


def compared_cells(description):
    """The nearest kit cell first, then the others that the comparison runs."""
    return [description.nearest, *description.compared]


def benched_cells(description):
    """The kit cells that run through our bench: those compared, and the nearest kit buffer for the datasheet."""
    return [*compared_cells(description), *([description.buffer] if description.buffer else [])]


def views(root, outputs, base, every, descriptions, corners, failures):
    """Liberty of every cell at each corner, and Verilog of the cells run at the stated corner."""
    written = []
    libraries = {}
    for corner in corners:
        try:
            fragments = [load_fragment(root, name, corner) for name in every]
        except SwarfError as error:
            failures[f"library at {corner.name}"] = str(error)
            continue
        entries = []
        for fragment in fragments:
            description = descriptions.get(fragment["name"]) or cells.load(fragment["name"], root / "cells")
            entries.append((fragment, worst_state(fragment["leakage"])[1], description.width * HEIGHT,
                            description.function, description.ports))
        path = base / LIBRARY_FOLDER / f"{liberty.library_name(corner)}.lib"
        outputs.path(path).write_text(liberty.library_text(corner, entries))
        written.append(shown(path, root))
        libraries[corner.name] = (shown(root / LIBRARY_FOLDER / path.name, root), fragments)
    if STATED_CORNER in libraries:
        library, fragments = libraries[STATED_CORNER]
        for fragment in fragments:
            if fragment["name"] in descriptions:
                path = base / VERILOG_FOLDER / f"{fragment['name']}.v"
                outputs.path(path).write_text(verilog_text(descriptions[fragment["name"]], fragment, library))
                written.append(shown(path, root))
    return written


def comparisons(root, outputs, base, kit_root, descriptions, corners, results, done, beside, failures):
    """The comparison of each cell with the kit, at the corners where the kit ships its Liberty."""
    written = []
    command = f"swarf char --corner {','.join(corner.name for corner in corners)} --compare"
    for name, description in descriptions.items():
        try:
            text = comparison(root, kit_root, command, description, kit_corners(corners), results, done, beside)
        except SwarfError as error:
            failures[f"comparison of {name}"] = str(error)
            continue
        path = base / COMPARE_FOLDER / f"{name}.rst"
        outputs.path(path).write_text(text)
        written.append(shown(path, root))
    return written


def comparison(root, kit_root, command, description, corners, results, done, beside):
    name = description.name
    output, text = next(iter(description.function.items()))
    function = logic.parse(text, name)
    if len(description.function) != 1 or len(function.inputs) != 1:
        raise CharError(f"{name}: the comparison with the kit takes a cell of one input and one output")
    ours = {corner.name: asdict(results[(name, corner.name)]) for corner in corners}
    kits = []
    for kit_cell in compared_cells(description):
        theirs = {corner.name: asdict(done[beside[(name, kit_cell, corner.name)]]) for corner in corners}
        figures = {corner.name: kit_figures(liberty.kit_file(kit_root, corner), kit_cell, output, function.inputs[0],
                                            function) for corner in corners}
        kits.append((kit_cell, theirs, figures, shown(root / "build" / "extracted" / f"{kit_cell}.spice", root)))
    loads = loads_of(description)
    return compare.compare_text(f"{command} {name}", description, ours, kits, STATED_SLEW, loads, loads_stated(loads),
                                shown(extracted_netlist(root, name), root))
