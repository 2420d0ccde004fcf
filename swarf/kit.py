import os
import re
import subprocess
from pathlib import Path

from swarf.project import MARKER, SwarfError, shown

VARIABLE = "PDK_ROOT"
KIT = "ihp-sg13g2"

# PARTS OF THE KIT
PCELLS = "libs.tech/klayout/python/sg13g2_pycell_lib"
PCELL_API = "libs.tech/klayout/python/pycell4klayout-api/source/python"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
DRC_RUNNER = "libs.tech/klayout/tech/drc/run_drc.py"
DRC_DECKS = "libs.tech/klayout/tech/drc/rule_decks"
NGSPICE_MODELS = "libs.tech/ngspice/models"
NGSPICE_OSDI = "libs.tech/ngspice/osdi"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STDCELL_LIBERTY = "libs.ref/sg13g2_stdcell/lib"


class KitError(SwarfError):
    pass


def check(*parts):
    """The kit's folder, once PDK_ROOT holds it with every part named."""
    value = os.environ.get(VARIABLE)
    if value is None:
        raise KitError(f"{VARIABLE} is not set, so the kit {KIT} cannot be found (set it to the folder that holds {KIT})")
    if not value.strip():
        raise KitError(f"{VARIABLE} is empty, so the kit {KIT} cannot be found (set it to the folder that holds {KIT})")
    folder = Path(value) / KIT
    if not folder.is_dir():
        raise KitError(f"{VARIABLE}={value} holds no {KIT}: there is no folder {folder}")
    missing = [part for part in parts if not (folder / part).exists()]
    if missing:
        raise KitError(f"{VARIABLE}={value}: the kit at {folder} lacks {', '.join(missing)}")
    return folder


# KIT CELLS

def lef_area(kit_root, name):
    """The SIZE of a kit cell's MACRO in um2."""
    path = kit_root / STDCELL_LEF
    text = path.read_text(errors="replace")
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if macro is None:
        raise KitError(f"the kit has no cell {name}: its LEF {path} holds no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if size is None:
        raise KitError(f"{path}: MACRO {name} gives no SIZE")
    try:
        return float(size[1]) * float(size[2])
    except ValueError:
        raise KitError(f"{path}: MACRO {name} has SIZE {size[1]} BY {size[2]}, not two numbers") from None


def cell_netlist(root, cell, name, kit_root):
    """Magic's netlist of the kit cell, extracted again when missing or older than the kit's GDS."""
    path = root / "build" / "extracted" / f"{name}.spice"
    gds = kit_root / STDCELL_GDS
    if not path.is_file():
        reason = "is missing"
    elif path.stat().st_mtime < gds.stat().st_mtime:
        reason = "is older than the kit's GDS"
    else:
        return path
    print(f"{cell}: {shown(path, root)} {reason}, so signoff extract makes it")
    command = ["signoff", "extract", str(MARKER), name, "-D", "wells="]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise KitError("signoff is not on PATH, so the kit cell cannot be extracted") from None
    if done.returncode != 0 or not path.is_file() or path.stat().st_mtime < gds.stat().st_mtime:
        said = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        reason = said[-1] if said else f"exit code {done.returncode} and no output"
        raise KitError(f"{' '.join(command)} failed: {reason}")
    return path
