"""Port positions of ota_core from its GDS: each label and the metal3 trunk under it, in um
from the lower left corner of the cell."""
import sys

import klayout.db as db

METAL3 = (70, 20)


def pins(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    metal = layout.find_layer(*METAL3)
    if metal is None:
        raise SystemExit(f"{gds}: no metal3 shapes")
    trunks = db.Region(top.begin_shapes_rec(metal)).merged()
    corner = top.bbox()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            point = db.Point(text.x, text.y)
            under = [polygon for polygon in trunks.each() if polygon.inside(point)]
            if not under:
                raise SystemExit(f"{gds}: label {text.string} sits on no metal3")
            box = max(under, key=lambda polygon: polygon.bbox().height()).bbox()
            found[text.string] = tuple(value * layout.dbu for value in (
                text.x - corner.left, text.y - corner.bottom, box.bottom - corner.bottom, box.top - corner.bottom))
    if not found:
        raise SystemExit(f"{gds}: no port labels")
    box = top.dbbox()
    return found, box.width(), box.height()


def table(found):
    lines = ["| port | x (um) | label y (um) | trunk, y from (um) | trunk, y to (um) |", "|---|---|---|---|---|"]
    for name, (x, y, low, high) in sorted(found.items(), key=lambda item: item[1][0]):
        lines.append(f"| {name} | {x:.1f} | {y:.1f} | {low:.1f} | {high:.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    ports, width, height = pins(sys.argv[1])
    print(f"cell {width:.1f} um by {height:.1f} um")
    print(table(ports))
