import shutil
from pathlib import Path

import pya

from swarf import cell as cells
from swarf.generator import BuildError, build_cell
from swarf.lef import write_site_lef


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
                mismatches.append(f"{top.name} differs from {path.name} on {info}")
    if mismatches:
        raise BuildError("merged GDS: " + "; ".join(mismatches))
    merged_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(merged_path))
    return layout


def report(root, description, tmpl, plan, top, layout, keep_committed, merged):
    area = description.width * 7.56
    subcells = sorted(layout.cell(i).name for i in top.each_child_cell())
    fingers = {}
    for string in description.lower + description.upper:
        for name in string.tokens.split()[1::2]:
            fingers[name] = fingers.get(name, 0) + 1
    lines = [
        f"swarf build {description.name}",
        "",
        f"size        {description.width:.2f} x 7.56 um ({description.sites} sites), {area:.1f} um2",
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
        lines.append(f"{name:<11} {device.kind:<5} {fingers.get(name, 0):>7}  {device.w:6.2f}  {device.l:6.2f}")
    lines += [
        "",
        f"subcells    {', '.join(subcells)}",
        f"GDS         build/gds/{description.name}.gds",
        f"merged      build/cells.gds, {merged} cells, each equal to its own file",
        f"LEF         build/lef/{description.name}.lef"
        + ("" if keep_committed else f", copied to lef/{description.name}.lef"),
        "",
        "Not run here: the kit's DRC, LVS and abutment, which signoff run makes.",
        "",
    ]
    path = root / "build" / "reports" / f"build_{description.name}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def build_cells(names, root: Path, keep_committed=False):
    # every description loads before anything is written
    for name in names:
        cells.load(name, root / "cells")

    site = root / "build" / "lef" / "swarf_site.lef"
    site.parent.mkdir(parents=True, exist_ok=True)
    write_site_lef(site, "swarf build")
    if not keep_committed:
        shutil.copyfile(site, root / "lef" / "swarf_site.lef")

    built = []
    for name in names:
        built.append((name, build_cell(name, root)))

    listed = cells.listed(root / "cells")
    gds_files = [root / "build" / "gds" / f"{name}.gds" for name in listed]
    missing = [path.name for path in gds_files if not path.is_file()]
    if missing:
        raise BuildError(f"cannot merge build/cells.gds: not built yet: {', '.join(missing)}")
    merge(gds_files, root / "build" / "cells.gds")

    for name, (description, layout, top, tmpl, plan, gds, lef_path) in built:
        if not keep_committed:
            shutil.copyfile(lef_path, root / "lef" / f"{name}.lef")
        path = report(root, description, tmpl, plan, top, layout, keep_committed, len(gds_files))
        print(f"{name}: {gds.relative_to(root)}, {path.relative_to(root)}")
    return 0
