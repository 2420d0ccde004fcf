import re
from pathlib import Path

import numpy as np

from swarf.bench_cell import (BenchError, command_line, edges, finish, ngspice_kit, pins_of, point_inputs, printed_run,
                              read_cell, standalone_options)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "swarf.limits.toml"

# STIMULUS
# The extremes of the safety bench's slews, each the 20% to 80% time of a straight ramp. A starts
# high and settled, falls, and rises one window later, so that Y rises and then falls.
SLEWS = (20e-12, 400e-12)
START = 100e-12
STEP = 1e-12

# Each edge has 16 ns, eight times T_min, and a decay that the window cannot hold fails the run. The
# step follows the truncation error near the edges, and the cap bounds it between them. A cap of
# 100 ps moved no decay time by more than 0.6% against 20 ps, from 10 fF to 2 pF at typ and slow,
# but on the cell's netlist at typ and 50 fF it let Q1's self-heating go to NaN during the fall of
# Y and stopped the run. The cap is 40 ps, as in the safety deck.
WINDOW = 16e-9
MAX_STEP = 40e-12

# C1 has decayed once V(X) - V(QB) stays within this share of its peak excursion from rest.
DECAYED = 0.1

# NETS
OUTPUT = "y"
SUPPLIES = {"vdd", "vss", "0"}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
EDGES = ("rise", "fall")

DECK = """\
{cell} decay of C1 after each output edge

.include {header}
.include {netlist}
.option chgtol=1e-17 trtol=1

* FIXTURE
vsupply vdd 0 {vdd}
vin a 0 pwl(0 {vdd} 1 {vdd})
xdut {nets} {cell}
cload y 0 {cload}

.control
* rest of C1 in each static state
alter @vin[pwl] = [ 0 0 1 0 ]
op
let rest_rise = v(xdut.{plate}) - v(xdut.{base})
echo "rest_rise = $&rest_rise"
alter @vin[pwl] = [ 0 {vdd} 1 {vdd} ]
op
let rest_fall = v(xdut.{plate}) - v(xdut.{base})
echo "rest_fall = $&rest_fall"

* one run for each slew
set wr_singlescale
{runs}
.endc

.end
"""

RUN = """\
alter @vin[pwl] = [ 0 {vdd} {fall} {vdd} {fall_end} 0 {rise} 0 {rise_end} {vdd} ]
tran {step} {stop} 0 {max_step}
let run_end = time[length(time) - 1]
echo "run_end_{index} = $&run_end"
wrdata c1_{index}.txt v(xdut.{plate}) v(xdut.{base})
"""


# NETS

def plate_of(cell):
    """The net on the other plate of the MOS capacitor whose gate is Q1's base: drain, source and body of
    each of its devices on that one net, off the supplies."""
    base = cell.nodes[1].lower()
    plates = set()
    for line in cell.lines:
        words = line.lower().split()
        if len(words) > 5 and MOS.fullmatch(words[5]):
            drain, gate, source, body = words[1:5]
            if drain == source == body and drain not in SUPPLIES and gate == base:
                plates.add(drain)
    if len(plates) != 1:
        raise BenchError(f"{cell.name} has MOS capacitors from its base {base} to {len(plates)} nets, where the "
                         "bench needs one, C1's plate")
    return plates.pop()


# SIMULATION

def picoseconds(seconds):
    return f"{seconds * 1e12:.6g}p"


def edge_times(slew):
    """Start of the fall of A, which raises Y, and of its rise one window later, with the ramp."""
    ramp = slew / 0.6
    return START, START + WINDOW, ramp


def deck_text(cell, header, netlist, nets, vdd, load, plate):
    base = cell.nodes[1].lower()
    runs = []
    for index, slew in enumerate(SLEWS):
        fall, rise, ramp = edge_times(slew)
        runs.append(RUN.format(vdd=vdd, fall=picoseconds(fall), fall_end=picoseconds(fall + ramp),
                               rise=picoseconds(rise), rise_end=picoseconds(rise + ramp), step=picoseconds(STEP),
                               stop=picoseconds(rise + WINDOW), max_step=picoseconds(MAX_STEP), index=index,
                               plate=plate, base=base))
    return DECK.format(cell=cell.name, header=header.resolve(), netlist=netlist.resolve(), vdd=vdd, nets=nets,
                       cload=f"{load * 1e15:.6g}f", plate=plate, base=base, runs="".join(runs))


