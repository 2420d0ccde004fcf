import dataclasses
import math
import re
from pathlib import Path

from swarf import kit as pdk
from swarf.bench_cell import (BenchError, command_line, edges, finish, ngspice_kit, number, pins_of, printed_run,
                              probed, read_cell, signoff_variables, standalone_header, standalone_options)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "swarf.limits.toml"
VARIABLES = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CLOAD"]

# STIMULUS
# The slew is the 20% to 80% time of a straight ramp, as in benches/safety.sp.
SLEW = 50e-12
RAMP = SLEW / 0.6
START = 100e-12
STEP = 1e-12

# Under the deck's truncation bounds the step near each edge follows the truncation error, and
# the maximum step only caps it while Y is settled. At slow and 2 pF, 40 ps moved no figure by
# more than 0.13% against 20 ps. At all four points of the row it held every figure within 0.16%
# of a 1 ps step at ngspice's default bounds. At those default bounds a 20 ps step moved the
# share by 1.3% against a 5 ps step.
MAX_STEP = 40e-12

# Edges are 3 ns per pF of load apart, and at least 2 ns. Against that spacing, 4 ns per pF moved
# the rise ratio by at most 0.18% over the four points of the row, 2.5 ns per pF by 0.27% and
# 2 ns per pF by 1.5%.
SPACING_PER_FARAD = 3e-9 / 1e-12
LEAST_SPACING = 2e-9

# NETS
OUTPUT = "y"
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
SUPPLIES = {"vdd", "vss"}

# NUMBERS

# A failed measure also prints errors of its own and of the measures that use its value.
FOLLOW_ON = re.compile(r"(?i)^\s*error: (measure\s|&\w+: no such variable|rhs .* invalid)")
MEASURES = ["run_end", "fall_with", "fall_without", "rise_with", "rise_without", "y_half_with",
            "emitter_charge", "load_charge"]

DECK = """\
{cell} rise and fall with and without Q1

.include {header}
.include with_q1.spice
.include without_q1.spice

* TIME STEP
* At ngspice's default chgtol and trtol only the maximum step sets the step. With chgtol at
* 0.01 fC and trtol at 1 the step follows the truncation error, as in benches/safety.sp.
.option chgtol=1e-17 trtol=1

* FIXTURE
* A starts high and settled, then falls, rises and falls, {spacing_ns:g} ns apart, so that the
* measured fall follows a rise and the measured rise follows a fall. In xwith, 0 V sources join
* Q1 to its nets, and the one in its emitter gives the share.
vsupply vdd 0 {vdd}
vin a 0 pwl(0 {vdd} {first} {vdd} {first_end} 0 {second} 0 {second_end} {vdd} {third} {vdd} {third_end} 0)
xwith {with_nets} {cell}
xwithout {without_nets} {cell}_without_q1
vload y_with load_with 0
cload_with load_with 0 {cload}
cload_without y_without 0 {cload}

.control
tran {step} {stop} 0 {max_step}
let run_end = time[length(time) - 1]
echo "run_end = $&run_end"

* delays
meas tran fall_with trig v(a) val={half} rise=1 td={second} targ v(y_with) val={half} fall=1 td={second}
meas tran fall_without trig v(a) val={half} rise=1 td={second} targ v(y_without) val={half} fall=1 td={second}
meas tran rise_with trig v(a) val={half} fall=1 td={third} targ v(y_with) val={half} rise=1 td={third}
meas tran rise_without trig v(a) val={half} fall=1 td={third} targ v(y_without) val={half} rise=1 td={third}

* charge to half VDD
meas tran y_half_with when v(y_with)={half} rise=1 td={third}
meas tran emitter_charge integ i(v.xwith.vq1_emitter) from={third} to=$&y_half_with
meas tran load_charge integ i(vload) from={third} to=$&y_half_with
.endc

.end
"""


# INPUTS

def from_signoff():
    found = signoff_variables(VARIABLES)
    vdd = number(found["SIGNOFF_VDD"], "SIGNOFF_VDD")
    return (Path(found["SIGNOFF_NETLIST"]), Path(found["SIGNOFF_HEADER"]), Path(found["SIGNOFF_DIR"]), vdd,
            found["SIGNOFF_CLOAD"])


def standalone(arguments, kit):
    folder = Path(arguments.folder)
    header, vdd = standalone_header(arguments.corner, folder, kit, LIMITS)
    return Path(arguments.netlist), header, folder, vdd, arguments.cload


# NETLIST

def without_q1(cell):
    """The subcircuit's lines under a new name, without Q1."""
    lines = []
    for line in cell.lines:
        if line == cell.npn:
            continue
        if re.match(r"(?i)\.(subckt|ends)\b", line):
            line = re.sub(r"(?i)^(\.\w+\s+)\S+", rf"\g<1>{cell.name}_without_q1", line)
        lines.append(line)
    return lines


def instance_nets(ports, output):
    return " ".join(output if net == OUTPUT else net for net in ports.values())


# COUPLING CAPACITOR

