import tomllib
from dataclasses import dataclass

from swarf.project import MARKER, SwarfError

LIMITS = "signoff/swarf.limits.toml"

# the kit's word for each process in its Liberty file names
ROLES = {"tt": "typ", "ss": "slow", "ff": "fast"}


class CornerError(SwarfError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    hbt: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    added: bool = False  # a corner of signoff/swarf.toml beside the specification's

    @property
    def role(self):
        if self.process not in ROLES:
            raise CornerError(f"corner {self.name}: the process {self.process} is none of {', '.join(ROLES)}")
        return ROLES[self.process]


def read_corners(root, added=False):
    """The specification's corners, with the kit's typical HBT, resistor and capacitor models where a corner
    names none, and with added those that signoff/swarf.toml adds beside them."""
    corners = [entry_corner(entry, LIMITS) for entry in entries(root, LIMITS)]
    if not corners:
        raise CornerError(f"{LIMITS} names no corner")
    if added:
        # An entry without a process gives one of the specification's corners its Liberty.
        known = {corner.name for corner in corners}
        for entry in entries(root, MARKER):
            if "process" in entry or entry.get("name") not in known:
                corners.append(entry_corner(entry, MARKER, added=True))
    return corners


def entries(root, path):
    try:
        return tomllib.loads((root / path).read_text()).get("corner", [])
    except FileNotFoundError:
        raise CornerError(f"no {path}, so the corners are unknown") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def entry_corner(entry, path, added=False):
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise CornerError(f"{path}: a corner lacks {', '.join(missing)}")
    return Corner(entry["name"], entry["process"], entry.get("hbt", "typ"), float(entry["vdd"]), float(entry["temp"]),
                  entry.get("res", "typ"), entry.get("cap", "typ"), added)


def chosen(corners, names):
    """The corners named in a comma-separated list, in the specification's order."""
    known = {corner.name: corner for corner in corners}
    wanted = [name.strip() for name in names.split(",")]
    if not all(wanted):
        raise CornerError(f"'{names}' is not a comma-separated list of corners")
    unknown = [name for name in wanted if name not in known]
    if unknown:
        where = LIMITS if not any(corner.added for corner in corners) else f"{LIMITS} or {MARKER}"
        raise CornerError(f"no corner {', '.join(unknown)} in {where} (corners: {', '.join(known)})")
    return [corner for corner in corners if corner.name in wanted]


def model_lines(corner, models):
    """The kit's model libraries at the corner, as signoff's own header gives them."""
    return [f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {models}/cornerMOShv.lib mos_{corner.process}",
            f".lib {models}/cornerRES.lib res_{corner.res}",
            f".lib {models}/cornerCAP.lib cap_{corner.cap}",
            f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
            f".lib {models}/cornerDIO.lib dio_{corner.process}",
            f".include {models}/sg13g2_bondpad.lib",
            f".temp {corner.temp:g}"]


def spice_init(osdi):
    """One thread, and the kit's compiled models."""
    return "".join(["set num_threads=1\n", "set ng_nomodcheck\n",
                    *(f"osdi '{osdi}/{name}.osdi'\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))])
