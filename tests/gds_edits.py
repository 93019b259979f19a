"""GDS reads and edits for check tests"""

import klayout.db as kdb

from southtile.checks.patterns import flat_region


def written(cell, folder):
    cell.write(folder)
    return folder / "gds" / f"{cell.name}.gds"


def with_top_cells(names, path):
    """Write a GDS whose top cells are the empty cells names, and return its path."""
    layout = kdb.Layout()
    for name in names:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def edit_gds(path, edit):
    """Read a GDS, apply edit to its layout and top cell, and write it back."""
    layout = kdb.Layout()
    layout.read(str(path))
    edit(layout, layout.top_cell())
    layout.write(str(path))


def labels(layout, top, name):
    """Each text shape of the top cell that reads name, with the shapes it sits in."""
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == name:
                yield top.shapes(index), shape


def drop_label(name):
    """An edit that erases every label reading name."""
    def edit(layout, top):
        for shapes, shape in list(labels(layout, top, name)):
            shapes.erase(shape)

    return edit


def contact_stack(layout, top, bottom_name, bottom):
    """Extract the nets from the region bottom up through licon, li and mcon to met1.

    Return the extractor and its layers by name, bottom under bottom_name.
    """
    extractor = kdb.LayoutToNetlist(top.name, layout.dbu)
    layers = {bottom_name: bottom} | {name: flat_region(layout, top, name) for name in ("licon", "li", "mcon", "met1")}
    for name, shapes in layers.items():
        extractor.register(shapes, name)
        extractor.connect(shapes)
    stack = list(layers)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    return extractor, layers
