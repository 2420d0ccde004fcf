from swarf.cell import Capacitor, CellDescription, Device, Npn, String

CELL = CellDescription(
    name="sw_bnd_inv_x8",
    sites=80,
    ports=["Y", "A", "VDD", "VSS"],
    function={"Y": "!A"},
    design_load=0.5,
    nearest="sg13g2_inv_8",
    # the kit inverter nearest in input capacitance
    compared=["sg13g2_inv_16"],
    # the kit buffer of the same drive
    buffer="sg13g2_buf_8",

    npn=Npn("Q1", nx=2, collector="VDD", base="QB", emitter="Y"),
    # 6 fingers of 2.09 um give the schematic's 12.54 um, each 5.59 um long
    capacitor=Capacitor("MC", gate="QB", plate="X", w=2.09, fingers=3, l=5.59),
    devices={
        "MN": Device("nmos", gate="A", w=0.74),
        "MP": Device("pmos", gate="A", w=0.98),
        "MBN": Device("nmos", gate="A", w=0.74),
        "MBP": Device("pmos", gate="A", w=0.30),
        "MNX": Device("nmos", gate="A", w=0.54),
        "MNXY": Device("nmos", gate="A", w=0.74),
        "MPX": Device("pmos", gate="A", w=1.12),
    },

    # bleeder pair and the output stage
    lower=[
        String("nmos", 0.0, "Y MBN QB MBN Y"),
        String("pmos", 0.51, "QB MBP Y"),
        String("nmos", 2.04, "Y MN VSS MN Y MN VSS MN Y MN VSS MN Y MN VSS MN Y"),
        String("pmos", 2.04, "Y MP VDD MP Y MP VDD MP Y MP VDD MP Y MP VDD MP Y"),
    ],
    # pre-driver
    # MNXY resets X onto Y, so that X stays near Y while Y falls, and the narrow MNX finishes X's
    # fall to VSS. Y's Metal2 bar takes the gap between the rows, so the columns of X join on a
    # Metal2 track of their own.
    tracks={"X": 5.36},
    upper=[
        String("nmos", 0.0, "VSS MNX X MNXY Y MNXY X MNXY Y"),
        String("pmos", 0.0, "VDD MPX X MPX VDD MPX X MPX VDD MPX X MPX VDD MPX X MPX VDD"),
    ],
)
