from pathlib import Path

import klayout.db as kdb
from laygo2.object.physical import Instance, Pin, Rect

from cowlregsizer import InputError, replacing

TRANSFORMS = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


def _layer(layout, technology, name, purpose):
    key = name if purpose == "drawing" else f"{name}_{purpose}"
    layer, datatype = technology.layers[key]
    return layout.layer(int(layer), int(datatype))


def write_gds(design, templates, path):
    """Write a placed and routed laygo2 design, with its drawn templates, as GDS through klayout.db."""
    layout = templates.layout
    technology = templates.technology
    if layout.has_cell(design.name):
        layout.delete_cell(layout.cell(design.name).cell_index())
    top = layout.create_cell(design.name)

    for element in design.elements.values():
        if isinstance(element, Instance):
            cell = layout.cell(element.cellname)
            if cell is None:
                raise ValueError(f"{design.name}: instance {element.name} of {element.cellname}, which was never drawn")
            x, y = (int(value) for value in element.xy)
            rotation = TRANSFORMS[element.transform]
            top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y) * rotation))
        elif isinstance(element, Rect):
            (x0, y0), (x1, y1) = element.xy.min(axis=0), element.xy.max(axis=0)
            box = kdb.Box(int(x0 - element.hextension), int(y0 - element.vextension),
                          int(x1 + element.hextension), int(y1 + element.vextension))
            top.shapes(_layer(layout, technology, element.layer[0], "drawing")).insert(box)
        elif isinstance(element, Pin):
            (x0, y0), (x1, y1) = element.xy.min(axis=0), element.xy.max(axis=0)
            box = kdb.Box(int(x0), int(y0), int(x1), int(y1))
            name = element.layer[0]
            top.shapes(_layer(layout, technology, name, "drawing")).insert(box)
            top.shapes(_layer(layout, technology, name, "pin")).insert(box)
            label = kdb.Text(element.netname, kdb.Trans(box.center().x, box.center().y))
            top.shapes(_layer(layout, technology, name, "label")).insert(label)

    path = Path(path)
    options = kdb.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    with replacing(path) as partial:
        try:
            layout.write(str(partial), options)
        except RuntimeError as error:
            raise InputError(f"{path}: not written ({error}); any earlier file is left as it was") from None
    return path
