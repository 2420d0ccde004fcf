import tomllib
from dataclasses import dataclass

from swarf.project import SwarfError

LIMITS = "signoff/swarf.limits.toml"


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


def read_corners(root):
    """The specification's corners, with the kit's typical HBT, resistor and capacitor models where a corner names none."""
    try:
        limits = tomllib.loads((root / LIMITS).read_text())
    except FileNotFoundError:
        raise CornerError(f"no {LIMITS}, so the corners are unknown") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{LIMITS}: {error}") from None
    corners = []
    for entry in limits.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{LIMITS}: a corner lacks {', '.join(missing)}")
        corners.append(Corner(entry["name"], entry["process"], entry.get("hbt", "typ"), float(entry["vdd"]),
                              float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ")))
    if not corners:
        raise CornerError(f"{LIMITS} names no corner")
    return corners


def chosen(corners, names):
    """The corners named in a comma-separated list, in the specification's order."""
    known = {corner.name: corner for corner in corners}
    wanted = [name.strip() for name in names.split(",")]
    if not all(wanted):
        raise CornerError(f"'{names}' is not a comma-separated list of corners")
    unknown = [name for name in wanted if name not in known]
    if unknown:
        raise CornerError(f"no corner {', '.join(unknown)} in {LIMITS} (corners: {', '.join(known)})")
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
