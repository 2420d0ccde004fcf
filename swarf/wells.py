import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

import pya

from swarf import kit
from swarf.lef import LABEL_LAYER
from swarf.netlist import PMOS_MODELS, gate_area, read
from swarf.project import Outputs, SwarfError, shown
from swarf.template import LAYERS

GATPOLY = (5, 0)
SUPPLIES = ("VDD", "VSS")

# X swings from 0 to VDD on every edge, so the netlist carries the linear
# capacitance that moves the junction's charge over that swing. The value at
# 0 V, the largest along the edge, stands beside it in the report.
SWING = 1.2  # V, VDD at typ

# Magic's w times l equals the drawn gate of a straight finger, so the margin
# only has to cover rounding. Two wells whose PMOS differ by less stay unpaired.
GATE_TOLERANCE = 0.02

# KIT JUNCTION
MODELS_FILE = "diodes.lib"
SUBCIRCUIT = "ddnwpsub"
MODEL = "doutcaparea_mod"
INSTANCE = "doutcaparea"
CORNER_INSTANCE = "doutcapcorner"
JUNCTION_PARAMETERS = ("cj", "mj", "vj", "cjsw", "mjsw", "php")

# The well figures are in um2 and um only while ddnwpsub scales its area and
# pj this way, so any other scaling stops the run.
SCALING = {"scaling": "1e-6", "abus": "ab/(scaling*scaling)", "pbs": "pb/scaling"}
INSTANCE_SIZES = {"area": "mf*abus", "pj": "mf*pbs"}

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "exp": math.exp}


class WellError(SwarfError):
    pass


@dataclass(frozen=True)
class Junction:
    """doutcaparea_mod at xd = 0, capacitances in F per um2 and F per um."""

    cj: float
    mj: float
    vj: float
    cjsw: float
    mjsw: float
    php: float


@dataclass(frozen=True)
class WellCapacitor:
    """One NWell off the supplies and its junction to the substrate."""

    net: str
    box: pya.DBox  # um
    area: float  # um2
    perimeter: float  # um
    gate_area: float  # um2 of PMOS gate drawn inside
    capacitance: float  # F, charge over 0 to SWING, the netlist's value
    zero_bias: float  # F
    capacitance_source: str
    zero_bias_source: str


@dataclass(frozen=True)
class DrawnWell:
    box: pya.DBox
    area: float
    perimeter: float
    gate_area: float
    supply: str  # the supply that its ntap reaches, or ""


# KIT READING

def _statements(text):
    """SPICE statements with continuation lines joined and comment lines dropped."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return statements


def _assignments(statement):
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", statement)}


def _evaluate(text, where):
    """A kit expression evaluated at xd = 0, the isolbox's default."""

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "xds":
            return 0.0
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and len(node.args) == 1 and not node.keywords):
            return FUNCTIONS[node.func.id](value(node.args[0]))
        raise WellError(f"{where}: cannot read '{text}'")

    try:
        return value(ast.parse(text.strip("'"), mode="eval").body)
    except (SyntaxError, ValueError, ZeroDivisionError, OverflowError):
        raise WellError(f"{where}: cannot read '{text}'") from None


