import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from swarf.project import SwarfError

SUPPLIES = ("vdd", "vss")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PMOS_MODELS = ("sg13_lv_pmos", "sg13_hv_pmos")
NPN_MODEL = "npn13g2"

SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}


class NetlistError(SwarfError):
    pass


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict

    @property
    def coupling(self):
        """Drain, source and body on one net that is not a supply, and the gate on another."""
        plate = self.drain.lower()
        return (plate == self.source.lower() == self.body.lower() and plate not in SUPPLIES
                and self.gate.lower() != plate)


@dataclass
class Npn:
    name: str
    collector: str
    base: str
    emitter: str
    nx: int


@dataclass
class Netlist:
    path: Path
    where: str
    name: str
    ports: list
    body: list  # device and capacitor lines, continuations joined
    mos: list
    npns: list
    capacitors: list  # (net, net, farads)
    ends: int  # line number of .ends


def spice_number(word):
    """A SPICE number's value, or None for anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    return float(match[1]) * SPICE_SCALES[match[2]] if match else None


def logical_lines(path, where):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def device_line(words, where):
    """Nodes, model and parameters of an X line, the parameters last."""
    words = re.sub(r"\s*=\s*", "=", " ".join(words)).split()
    positional = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
    settings = words[1 + len(positional):]
    if len(positional) < 2 or any("=" not in word for word in settings):
        raise NetlistError(f"{where}: cannot read the device line '{' '.join(words)}'")
    params = {key.lower(): value for key, value in (word.split("=", 1) for word in settings)}
    return positional[:-1], positional[-1].lower(), params


def gate_area(device, where):
    """w times l times m of a MOS, in um2."""
    sizes = [spice_number(device.params.get(name, default)) for name, default in (("w", ""), ("l", ""), ("m", "1"))]
    if None in sizes:
        raise NetlistError(f"{where}: {device.name} has no readable w, l and m")
    width, length, multiplier = sizes
    return width * length * multiplier * 1e12


def read(path, cell, where):
    """The cell's flat subcircuit from an extracted netlist, refusing any line it cannot read."""
    subckt = None
    ports, body, mos, npns, capacitors = [], [], [], [], []
    for number, line in logical_lines(path, where):
        at = f"{where}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()

        # subcircuit frame
        if head == ".subckt" and subckt is None and len(words) > 1:
            if words[1].lower() != cell.lower():
                raise NetlistError(f"{where} holds no .subckt {cell}, but {words[1]}")
            subckt, ports = words[1], words[2:]
            continue
        if head == ".ends" and subckt is not None:
            return Netlist(Path(path), where, subckt, ports, body, mos, npns, capacitors, number)
        if subckt is None:
            raise NetlistError(f"{at}: '{line.strip()}' stands outside the subcircuit")

        # devices and capacitors
        if head.startswith("x"):
            nodes, model, params = device_line(words, at)
            if model in MOS_MODELS and len(nodes) == 4:
                mos.append(Mos(words[0], *nodes, model, params))
            elif model == NPN_MODEL and len(nodes) == 4:
                if not re.fullmatch(r"\d+", params.get("nx", "")):
                    raise NetlistError(f"{at}: the npn13G2 line gives no whole nx")
                npns.append(Npn(words[0], *nodes[:3], int(params["nx"])))
            else:
                raise NetlistError(f"{at}: a device of model {model} on {len(nodes)} nodes is neither a MOS "
                                   "of the kit nor an npn13G2")
        elif head.startswith("c") and len(words) == 4 and spice_number(words[3]) is not None:
            capacitors.append((words[1], words[2], spice_number(words[3])))
        else:
            raise NetlistError(f"{at}: cannot read '{line.strip()}'")
        body.append(line)

    if subckt is None:
        raise NetlistError(f"{where} holds no .subckt {cell}")
    raise NetlistError(f"{where}: .subckt {cell} has no .ends")
