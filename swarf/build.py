import shutil
import sys
from pathlib import Path

import pya

from swarf import cell as cells
from swarf.generator import BuildError, build_cell, check_width, floorplan
from swarf.lef import write_site_lef
from swarf.project import Outputs
from swarf.template import HEIGHT


def merge(gds_files, merged_path):
    """Reads every cell GDS into one layout as the flow's GDS merge does, then
    checks that each top cell still equals its own file (design review finding 13)."""
    layout = pya.Layout()
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.AddToCell
    for path in gds_files:
        layout.read(str(path), options)

    mismatches = []
    for path in gds_files:
        own = pya.Layout()
        own.read(str(path))
        top = own.top_cell()
        merged_cell = layout.cell(top.name)
        if merged_cell is None:
            mismatches.append(f"{top.name} is missing from the merged layout")
            continue
        for index in own.layer_indexes():
            info = own.get_info(index)
            mine = pya.Region(top.begin_shapes_rec(index))
            theirs_index = layout.find_layer(info)
            theirs = pya.Region() if theirs_index is None else pya.Region(merged_cell.begin_shapes_rec(theirs_index))
            if not (mine ^ theirs).is_empty():
                mismatches.append(f"{top.name} differs from its own GDS on {info}")
    if mismatches:
        raise BuildError("merged GDS: " + "; ".join(mismatches))
    merged_path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(merged_path), options)
    return layout


def report(description, tmpl, plan, top, layout, keep_committed, merged):
    area = description.width * HEIGHT
    subcells = sorted(layout.cell(i).name for i in top.each_child_cell())
    fingers = {}
    for string in description.lower + description.upper:
        for name in string.tokens.split()[1::2]:
            fingers[name] = fingers.get(name, 0) + 1
    lines = [
        f"swarf build {description.name}",
        "",
        f"size        {description.width:.2f} x {HEIGHT:.2f} um ({description.sites} sites), {area:.1f} um2",
        f"npn         {description.npn.name} npn13G2, Nx = {description.npn.nx}, emitter centre ({plan['npn_x']:.2f}, 3.55)",
        f"TRANS       x {tmpl.trans.left:.3f} to {tmpl.trans.right:.3f}, y {tmpl.trans.bottom:.3f} to {tmpl.trans.top:.3f}",
        f"VDD well    x {tmpl.nwell.left:.3f} to {tmpl.nwell.right:.3f}, y {tmpl.nwell.bottom:.2f} to {tmpl.nwell.top:.2f}",
        f"capacitor   {description.capacitor.name}, {2 * description.capacitor.fingers} fingers of "
        f"{description.capacitor.w:.2f} / {description.capacitor.l:.2f} um, from x {plan['capacitor_x']:.3f}",
        f"CMOS rows   from x {plan['cmos_x']:.3f}",
        "",
        "device      kind  fingers  w (um)  l (um)",
    ]
    for name, device in description.devices.items():
        lines.append(f"{name:<11} {device.kind:<5} {fingers[name]:>7}  {device.w:6.2f}  {device.l:6.2f}")
    lines += [
        "",
        f"subcells    {', '.join(subcells)}",
        f"GDS         build/gds/{description.name}.gds",
        f"merged      build/cells.gds, {merged.summary}",
        f"LEF         build/lef/{description.name}.lef"
        + ("" if keep_committed else f", copied to lef/{description.name}.lef"),
        "",
        "Not run here: the kit's DRC, LVS and abutment, which signoff run makes.",
        "",
    ]
    return "\n".join(lines)


class Merged:
    """Which listed cells went into build/cells.gds, and from which build."""

    def __init__(self, listed, built, earlier):
        self.listed, self.built, self.earlier = listed, built, earlier
        self.left_out = [name for name in listed if name not in built and name not in earlier]

    @property
    def summary(self):
        parts = [f"{len(self.built) + len(self.earlier)} of {len(self.listed)} listed cells, "
                 "each equal to its own file"]
        if self.earlier:
            parts.append(f"from earlier builds: {', '.join(self.earlier)}")
        if self.left_out:
            parts.append(f"left out, not built yet: {', '.join(self.left_out)}")
        return "; ".join(parts)


def build_cells(names, root: Path, keep_committed=False):
    # every description loads and fits its width before anything is drawn
    descriptions = [cells.load(name, root / "cells") for name in names]
    for description in descriptions:
        check_width(description, floorplan(description))

    # Every output is staged beside its place and renamed only once all are written,
    # so that an interrupted build leaves the last one whole. Reports go last, and an
    # unchanged output keeps its time, so that make extracts again only what changed.
    with Outputs(keep_unchanged=True) as outputs:
        site = outputs.path(root / "build" / "lef" / "swarf_site.lef")
        write_site_lef(site, "swarf build")
        if not keep_committed:
            shutil.copyfile(site, outputs.path(root / "lef" / "swarf_site.lef"))

        built = {}
        for description in descriptions:
            name = description.name
            layout, top, tmpl, plan, gds, lef_path = build_cell(description, outputs, root)
            if not keep_committed:
                shutil.copyfile(lef_path, outputs.path(root / "lef" / f"{name}.lef"))
            built[name] = (description, layout, top, tmpl, plan, gds)
            print(f"build: {name} drawn", file=sys.stderr)

        listed = cells.listed(root / "cells")
        earlier = [name for name in listed if name not in built and (root / "build" / "gds" / f"{name}.gds").is_file()]
        merged = Merged(listed, list(built), earlier)
        gds_files = [built[name][-1] if name in built else root / "build" / "gds" / f"{name}.gds"
                     for name in listed if name not in merged.left_out]
        merge(gds_files, outputs.path(root / "build" / "cells.gds"))

        reports = {}
        for name, (description, layout, top, tmpl, plan, _) in built.items():
            reports[name] = root / "build" / "reports" / f"build_{name}.txt"
            text = report(description, tmpl, plan, top, layout, keep_committed, merged)
            outputs.path(reports[name], last=True).write_text(text)
        outputs.commit()

    print(f"build: merged build/cells.gds, {merged.summary}", file=sys.stderr)
    for name, path in reports.items():
        print(f"{name}: build/gds/{name}.gds, {path.relative_to(root)}")
    return 0