def kit_junction():
    """The outer junction of the kit's isolbox, read from its diode models."""
    path = kit.check(kit.NGSPICE_MODELS) / kit.NGSPICE_MODELS / MODELS_FILE
    if not path.is_file():
        raise WellError(f"the kit has no {MODELS_FILE} under {kit.NGSPICE_MODELS}")
    block = re.search(rf"(?ims)^\.subckt\s+{SUBCIRCUIT}\b.*?^\.ends\b", path.read_text(errors="replace"))
    if block is None:
        raise WellError(f"the kit's {MODELS_FILE} holds no .subckt {SUBCIRCUIT}")
    statements = _statements(block[0])

    # units of area and pj
    parameters = {}
    for statement in statements:
        if statement.lower().startswith(".param"):
            parameters.update(_assignments(statement))
    instances = {statement.split()[0].lower(): _assignments(statement) for statement in statements
                 if not statement.startswith(".")}
    sizes = instances.get(INSTANCE, {})
    scaled = {name: parameters.get(name, "").replace(" ", "") for name in SCALING}
    if scaled != SCALING or {name: sizes.get(name) for name in INSTANCE_SIZES} != INSTANCE_SIZES:
        expected = ", ".join(f"{name}={value}" for name, value in {**SCALING, **INSTANCE_SIZES}.items())
        raise WellError(f"the well capacitors need {SUBCIRCUIT} in the kit's {MODELS_FILE} to size {INSTANCE} "
                        f"in um2 and um ({expected}), which it no longer does")

    # grading at xd = 0
    model = next((statement for statement in statements
                  if re.match(rf"(?i)\.model\s+{MODEL}\s", statement)), None)
    if model is None:
        raise WellError(f"{SUBCIRCUIT} in the kit's {MODELS_FILE} holds no .model {MODEL}")
    values = _assignments(model)
    missing = [name for name in JUNCTION_PARAMETERS if name not in values]
    if missing:
        raise WellError(f"{MODEL} in the kit's {MODELS_FILE} has no {', '.join(missing)}")
    junction = Junction(**{name: _evaluate(values[name], f"{MODEL} {name}") for name in JUNCTION_PARAMETERS})
    for name in ("mj", "mjsw"):
        if not 0 < getattr(junction, name) < 1:
            raise WellError(f"{MODEL} {name} = {getattr(junction, name)} is no grading between 0 and 1")
    return junction


def charge_capacitance(zero_bias, grading, potential, swing=SWING):
    """The linear capacitance that holds the junction's charge from 0 to swing volts of reverse bias."""
    charge = zero_bias * potential / (1 - grading) * ((1 + swing / potential) ** (1 - grading) - 1)
    return charge / swing


def sources(junction):
    """Where each value comes from, as text for the reports."""
    kit_model = f"{MODELS_FILE}, subckt {SUBCIRCUIT}, model {MODEL} at xd = 0"
    zero = (f"{kit_model}, cj {junction.cj * 1e18:.4g} aF/um2 times the area "
            f"and cjsw {junction.cjsw * 1e18:.4g} aF/um times the perimeter")
    swing = (f"{kit_model}, the charge from 0 to {SWING} V by cj, mj {junction.mj:.4g} and vj {junction.vj:.4g} V "
             f"on the area and cjsw, mjsw {junction.mjsw:.4g} and php {junction.php:.4g} V on the perimeter")
    return zero, swing


# DRAWN WELLS

