import klayout.db as kdb

from hilowell import tech


def labels(cell, metal):
    """Texts on a metal's label purpose in the cell itself, with their positions."""
    layout = cell.layout()
    found = {}
    for shape in cell.shapes(layout.layer(*tech.LABELS[metal][0])).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_pos
    return found


def on_metal(cell, metal, point):
    drawn = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS[metal])))
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not (drawn & probe).is_empty()
