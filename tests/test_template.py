import re
from pathlib import Path

import pya
import pytest

from swarf.template import HEIGHT, LAYERS, RAIL_WIDTH, SITE_WIDTH, VDD_Y, draw_template

SITE_LEF = Path(__file__).resolve().parents[1] / "lef" / "swarf_site.lef"
NAME = "sw_bnd_inv_x8"
WIDTH = 12.48
NPN_X = 3.90  # TRANS exactly 1.45 um from the left edge
NX = 2
WELL_X0 = 9.41  # exactly 1.21 um from TRANS

pytestmark = pytest.mark.usefixtures("kit")


def draw(name=NAME, width=WIDTH, npn_x=NPN_X, nx=NX, vdd_well_x0=WELL_X0):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    template = draw_template(layout, cell, name=name, width=width, npn_x=npn_x, nx=nx,
                             vdd_well_x0=vdd_well_x0)
    return layout, cell, template


def flat(layout, cell, layer):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def own(layout, cell, layer):
    return pya.Region(cell.shapes(layout.layer(*LAYERS[layer]))).merged()


def boxes(region, dbu=0.001):
    return sorted((p.bbox().to_dtype(dbu) for p in region.each()), key=lambda b: (b.bottom, b.left))


@pytest.fixture(scope="module")
def slice_():
    return draw()


# SITE AND FRAME

def test_site_lef_matches_template():
    text = SITE_LEF.read_text()
    site = re.search(r"SITE (\w+)(.*?)END \1", text, re.S)
    assert site.group(1) == "SwarfDoubleSite"
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", site.group(2))
    assert (float(size.group(1)), float(size.group(2))) == (SITE_WIDTH, HEIGHT)
    assert re.search(r"CLASS CORE ;", site.group(2))
    assert re.search(r"SYMMETRY X Y ;", site.group(2))


def test_boundary(slice_):
    layout, cell, template = slice_
    assert boxes(own(layout, cell, "prBoundary")) == [pya.DBox(0, 0, WIDTH, HEIGHT)]
    assert template.boundary == pya.DBox(0, 0, WIDTH, HEIGHT)


# RAILS AND TAPS

def test_vss_rails_and_ptaps(slice_):
    layout, cell, template = slice_
    metal1 = flat(layout, cell, "Metal1")
    activ = own(layout, cell, "Activ")
    psd = flat(layout, cell, "pSD")
    contacts = own(layout, cell, "Cont")
    for y in (0.0, HEIGHT):
        band = pya.Region(pya.DBox(-1, y - 0.5, WIDTH + 1, y + 0.5).to_itype(layout.dbu))
        rail = pya.DBox(0, y - RAIL_WIDTH / 2, WIDTH, y + RAIL_WIDTH / 2)
        assert boxes(metal1 & band) == [rail]
        assert boxes(activ & band) == [pya.DBox(0, y - 0.15, WIDTH, y + 0.15)]
        assert ((activ & band) - psd).is_empty()
        assert (contacts & band).count() == round(WIDTH / SITE_WIDTH)
    assert [rail.center().y for rail in template.vss_rails] == [0.0, HEIGHT]


def test_vdd_rail_pieces(slice_):
    layout, cell, template = slice_
    left, right = template.vdd_rails
    assert left.left == 0 and right.right == WIDTH
    for piece in (left, right):
        assert piece.center().y == pytest.approx(VDD_Y)
        assert piece.height() == pytest.approx(RAIL_WIDTH)

    # kit Metal1 spacing (M1.b) to the npn's emitter pads
    metal1 = flat(layout, cell, "Metal1")
    assert metal1.space_check(180).is_empty()
    npn_metal1 = metal1 - own(layout, cell, "Metal1")
    pads = (npn_metal1 & pya.Region(template.emitter.box.to_itype(layout.dbu))).bbox().to_dtype(layout.dbu)
    assert left.right <= pads.left - 0.18 + 1e-9
    assert right.left >= pads.right + 0.18 - 1e-9


