import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

from swarf.cmos import Capacitor, Device, String

__all__ = ["CellDescription", "Capacitor", "Device", "Npn", "String", "CellError", "load", "listed"]

CELLS = Path(__file__).resolve().parent.parent / "cells"
SITE_WIDTH = 0.48


class CellError(Exception):
    pass


@dataclass
class Npn:
    name: str
    nx: int
    collector: str
    base: str
    emitter: str


@dataclass
class CellDescription:
    name: str
    sites: int
    ports: list
    npn: Npn
    capacitor: Capacitor
    devices: dict
    lower: list
    upper: list
    directions: dict = field(default_factory=lambda: {"A": "INPUT", "B": "INPUT", "EN": "INPUT", "Y": "OUTPUT", "X": "OUTPUT"})

    @property
    def width(self):
        return round(self.sites * SITE_WIDTH, 3)


def listed(folder=CELLS):
    return sorted(path.stem for path in Path(folder).glob("sw_bnd_*.py"))


def load(name, folder=CELLS):
    path = Path(folder) / f"{name}.py"
    if not path.is_file():
        known = ", ".join(listed(folder)) or "none"
        raise CellError(f"unknown cell '{name}': there is no {path.name} in {folder} (cells: {known})")
    spec = importlib.util.spec_from_file_location(f"swarf_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as error:
        raise CellError(f"{path}:{error.lineno}: syntax error in the cell description: {error.msg}") from error
    except Exception as error:
        raise CellError(f"{path}: the cell description fails to load: {error}") from error
    description = getattr(module, "CELL", None)
    if not isinstance(description, CellDescription):
        raise CellError(f"{path}: defines no CELL = CellDescription(...)")
    if description.name != name:
        raise CellError(f"{path}: CELL is named '{description.name}', not '{name}'")
    for string in description.lower + description.upper:
        for device in string.tokens.split()[1::2]:
            if device == "_":
                continue
            if device not in description.devices:
                raise CellError(f"{path}: string '{string.tokens}' names {device}, which devices does not define")
            if description.devices[device].kind != string.kind:
                raise CellError(f"{path}: {device} is {description.devices[device].kind} but sits in a {string.kind} string")
    return description
