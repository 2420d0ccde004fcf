import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from swarf import config, kit
from swarf.corners import Corner, model_lines, spice_init
from swarf.kit_liberty import cell_liberty
from swarf.netlist import SUPPLIES, gate_area, read
from swarf.ngspice import CONSOLE, run_batch
from swarf.project import SwarfError, shown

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
# quadratic fit of MC's charge near QB - X = 0
ZERO_BIAS_SPAN = 0.1  # V
ZERO_BIAS_POINTS = 10
DECK = "size.sp"
CELL_DECK = "cell.sp"
CHARGE_FILE = "mc_charge.txt"

# INPUT BENCH
INPUT_SLEW = 50e-12  # 20% to 80%
INPUT_RAMP = INPUT_SLEW / 0.6
INPUT_START = 100e-12
INPUT_SPACING = 4e-9
# At slow X settles slowly through the pre-driver's NMOS, and on the cell with MNX alone the last
# quarter of a 2 ns window still held 0.11% of A's charge. The window runs 3 ns, and that share
# must stay below INPUT_SETTLED.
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
BLEEDER_VARIABLES = ("cjs", "cjd", "css", "cdd", "cgsol", "cgdol", "gds")
# QB within this of the emitter, in V, for the bleeder's resistance in a static state
BLEEDER_LEVEL = 1e-3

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
    path = config.extracted_netlist(root, cell)
    if not path.is_file():
        raise SizeError(f"no extracted netlist of {cell}: {shown(path, root)} is missing, and make extract "
                        "writes it (signoff extract, then swarf wells)")
    return path


# CIRCUIT ROLES

def net_name(net):
    return net.upper()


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
class KitCell:
    name: str
    lef_area: float
    liberty: dict
    netlist: Path
    ports: list


def kit_cell(root, description, netlist, corners, kit_root):
    """The nearest kit cell's size, Liberty at each corner and extracted netlist."""
    name = description.nearest
    area = kit.lef_area(kit_root, name)
    pin = driven_input(description)
    liberty = {corner.name: cell_liberty(kit_root, corner, name, pin) for corner in corners}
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
    console, code = run_batch(folder, DECK, corner.name, SizeError)
    errors = [line.strip() for line in console.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if code != 0 or errors or "finished" not in console.split():
        reason = errors[0] if errors else f"exit code {code} and no finished line"
        console_path = shown(folder / CONSOLE, root)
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
    """Charge into QB's side of MC over the pre-driver's swing, and its slope at QB - X = 0, from the ramp."""
    data = written_table(folder / CHARGE_FILE, corner, 4, "the ramp")
    time, drive, current = data[:, 0], data[:, 1], data[:, 3]
    if drive[-1] < swing or np.any(np.diff(drive) < 0):
        raise SizeError(f"at {corner.name} the ramp on MC does not rise steadily to {swing:.3f} V")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    capacitance = np.interp(swing, drive, charge) / swing
    if capacitance <= 0:
        raise SizeError(f"at {corner.name} MC moved {capacitance * swing:g} C onto QB, not a positive charge")
    return capacitance, zero_bias_slope(drive, charge, corner)


def zero_bias_slope(drive, charge, corner):
    """dQ/dV of MC at QB - X = 0.

    Under the trapezoidal rule the ramp's current alternates by a few percent from step to step, so the
    slope comes from the charge, which carries no such ripple.
    """
    near = drive <= ZERO_BIAS_SPAN
    if np.count_nonzero(near) < ZERO_BIAS_POINTS:
        raise SizeError(f"at {corner.name} the ramp on MC has {np.count_nonzero(near)} points below "
                        f"{ZERO_BIAS_SPAN:g} V, where the slope at zero takes {ZERO_BIAS_POINTS}")
    slope = np.polyfit(drive[near], charge[near], 2)[1]
    if slope <= 0:
        raise SizeError(f"at {corner.name} MC's charge onto QB falls as X rises from QB's level, "
                        f"{slope * 1e15:.3g} fF at zero")
    return slope


@dataclass
class State:
    levels: dict
    leakage: float
    base: float
    emitter: float
    bleeder: float = None  # resistance of the bleeder devices together, QB to the emitter


def static_states(console, corner, inputs, roles):
    rows = {int(keys[0]): values for keys, values in tagged(console, "state", corner, 3)}
    if sorted(rows) != list(range(len(inputs.states))):
        raise SizeError(f"ngspice at {corner.name} solved {len(rows)} of {len(inputs.states)} static states")
    states = [State(dict(zip(inputs.names, levels)), *rows[index]) for index, levels in enumerate(inputs.states)]

    # the state before a rising edge
    low = min(range(len(states)), key=lambda index: states[index].emitter)
    if states[low].emitter > 0.1 * corner.vdd:
        raise SizeError(f"at {corner.name} no static state holds the npn's emitter low")

    # bleeder at QB: its capacitance in that state, and its conductance in each
    devices = {device.name: device for device in roles.bleeders}
    bleeders, conductances = {}, {}
    for keys, (cjs, cjd, css, cdd, cgsol, cgdol, gds) in tagged(console, "bleeder", corner, len(BLEEDER_VARIABLES)):
        if keys[1] not in devices:
            continue
        conductances.setdefault(int(keys[0]), {})[keys[1]] = gds
        if int(keys[0]) != low:
            continue
        device = devices[keys[1]]
        junction = gate = 0.0
        if device.source.lower() == roles.base:
            junction, gate = junction + cjs, gate + css + cgsol
        if device.drain.lower() == roles.base:
            junction, gate = junction + cjd, gate + cdd + cgdol
        bleeders[device.name] = (junction, gate)
    if len(bleeders) != len(devices) or any(len(conductances.get(index, {})) != len(devices)
                                            for index in range(len(states))):
        raise SizeError(f"ngspice at {corner.name} gave the capacitance of {len(bleeders)} of "
                        f"{len(devices)} bleeder devices, or not their conductance in every state")
    # With QB and the emitter at one level each device works at the origin of its linear region, where
    # its conductance is its resistance's inverse.
    for index, found in conductances.items():
        state = states[index]
        if abs(state.base - state.emitter) > BLEEDER_LEVEL:
            raise SizeError(f"at {corner.name} QB lies {abs(state.base - state.emitter) * 1e3:.3g} mV from the "
                            f"emitter in the static state {index}, so the bleeder has no resistance of its own there")
        if sum(found.values()) <= 0:
            raise SizeError(f"ngspice at {corner.name} gave the bleeder no conductance in the static state {index}")
        state.bleeder = 1 / sum(found.values())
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
    mc_zero: float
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
    mc, mc_zero = mc_capacitance(folder, corner, corner.vdd - point.vbe)
    states, low, bleeders = static_states(console, corner, inputs, roles)
    result = sizing(point, corner.vdd, description.design_load * 1e-12)
    capacitances = input_capacitances(folder, corner, (cell, beside.name))

    # QB's own load against the coupling
    rest = sum(roles.wiring.values()) + point.c_be + point.c_bc + sum(sum(pair) for pair in bleeders.values())

    def swing(coupling):
        coupling += roles.coupled_wiring
        return corner.vdd * coupling / (coupling + rest)

    return CornerResult(corner, point, result, mc, mc_zero, states, low, bleeders, rest, swing(mc),
                        swing(result.c1), capacitances)