def nets(layout, cell, template):
    """Net of each VDD part and npn terminal, from a flat copy of the cell."""
    flat_layout = pya.Layout()
    flat_layout.dbu = layout.dbu
    top = flat_layout.create_cell("flat")
    top.copy_tree(cell)
    top.flatten(True)
    extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(flat_layout, top, []))
    layers = {name: extractor.make_layer(flat_layout.layer(*LAYERS[name]), name)
              for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    chain = list(layers.values())
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(chain[-1])
    extractor.extract_netlist()
    probes = {
        "left rail": ("Metal1", template.vdd_rails[0]),
        "right rail": ("Metal1", template.vdd_rails[1]),
        "bridge": ("Metal3", template.bridge),
        "collector": ("Metal1", template.collector.box),
        "emitter": ("Metal2", template.emitter.box),
        "base": ("Metal1", template.base.box),
    }
    return {part: extractor.probe_net(layers[layer], box.center()).cluster_id
            for part, (layer, box) in probes.items()}


def test_vdd_joined_over_column(slice_):
    found = nets(*slice_)
    vdd = found["left rail"]
    assert found["right rail"] == found["bridge"] == found["collector"] == vdd
    assert found["emitter"] != vdd and found["base"] != vdd


@pytest.mark.parametrize("nx, width, vdd_well_x0", [(1, 12.48, 7.56), (4, 14.40, 13.11)])
def test_other_emitter_counts(nx, width, vdd_well_x0):
    layout, cell, template = draw(nx=nx, width=width, vdd_well_x0=vdd_well_x0)
    assert flat(layout, cell, "Metal1").space_check(180).is_empty()  # M1.b
    assert flat(layout, cell, "Metal2").space_check(210).is_empty()  # M2.b
    found = nets(layout, cell, template)
    vdd = found["left rail"]
    assert found["right rail"] == found["bridge"] == found["collector"] == vdd
    assert found["emitter"] != vdd and found["base"] != vdd


def test_bridge_spans_cell(slice_):
    _, _, template = slice_
    assert template.bridge.left == 0 and template.bridge.right == WIDTH
    assert template.bridge.center().y == pytest.approx(VDD_Y)


# BIPOLAR COLUMN

def test_npn_origin_and_trans(slice_):
    layout, cell, template = slice_
    instances = list(cell.each_inst())
    assert len(instances) == 1
    assert instances[0].cell.name == f"{NAME}_npn13G2"
    assert instances[0].dcplx_trans == pya.DCplxTrans(pya.DVector(NPN_X, 3.55))
    trans = boxes(flat(layout, cell, "TRANS"))
    assert trans == [template.trans]
    assert (trans[0].bottom, trans[0].top) == pytest.approx((1.12, 6.43))
    assert trans[0].left == pytest.approx(1.45)


def test_ring_matches_plan(slice_):
    layout, cell, template = slice_
    npn = layout.cell(template.npn_cell)
    ring_activ = pya.Region(npn.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
    ring_psd = pya.Region(npn.begin_shapes_rec(layout.layer(*LAYERS["pSD"]))).bbox().to_dtype(layout.dbu)
    assert (ring_activ.bottom, ring_activ.top) == pytest.approx((-3.13, 3.58))
    assert (ring_psd.bottom, ring_psd.top) == pytest.approx((-3.33, 3.78))


def test_psd_fills_column_outside_trans(slice_):
    layout, cell, template = slice_
    trans = pya.Region(template.trans.to_itype(layout.dbu))
    assert (own(layout, cell, "pSD") & trans).is_empty()
    assert flat(layout, cell, "pSD").space_check(310).is_empty()  # pSD.b


def test_npn_terminals(slice_):
    _, _, template = slice_
    layers = (template.emitter.layer, template.base.layer, template.collector.layer)
    assert layers == ("Metal2", "Metal1", "Metal1")
    assert template.emitter.box.contains(template.npn_origin)
    assert template.base.box.top < template.npn_origin.y < template.collector.box.bottom


# VDD WELL AND NTAP

def test_well_and_ntap_clear_trans(slice_):
    layout, cell, template = slice_
    nwell = boxes(flat(layout, cell, "NWell"))
    assert nwell == [pya.DBox(WELL_X0, 1.75, WIDTH, 5.81)]
    ntap = boxes(own(layout, cell, "Activ") - flat(layout, cell, "pSD"))
    assert ntap == [template.ntap]
    assert (ntap[0].bottom, ntap[0].top) == pytest.approx((3.63, 3.93))
    assert nwell[0].left - template.trans.right >= 1.21 - 1e-9
    assert ntap[0].left - template.trans.right >= 1.21 - 1e-9
    assert template.ntap.enlarged(pya.DVector(0.24, 0.24)).inside(template.nwell)  # NW.e


# NAMES

def test_subcells_carry_cell_name(slice_):
    layout, _, _ = slice_
    names = [cell.name for cell in layout.each_cell()]
    assert all(name.startswith(NAME) for name in names), names
    assert not any(cell.is_proxy() for cell in layout.each_cell())


def test_two_cells_in_one_layout_keep_apart():
    layout = pya.Layout()
    for name in ("sw_bnd_inv_x8", "sw_bnd_buf_x16"):
        draw_template(layout, layout.create_cell(name), name=name, width=WIDTH, npn_x=NPN_X, nx=NX,
                      vdd_well_x0=WELL_X0)
    assert layout.has_cell("sw_bnd_inv_x8_npn13G2") and layout.has_cell("sw_bnd_buf_x16_npn13G2")


# REFUSALS

@pytest.mark.parametrize("changes, message", [
    ({"vdd_well_x0": WELL_X0 - 0.005}, "from TRANS"),
    ({"npn_x": NPN_X - 0.005}, "left cell edge"),
    ({"npn_x": WIDTH - 1.45 - 1.85 - 2.45 + 0.005}, "right cell edge"),
    ({"width": WIDTH + 0.24}, "multiple"),
    ({"npn_x": NPN_X + 0.001}, "grid"),
])
def test_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        draw(**changes)
