from pathlib import Path

from swarf import liberty, logic
from swarf.bench_cell import (BenchError, command_line, edges, finish, ngspice_kit, pins_of, point_inputs, printed_run,
                              read_cell, standalone_options)
from swarf.fragments import STATED_SLEW
from swarf.kit_liberty import KitLibertyError, interpolated, kit_figures

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "swarf.limits.toml"

# STIMULUS
# The slew and thresholds of swarf char: a straight ramp of 0.08 ns from 20% to 80%, and delays
# at 50%. Each point raises the input and then lowers it, as swarf char does, and each edge has
# char's window, its ramp and 3 ns per pF of load and at least 1 ns, to settle in.
SLEW = STATED_SLEW
RAMP = SLEW / 0.6
START = 100e-12
SETTLE_PER_FARAD = 3e-9 / 1e-12
LEAST_SETTLE = 1e-9
STEP = 1e-12

# Under the truncation bounds of benches/safety.sp the step follows the truncation error near each
# edge. At slow, 0.5 and 2 pF, a cap of 40 ps moved no delay by more than 0.1% against 10 ps.
MAX_STEP = 40e-12

# NETS
OUTPUT = "y"
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}

DECK = """\
{cell} delays against the slow views

.include {header}
.include {netlist}
.option chgtol=1e-17 trtol=1

* FIXTURE
* A starts low and settled, rises and then falls, so that Y falls and then rises.
vsupply vdd 0 {vdd}
vin a 0 pwl(0 0 {first} 0 {first_end} {vdd} {second} {vdd} {second_end} 0)
xdut {nets} {cell}
cload y 0 {cload}

.control
tran {step} {stop} 0 {max_step}
let run_end = time[length(time) - 1]
echo "run_end = $&run_end"
meas tran fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
meas tran rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
.endc

.end
"""


# VIEWS

def view_tables(paths, description, pin):
    """The cell_rise and cell_fall tables of the arc from pin in each Liberty view, by the view's file."""
    output, text = next(iter(description.function.items()))
    function = logic.parse(text, description.name)
    found = {}
    for path in map(Path, paths):
        try:
            figures = kit_figures(path, description.name, output, pin, function)
        except (KitLibertyError, liberty.LibertyError) as error:
            raise BenchError(f"the view {path.name} cannot serve: {error}") from None
        found[path.name] = {edge: figures["tables"][kind] for edge, kind in EDGES.items()}
    return found


def bound(tables, edge, load):
    """The slowest of the views at the bench's slew and this load, and the view that gives it."""
    values = {view: interpolated(table[edge], SLEW, load) for view, table in tables.items()}
    view = max(values, key=values.get)
    return values[view], view


# SIMULATION

def picoseconds(seconds):
    return f"{seconds * 1e12:.6g}p"


def delays(folder, netlist, header, cell, nets, vdd, load, kit):
    """The 50% rise and fall delays of Y at one load, each after a settled opposite edge."""
    window = RAMP + max(LEAST_SETTLE, SETTLE_PER_FARAD * load)
    first, second = START, START + window
    stop = second + window
    deck = DECK.format(cell=cell.name, header=header.resolve(), netlist=netlist.resolve(), vdd=vdd, half=vdd / 2,
                       nets=nets, cload=f"{load * 1e15:.6g}f", first=picoseconds(first),
                       first_end=picoseconds(first + RAMP), second=picoseconds(second),
                       second_end=picoseconds(second + RAMP), step=picoseconds(STEP), stop=picoseconds(stop),
                       max_step=picoseconds(MAX_STEP))
    values = printed_run(folder, "slow_views", deck, kit, ["run_end", *EDGES])
    if values["run_end"] < stop * 0.9999:
        raise BenchError(f"the transient at {load * 1e12:g} pF stopped at {values['run_end'] * 1e9:.4g} ns "
                         f"of {stop * 1e9:.4g} ns")
    return {edge: values[edge] for edge in EDGES}


def worst(ratios):
    """The greatest ratio of each edge over every input."""
    return {f"{edge}_over_slow_views": max(found[edge] for found in ratios) for edge in EDGES}


def run(arguments):
    kit = ngspice_kit()
    netlist, header, folder, vdd, load = point_inputs(arguments, kit, LIMITS)
    cell = read_cell(netlist, arguments.cell)
    description = pins_of(arguments.views, cell)

    # each input in turn
    ratios, notes = [], []
    for pin, ports in edges(description, cell, OUTPUT):
        tables = view_tables(arguments.views, description, pin)
        found = delays(folder / pin, netlist, header, cell, " ".join(ports.values()), vdd, load, kit)
        ratio = {}
        for edge, delay in found.items():
            limit, view = bound(tables, edge, load)
            ratio[edge] = delay / limit
            notes.append(f"{pin}: {edge} {delay * 1e12:.1f} ps against {limit * 1e12:.1f} ps in {view}")
        ratios.append(ratio)
    return worst(ratios), notes


def main():
    parser = command_line("Rise and fall delay of a cell over the slowest of its slow Liberty views, as "
                          "signoff's bench views, or on a netlist of one's own with --netlist",
                          "0.5p", "build/slow_views", view=False)
    parser.add_argument("--views", nargs="+", default=[], help="the slow Liberty views that should bound the cell")
    arguments = parser.parse_args()
    standalone_options("slow_views", arguments, "0.5p", "build/slow_views")
    finish("slow_views", run, arguments)


if __name__ == "__main__":
    main()
