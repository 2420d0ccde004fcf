import itertools
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from swarf import cell as cells
from swarf import kit, liberty
from swarf.char import config_netlist
from swarf.project import Outputs, SwarfError, shown
from swarf.template import HEIGHT
from swarf.corners import Corner, model_lines, read_corners, spice_init
from swarf.netlist import SUPPLIES, gate_area, read
from swarf.wells import well_capacitors

PAPER = '"A new BiCMOS circuit for driving large capacitive loads", section 4'
PLAN = '"swarf architecture", section "Sizing method"'

# EQUATIONS
T_MIN = 2e-9  # shortest period, 500 MHz
SWING_KEPT = 0.9  # C1 decays to 10% between edges, equation (5)
PAPER_DECAY = 2.2  # time constants to 10% in equation (1)
TRUE_DECAY = math.log(10)

# NGSPICE RUNS
VBE_SWEEP = (0.5, 1.2, 0.001)  # V
# An octave apart, because ngspice 45 gives a single point for "ac lin 2".
GAIN_FREQUENCIES = (10e9, 20e9)
SLOPE_TOLERANCE = 0.01
TRANSIT_RISE_LIMIT = 0.01
RAMP = 1e-9
RAMP_STEP = 2e-12
DECK = "size.sp"
CELL_DECK = "cell.sp"
CHARGE_FILE = "mc_charge.txt"
CONSOLE_FILE = "ngspice.log"

# INPUT BENCH
INPUT_SLEW = 50e-12  # 20% to 80%
INPUT_RAMP = INPUT_SLEW / 0.6
INPUT_START = 100e-12
INPUT_SPACING = 4e-9
# At slow our X settles through the small pre-driver NMOS, and the last quarter of a 2 ns window
# still held 0.11% of A's charge. The window runs 3 ns, and that share must stay below INPUT_SETTLED.
INPUT_WINDOW = 3e-9
INPUT_SETTLED = 1e-3
INPUT_STEP = 1e-12
INPUT_MAX_STEP = 2e-12
INPUT_DECK = "input.sp"
INPUT_FILE = "input_charge.txt"
BENCH_CELLS = ("ours", "kit")

# KIT DEVICES
# The operating-point variables are read through these names inside the kit's subcircuits.
NPN_DEVICE = "qnpn13g2"
NPN_CARD = "npn13g2_nx_vbic"
NPN_VARIABLES = ("gm", "cbe", "cbex", "cbc", "cbcx", "cbep")
CARD_VARIABLES = ("tf", "cbeo", "cbco", "xtf", "itf")
BLEEDER_VARIABLES = ("cjs", "cjd", "css", "cdd", "cgsol", "cgdol")

# our own nodes, clear of every net that Magic names
GATE_PROBE = "swarf_mc_gate"
COPY_BASE = "swarf_copy_base"
COPY_DRIVE = "swarf_copy_drive"


class SizeError(SwarfError):
    pass


# EXTRACTED NETLIST

def read_netlist(path, cell, root):
    netlist = read(path, cell, shown(path, root))
    if len(netlist.npns) != 1:
        raise SizeError(f"{netlist.where}: {len(netlist.npns)} npn13G2 devices, where the size report takes one")
    return netlist


def extracted_netlist(root, cell):
    """The netlist that signoff signs off on, with the well junctions that swarf wells adds."""
    path = config_netlist(root, cell)
    if not path.is_file():
        raise SizeError(f"no extracted netlist of {cell}: {shown(path, root)} is missing, and make extract "
                        "writes it (signoff extract, then swarf wells)")
    return path


# CIRCUIT ROLES

@dataclass
class Roles:
    base: str
    drive: str
    couplers: list
    bleeders: list
    wiring: dict
    coupled_wiring: float


def roles(netlist, description):
    """QB, the pre-driver node, MC's devices, the bleeder and the wiring on QB."""
    where = netlist.where
    npn = netlist.npns[0]
    if npn.base.lower() != description.npn.base.lower():
        raise SizeError(f"{where}: the npn13G2 base is on {net_name(npn.base)}, where the description puts it "
                        f"on {description.npn.base}")
    if npn.nx != description.npn.nx:
        raise SizeError(f"{where}: the npn13G2 has nx = {npn.nx}, where the description gives {description.npn.nx}")
    base = npn.base.lower()

    # MC
    couplers = [device for device in netlist.mos
                if device.coupling and base in (device.gate.lower(), device.drain.lower())]
    if not couplers:
        raise SizeError(f"{where}: no MC, since no MOS has drain, source and body on one net off the supplies "
                        f"and its gate on another, with {net_name(npn.base)} on one of the two")
    drives = {(device.drain if device.gate.lower() == base else device.gate).lower() for device in couplers}
    if len(drives) != 1:
        raise SizeError(f"{where}: MC's devices join {net_name(npn.base)} to "
                        f"{', '.join(map(net_name, sorted(drives)))}, not to one net")
    drive = drives.pop()
    check_gate_area(description, couplers, where)

    # bleeder
    bleeders = [device for device in netlist.mos
                if not device.coupling and base in (device.drain.lower(), device.source.lower())]
    if not bleeders:
        raise SizeError(f"{where}: no MOS has its drain or source on {net_name(npn.base)}, so the bleeder "
                        "cannot be found")

    # wiring
    wiring = {}
    coupled = 0.0
    for a, b, farads in netlist.capacitors:
        ends = (a.lower(), b.lower())
        if base not in ends or ends[0] == ends[1]:
            continue
        other = ends[1] if ends[0] == base else ends[0]
        if other == drive:
            coupled += farads
        else:
            wiring[other] = wiring.get(other, 0.0) + farads
    return Roles(base, drive, couplers, bleeders, wiring, coupled)


