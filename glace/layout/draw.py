"""Small klayout.db helpers shared by the cell drawings, the finishing step and the checks."""

from pathlib import Path

import klayout.db as db

from glace import template


class LayoutError(Exception):
    pass


def layer(layout, name):
    return layout.layer(*template.LAYERS[name])


def rect(cell, name, left, bottom, right, top):
    if left >= right or bottom >= top:
        raise LayoutError(f"empty {name} box ({left}, {bottom}, {right}, {top}) in {cell.name}")
    box = db.Box(left, bottom, right, top)
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, db.Trans(x, y)))


def cuts(cell, name, box, size, space):
    """Fill box with an array of square cuts at the least spacing, centred, and return how many."""
    columns = (box.width() + space) // (size + space)
    rows = (box.height() + space) // (size + space)
    if columns < 1 or rows < 1:
        raise LayoutError(f"no {name} cut of {size} nm fits in {box} of {cell.name}")
    left = box.left + (box.width() - columns * size - (columns - 1) * space) // 2
    bottom = box.bottom + (box.height() - rows * size - (rows - 1) * space) // 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, name, x, y, x + size, y + size)
    return columns * rows


def region(cell, name):
    """Every shape of a template layer in cell and its children, merged."""
    found = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    found.merge()
    return found


def replace(cell, name, new):
    shapes = cell.shapes(layer(cell.layout(), name))
    shapes.clear()
    shapes.insert(new)


def labels(cell, name):
    """(text, point) of every label on a template layer in cell and its children."""
    found = []
    shapes = cell.begin_shapes_rec(layer(cell.layout(), name))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        shapes.next()
    return found


def read_cell(path, name):
    """Read a GDS file and return (layout, cell), or fail with a message that names the file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    if layout.dbu != template.DBU_UM:
        raise LayoutError(f"{path} has a database unit of {layout.dbu} um, not {template.DBU_UM} um")
    if not layout.has_cell(name):
        names = sorted(cell.name for cell in layout.each_cell())
        raise LayoutError(f"{path} has no cell {name} (it holds {', '.join(names) or 'no cell'})")
    return layout, layout.cell(name)


def boundary(cell):
    """The prBoundary box of a cell, which must be a single rectangle."""
    found = region(cell, "prBoundary")
    if found.is_empty():
        raise LayoutError(f"{cell.name} has no prBoundary (189/4)")
    if found.count() != 1 or not next(iter(found.each())).is_box():
        raise LayoutError(f"the prBoundary of {cell.name} is not one rectangle")
    return found.bbox()


def um(value):
    return f"{value * template.DBU_UM:.3f}".rstrip("0").rstrip(".")


def where(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"
