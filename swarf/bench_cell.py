import argparse
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from swarf import kit as pdk
from swarf import liberty, logic
from swarf.kit_liberty import KitLibertyError, cell_pins

NPN = "npn13g2"
SUPPLIES = {"vdd": "vdd", "vss": "0"}
DRIVEN = "a"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted|no such|unable to open")
FAILED = re.compile(r"(?i)^\s*meas\w*\s+tran\s+(\w+)\s.*failed!")


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: list
    lines: list
    npn: str
    nodes: list  # collector, base, emitter and substrate of Q1
    emitters: int


def read_cell(path, name):
    """The cell's one flat subcircuit, with continuation lines joined, its one npn13G2 and that
    device's emitters, nx times m."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    starts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise BenchError(f"{path} holds {len(starts)} subcircuits, not one flat cell")
    found, *ports = starts[0].split()[1:]
    if found.lower() != name.lower():
        raise BenchError(f"{path} holds the subcircuit {found}, not {name}")
    devices = [line for line in lines if line and line[0] not in "*.$"]
    npns = [line for line in devices if NPN in line.lower().split()]
    if len(npns) != 1:
        raise BenchError(f"{path} has {len(npns)} {NPN} lines, where the bench needs one")

    # nodes and emitters
    words = re.sub(r"\s*=\s*", "=", npns[0]).split()
    nodes = words[1:[word.lower() for word in words].index(NPN)]
    if len(nodes) != 4:
        raise BenchError(f"{words[0]} in {path} has {len(nodes)} terminals, where {NPN} has four")
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if not re.fullmatch(r"\d+", params.get("nx", "")) or not re.fullmatch(r"\d+", params.get("m", "1")):
        raise BenchError(f"{words[0]} in {path} gives no whole nx")
    emitters = int(params["nx"]) * int(params.get("m", "1"))
    if emitters < 1:
        raise BenchError(f"{words[0]} in {path} has {emitters} emitters")
    return Cell(found, ports, lines, npns[0], nodes, emitters)


def probed(cell):
    """The subcircuit with Q1 on its own nodes, 0 V sources joining them to Q1's nets, and the
    collector current per emitter in mA on q1_collector_ma."""
    collector, base, emitter, substrate = cell.nodes
    name, *rest = cell.npn.split()
    model_at = next(index for index, word in enumerate(rest) if word.lower() == NPN)
    lines = []
    for line in cell.lines:
        if line == cell.npn:
            lines += [
                " ".join([name, "q1_collector q1_base q1_emitter", substrate, *rest[model_at:]]),
                f"vq1_collector {collector} q1_collector 0",
                f"vq1_base {base} q1_base 0",
                f"vq1_emitter q1_emitter {emitter} 0",
                f"bq1_collector_ma q1_collector_ma 0 v = 1000 * i(vq1_collector) / {cell.emitters}"]
            continue
        lines.append(line)
    return lines


@dataclasses.dataclass(frozen=True)
class Pins:
    """What edges needs of a cell, taken from its Liberty view and its netlist."""
    name: str
    ports: list
    directions: dict
    function: dict


def pins_of(paths, cell):
    """The cell's inputs and output function, alike in every view, with the netlist's ports."""
    found = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise BenchError(f"no Liberty view {path}")
        try:
            found[path.name] = cell_pins(path, cell.name)
        except (KitLibertyError, liberty.LibertyError) as error:
            raise BenchError(f"the view {path.name} cannot serve: {error}") from None
    if not found:
        raise BenchError("no Liberty view to read the cell's pins from")
    (first, (inputs, functions)), *others = found.items()
    for view, pins in others:
        if pins != (inputs, functions):
            raise BenchError(f"the views {first} and {view} give {cell.name} different pins or functions")
    if len(functions) != 1:
        raise BenchError(f"{first} gives {cell.name} {len(functions)} outputs, where the bench times one")
    stated = {pin.lower(): "INPUT" for pin in inputs} | {pin.lower(): "OUTPUT" for pin in functions}
    ports = {port.lower(): port for port in cell.ports}
    if set(ports) - set(SUPPLIES) != set(stated):
        raise BenchError(f"the netlist's ports {' '.join(cell.ports)} are not those of {cell.name} in {first}, "
                         f"{', '.join(sorted(stated))} and the supplies")
    return Pins(cell.name, cell.ports, {ports[pin]: kind for pin, kind in stated.items()}, functions)


def edges(description, cell, output_net):
    """For each input, the nets of the instance's ports that drive it from A with the output on
    output_net and the other inputs where the output follows the driven one."""
    output, text = next(iter(description.function.items()))
    try:
        function = logic.parse(text, f"cells/{description.name}.py")
    except logic.LogicError as error:
        raise BenchError(str(error)) from None
    inputs = [port for port in description.ports if description.directions.get(port) == "INPUT"]
    if {port.lower() for port in cell.ports} != {port.lower() for port in description.ports}:
        raise BenchError(f"the netlist's ports {' '.join(cell.ports)} are not those of {description.name}, "
                         f"{' '.join(description.ports)}")
    if not inputs:
        raise BenchError(f"{description.name} has no input")

    driven = []
    for pin in inputs:
        # Both benches time the rise of the output on a fall of the input, so each input must invert.
        if logic.sense(function, pin, inputs) != "negative_unate":
            raise BenchError(f"{output} of {description.name} does not fall with {pin} in every state, "
                             "where the bench measures the rise of the output on a fall of the input")
        side = logic.side_states(function, pin, inputs)[0]
        nets = {output.lower(): output_net, pin.lower(): DRIVEN} | SUPPLIES | {
            other.lower(): "vdd" if level else "0" for other, level in side.items()}
        driven.append((pin, {port: nets[port.lower()] for port in cell.ports}))
    return driven


def standalone_header(corner_name, folder, kit, limits):
    """A header in folder with the corner's models by section, as in signoff's, and its vdd."""
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    if corner_name not in corners:
        raise BenchError(f"no corner {corner_name} in {Path(limits).name}, only {', '.join(corners)}")
    corner = corners[corner_name]
    models = kit / pdk.NGSPICE_MODELS
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd = {corner['vdd']}"]) + "\n")
    return header, float(corner["vdd"])


# RUNS

def command_line(description, cload, folder, view=True):
    """The options that the benches share: the cell, with view a Liberty view of it for its pins and
    function, and signoff's variables or a netlist of one's own."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell", help="the cell, as its [[bench]] names it")
    if view:
        parser.add_argument("--view", required=True, help="a Liberty view of the cell, for its pins and function")
    parser.add_argument("--netlist", help="run without signoff, on this netlist")
    parser.add_argument("--corner", help="a corner of signoff/swarf.limits.toml, with --netlist (typ)")
    parser.add_argument("--cload", help=f"load on the output, with --netlist ({cload})")
    parser.add_argument("--folder", help=f"folder to work in, with --netlist ({folder})")
    return parser


