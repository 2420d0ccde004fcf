import math
import sys
import tempfile
from dataclasses import dataclass

import pya

from swarf import kit

# CELL FRAME
SITE_WIDTH = 0.48  # CoreSite width
HEIGHT = 7.56  # two CoreSite rows
VDD_Y = HEIGHT / 2
RAIL_WIDTH = 0.44  # the kit's rails
GRID = 0.005  # manufacturing grid

# BIPOLAR COLUMN
KIT_LIBRARY = "SG13_dev"
NPN_Y = 3.55  # emitter centre, design review finding 2
TRANS_TO_SIDE = 1.45  # npnG2.d plus the kit's 0.24 um NWell overhang
TRANS_TO_ROW_EDGE = 0.82  # npnG2.d against the kit's NMOS Activ
TRANS_TO_NWELL = 1.21  # npnG2.d
NX_RANGE = (1, 10)  # the npn13G2 PCell's Nx

# TAPS AND WELL
TAP_HALF_HEIGHT = 0.15
TAP_PSD_HALF_HEIGHT = 0.18  # the kit's ptap pSD
PSD_SIDE_OVERHANG = 0.07  # the kit's ptap pSD, pSD.c1
NTAP_Y = (3.63, 3.93)
NWELL_Y = (1.75, 5.81)
NWELL_TAP_ENCLOSURE = 0.24  # NW.e
CONT_SIZE = 0.16  # Cnt.a
CONT_PITCH = SITE_WIDTH  # the kit's tap contacts, one per site
ACTIV_CONT_ENCLOSURE = 0.07  # Cnt.c

# METAL AND VIAS
M1_SPACE = 0.18  # M1.b
M2_SPACE = 0.21  # M2.b
VIA_SIZE = 0.19  # V1.a, V2.a
VIA_SPACE = 0.22  # V1.b, V2.b
VIA_ENDCAP = 0.05  # V1.c1, M2.c1, M3.c1
VIA_ENCLOSURE = 0.005  # M2.c, M3.c
BRIDGE_WIDTH = RAIL_WIDTH
RAIL_STACK_VIAS = 4  # per VDD rail piece

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}


@dataclass(frozen=True)
class Terminal:
    layer: str
    box: pya.DBox


@dataclass(frozen=True)
class Template:
    """Boxes of the drawn template in um, in the cell's coordinates."""

    width: float
    boundary: pya.DBox
    npn_cell: str
    npn_origin: pya.DPoint
    trans: pya.DBox
    column: pya.DBox  # outer edge of the npn's pSD ring
    emitter: Terminal
    base: Terminal
    collector: Terminal
    vss_rails: tuple  # Metal1, bottom and top
    vdd_rails: tuple  # Metal1, left and right of the column
    bridge: pya.DBox  # Metal3
    vdd_metal2: tuple  # pads of the Via1 and Via2 stacks
    nwell: pya.DBox
    ntap: pya.DBox


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def _kit_library():
    library = pya.Library.library_by_name(KIT_LIBRARY)
    if library is not None:
        return library
    folder = kit.check(kit.PCELLS, kit.PCELL_API)
    for path in (folder / kit.PCELLS).parent, folder / kit.PCELL_API:
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The library writes preprocessed PCell sources under fixed names in the
    # temporary folder and deletes them again, so two builds importing it at once
    # break each other. Each import therefore gets a folder of its own.
    # Without psutil it also warns once per preprocessed module, which does not
    # concern npn13G2, so the logger is quiet during the import.
    saved_tempdir = tempfile.tempdir
    saved_verbosity = pya.Logger.verbosity
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
        tempfile.tempdir = private
        pya.Logger.set_verbosity(-1)
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved_tempdir
            pya.Logger.set_verbosity(saved_verbosity)
    library = pya.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        raise RuntimeError(f"sg13g2_pycell_lib did not register {KIT_LIBRARY}")
    return library


def _boxes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]


def _labels(layout, cell):
    index = layout.find_layer(*LAYERS["TEXT"])
    return {shape.text_string: shape.dtext.position() for shape in cell.shapes(index).each(pya.Shapes.STexts)}


def _holding(boxes, point, what):
    for box in boxes:
        if box.contains(point):
            return box
    raise RuntimeError(f"npn13G2 PCell has no {what} shape at its label")


