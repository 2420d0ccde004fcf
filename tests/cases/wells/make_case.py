import sys
from pathlib import Path

import pya

CELL = "sw_bnd_well_case"
LABEL_LAYER = (8, 25)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)}

# The signal well is 8 by 5 um, so 40 um2 and 26 um, with 0.4 um2 of PMOS gate.
# Its net x has no label, as in a real cell, where only the ports carry one.
BOXES = [
    # VDD well, ntap on the labelled rail, one PMOS of 1 by 0.2 um
    ("NWell", (0, 0, 6, 4)),
    ("Activ", (0.5, 1.8, 5.5, 2.1)),
    ("Cont", (1.0, 1.87, 1.16, 2.03)),
    ("Cont", (4.0, 1.87, 4.16, 2.03)),
    ("Metal1", (0, 1.73, 6, 2.17)),
    ("Activ", (1, 2.6, 3, 3.6)),
    ("pSD", (0.8, 2.4, 3.2, 3.8)),
    ("GatPoly", (1.9, 2.4, 2.1, 3.8)),

    # signal well, ntap on unlabelled metal, one PMOS of 2 by 0.2 um
    ("NWell", (10, 0, 18, 5)),
    ("Activ", (10.5, 0.5, 10.8, 4.5)),
    ("Cont", (10.57, 1.0, 10.73, 1.16)),
    ("Metal1", (10.4, 0.4, 10.9, 4.6)),
    ("Activ", (12, 1, 16, 3)),
    ("pSD", (11.8, 0.8, 16.2, 3.2)),
    ("GatPoly", (13.9, 0.8, 14.1, 3.2)),

    # VSS rail
    ("Metal1", (0, -1.2, 18, -0.8)),
]
LABELS = [("VDD", 3, 1.95), ("VSS", 9, -1.0)]

NETLIST = f"""* {CELL}, extracted by Magic
.subckt {CELL} Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u
X1 x qb x x sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.2u
X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u
Cw0 x VSS 1.5e-15
Cw1 Y VDD 2e-16
.ends {CELL}
"""


def write(folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for name, box in BOXES:
        top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(*box))
    for text, x, y in LABELS:
        top.shapes(layout.layer(*LABEL_LAYER)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(Path(folder) / f"{CELL}.gds"), options)
    (Path(folder) / f"{CELL}.spice").write_text(NETLIST)


if __name__ == "__main__":
    write(sys.argv[1])
