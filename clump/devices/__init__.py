"""clump's unit devices."""

from clump import tech


def unit_cell(layout, name, shapes):
    """The cell of one device size: made in layout from shapes ({layer: [boxes]}) the first time, and
    reused after, so that every unit of that size is one cell."""
    if layout.dbu != tech.DBU:
        raise ValueError(f"layout.dbu = {layout.dbu}; clump draws in {tech.DBU} um database units")
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            target = cell.shapes(layout.layer(*layer))
            for box in boxes:
                target.insert(box)
    return cell
