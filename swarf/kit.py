import os
from pathlib import Path

from swarf.project import SwarfError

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