def standalone_options(bench, arguments, cload, folder):
    """The defaults of a run on one's own netlist; the same options without --netlist are refused."""
    options = ["corner", "cload", "folder"]
    if not arguments.netlist and any(getattr(arguments, option) for option in options):
        raise SystemExit(f"{bench}: --corner, --cload and --folder need --netlist")
    arguments.corner = arguments.corner or "typ"
    arguments.cload = arguments.cload or cload
    arguments.folder = arguments.folder or folder


def number(text, name):
    """A SPICE value such as 1.08, 0.5p or 70f."""
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not match:
        raise BenchError(f"{name} = {text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1)


def point_inputs(arguments, kit, limits):
    """The netlist, header, folder, VDD and load in farads of one point, from signoff's variables or,
    with --netlist, from the options."""
    if arguments.netlist:
        folder = Path(arguments.folder)
        header, vdd = standalone_header(arguments.corner, folder, kit, limits)
        load = number(arguments.cload, "--cload")
        netlist = Path(arguments.netlist)
    else:
        found = signoff_variables(["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_CLOAD"])
        netlist, header, folder = (Path(found[name]) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
        vdd, load = number(found["SIGNOFF_VDD"], "SIGNOFF_VDD"), number(found["SIGNOFF_CLOAD"], "SIGNOFF_CLOAD")
    if load <= 0:
        raise BenchError(f"the load {load * 1e12:g} pF is not positive")
    return netlist, header, folder, vdd, load


def finish(bench, run, arguments):
    """Runs the bench and prints its notes and figures, which it returns, or one line naming why it could not,
    and exit 1."""
    try:
        figures, notes = run(arguments)
    except (BenchError, OSError) as error:
        sys.exit(f"{bench}: {' '.join(str(error).split())}")
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def ngspice_kit():
    """The kit's folder, holding the ngspice models and their compiled PSP."""
    try:
        return pdk.check(pdk.NGSPICE_MODELS, pdk.NGSPICE_OSDI)
    except pdk.KitError as error:
        raise BenchError(str(error)) from None


def signoff_variables(names):
    """signoff's variables for a bench, each set, and SIGNOFF_DIR a folder."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run under signoff, or give --netlist")
    if not Path(os.environ["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR {os.environ['SIGNOFF_DIR']} is not a folder")
    return {name: os.environ[name] for name in names}


def printed_run(folder, name, deck, kit, wanted, follow_on=None):
    """ngspice in batch mode on the deck, written to folder as name.sp with its console in name.log, and
    the values it prints as "name = value". An error line, unless follow_on marks it as the echo of a
    failed measure, a failed measure or a value of wanted that is not printed fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder, kit)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              check=False)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)

    # errors first, then failed or missing measures
    console = (done.stdout + done.stderr).splitlines()
    errors = [line.strip() for line in console
              if ERROR.search(line) and not (follow_on and follow_on.search(line))]
    failed = [match[1] for match in map(FAILED.match, console) if match]
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}: {errors[0] if errors else 'no message'} (see {log})")
    if errors:
        raise BenchError(f"ngspice: {errors[0]} (see {log})")
    if failed:
        raise BenchError(f"the measures {', '.join(failed)} failed (see {log})")
    values = {}
    for found, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", done.stdout):
        values.setdefault(found.lower(), float(value))
    missing = [found for found in wanted if found not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)} (see {log})")
    return values


def spice_init(folder, kit):
    """One thread and the kit's PSP models, all that the benches' decks use."""
    osdi = kit / pdk.NGSPICE_OSDI
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi '{osdi}/psp103.osdi'\nosdi '{osdi}/psp103_nqs.osdi'\n")