def _read_cell(gds, cell):
    layout = pya.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise WellError(f"cannot read {shown(gds, Path.cwd())}: {str(error).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(layout.cell(index).name for index in layout.each_top_cell())) or "none"
        raise WellError(f"{shown(gds, Path.cwd())} holds no cell {cell} (top cells: {names})")
    top.flatten(True)
    return layout, top


def drawn_wells(gds, cell):
    """Every merged NWell of the cell, with the supply that its ntap reaches through metal."""
    layout, top = _read_cell(gds, cell)
    dbu = layout.dbu

    # ntap to labelled metal
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("NWell", "Activ", "pSD", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    gatpoly = l2n.make_layer(layout.layer(*GATPOLY), "GatPoly")
    ntap = (layers["Activ"] & layers["NWell"]) - layers["pSD"] - gatpoly
    l2n.register(ntap, "ntap")
    labels = l2n.make_text_layer(layout.layer(*LABEL_LAYER), "labels")
    chain = [layers["NWell"], ntap, layers["Cont"], layers["Metal1"], layers["Via1"],
             layers["Metal2"], layers["Via2"], layers["Metal3"]]
    for layer in chain:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["Metal1"], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    if circuit is None:
        raise WellError(f"{cell}: no circuit came out of the connectivity")

    # PMOS gates
    def flat(layer):
        return pya.Region(top.begin_shapes_rec(layout.layer(*layer)))

    gates = flat(GATPOLY) & flat(LAYERS["Activ"]) & flat(LAYERS["pSD"])

    wells = []
    for net in circuit.each_net():
        supply = next((name for name in (net.name or "").split(",") if name.upper() in SUPPLIES), "")
        for polygon in l2n.shapes_of_net(net, layers["NWell"], True).merged().each():
            gate_area = (gates & pya.Region(polygon)).area() * dbu * dbu
            wells.append(DrawnWell(polygon.bbox().to_dtype(dbu), polygon.area() * dbu * dbu,
                                   polygon.perimeter() * dbu, gate_area, supply))
    return sorted(wells, key=lambda well: (well.box.left, well.box.bottom))


# EXTRACTED NETLIST

def body_nets(netlist):
    """PMOS gate area in um2 for each body net of the cell."""
    bodies = {}
    for device in netlist.mos:
        if device.model in PMOS_MODELS:
            bodies[device.body] = bodies.get(device.body, 0.0) + gate_area(device, netlist.where)
    return bodies


# PAIRING

def _describe(well):
    box = well.box
    return (f"the NWell at x {box.left:.2f} to {box.right:.2f}, y {box.bottom:.2f} to {box.top:.2f} "
            f"({well.gate_area:.3g} um2 of PMOS gate)")


def pair(wells, bodies, cell):
    """Each well off the supplies with the one PMOS body net that holds its gate area."""
    listed_wells = "; ".join(map(_describe, wells)) or "none"
    listed_bodies = ", ".join(f"{net} ({area:.3g} um2 of PMOS gate)" for net, area in bodies.items()) or "none"
    if len(wells) != len(bodies):
        raise WellError(f"{cell}: {len(wells)} NWells off the supplies and {len(bodies)} PMOS body nets off them "
                        f"cannot be paired one to one (wells: {listed_wells}; body nets: {listed_bodies})")
    pairs = []
    for well in wells:
        near = [net for net, area in bodies.items()
                if abs(area - well.gate_area) <= GATE_TOLERANCE * max(area, well.gate_area)]
        if len(near) != 1:
            raise WellError(f"{cell}: {_describe(well)} matches {len(near)} PMOS body nets within "
                            f"{GATE_TOLERANCE:.0%} of gate area, not one (body nets: {listed_bodies})")
        pairs.append((well, near[0]))
    nets = [net for _, net in pairs]
    if len(set(nets)) != len(nets):
        raise WellError(f"{cell}: two NWells match one body net by gate area (wells: {listed_wells}; "
                        f"body nets: {listed_bodies})")
    return pairs


# CAPACITORS

def survey(gds, netlist, cell):
    """The capacitors of the wells off the supplies, the supply wells left without one, and the netlist read."""
    for path, what, maker in ((gds, "GDS", "swarf build"), (netlist, "extracted netlist", "signoff extract")):
        if not Path(path).is_file():
            raise WellError(f"{cell}: no {what} at {shown(path, Path.cwd())} ({maker} makes it)")
    where = shown(netlist, Path.cwd())
    if Path(netlist).stat().st_mtime < Path(gds).stat().st_mtime:
        raise WellError(f"{where} is older than {shown(gds, Path.cwd())}, so it may not be the cell as drawn "
                        "(signoff extract makes it anew)")

    # Where signoff/swarf.toml sets extracted, signoff extract copies that netlist here
    # in place of Magic's, and a second run would add every capacitor twice.
    text = Path(netlist).read_text(errors="replace")
    first = text.split("\n", 1)[0].strip()
    if not first.startswith(f"* {cell}, extracted by Magic"):
        raise WellError(f"{where} is not Magic's netlist: its first line reads '{first[:60]}' "
                        "(signoff extract writes the project's own where extracted is set)")
    extracted = read(netlist, cell, where)
    bodies = body_nets(extracted)
    wells = drawn_wells(gds, cell)

    junction = kit_junction()
    zero_source, swing_source = sources(junction)
    off_supply = {net: area for net, area in bodies.items() if net.upper() not in SUPPLIES}
    capacitors = []
    for well, net in pair([well for well in wells if not well.supply], off_supply, cell):
        area, perimeter = junction.cj * well.area, junction.cjsw * well.perimeter
        swing = (charge_capacitance(area, junction.mj, junction.vj)
                 + charge_capacitance(perimeter, junction.mjsw, junction.php))
        capacitors.append(WellCapacitor(net, well.box, well.area, well.perimeter, well.gate_area,
                                        swing, area + perimeter, swing_source, zero_source))
    return capacitors, [well for well in wells if well.supply], extracted


def well_capacitors(gds, netlist, cell):
    return survey(gds, netlist, cell)[0]


def capacitor_lines(capacitors, ports, cell):
    ground = next((port for port in ports if port.upper() == "VSS"), None)
    if ground is None:
        raise WellError(f"{cell}: the extracted .subckt has no VSS port for the well capacitors")
    names = ["Cwell_" + re.sub(r"\W", "_", capacitor.net) for capacitor in capacitors]
    if len({name.lower() for name in names}) != len(names):
        nets = ", ".join(capacitor.net for capacitor in capacitors)
        raise WellError(f"{cell}: the well nets {nets} give one capacitor name twice")
    return [f"{name} {capacitor.net} {ground} {capacitor.capacitance:.6g}" for name, capacitor in zip(names, capacitors)]


def report(cell, capacitors, supply_wells, paths):
    lines = [
        f"swarf wells {cell}",
        "",
        f"netlist     {paths['written']}",
        f"from        {paths['netlist']} and {paths['gds']}",
        f"value       the charge from 0 to {SWING} V divided by {SWING} V, as the well's node swings rail to rail, "
        "with the value at 0 V beside it",
        "",
    ]
    for capacitor in capacitors:
        box = capacitor.box
        lines += [
            f"NWell on net {capacitor.net} at x {box.left:.3f} to {box.right:.3f}, y {box.bottom:.3f} to {box.top:.3f}",
            f"  area         {capacitor.area:.3f} um2",
            f"  perimeter    {capacitor.perimeter:.3f} um",
            f"  PMOS gate    {capacitor.gate_area:.3f} um2, paired with body net {capacitor.net}",
            f"  0 to {SWING} V   {capacitor.capacitance * 1e15:.3f} fF to VSS, in the netlist",
            f"               {capacitor.capacitance_source}",
            f"  at 0 V       {capacitor.zero_bias * 1e15:.3f} fF",
            f"               {capacitor.zero_bias_source}",
            "",
        ]
    for well in supply_wells:
        box = well.box
        lines.append(f"NWell on net {well.supply} at x {box.left:.3f} to {box.right:.3f}, "
                     f"y {box.bottom:.3f} to {box.top:.3f}, a supply, so no capacitor")
    lines += [
        "",
        f"Not in these values: the corner temperatures (the kit's figures hold at its tnom of 27 C), "
        f"the slow corner's smaller swing and the isolbox's own corner term {CORNER_INSTANCE}.",
        "",
    ]
    return "\n".join(lines)


def write_extracted_wells(cell, root):
    """build/extracted_wells/CELL.spice, Magic's netlist with a capacitor to VSS for each NWell off the supplies."""
    root = Path(root)
    gds = root / "build" / "gds" / f"{cell}.gds"
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    written = root / "build" / "extracted_wells" / f"{cell}.spice"
    report_path = root / "build" / "reports" / f"wells_{cell}.txt"
    capacitors, supply_wells, extracted = survey(gds, netlist, cell)

    lines = netlist.read_text(errors="replace").splitlines(keepends=True)
    where = shown(netlist, root)
    end = extracted.ends - 1
    added = [line + "\n" for line in capacitor_lines(capacitors, extracted.ports, cell)]
    first = (f"* made by swarf wells {cell} from {where} and {shown(gds, root)}, "
             "with each NWell off the supplies tied to VSS by its junction capacitance\n")
    paths = {"written": shown(written, root), "netlist": where, "gds": shown(gds, root)}

    with Outputs() as outputs:
        outputs.path(written).write_text(first + "".join(lines[:end] + added + lines[end:]))
        outputs.path(report_path, last=True).write_text(report(cell, capacitors, supply_wells, paths))
        outputs.commit()
    return written, report_path, capacitors