def coupled(cell, coupling, kit):
    """The cell with every MOS capacitor of MC replaced by one linear capacitor or one cap_cmim."""
    kind, _, value = coupling.partition(":")
    if kind not in ("ideal", "cmim"):
        raise BenchError(f"--coupling {coupling}: the kind is ideal or cmim")
    farads = number(value, "--coupling")
    pairs, kept = set(), []
    for line in cell.lines:
        tokens = line.lower().split()
        if len(tokens) > 5 and MOS.fullmatch(tokens[5]):
            drain, gate, source, body = tokens[1:5]
            if drain == source == body and drain not in SUPPLIES and gate != drain:
                pairs.add((gate, drain))
                continue
        kept.append(line)
    if len(pairs) != 1:
        raise BenchError(f"--coupling: the netlist has MOS capacitors on {len(pairs)} pairs of nets, where MC has one")

    # gate on the top plate
    (gate, plate), = pairs
    if kind == "ideal":
        device = f"ccoupling {gate} {plate} {value}"
    else:
        side = cmim_side(farads, kit)
        device = f"xcoupling {gate} {plate} cap_cmim w={side:.4g}u l={side:.4g}u"
    ends = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return dataclasses.replace(cell, lines=kept[:ends] + [device] + kept[ends:])


def cmim_side(farads, kit):
    """The side in um of a square cap_cmim of that capacitance, from the kit's typical area and edge figures."""
    models = kit / pdk.NGSPICE_MODELS
    area = re.search(r"(?ms)^\.LIB cap_typ$.*?^\.param cap_carea = (\S+)$", (models / "cornerCAP.lib").read_text())
    edge = re.search(r"(?m)^\.model cmim_core C .*\bCJSW=(\S+?)\)?\s*$", (models / "capacitors_mod.lib").read_text())
    if not area or not edge:
        raise BenchError(f"no cap_carea in cap_typ or no CJSW of cmim_core in {models}")

    # area * side^2 + edge * 4 * side = farads, per um2 and per um
    area, edge = float(area[1]), float(edge[1])
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * farads)) / (2 * area)


# SIMULATION

def picoseconds(seconds):
    return f"{seconds * 1e12:.6g}p"


def simulate(folder, deck, kit):
    return printed_run(folder, "rise_ratio", deck, kit, MEASURES, follow_on=FOLLOW_ON)


def figures_of(values):
    return {
        "rise_ratio": values["rise_with"] / values["rise_without"],
        "fall_ratio": values["fall_with"] / values["fall_without"],
        "q1_share_pct": 100 * values["emitter_charge"] / values["load_charge"],
        "rise_with_q1_ps": values["rise_with"] * 1e12,
        "rise_without_q1_ps": values["rise_without"] * 1e12,
        "fall_with_q1_ps": values["fall_with"] * 1e12,
        "fall_without_q1_ps": values["fall_without"] * 1e12,
    }


def worst(found):
    """The figures of the input whose rise ratio is greatest, with the least share of any input."""
    figures = dict(max(found.values(), key=lambda figures: figures["rise_ratio"]))
    figures["q1_share_pct"] = min(figures["q1_share_pct"] for figures in found.values())
    return figures


def run(arguments):
    kit = ngspice_kit()
    netlist, header, folder, vdd, cload = standalone(arguments, kit) if arguments.netlist else from_signoff()
    farads = number(cload, "--cload" if arguments.netlist else "SIGNOFF_CLOAD")

    # both copies of the cell
    cell = read_cell(netlist, arguments.cell)
    description = pins_of([arguments.view], cell)
    if arguments.coupling:
        cell = coupled(cell, arguments.coupling, kit)
    driven = edges(description, cell, OUTPUT)

    # edges and the end of the run
    # The run ends half a spacing after the measured rise, well past Y's crossing of VDD/2.
    spacing = max(LEAST_SPACING, SPACING_PER_FARAD * farads)
    starts = [START + index * spacing for index in range(3)]
    times = {}
    for name, edge in zip(["first", "second", "third"], starts):
        times[name], times[f"{name}_end"] = picoseconds(edge), picoseconds(edge + RAMP)
    stop = starts[2] + spacing / 2

    # one run for each input, the others where the output follows it
    found, notes = {}, []
    for pin, ports in driven:
        deck = DECK.format(
            cell=cell.name, header=header.resolve(), spacing_ns=spacing * 1e9, vdd=vdd, half=vdd / 2, cload=cload,
            with_nets=instance_nets(ports, "y_with"), without_nets=instance_nets(ports, "y_without"),
            step=picoseconds(STEP), stop=picoseconds(stop), max_step=picoseconds(MAX_STEP),
            **times)
        run_folder = folder / pin
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "with_q1.spice").write_text("\n".join(probed(cell)) + "\n")
        (run_folder / "without_q1.spice").write_text("\n".join(without_q1(cell)) + "\n")
        values = simulate(run_folder, deck, kit)
        if values["run_end"] < stop * 0.9999:
            raise BenchError(f"the transient on {pin} stopped at {values['run_end'] * 1e9:.4g} ns "
                             f"of {stop * 1e9:.4g} ns")
        found[pin] = figures_of(values)
        notes.append(f"{pin}: rise ratio {found[pin]['rise_ratio']:.4g}, share {found[pin]['q1_share_pct']:.4g}%")
    return worst(found), notes if len(found) > 1 else []


def main():
    parser = command_line("Rise and fall delay of a cell with and without Q1, as signoff's bench rise, "
                          "or on a netlist of one's own with --netlist", "1p", "build/rise_ratio")
    parser.add_argument("--coupling", help="ideal:70f or cmim:70f in place of MC's MOS capacitors")
    arguments = parser.parse_args()

    # the sizing study's options, or signoff's variables
    standalone_options("rise_ratio", arguments, "1p", "build/rise_ratio")
    finish("rise_ratio", run, arguments)


if __name__ == "__main__":
    main()