def _npn_variant(dbu, nx):
    """Static npn13G2 of nx emitters in a scratch layout, and its boxes about the origin.

    The scratch layout is returned as well, since it owns the cell.
    """
    _kit_library()
    scratch = pya.Layout()
    scratch.dbu = dbu
    variant = scratch.create_cell("npn13G2", KIT_LIBRARY, {"Nx": nx})
    if variant is None:
        raise RuntimeError(f"library {KIT_LIBRARY} has no npn13G2 PCell")
    static = scratch.cell(scratch.convert_cell_to_static(variant.cell_index()))

    labels = _labels(scratch, static)
    metal1 = _boxes(scratch, static, "Metal1")
    emitter = _holding(_boxes(scratch, static, "Metal2"), labels["E"], "emitter Metal2")
    collector = _holding(metal1, labels["C"], "collector Metal1")
    base = _holding(metal1, labels["B"], "base Metal1")
    pads = [box for box in metal1 if box.overlaps(emitter) and box not in (collector, base)]

    def extent(name):
        return pya.Region(static.begin_shapes_rec(scratch.find_layer(*LAYERS[name]))).bbox().to_dtype(dbu)

    geometry = {
        "trans": extent("TRANS"),
        "ring_psd": extent("pSD"),
        "emitter": emitter,
        "emitter_pads": pads,
        "collector": collector,
        "base": base,
    }
    return scratch, static, geometry


def npn_trans(nx, dbu=0.001):
    """TRANS of an npn13G2 of nx emitters about its origin, measured from the PCell."""
    _scratch, _variant, npn = _npn_variant(dbu, nx)
    return npn["trans"]


def _via_row(left, y, count):
    pitch = VIA_SIZE + VIA_SPACE
    return [pya.DBox(left + i * pitch, y - VIA_SIZE / 2, left + i * pitch + VIA_SIZE, y + VIA_SIZE / 2)
            for i in range(count)]


def _pad(vias):
    """Metal2 or Metal3 around a via row, endcaps at both ends."""
    return pya.DBox(vias[0].left - VIA_ENDCAP, vias[0].bottom - VIA_ENCLOSURE,
                    vias[-1].right + VIA_ENDCAP, vias[-1].top + VIA_ENCLOSURE)


def _contacts(x0, x1, y):
    """Tap contacts on the kit's site pitch that fit in Activ from x0 to x1."""
    first = math.ceil((x0 + ACTIV_CONT_ENCLOSURE + CONT_SIZE / 2 - CONT_PITCH / 2) / CONT_PITCH - 1e-6)
    last = math.floor((x1 - ACTIV_CONT_ENCLOSURE - CONT_SIZE / 2 - CONT_PITCH / 2) / CONT_PITCH + 1e-6)
    return [pya.DBox(CONT_PITCH * (k + 0.5) - CONT_SIZE / 2, y - CONT_SIZE / 2,
                     CONT_PITCH * (k + 0.5) + CONT_SIZE / 2, y + CONT_SIZE / 2)
            for k in range(first, last + 1)]