def simulate(folder, deck, kit):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("c1_*.txt"):
        old.unlink()
    wanted = ["rest_rise", "rest_fall", *(f"run_end_{index}" for index in range(len(SLEWS)))]
    return printed_run(folder, "bleeder", deck, kit, wanted)


def waveform(path):
    """Time and V(X) - V(QB) from a wrdata file of the two nets on one time scale."""
    try:
        if not path.read_text().strip():
            raise BenchError(f"{path} is empty")
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if table.shape[1] != 3 or len(table) < 2:
        raise BenchError(f"{path} holds {table.shape[1]} columns and {len(table)} rows, not time, "
                         "the plate and the base")
    return table[:, 0], table[:, 1] - table[:, 2]


def decay(time, voltage, rest, start, middle, end, where):
    """The peak of voltage's excursion from rest after start, and the time from middle until it last lies
    more than DECAYED of that peak from rest, in a window that ends at end."""
    inside = (time >= start) & (time <= end)
    times, excursion = time[inside], np.abs(voltage[inside] - rest)
    if len(times) < 2 or times[-1] < end * (1 - 1e-6):
        raise BenchError(f"{where}: the run holds no waveform to {end * 1e9:.4g} ns")
    peak = float(excursion.max())
    limit = DECAYED * peak
    if excursion[-1] > limit:
        raise BenchError(f"{where}: V(X) - V(QB) is still {excursion[-1] * 1e3:.3g} mV from rest "
                         f"{(end - middle) * 1e9:.4g} ns after the edge, past {DECAYED:.0%} of its peak, "
                         f"{peak * 1e3:.3g} mV")
    above = np.nonzero(excursion > limit)[0]
    if len(above) == 0:
        return peak, 0.0
    last = above[-1]
    # the crossing, in a straight line between the last point above and the first below
    over, under = excursion[last] - limit, limit - excursion[last + 1]
    crossing = times[last] + (times[last + 1] - times[last]) * over / (over + under)
    return peak, max(0.0, crossing - middle)


def input_decays(folder, values):
    """Peak and decay time after each output edge, for each slew, from the runs in folder."""
    found = {}
    for index, slew in enumerate(SLEWS):
        fall, rise, ramp = edge_times(slew)
        stop = rise + WINDOW
        if values[f"run_end_{index}"] < stop * 0.9999:
            raise BenchError(f"the transient at a {slew * 1e12:g} ps slew stopped at "
                             f"{values[f'run_end_{index}'] * 1e9:.4g} ns of {stop * 1e9:.4g} ns")
        time, voltage = waveform(folder / f"c1_{index}.txt")
        found[slew] = {
            "rise": decay(time, voltage, values["rest_rise"], fall, fall + ramp / 2, rise,
                          f"after the rise at a {slew * 1e12:g} ps slew"),
            "fall": decay(time, voltage, values["rest_fall"], rise, rise + ramp / 2, stop,
                          f"after the fall at a {slew * 1e12:g} ps slew"),
        }
    return found


def worst(decays):
    """The longest decay after each output edge over every input and slew."""
    return {f"c1_decay_after_{edge}_ns": max(found[edge][1] for found in decays) * 1e9 for edge in EDGES}


def run(arguments):
    kit = ngspice_kit()
    netlist, header, folder, vdd, load = point_inputs(arguments, kit, LIMITS)
    cell = read_cell(netlist, arguments.cell)
    description = pins_of([arguments.view], cell)
    plate = plate_of(cell)

    # each input in turn
    decays, notes = [], []
    for pin, ports in edges(description, cell, OUTPUT):
        deck = deck_text(cell, header, netlist, " ".join(ports.values()), vdd, load, plate)
        values = simulate(folder / pin, deck, kit)
        for slew, found in input_decays(folder / pin, values).items():
            decays.append(found)
            notes += [f"{pin} at a {slew * 1e12:g} ps slew: after the {edge}, peak {peak * 1e3:.4g} mV, within "
                      f"{DECAYED:.0%} of it {time * 1e9:.4g} ns after the input's 50%"
                      for edge, (peak, time) in found.items()]
    return worst(decays), notes


def main():
    parser = command_line("Decay of the coupling capacitor C1, V(X) - V(QB), after each output edge, as "
                          "signoff's bench bleeder, or on a netlist of one's own with --netlist",
                          "0.5p", "build/bleeder")
    arguments = parser.parse_args()
    standalone_options("bleeder", arguments, "0.5p", "build/bleeder")
    finish("bleeder", run, arguments)


if __name__ == "__main__":
    main()