def drawn_gate_area(description):
    """MC's gate in um2: fingers per half, two halves, w by l."""
    capacitor = description.capacitor
    return capacitor.fingers * 2 * capacitor.w * capacitor.l


def check_gate_area(description, couplers, where):
    extracted = sum(gate_area(device, where) for device in couplers)
    drawn = drawn_gate_area(description)
    if abs(extracted - drawn) > 0.02 * drawn:
        raise SizeError(f"{where}: MC's devices hold {extracted:.2f} um2 of gate, where the description draws "
                        f"{drawn:.2f} um2, so the netlist is not of this cell as described")


# KIT CELL

@dataclass
class Liberty:
    library: str
    area: float
    rise: float
    fall: float


@dataclass
class KitCell:
    name: str
    lef_area: float
    liberty: dict
    netlist: Path
    ports: list


def read_liberty(kit_root, corner, name, pin):
    path = liberty.kit_file(kit_root, corner)
    library = path.stem
    body = liberty.group(path.read_text(errors="replace"), "library", library)
    if body is None:
        raise SizeError(f"{path} holds no complete library ({library})")

    # units and conditions
    for attribute, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        found = liberty.attribute(body, attribute, f"the kit's Liberty {library}")
        if abs(found - value) > 1e-6:
            raise SizeError(f"the kit's Liberty {library} gives {attribute} {found:g}, where the corner "
                            f"{corner.name} takes {value:g}")
    farads = liberty.capacitance_unit(body, f"the kit's Liberty {library}")

    # cell and pin
    cell = liberty.group(body, "cell", name)
    if cell is None:
        raise SizeError(f"the kit's Liberty {library} has no cell {name}")
    pins = liberty.group(cell, "pin", pin)
    if pins is None:
        raise SizeError(f"the kit's Liberty {library} has no pin {pin} in the cell {name}")
    where = f"the kit's Liberty {library}, pin {pin} of {name},"
    return Liberty(library, liberty.attribute(cell, "area", f"the kit's Liberty {library}, cell {name},"),
                   liberty.attribute(pins, "rise_capacitance", where) * farads,
                   liberty.attribute(pins, "fall_capacitance", where) * farads)


def kit_cell(root, description, netlist, corners, kit_root):
    """The nearest kit cell's size, Liberty at each corner and extracted netlist."""
    name = description.nearest
    area = kit.lef_area(kit_root, name)
    pin = driven_input(description)
    liberty = {corner.name: read_liberty(kit_root, corner, name, pin) for corner in corners}
    path = kit.cell_netlist(root, description.name, name, kit_root)
    ports = read(path, name, shown(path, root)).ports
    if sorted(port.lower() for port in ports) != sorted(port.lower() for port in netlist.ports):
        raise SizeError(f"{shown(path, root)}: the ports {' '.join(ports)} of {name} are not those of "
                        f"{description.name}, {' '.join(netlist.ports)}, so one bench cannot drive both")
    return KitCell(name, area, liberty, path, ports)


def driven_input(description):
    names = [port for port in description.ports if description.directions.get(port) == "INPUT"]
    if len(names) != 1:
        raise SizeError(f"the bench beside {description.nearest} drives one input, and {description.name} "
                        f"has {len(names)}")
    return names[0]


# DECKS

@dataclass
class Inputs:
    names: list
    states: list


def cell_inputs(netlist, description):
    if {port.lower() for port in description.ports} != {port.lower() for port in netlist.ports}:
        raise SizeError(f"{netlist.where}: the subcircuit's ports {' '.join(netlist.ports)} are not the "
                        f"description's {' '.join(description.ports)}")
    names = [port for port in description.ports if description.directions.get(port) == "INPUT"]
    return Inputs(names, list(itertools.product((0, 1), repeat=len(names))))


def sweep_points():
    start, stop, step = VBE_SWEEP
    return [f"{start + index * step:.3f}" for index in range(round((stop - start) / step) + 1)]


def port_node(port, description):
    if port.lower() in SUPPLIES:
        return "0" if port.lower() == "vss" else "vdd"
    role = "in" if description.directions.get(port) == "INPUT" else "out"
    return f"{role}_{port.lower()}"


def rewired(netlist, roles):
    """The cell with MC's gates on a node of their own, joined to their net through a 0 V source."""
    names = {device.name for device in roles.couplers}
    gate = roles.couplers[0].gate
    lines = [f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for line in netlist.body:
        words = line.split()
        if words[0] in names:
            words[2] = GATE_PROBE
        lines.append(" ".join(words))
    return [*lines, f"vmcgate {gate} {GATE_PROBE} 0", f".ends {netlist.name}"]


def mc_copy(roles):
    """MC's devices alone, with QB's side on COPY_BASE and the pre-driver's on COPY_DRIVE."""
    rename = {roles.base: COPY_BASE, roles.drive: COPY_DRIVE}
    lines = []
    for device in roles.couplers:
        nodes = [rename[node.lower()] for node in (device.drain, device.gate, device.source, device.body)]
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"xcopy_{device.name} {' '.join(nodes)} {device.model} {params}")
    return lines


def echo(tag, *values):
    """A let for each value and one echo line that prints them all after the tag."""
    lets = [f"let {name} = {expression}" for name, expression in values]
    return [*lets, f"echo {tag} " + " ".join(f"$&{name}" for name, _ in values)]