def draw_template(layout: pya.Layout, cell: pya.Cell, *, name: str, width: float, npn_x: float,
                  nx: int, vdd_well_x0: float) -> Template:
    """Draws rails, taps, VDD well and bridge, and the npn13G2 with its first emitter at (npn_x, 3.55)."""
    if width <= 0 or not _on_grid(width, SITE_WIDTH):
        raise ValueError(f"width {width} is not a positive multiple of {SITE_WIDTH} um")
    for label, value in (("npn_x", npn_x), ("vdd_well_x0", vdd_well_x0)):
        if not _on_grid(value, GRID):
            raise ValueError(f"{label} = {value} is off the {GRID} um grid")
    if not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise ValueError(f"npn13G2 takes {NX_RANGE[0]} to {NX_RANGE[1]} emitters, not {nx}")
    npn_name = f"{name}_npn13G2"
    if layout.has_cell(npn_name):
        raise ValueError(f"layout already holds {npn_name}")

    # npn13G2 and its limits
    scratch, variant, npn = _npn_variant(layout.dbu, nx)
    shift = pya.DVector(npn_x, NPN_Y)
    trans = npn["trans"].moved(shift)
    edges = {
        "left": (trans.left, TRANS_TO_SIDE),
        "right": (width - trans.right, TRANS_TO_SIDE),
        "bottom": (trans.bottom, TRANS_TO_ROW_EDGE),
        "top": (HEIGHT - trans.top, TRANS_TO_ROW_EDGE),
    }
    for edge, (distance, limit) in edges.items():
        if distance < limit - 1e-6:
            raise ValueError(f"TRANS lies {distance:.3f} um from the {edge} cell edge, below {limit} um")
    if vdd_well_x0 - trans.right < TRANS_TO_NWELL - 1e-6:
        raise ValueError(f"VDD well at x = {vdd_well_x0} lies {vdd_well_x0 - trans.right:.3f} um "
                         f"from TRANS, below {TRANS_TO_NWELL} um")
    ntap = pya.DBox(vdd_well_x0 + NWELL_TAP_ENCLOSURE, NTAP_Y[0], width - NWELL_TAP_ENCLOSURE, NTAP_Y[1])
    ntap_contacts = _contacts(ntap.left, ntap.right, VDD_Y)
    if not ntap_contacts:
        raise ValueError(f"VDD well from x = {vdd_well_x0} to {width} is too narrow for a contacted ntap")

    npn_cell = layout.create_cell(npn_name)
    npn_cell.copy_tree(variant)
    cell.insert(pya.DCellInstArray(npn_cell.cell_index(), pya.DTrans(shift)))
    emitter = npn["emitter"].moved(shift)
    collector = npn["collector"].moved(shift)
    pads = [box.moved(shift) for box in npn["emitter_pads"]]
    column = npn["ring_psd"].moved(shift)

    shapes = {layer: cell.shapes(layout.layer(*LAYERS[layer])) for layer in LAYERS}
    boundary = pya.DBox(0, 0, width, HEIGHT)
    shapes["prBoundary"].insert(boundary)

    # VSS rails and ptaps
    vss_rails = []
    for y in (0.0, HEIGHT):
        rail = pya.DBox(0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
        vss_rails.append(rail)
        shapes["Metal1"].insert(rail)
        shapes["Activ"].insert(pya.DBox(0, y - TAP_HALF_HEIGHT, width, y + TAP_HALF_HEIGHT))
        shapes["pSD"].insert(pya.DBox(-PSD_SIDE_OVERHANG, y - TAP_PSD_HALF_HEIGHT,
                                      width + PSD_SIDE_OVERHANG, y + TAP_PSD_HALF_HEIGHT))
        for contact in _contacts(0, width, y):
            shapes["Cont"].insert(contact)

    # pSD between ring and ptaps
    # The ring's pSD ends 0.04 um short of the ptap's (pSD.b), so the column is filled
    # from each rail centre to the ring. TRANS itself stays clear.
    shapes["pSD"].insert(pya.DBox(column.left, 0, column.right, column.bottom))
    shapes["pSD"].insert(pya.DBox(column.left, column.top, column.right, HEIGHT))

    # VDD rail pieces
    rail_bottom, rail_top = VDD_Y - RAIL_WIDTH / 2, VDD_Y + RAIL_WIDTH / 2
    left_rail = pya.DBox(0, rail_bottom, min(box.left for box in pads) - M1_SPACE, rail_top)
    right_rail = pya.DBox(max(box.right for box in pads) + M1_SPACE, rail_bottom, width, rail_top)
    shapes["Metal1"].insert(left_rail)
    shapes["Metal1"].insert(right_rail)

    # Stacks from the rail pieces to the bridge
    row_length = RAIL_STACK_VIAS * VIA_SIZE + (RAIL_STACK_VIAS - 1) * VIA_SPACE
    left_row = _via_row(emitter.left - M2_SPACE - VIA_ENDCAP - row_length, VDD_Y, RAIL_STACK_VIAS)
    right_row = _via_row(emitter.right + M2_SPACE + VIA_ENDCAP, VDD_Y, RAIL_STACK_VIAS)

    # Collector stack
    # One row of Via1 along the collector bar, Via2 stacked on it, and a Metal3 tab
    # from the bridge up to it. The Metal2 pad keeps above the emitter's Metal2.
    pitch = VIA_SIZE + VIA_SPACE
    count = int((collector.width() - 2 * VIA_ENDCAP - VIA_SIZE) / pitch + 1e-6) + 1
    length = count * VIA_SIZE + (count - 1) * VIA_SPACE
    start = round((collector.center().x - length / 2) / GRID) * GRID
    collector_row = _via_row(start, collector.center().y, count)

    vdd_metal2 = []
    for row in (left_row, right_row, collector_row):
        pad = _pad(row)
        vdd_metal2.append(pad)
        shapes["Metal2"].insert(pad)
        for via in row:
            shapes["Via1"].insert(via)
            shapes["Via2"].insert(via)

    # Metal3 bridge
    bridge = pya.DBox(0, VDD_Y - BRIDGE_WIDTH / 2, width, VDD_Y + BRIDGE_WIDTH / 2)
    tab = vdd_metal2[-1]
    metal3 = pya.Region()
    metal3.insert(bridge.to_itype(layout.dbu))
    metal3.insert(pya.DBox(tab.left, VDD_Y, tab.right, tab.top).to_itype(layout.dbu))
    shapes["Metal3"].insert(metal3.merged())

    # VDD well and ntap
    nwell = pya.DBox(vdd_well_x0, NWELL_Y[0], width, NWELL_Y[1])
    shapes["NWell"].insert(nwell)
    shapes["Activ"].insert(ntap)
    for contact in ntap_contacts:
        shapes["Cont"].insert(contact)

    return Template(
        width=width,
        boundary=boundary,
        npn_cell=npn_name,
        npn_origin=pya.DPoint(npn_x, NPN_Y),
        trans=trans,
        column=column,
        emitter=Terminal("Metal2", emitter),
        base=Terminal("Metal1", npn["base"].moved(shift)),
        collector=Terminal("Metal1", collector),
        vss_rails=tuple(vss_rails),
        vdd_rails=(left_rail, right_rail),
        bridge=bridge,
        vdd_metal2=tuple(vdd_metal2),
        nwell=nwell,
        ntap=ntap,
    )
