import re
import subprocess
from pathlib import Path

from swarf.bench_cell import (NUMBER, BenchError, command_line, edges, finish, ngspice_kit, pins_of, probed, read_cell,
                              signoff_variables, spice_init, standalone_header, standalone_options)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "swarf.limits.toml"
VARIABLES = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CLOAD"]

# NETS
OUTPUT = "y"
PROBED = "dut.spice"

# FIGURES
PEAKS = ["vce_peak", "veb_reverse_peak", "ic_peak_per_emitter_ma"]
SHARES = ["q1_share_pct", "q1_share_tmin_pct"]
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
VERDICT = re.compile(r"^\s*(no peaks: .*|no q1_share(?:_tmin)?_pct: .*|Y and QB settled .*)$")

# The deck counts a transient that stops early and prints no peaks, and leaves out the share where
# a measure failed, so these messages are its to judge. Any other error voids the run.
EXPECTED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|meas\w*\s.*failed|error: measure")
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|no such|unable to open|could not find|undefined|unknown")


# INPUTS

def from_signoff():
    found = signoff_variables(VARIABLES)
    return (Path(found["SIGNOFF_NETLIST"]), Path(found["SIGNOFF_HEADER"]), Path(found["SIGNOFF_DIR"]),
            found["SIGNOFF_CLOAD"])


def standalone(arguments, kit):
    folder = Path(arguments.folder)
    header, _ = standalone_header(arguments.corner, folder, kit, LIMITS)
    return Path(arguments.netlist), header, folder, arguments.cload


# SIMULATION

def deck_text(deck, header, cell, nets, cload):
    if not deck.is_file():
        raise BenchError(f"no deck at {deck}")
    title, body = deck.read_text().split("\n", 1)
    body, found = re.subn(r"(?m)^\.param cload = .*$", f".param cload = {cload}", body)
    if found != 1:
        raise BenchError(f"{deck} sets no cload")
    return "\n".join([title, f".include {header.resolve()}", f".include {PROBED}", f"xdut {nets} {cell.name}", body])


def simulate(folder, deck, cell, kit):
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder, kit)
    (folder / PROBED).write_text("\n".join(probed(cell)) + "\n")
    (folder / "safety.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "safety.sp"], cwd=folder, capture_output=True, text=True,
                              check=False)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    console = done.stdout + done.stderr
    log = folder / "safety.log"
    log.write_text(console)

    # the deck's verdicts, then errors it does not judge
    # A deck that printed no peaks fails the bench with its own reason, so that no share stands
    # without the peaks of the same runs. When the last transient stops early, ngspice adds that it
    # ran nothing, so such a sweep fails on the deck's reason alone.
    figures, verdicts = {}, []
    for line in done.stdout.splitlines():
        if found := FIGURE.match(line):
            if found[1] in [*PEAKS, *SHARES]:
                figures[found[1]] = float(found[2])
        elif found := VERDICT.match(line):
            verdicts.append(found[1])
    void = [verdict for verdict in verdicts if verdict.startswith("no peaks")]
    if void:
        raise BenchError(f"{folder.name}: {void[0]}")
    errors = [line.strip() for line in console.splitlines() if ERROR.search(line) and not EXPECTED.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0]} (see {log})")
    if any(name not in figures for name in PEAKS):
        raise BenchError(f"ngspice printed neither the peaks nor why there are none (see {log})")
    return figures, verdicts


def worst(runs):
    """The greatest peaks over the inputs, and the least shares, each only where every input gave it."""
    figures = {name: max(found[name] for found in runs) for name in PEAKS}
    for name in SHARES:
        if all(name in found for found in runs):
            figures[name] = min(found[name] for found in runs)
    return figures


def run(arguments):
    kit = ngspice_kit()
    netlist, header, folder, cload = standalone(arguments, kit) if arguments.netlist else from_signoff()
    cell = read_cell(netlist, arguments.cell)
    description = pins_of([arguments.view], cell)

    # one sweep for each input
    runs, notes = [], []
    for pin, ports in edges(description, cell, OUTPUT):
        nets = " ".join(ports.values())
        found, verdicts = simulate(folder / pin, deck_text(Path(arguments.deck), header, cell, nets, cload), cell, kit)
        runs.append(found)
        notes += [f"{pin}: {verdict}" for verdict in verdicts]
    return worst(runs), notes


def main():
    parser = command_line("Peaks of Q1 and its share of the rise, on the cell's own npn13G2, as signoff's "
                          "bench safety, or on a netlist of one's own with --netlist", "0.5p", "build/safety")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "safety.sp"), help="the deck (benches/safety.sp)")
    arguments = parser.parse_args()
    standalone_options("safety", arguments, "0.5p", "build/safety")

    finish("safety", run, arguments)


if __name__ == "__main__":
    main()
