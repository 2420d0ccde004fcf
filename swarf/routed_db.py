# Run by `openroad -python`, which alone has the odb module; swarf.routed reads the file it writes.
import json
import os

import odb

MIDDLE_BAND = (3.26, 4.30)  # master y, finding 20
FAMILY = "sw_bnd_"
SUPPLY = "VDD"
GROUND = "VSS"


def box_list(box):
    return [box.xMin(), box.yMin(), box.xMax(), box.yMax()]


def master_shapes(master):
    """The VDD pin's Metal1 and every Metal2 that is not VDD's, in master coordinates."""
    vdd_metal1, metal2 = [], []
    for mterm in master.getMTerms():
        for mpin in mterm.getMPins():
            for box in mpin.getGeometry():
                layer = box.getTechLayer()
                if layer is None:
                    continue
                if mterm.getName() == SUPPLY and layer.getName() == "Metal1":
                    vdd_metal1.append(box_list(box))
                elif mterm.getName() != SUPPLY and layer.getName() == "Metal2":
                    metal2.append(box_list(box) + [mterm.getName()])
    for box in master.getObstructions():
        layer = box.getTechLayer()
        if layer is not None and layer.getName() == "Metal2":
            metal2.append(box_list(box) + ["OBS"])
    return vdd_metal1, metal2


def rail_gaps(master, vdd_metal1):
    """The stretches of the middle rail band that the VDD pin's Metal1 leaves open."""
    middle = master.getHeight() // 2
    pieces = sorted(box for box in vdd_metal1 if box[1] < middle < box[3] and box[3] - box[1] < master.getHeight() // 4)
    if not pieces:
        return None
    bottom, top = min(box[1] for box in pieces), max(box[3] for box in pieces)
    gaps, edge = [], 0
    for left, _, right, _ in pieces:
        if left > edge:
            gaps.append([edge, bottom, left, top])
        edge = max(edge, right)
    if edge < master.getWidth():
        gaps.append([edge, bottom, master.getWidth(), top])
    return gaps


def neighbours(boxes, box, their_side, our_side):
    """The masters of the instances that abut box on one side."""
    return sorted({name for name, other in boxes
                   if other[their_side] == box[our_side] and other[1] < box[3] and other[3] > box[1]})


def supply_shapes(net):
    """Metal1 wires and every via box of a supply net's special wiring, by layer."""
    wires, vias = [], []
    for swire in net.getSWires():
        for box in swire.getWires():
            if box.isVia():
                via = box.getTechVia() or box.getBlockVia()
                x, y = box.getViaXY()
                for part in via.getBoxes():
                    vias.append([part.xMin() + x, part.yMin() + y, part.xMax() + x, part.yMax() + y,
                                 part.getTechLayer().getName(), via.getName()])
            elif box.getTechLayer().getName() == "Metal1":
                wires.append(box_list(box))
    return wires, vias


def main(path, out):
    db = odb.dbDatabase.create()
    if odb.read_db(db, path) is None or db.getChip() is None or db.getChip().getBlock() is None:
        raise SystemExit(f"{path} holds no block")
    block = db.getChip().getBlock()
    dbu = block.getDbUnitsPerMicron()
    band = [round(value * dbu) for value in MIDDLE_BAND]

    boxes = [(inst.getMaster().getName(), box_list(inst.getBBox())) for inst in block.getInsts()]
    masters, instances = {}, []
    for inst in block.getInsts():
        master = inst.getMaster()
        if not master.getName().startswith(FAMILY):
            continue
        if master.getName() not in masters:
            vdd_metal1, metal2 = master_shapes(master)
            masters[master.getName()] = {
                "width": master.getWidth(), "height": master.getHeight(),
                "gaps": rail_gaps(master, vdd_metal1),
                "metal2": [box for box in metal2 if box[1] < band[1] and box[3] > band[0]],
            }
        box = box_list(inst.getBBox())
        instances.append({"name": inst.getName(), "master": master.getName(), "orient": inst.getOrient(),
                          "status": inst.getPlacementStatus(), "box": box,
                          "left": neighbours(boxes, box, 2, 0), "right": neighbours(boxes, box, 0, 2)})

    rows = [{"name": row.getName(), "site": row.getSite().getName(), "orient": row.getOrient(),
             "box": box_list(row.getBBox())} for row in block.getRows()]
    supplies = {}
    for name in (SUPPLY, GROUND):
        net = block.findNet(name)
        wires, vias = supply_shapes(net) if net is not None else (None, None)
        supplies[name] = {"metal1": wires, "vias": vias}
    with open(out, "w") as handle:
        json.dump({"dbu": dbu, "masters": masters, "instances": instances, "rows": rows, "supplies": supplies},
                  handle)


main(os.environ["SWARF_ODB"], os.environ["SWARF_DUMP"])