def cell_circuit(title, corner, description, netlist, roles, inputs, models):
    lines = [
        title,
        *model_lines(corner, models),
        "",
        "* MC ALONE",
        f"vcopybase {COPY_BASE} 0 0",
        f"vcopydrive {COPY_DRIVE} 0 pwl(0 0 {RAMP:g} {corner.vdd:g})",
        *mc_copy(roles),
        "",
        "* CELL",
        *rewired(netlist, roles),
        f"vsupply vdd 0 {corner.vdd:g}",
        *[f"v{name.lower()} in_{name.lower()} 0 0" for name in inputs.names],
        "xcell " + " ".join(port_node(port, description) for port in netlist.ports) + f" {netlist.name}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def input_edges():
    """Start times of the ramps on A: a fall to settle from, then the measured rise and fall."""
    return [INPUT_START + index * INPUT_SPACING for index in range(3)]


def input_wave(vdd):
    levels = (vdd, 0.0, vdd, 0.0)
    points = [(0.0, vdd)]
    for index, start in enumerate(input_edges()):
        points += [(start, levels[index]), (start + INPUT_RAMP, levels[index + 1])]
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def input_circuit(title, corner, description, netlist, beside, models):
    """Our cell and the kit cell, each with its own source on A and the design load on Y."""
    lines = [
        title,
        *model_lines(corner, models),
        "",
        "* CELLS",
        f".include {netlist.path.resolve()}",
        f".include {beside.netlist.resolve()}",
        "",
        "* FIXTURE",
        f"* A starts high and settled, then falls, rises and falls {INPUT_SPACING * 1e9:g} ns apart,",
        "* so that the measured rise follows a fall and the measured fall follows a rise.",
        f"vsupply vdd 0 {corner.vdd:g}",
    ]
    directions = {port.lower(): direction for port, direction in description.directions.items()}
    pin = driven_input(description).lower()
    for tag, name, ports in zip(BENCH_CELLS, (netlist.name, beside.name), (netlist.ports, beside.ports)):
        nodes = {port: "0" if port == "vss" else "vdd" if port == "vdd" else f"{tag}_{port}"
                 for port in map(str.lower, ports)}
        lines += [f"v{tag}_{pin} {tag}_{pin} 0 {input_wave(corner.vdd)}",
                  f"x{tag} {' '.join(nodes.values())} {name}",
                  *[f"c{tag}_{port} {node} 0 {description.design_load:g}p"
                    for port, node in nodes.items() if directions.get(port) == "OUTPUT"]]
    return "\n".join([*lines, ".end"]) + "\n"


def main_deck(title, corner, description, netlist, roles, inputs, models):
    npn = f"@q.xnpn.{NPN_DEVICE}"
    card = f"@xnpn:{NPN_CARD}"
    lines = [
        title,
        *model_lines(corner, models),
        "",
        "* NPN ALONE",
        f"vcollector npn_collector 0 {corner.vdd / 2:g}",
        "vbase npn_base 0 0 ac 1",
        f"xnpn npn_collector npn_base 0 0 npn13G2 Nx={description.npn.nx}",
        "",
        ".control",
        "",
        "* NPN SWEEP",
        f"foreach vbe {' '.join(sweep_points())}",
        "  alter vbase dc = $vbe",
        "  op",
        *["  " + line for line in echo("npn $vbe", ("ic", "-i(vcollector)"), ("ib", "-i(vbase)"),
                                       *[(name, f"{npn}[{name}]") for name in NPN_VARIABLES])],
        f"  ac oct 1 {GAIN_FREQUENCIES[0]:g} {GAIN_FREQUENCIES[1]:g}",
        *["  " + line for line in echo("gain $vbe", ("h21", "mag(i(vcollector) / i(vbase))"))],
        "  destroy all",
        "end",
        *echo("card", *[(name, f"{card}[{name}]") for name in CARD_VARIABLES]),
        "",
        # The cell comes in only now, because with it in the circuit every point of the
        # sweep solved its fifty MOS as well, and a corner took minutes instead of seconds.
        "* MC CHARGE",
        f"source {CELL_DECK}",
        f"tran {RAMP_STEP:g} {RAMP:g} 0 {RAMP_STEP:g}",
        f"wrdata {CHARGE_FILE} v({COPY_DRIVE}) i(vcopybase)",
        "destroy all",
        "",
        "* STATIC STATES",
    ]
    for index, state in enumerate(inputs.states):
        for name, level in zip(inputs.names, state):
            lines.append(f"alter v{name.lower()} dc = {level * corner.vdd:g}")
        lines.append("op")
        lines += echo(f"state {index}", ("leak", "i(v.xcell.vmcgate)"), ("base", f"v(xcell.{roles.base})"),
                      ("emitter", f"v({port_node(netlist.npns[0].emitter, description)})"))
        for device in roles.bleeders:
            variable = f"@n.xcell.{device.name.lower()}.n{device.model}"
            lines += echo(f"bleeder {index} {device.name}",
                          *[(name, f"{variable}[{name}]") for name in BLEEDER_VARIABLES])
        lines.append("destroy all")
    pin = driven_input(description).lower()
    lines += [
        "",
        "* INPUT CAPACITANCE",
        f"source {INPUT_DECK}",
        f"tran {INPUT_STEP:g} {input_edges()[-1] + INPUT_WINDOW:g} 0 {INPUT_MAX_STEP:g}",
        f"wrdata {INPUT_FILE} " + " ".join(f"i(v{tag}_{pin})" for tag in BENCH_CELLS),
        "destroy all",
        "echo finished",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def run_ngspice(folder, decks, kit_folder, corner, root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init(kit_folder / "osdi"))
    for name, text in decks.items():
        (folder / name).write_text(text)
    for name in (CHARGE_FILE, INPUT_FILE):
        (folder / name).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SizeError("ngspice is not on PATH") from None
    console = done.stdout + done.stderr
    (folder / CONSOLE_FILE).write_text(console)
    errors = [line.strip() for line in console.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors or "finished" not in console.split():
        reason = errors[0] if errors else f"exit code {done.returncode} and no finished line"
        console_path = shown(folder / CONSOLE_FILE, root)
        raise SizeError(f"ngspice failed at {corner.name}: {reason} (console in {console_path})")
    return console


def tagged(console, tag, corner, fields):
    rows = []
    for line in console.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            rows.append((words[1:len(words) - fields], [float(word) for word in words[len(words) - fields:]]))
        except ValueError:
            raise SizeError(f"ngspice at {corner.name} printed '{line.strip()}', where {tag} takes "
                            f"{fields} numbers") from None
    if not rows:
        raise SizeError(f"ngspice at {corner.name} printed no {tag} line")
    return rows


# NPN13G2 AT PEAK FT

@dataclass
class DesignPoint:
    ft: float
    current: float
    vbe: float
    beta: float
    tau: float
    c_be: float
    c_bc: float
    xtf: float
    itf: float


def design_point(console, corner):
    npn = {keys[0]: values for keys, values in tagged(console, "npn", corner, 2 + len(NPN_VARIABLES))}
    gain = {keys[0]: values for keys, values in tagged(console, "gain", corner, len(GAIN_FREQUENCIES))}
    points = sweep_points()
    missing = [vbe for vbe in points if vbe not in npn or vbe not in gain]
    if missing:
        raise SizeError(f"ngspice at {corner.name} gave no operating point or gain at VBE = {missing[0]} V")

    # fT at the higher frequency
    ft = np.array([GAIN_FREQUENCIES[1] * gain[vbe][1] for vbe in points])
    peak = int(np.argmax(ft))
    if peak in (0, len(points) - 1):
        raise SizeError(f"no fT peak inside the VBE sweep at {corner.name}: fT is highest at its end, "
                        f"{points[peak]} V")
    vbe = points[peak]
    lower = GAIN_FREQUENCIES[0] * gain[vbe][0]
    if abs(lower / ft[peak] - 1) > SLOPE_TOLERANCE:
        raise SizeError(f"at {corner.name} f |h21| is {lower / 1e9:.0f} GHz at {GAIN_FREQUENCIES[0] / 1e9:g} GHz "
                        f"and {ft[peak] / 1e9:.0f} GHz at {GAIN_FREQUENCIES[1] / 1e9:g} GHz, so h21 does not "
                        "fall at 20 dB per decade at the peak")

    # junctions without the diffusion part
    ic, ib, gm, cbe, cbex, cbc, cbcx, cbep = npn[vbe]
    cards = tagged(console, "card", corner, len(CARD_VARIABLES))
    if len(cards) != 1:
        raise SizeError(f"ngspice at {corner.name} printed {len(cards)} card lines, not one")
    tf, cbeo, cbco, xtf, itf = cards[0][1]
    point = DesignPoint(ft=ft[peak], current=ic, vbe=float(vbe), beta=ic / ib if ib > 0 else 0.0, tau=tf,
                        c_be=cbe + cbex - tf * gm + cbeo, c_bc=cbc + cbcx + cbep + cbco, xtf=xtf, itf=itf)
    if min(ic, point.beta, tf, point.c_be, point.c_bc) <= 0:
        raise SizeError(f"at {corner.name} the peak fT point gives I_C = {ic:g} A, I_B = {ib:g} A, "
                        f"tau_F = {tf:g} s, C_BE = {point.c_be:g} F and C_BC = {point.c_bc:g} F, "
                        "which cannot size C1")

    # The forward current reaches up to twice I_C at high injection, so the rise is bounded there.
    rise = xtf * (2 * ic / (2 * ic + itf)) ** 2
    if rise > TRANSIT_RISE_LIMIT:
        raise SizeError(f"at {corner.name} the model's transit time rises by {rise:.1%} at twice the design "
                        "current, so its TF is not the transit time there")
    return point


# MC AND QB

def written_table(path, corner, columns, source):
    """A wrdata file of ngspice, refused unless it holds the columns and at least ten rows."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizeError(f"ngspice at {corner.name} left no readable {path.name}: {error}") from None
    if data.shape[1] != columns or len(data) < 10:
        raise SizeError(f"{path}: {data.shape[1]} columns and {len(data)} rows, where {source} gives {columns} "
                        "and more")
    return data


def mc_capacitance(folder, corner, swing):
    """Charge into QB's side of MC over the pre-driver's swing, from the ramp."""
    data = written_table(folder / CHARGE_FILE, corner, 4, "the ramp")
    time, drive, current = data[:, 0], data[:, 1], data[:, 3]
    if drive[-1] < swing or np.any(np.diff(drive) < 0):
        raise SizeError(f"at {corner.name} the ramp on MC does not rise steadily to {swing:.3f} V")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    capacitance = np.interp(swing, drive, charge) / swing
    if capacitance <= 0:
        raise SizeError(f"at {corner.name} MC moved {capacitance * swing:g} C onto QB, not a positive charge")
    return capacitance


@dataclass
class State:
    levels: dict
    leakage: float
    base: float
    emitter: float


def static_states(console, corner, inputs, roles):
    rows = {int(keys[0]): values for keys, values in tagged(console, "state", corner, 3)}
    if sorted(rows) != list(range(len(inputs.states))):
        raise SizeError(f"ngspice at {corner.name} solved {len(rows)} of {len(inputs.states)} static states")
    states = [State(dict(zip(inputs.names, levels)), *rows[index]) for index, levels in enumerate(inputs.states)]

    # the state before a rising edge
    low = min(range(len(states)), key=lambda index: states[index].emitter)
    if states[low].emitter > 0.1 * corner.vdd:
        raise SizeError(f"at {corner.name} no static state holds the npn's emitter low")

    # bleeder at QB in that state
    devices = {device.name: device for device in roles.bleeders}
    bleeders = {}
    for keys, (cjs, cjd, css, cdd, cgsol, cgdol) in tagged(console, "bleeder", corner, len(BLEEDER_VARIABLES)):
        if int(keys[0]) != low or keys[1] not in devices:
            continue
        device = devices[keys[1]]
        junction = gate = 0.0
        if device.source.lower() == roles.base:
            junction, gate = junction + cjs, gate + css + cgsol
        if device.drain.lower() == roles.base:
            junction, gate = junction + cjd, gate + cdd + cgdol
        bleeders[device.name] = (junction, gate)
    if len(bleeders) != len(devices):
        raise SizeError(f"ngspice at {corner.name} gave the capacitance of {len(bleeders)} of "
                        f"{len(devices)} bleeder devices")
    return states, low, bleeders


# INPUT CAPACITANCE

@dataclass
class EdgeCapacitance:
    rise: float
    fall: float


def edge_capacitance(time, current, vdd, where):
    """Charge into the input over the window of each measured ramp, over VDD."""
    rise_start, fall_start = input_edges()[1:]
    if time[-1] < fall_start + INPUT_WINDOW - INPUT_STEP:
        raise SizeError(f"{where}: the run ends at {time[-1] * 1e9:.3f} ns, before the window of the falling edge")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    capacitances = []
    for start, sign, edge in ((rise_start, 1, "rising"), (fall_start, -1, "falling")):
        begin, late, end = np.interp([start, start + 0.75 * INPUT_WINDOW, start + INPUT_WINDOW], time, charge)
        moved = sign * (end - begin)
        if moved <= 0:
            raise SizeError(f"{where}: {(end - begin) * 1e15:.3g} fC enter the input on the {edge} edge, where "
                            f"the charge flows {'in' if sign > 0 else 'out'}")
        if abs(end - late) > INPUT_SETTLED * moved:
            raise SizeError(f"{where}: the input current on the {edge} edge still carries "
                            f"{abs(end - late) / moved:.2%} of the charge in the last quarter of the "
                            f"{INPUT_WINDOW * 1e9:g} ns window, so it has not settled")
        capacitances.append(moved / vdd)
    return EdgeCapacitance(*capacitances)


def input_capacitances(folder, corner, names):
    data = written_table(folder / INPUT_FILE, corner, 2 * len(BENCH_CELLS), "the bench")
    # ngspice gives a source's current from its positive node through it, so A takes the negative.
    return {tag: edge_capacitance(data[:, 2 * index], -data[:, 2 * index + 1], corner.vdd,
                                  f"{name} at {corner.name}")
            for index, (tag, name) in enumerate(zip(BENCH_CELLS, names))}


# EQUATIONS (1), (4) AND (5)

@dataclass
class Sizing:
    q_ba: float
    q_xs: float
    q_cb: float
    q_load: float
    q_in: float
    c1: float
    shortcut: float
    r_paper: float
    r_corrected: float


def sizing(point, vdd, load):
    if point.vbe >= vdd:
        raise SizeError(f"VBE at the design current, {point.vbe:.3f} V, leaves C1 no swing below VDD = {vdd:g} V")
    q_ba = point.tau * point.current + point.c_be * point.vbe
    q_xs = 0.0
    q_cb = point.c_bc * point.vbe
    q_load = load * vdd / point.beta
    q_in = q_ba + q_xs + q_cb + q_load
    c1 = q_in / (SWING_KEPT * (vdd - point.vbe))
    return Sizing(q_ba=q_ba, q_xs=q_xs, q_cb=q_cb, q_load=q_load, q_in=q_in, c1=c1, shortcut=load / point.beta,
                  r_paper=(T_MIN / 2) / (PAPER_DECAY * c1),
                  r_corrected=(T_MIN / 2) / (TRUE_DECAY * (c1 + point.c_be + point.c_bc)))


# ONE CORNER

@dataclass
class CornerResult:
    corner: Corner
    point: DesignPoint
    sizing: Sizing
    mc: float
    states: list
    low: int
    bleeders: dict
    rest: float
    swing_mc: float
    swing_c1: float
    input: dict


def run_corner(corner, cell, description, netlist, roles, inputs, beside, kit_folder, root):
    title = f"swarf size {cell} {corner.name}"
    models = kit_folder / "models"
    decks = {DECK: main_deck(title, corner, description, netlist, roles, inputs, models),
             CELL_DECK: cell_circuit(title, corner, description, netlist, roles, inputs, models),
             INPUT_DECK: input_circuit(title, corner, description, netlist, beside, models)}
    folder = root / "build" / "size" / cell / corner.name
    console = run_ngspice(folder, decks, kit_folder, corner, root)
    point = design_point(console, corner)
    mc = mc_capacitance(folder, corner, corner.vdd - point.vbe)
    states, low, bleeders = static_states(console, corner, inputs, roles)
    result = sizing(point, corner.vdd, description.design_load * 1e-12)
    capacitances = input_capacitances(folder, corner, (cell, beside.name))

    # QB's own load against the coupling
    rest = sum(roles.wiring.values()) + point.c_be + point.c_bc + sum(sum(pair) for pair in bleeders.values())

    def swing(coupling):
        coupling += roles.coupled_wiring
        return corner.vdd * coupling / (coupling + rest)

    return CornerResult(corner, point, result, mc, states, low, bleeders, rest, swing(mc), swing(result.c1),
                        capacitances)


# REPORT

def table(header, rows):
    """A reStructuredText simple table."""
    rows = [header, *rows]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(rows[0]), rule, *map(line, rows[1:]), rule]


def section(title):
    return ["", title, "-" * len(title), ""]


def net_name(net):
    return net.upper()


def state_name(state):
    return ", ".join(f"{name} = {level}" for name, level in state.levels.items())


def mos_name(device, base):
    kind = "NMOS" if "nmos" in device.model else "PMOS"
    other = device.source if device.drain.lower() == base else device.drain
    return f"{device.name} ({kind}, QB to {net_name(other)})"


def corner_row(results, label, value, digits):
    """One figure at each corner."""
    return [label, *[f"{value(result):.{digits}f}" for result in results]]


def opening(cell, description, netlist):
    title = f"Sizing of {cell}"
    return [
        f".. generated by swarf size {cell}",
        "",
        title,
        "=" * len(title),
        "",
        f"We size the coupling capacitor C1 and the bleeder of {cell} by equations (1), (4) and (5) of {PAPER}. "
        f"The cell has Nx = {description.npn.nx} and a design load of {description.design_load:g} pF. Every "
        "figure of the npn13G2, of MC and of QB's load comes from ngspice runs of the kit's models, one run per "
        f"corner, whose decks stay in build/size/{cell}/. We read {netlist.where}, Magic's netlist with the "
        "junctions of the NWells off the supplies.",
    ]


def npn_at_peak_ft(results):
    first = results[0]
    corners = [result.corner.name for result in results]
    itf_ratio = min(result.point.itf / result.point.current for result in results)
    start, stop, step = VBE_SWEEP
    return [
        *section("npn13G2 at peak fT"),
        f"We sweep VBE from {start:g} to {stop:g} V in {step * 1e3:g} mV steps with VCE at VDD/2 and the "
        "model's self-heating on. At each point an AC run gives the short-circuit current gain h21, and fT is "
        f"{GAIN_FREQUENCIES[1] / 1e9:g} GHz times abs(h21) at that frequency. At the peak the same product at "
        f"{GAIN_FREQUENCIES[0] / 1e9:g} GHz agrees within {SLOPE_TOLERANCE:.0%}, so h21 falls at 20 dB per "
        "decade there. The design current is the collector current at the highest fT, and beta is I_C / I_B "
        "at that point.",
        "",
        "tau_F is the model's TF at the corner temperature. The model raises its transit time with current by "
        f"XTF (I_F / (I_F + ITF))^2, with XTF = {first.point.xtf:g} and ITF = {first.point.itf:g} A, at least "
        f"{int(itf_ratio // 10 * 10)} times the design current. Even with I_F at twice I_C this stays below "
        f"{TRANSIT_RISE_LIMIT:.0%}, so TF holds at the design current. C_BE is the operating point's internal "
        "base-emitter capacitance less its diffusion part tau_F g_m, plus the model's fixed overlap CBEO. "
        "C_BC is the sum of the internal, external and parasitic base-collector capacitances and the fixed "
        "overlap CBCO.",
        "",
        *table(["Corner", *corners], [
            ["Models (MOS, HBT)", *[f"{result.corner.process}, {result.corner.hbt}" for result in results]],
            corner_row(results, "VDD (V)", lambda result: result.corner.vdd, 2),
            corner_row(results, "Temperature (C)", lambda result: result.corner.temp, 0),
            corner_row(results, "Peak fT (GHz)", lambda result: result.point.ft / 1e9, 0),
            corner_row(results, "Design current I_C (mA)", lambda result: result.point.current * 1e3, 3),
            corner_row(results, "VBE (V)", lambda result: result.point.vbe, 3),
            corner_row(results, "Beta", lambda result: result.point.beta, 0),
            corner_row(results, "tau_F (ps)", lambda result: result.point.tau * 1e12, 4),
            corner_row(results, "C_BE (fF)", lambda result: result.point.c_be * 1e15, 3),
            corner_row(results, "C_BC (fF)", lambda result: result.point.c_bc * 1e15, 3),
        ]),
    ]


def coupling_charge(results, description):
    """Equations (4) and (5), and the capacitor that the cell keeps."""
    corners = [result.corner.name for result in results]
    capacitor = description.capacitor
    return [
        *section("Coupling charge and C1"),
        "Equation (4) gives the charge that C1 must deliver, Q_in = (Q_ba + Q_xs + Q_cb) + C_L VDD / beta, "
        "with C_L the design load. We take Q_ba as tau_F I_C plus C_BE VBE. C_BE at the design bias is the "
        "largest along the base's rise, so this term errs toward a larger C1. Q_xs is zero, because the "
        "collector sits on VDD and the base never rises above it, so Q1 never saturates. Q_cb is C_BC times "
        "the base swing, which runs from QB = Y = 0 to VBE. Equation (5) then gives "
        f"C1 = Q_in / ({SWING_KEPT:g} (VDD - VBE)), with the kit's VBE in place of 0.7 V. The paper's shortcut "
        "C_L / beta stands beside it. It leaves out the junction charge, which dominates Q_in here.",
        "",
        *table(["Corner", *corners], [
            corner_row(results, "Q_ba (fC)", lambda result: result.sizing.q_ba * 1e15, 3),
            corner_row(results, "Q_xs (fC)", lambda result: result.sizing.q_xs * 1e15, 0),
            corner_row(results, "Q_cb (fC)", lambda result: result.sizing.q_cb * 1e15, 3),
            corner_row(results, "C_L VDD / beta (fC)", lambda result: result.sizing.q_load * 1e15, 3),
            corner_row(results, "Q_in (fC)", lambda result: result.sizing.q_in * 1e15, 3),
            corner_row(results, "C1 by equation (5) (fF)", lambda result: result.sizing.c1 * 1e15, 2),
            corner_row(results, "C_L / beta (fF)", lambda result: result.sizing.shortcut * 1e15, 2),
        ]),
        "",
        f"The cell uses neither value. It keeps its MOS capacitor {capacitor.name}, {capacitor.fingers} fingers "
        f"in each of two halves, each finger {capacitor.w:g} by {capacitor.l:g} um, which gives "
        f"{drawn_gate_area(description):.2f} um2 of drawn gate. Its size comes from transient benches of the "
        f"real devices ({PLAN}), and its capacitance over the swing stands in the table of QB's capacitance.",
    ]


def bleeder(results):
    """Equation (1) and its bound corrected for QB's whole capacitance."""
    corners = [result.corner.name for result in results]
    return [
        *section("Bleeder"),
        f"Equation (1) bounds the bleeder, R_max = (T_min / 2) / ({PAPER_DECAY:g} C1), so that C1 decays to 10% "
        f"within half the shortest period, T_min = {T_MIN * 1e9:g} ns. The bleeder discharges C1 + C_BE + C_BC, "
        f"and a decay to 10% takes ln 10 = {TRUE_DECAY:.2f} time constants, so the corrected bound is "
        f"(T_min / 2) / ({TRUE_DECAY:.2f} (C1 + C_BE + C_BC)). Both take C1 from equation (5). The cell's "
        "bleeder is a pair of MOS switches from QB to Y, which the same benches size.",
        "",
        *table(["Corner", *corners], [
            corner_row(results, "R_max by equation (1) (kohm)", lambda result: result.sizing.r_paper / 1e3, 2),
            corner_row(results, "Corrected bound (kohm)", lambda result: result.sizing.r_corrected / 1e3, 2),
        ]),
    ]


def qb_capacitance(results, description, roles):
    first = results[0]
    corners = [result.corner.name for result in results]
    capacitor = description.capacitor
    drive = net_name(roles.drive)
    return [
        *section("QB's capacitance"),
        f"We read QB's load in the static state {state_name(first.states[first.low])}, the state before a rising "
        "edge, with the output and QB low. The wiring comes from the netlist's capacitors. The bleeder's "
        "junctions (cjs or cjd) and its gate and channel capacitance at QB (css or cdd with the overlap cgsol "
        "or cgdol) come from the operating point of the kit's MOS models. Q1's junctions are C_BE and C_BC "
        f"above. The wiring from QB to {drive} couples as {capacitor.name} does, so we count it with the "
        "coupling.",
        "",
        *table(["Wiring from QB to", "fF"],
               [*[[net_name(net), f"{farads * 1e15:.3f}"] for net, farads in sorted(roles.wiring.items())],
                [drive, f"{roles.coupled_wiring * 1e15:.3f}"]]),
        "",
        f"We measure {capacitor.name} on its devices from the netlist, with QB held at 0 V and {drive} ramped "
        "from 0 V, as the charge into QB over a swing of VDD - VBE. The swing that QB can reach is "
        f"VDD (C_c + C_w) / (C_c + C_w + C_QB), with C_c the coupling capacitor, C_w the wiring to {drive} and "
        "C_QB the rest of QB's capacitance.",
        "",
        *table(["Corner", *corners], [
            *[[f"{mos_name(device, roles.base)} junction (fF)",
               *[f"{result.bleeders[device.name][0] * 1e15:.3f}" for result in results]]
              for device in roles.bleeders],
            *[[f"{mos_name(device, roles.base)} gate and channel (fF)",
               *[f"{result.bleeders[device.name][1] * 1e15:.3f}" for result in results]]
              for device in roles.bleeders],
            corner_row(results, f"C_QB, {drive} excluded (fF)", lambda result: result.rest * 1e15, 2),
            corner_row(results, f"{capacitor.name} over VDD - VBE (fF)", lambda result: result.mc * 1e15, 2),
            corner_row(results, f"Swing of QB with {capacitor.name} (V)", lambda result: result.swing_mc, 3),
            corner_row(results, "Swing of QB with C1 by equation (5) (V)", lambda result: result.swing_c1, 3),
        ]),
    ]


def gate_leakage(results, description, roles):
    first = results[0]
    capacitor = description.capacitor
    gate = net_name(roles.couplers[0].gate)
    return [
        *section(f"{capacitor.name}'s gate leakage"),
        f"An operating point of the extracted netlist, with {capacitor.name}'s gates joined to {gate} through "
        f"a 0 V source, gives the gate current in each static state. A positive current flows from {gate} into "
        "the gates.",
        "",
        *table(["State", *[f"{result.corner.name} (pA)" for result in results]],
               [[state_name(state), *[f"{result.states[index].leakage * 1e12:.3g}" for result in results]]
                for index, state in enumerate(first.states)]),
    ]


def well_junction(description, well):
    capacitor = description.capacitor
    well_net = net_name(well.net)
    return [
        *section(f"{capacitor.name}'s well junction"),
        f"{capacitor.name}'s NWell on {well_net} meets the substrate in a junction. The netlist we read carries it "
        "as a capacitor to VSS. swarf wells sizes it from the well's area and perimeter in the GDS and the kit's "
        f"junction data, and gives its source as {well.capacitance_source}. It loads {well_net}, so it enters "
        "none of QB's figures above.",
        "",
        *table(["Net", "Area (um2)", "Perimeter (um)", "Capacitance (fF)"],
               [[well_net, f"{well.area:.3f}", f"{well.perimeter:.3f}", f"{well.capacitance * 1e15:.3f}"]]),
    ]


def beside_kit_cell(cell, description, results, beside):
    corners = [result.corner.name for result in results]
    pin = driven_input(description)
    outputs = " and ".join(port for port in description.ports if description.directions.get(port) == "OUTPUT")
    libraries = [beside.liberty[name].library for name in corners]
    area = description.width * HEIGHT

    def compared(corner, label, ours, nearest, liberty, scale, digits):
        return [corner, label, f"{ours * scale:.{digits}f}", f"{nearest * scale:.{digits}f}",
                f"{ours / nearest:.2f}", f"{liberty * scale:.{digits}f}", f"{nearest / liberty:.2f}"]

    # one area row where every corner's Liberty gives the same area
    rows = []
    one_area = len({beside.liberty[name].area for name in corners}) == 1
    if one_area:
        rows.append(compared("all", "Area (um2)", area, beside.lef_area, beside.liberty[corners[0]].area, 1, 3))
    for result in results:
        name = result.corner.name
        liberty = beside.liberty[name]
        ours, nearest = result.input["ours"], result.input["kit"]
        if not one_area:
            rows.append(compared(name, "Area (um2)", area, beside.lef_area, liberty.area, 1, 3))
        rows += [compared(name, f"{pin} rising (fF)", ours.rise, nearest.rise, liberty.rise, 1e15, 2),
                 compared(name, f"{pin} falling (fF)", ours.fall, nearest.fall, liberty.fall, 1e15, 2)]
    return [
        *section(f"Beside {beside.name}"),
        f"The description names {beside.name} as the nearest cell of the kit. Our area is the cell's width of "
        f"{description.width:g} um times the height of two rows, {HEIGHT:g} um. The kit cell's area is the SIZE "
        "of its LEF macro.",
        "",
        f"We measure the input capacitance of {pin} on both extracted netlists with one bench, in the same "
        "ngspice run as the other figures of the corner. The kit cell's netlist is "
        f"build/extracted/{beside.name}.spice, which signoff extract makes from the kit's GDS. A straight ramp "
        "with a 20% to 80% slew of "
        f"{INPUT_SLEW * 1e12:g} ps, {INPUT_RAMP * 1e12:.1f} ps from rail to rail, drives {pin} of each cell, and "
        f"{outputs} of each carries our design load. {pin} falls, rises {INPUT_SPACING * 1e9:g} ns later and "
        "falls again after as long, so that the rising edge follows a fall and the falling edge a rise. The "
        f"capacitance of an edge is the charge that enters {pin} within {INPUT_WINDOW * 1e9:g} ns of the start "
        "of its ramp, divided by VDD, and on the falling edge the charge that leaves it. The last quarter of "
        f"that window adds less than {INPUT_SETTLED:.1%} to the charge on every edge, or the report is refused. "
        f"The run takes steps of {INPUT_STEP * 1e12:g} ps and at most {INPUT_MAX_STEP * 1e12:g} ps.",
        "",
        f"The Liberty column holds the kit's Liberty libraries {' and '.join(libraries)}, with the cell's "
        f"area and the rise_capacitance and fall_capacitance of pin {pin}. The ratio is ours over the kit "
        "cell's, and the last column is the kit cell's figure over its Liberty.",
        "",
        *table(["Corner", "Figure", cell, beside.name, "Ratio", "Liberty", "Kit over Liberty"], rows),
    ]


def report(cell, description, netlist, roles, results, well, beside):
    lines = [
        *opening(cell, description, netlist),
        *npn_at_peak_ft(results),
        *coupling_charge(results, description),
        *bleeder(results),
        *qb_capacitance(results, description, roles),
        *gate_leakage(results, description, roles),
        *well_junction(description, well),
        *beside_kit_cell(cell, description, results, beside),
    ]
    return "\n".join(lines) + "\n"


# COMMAND

def mc_well(root, cell, roles):
    plate = roles.couplers[0].body.lower()
    capacitors = well_capacitors(root / "build" / "gds" / f"{cell}.gds",
                                 root / "build" / "extracted" / f"{cell}.spice", cell)
    found = [capacitor for capacitor in capacitors if capacitor.net.lower() == plate]
    if len(found) != 1:
        raise SizeError(f"swarf wells gives {len(found)} NWells on {net_name(plate)}, MC's well net, not one")
    return found[0]


def size_cell(cell, root):
    root = Path(root)
    description = cells.load(cell, root / "cells")
    netlist = read_netlist(extracted_netlist(root, cell), cell, root)
    cell_roles = roles(netlist, description)
    inputs = cell_inputs(netlist, description)
    corners = read_corners(root)
    kit_root = kit.check(kit.NGSPICE_MODELS, kit.NGSPICE_OSDI, kit.STDCELL_GDS, kit.STDCELL_LEF, kit.STDCELL_LIBERTY)
    kit_folder = kit_root / "libs.tech" / "ngspice"
    beside = kit_cell(root, description, netlist, corners, kit_root)

    # one ngspice process of one thread per corner
    workers = min(len(corners), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(run_corner, corner, cell, description, netlist, cell_roles, inputs, beside, kit_folder,
                            root)
                for corner in corners]
        results = [job.result() for job in jobs]

    well = mc_well(root, cell, cell_roles)
    path = root / "doc" / "sizing" / f"{cell}.rst"
    with Outputs() as outputs:
        outputs.path(path).write_text(report(cell, description, netlist, cell_roles, results, well, beside))
        outputs.commit()
    print(f"{cell}: {shown(path, root)}")
    return 0
