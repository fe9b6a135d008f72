"""sky130 layers and contact rules used by the drawing scripts (um)."""

import os

import klayout.db as db

DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
}

# cut: size, spacing, enclosure by the layer below, enclosure by the layer above
# (the larger one-side enclosure of each rule is used on every side)
CUTS = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}

# routing layer above each cut
ABOVE = {"licon": "li", "mcon": "met1", "via": "met2", "via2": "met3", "via3": "met4"}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_UP = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def cut_array(cell, cut, area):
    """Fill area (a DBox already enclosed by both layers) with as many cuts as fit, centred."""
    size, space, below, above = CUTS[cut]
    margin = max(below, above)

    # the array is centred on the 5 nm grid, inside the area, so that every cut lands on it
    centre_x = round(area.center().x / GRID) * GRID
    centre_y = round(area.center().y / GRID) * GRID
    width = 2 * min(centre_x - area.left, area.right - centre_x) - 2 * margin
    height = 2 * min(centre_y - area.bottom, area.top - centre_y) - 2 * margin
    nx = max(1, int((width + space) // (size + space) + 1e-9))
    ny = max(1, int((height + space) // (size + space) + 1e-9))
    x0 = centre_x - (nx * size + (nx - 1) * space) / 2
    y0 = centre_y - (ny * size + (ny - 1) * space) / 2
    shapes = cell.shapes(layer(cell.layout(), cut))
    for i in range(nx):
        for j in range(ny):
            x = round(x0 + i * (size + space), 3)
            y = round(y0 + j * (size + space), 3)
            shapes.insert(db.DBox(x, y, x + size, y + size))
    return nx * ny


def stack(cell, area, bottom, top):
    """Cuts and metal from routing layer bottom (li, met1, ...) up to top over area."""
    start = STACK.index(bottom)
    end = STACK.index(top)
    for name in STACK[start:end + 1]:
        cell.shapes(layer(cell.layout(), name)).insert(area)
    for name in STACK[start:end]:
        cut_array(cell, CUT_UP[name], area)


def label(cell, name, text, x, y):
    """Port label on a metal layer: the text on the label purpose and a small pin shape."""
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[name + "_label"])).insert(db.DText(text, x, y))
    if name + "_pin" in LAYERS:
        cell.shapes(layout.layer(*LAYERS[name + "_pin"])).insert(box(x - 0.07, y - 0.07, x + 0.07, y + 0.07))


def write_cell(draw, path):
    """Draws one cell with draw(layout) into a layout of its own and writes it to path."""
    layout = db.Layout()
    layout.dbu = DBU
    drawn = draw(layout)
    cell = drawn[0] if isinstance(drawn, tuple) else drawn
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    bounds = cell.dbbox()
    print(f"{cell.name} {bounds.width():.1f} x {bounds.height():.1f} um ({bounds.width() * bounds.height():.0f} um2), {path}")
    return cell
