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


def piece(cell, metal, point):
    """The merged shape of a metal that covers a point, or None."""
    drawn = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS[metal])))
    drawn.merge()
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = drawn.interacting(probe)
    return None if found.is_empty() else found


def cuts(cell, layer, region):
    """Centres of a cut layer's shapes inside a region."""
    drawn = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS[layer])))
    centres = [shape.bbox().center() for shape in (drawn & region).each()]
    return sorted((centre.x, centre.y) for centre in centres)
