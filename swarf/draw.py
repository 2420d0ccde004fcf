import pya

from c4m.pdk import ihpsg13g2
from pdkmaster.design.layout._circuitlayouter import MOSFETInstSpec
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry

TECH = ihpsg13g2.tech
PRIMS = TECH.primitives
MOS = {"nmos": PRIMS["sg13g2_lv_nmos"], "pmos": PRIMS["sg13g2_lv_pmos"]}
CONTACT = PRIMS["Cont"]
CONTACT_GATE_SPACE = MOS["nmos"].computed.min_contactgate_space
DOGBONE_PAD = 0.30
DOGBONE_REACH = 0.23
VIA1_PAD = (0.26, 0.30)


def finger_pitch(l, narrow=False):
    """Distance between the contact columns on either side of one finger."""
    if narrow:
        return l + 2 * DOGBONE_REACH
    return CONTACT.width + 2 * CONTACT_GATE_SPACE + l


class Drawing:
    """PDKMaster circuit and layouter for the MOS parts and wiring of one cell."""

    def __init__(self, name):
        self.circuit = ihpsg13g2.cktfab.new_circuit(name=name)
        self.layouter = ihpsg13g2.layoutfab.new_circuitlayouter(
            circuit=self.circuit, boundary=None,
        )
        self.nets = {}
        self.devices = {}

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.circuit.new_net(name=name, external=False)
        return self.nets[name]

    def string(self, kind, x, y, diffusions, gates, bulk):
        """Draws a finger string whose first contact column is centred on (x, y).

        diffusions holds one net per contact column, gates one (device, net, w, l)
        per finger. Returns the x of each contact column.
        """
        if len(diffusions) != len(gates) + 1:
            raise ValueError("a string needs one more diffusion than gates")
        specs = []
        columns = [x]
        for index, (device, gate, w, l) in enumerate(gates):
            finger = self.devices.get(device, 0)
            self.devices[device] = finger + 1
            mos = self.circuit.instantiate(
                MOS[kind], name=f"{device}_{finger}", l=l, w=w,
            )
            self.net(diffusions[index]).childports += mos.ports["sourcedrain1"]
            self.net(diffusions[index + 1]).childports += mos.ports["sourcedrain2"]
            self.net(gate).childports += mos.ports["gate"]
            self.net(bulk).childports += mos.ports["bulk"]
            specs.append(MOSFETInstSpec(inst=mos, contact_left=CONTACT, contact_right=CONTACT))
            columns.append(columns[-1] + finger_pitch(l))
        layout = self.layouter.transistors_layout(trans_specs=specs)
        self.layouter.place(layout, x=x, y=y)
        return columns

    def dogbone(self, kind, x, y, diffusions, finger, bulk):
        """One finger narrower than a contact, with contact pads wider than its channel.

        The contacts sit DOGBONE_REACH past the gate edge, so that the pads keep
        Gat.d from the poly. Returns the x of both contacts.
        """
        device, gate, w, l = finger
        if w >= DOGBONE_PAD:
            raise ValueError(f"{device}: w = {w} um takes a plain string")
        index = self.devices.get(device, 0)
        self.devices[device] = index + 1
        mos = self.circuit.instantiate(MOS[kind], name=f"{device}_{index}", l=l, w=w)
        self.net(diffusions[0]).childports += mos.ports["sourcedrain1"]
        self.net(diffusions[1]).childports += mos.ports["sourcedrain2"]
        self.net(gate).childports += mos.ports["gate"]
        self.net(bulk).childports += mos.ports["bulk"]
        pitch = finger_pitch(l, narrow=True)
        self.layouter.place(mos, x=x + 0.5 * pitch, y=y, sd_width=DOGBONE_REACH + 0.5 * DOGBONE_PAD)
        implant = () if kind == "nmos" else (PRIMS["pSD"],)
        for net, xc in ((diffusions[0], x), (diffusions[1], x + pitch)):
            self.via(
                "Cont", net, xc, y, bottom=PRIMS["Activ"],
                bottom_width=DOGBONE_PAD, bottom_height=DOGBONE_PAD,
                bottom_implant=implant,
            )
        return [x, x + pitch]

    def rect(self, layer, net, left, bottom, right, top):
        shape = geometry.Rect(left=left, bottom=bottom, right=right, top=top)
        self.layouter.add_wire(net=self.net(net), wire=PRIMS[layer], shape=shape)

    def marker(self, layer, left, bottom, right, top):
        shape = geometry.Rect(left=left, bottom=bottom, right=right, top=top)
        self.layouter.layout.add_shape(layer=PRIMS[layer], net=None, shape=shape)

    def via(self, name, net, x, y, **params):
        self.layouter.add_wire(net=self.net(net), wire=PRIMS[name], x=x, y=y, **params)

    def via1(self, net, x, y):
        self.via("Via1", net, x, y, bottom_width=VIA1_PAD[0], bottom_height=VIA1_PAD[1])

    def poly_contact(self, net, x, y):
        self.via("Cont", net, x, y, bottom=PRIMS["GatPoly"])

    def ntap(self, net, x, bottom, top):
        """n+ tap column of contacts on Activ from bottom to top, with its Metal1."""
        self.via(
            "Cont", net, x, 0.5 * (bottom + top),
            bottom=PRIMS["Activ"], bottom_height=top - bottom, bottom_width=0.30,
            bottom_well=PRIMS["NWell"], well_net=self.net(net),
        )

    def export(self, layout: pya.Layout, cell: pya.Cell):
        export2db(
            self.layouter.layout, pya_layout=layout, pya_cell=cell,
            gds_layers=ihpsg13g2.gds_layers,
        )
