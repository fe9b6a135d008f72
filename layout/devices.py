"""Device primitives for the analog cells, drawn with klayout.db on sky130 layers (um)."""

import klayout.db as db

from tech import box, cut_array, layer

SD = 0.5          # source/drain region between gates
STRAP = 0.33      # li and met1 strap over a contact column
BAR_GAP = 0.3     # poly gate bar above the diffusion
BAR = 0.5
GATE_X = -1.0     # left end of the gate bar, where the gate column drops
PIN_EDGE = 2.0    # pins end this far below the diffusion
TAP = 0.5


def snap(value):
    return round(value * 200) / 200


class Pen:
    """Draws rectangles at an offset, optionally mirrored in y."""

    def __init__(self, cell, x=0.0, y=0.0, flip=False):
        self.cell = cell
        self.x = x
        self.y = y
        self.flip = flip

    def at(self, x, y):
        return snap(self.x + x), snap(self.y - y if self.flip else self.y + y)

    def box(self, x1, y1, x2, y2):
        ax, ay = self.at(x1, y1)
        bx, by = self.at(x2, y2)
        return box(ax, ay, bx, by)

    def rect(self, name, x1, y1, x2, y2):
        area = self.box(x1, y1, x2, y2)
        self.cell.shapes(layer(self.cell.layout(), name)).insert(area)
        return area

    def cuts(self, cut, x1, y1, x2, y2):
        return cut_array(self.cell, cut, self.box(x1, y1, x2, y2))


def mos(cell, x, y, kind, w, l, nf=1, lvt=False, flip=False, edge=PIN_EDGE):
    """MOS with nf fingers of width w, origin at the lower left of the diffusion.

    Gates join in a poly bar above the diffusion, whose left end drops to the pin
    edge on met1. Sources sit on the even regions. Pins are met1 ends of width
    STRAP at the edge below the diffusion (above it when flipped).
    """
    pen = Pen(cell, x, y, flip)
    width = nf * l + (nf + 1) * SD
    implant = "psdm" if kind == "p" else "nsdm"

    pen.rect("diff", 0, 0, width, w)
    pen.rect(implant, -0.125, -0.125, width + 0.125, w + 0.125)
    if lvt:
        pen.rect("lvtn", -0.18, -0.18, width + 0.18, w + 0.18)

    # gates and bar
    for finger in range(nf):
        left = SD + finger * (l + SD)
        pen.rect("poly", left, -0.13, left + l, w + BAR_GAP)
    bar_top = w + BAR_GAP + BAR
    bar_right = width - SD
    pen.rect("poly", GATE_X, w + BAR_GAP, bar_right, bar_top)
    pen.cuts("licon", GATE_X, w + BAR_GAP, bar_right, bar_top)
    pen.rect("li", GATE_X, w + BAR_GAP, bar_right, bar_top)
    pen.rect("npc", GATE_X - 0.1, w + BAR_GAP - 0.1, bar_right + 0.1, bar_top + 0.1)
    gate_x = GATE_X + 0.1 + STRAP / 2
    pen.cuts("mcon", gate_x - STRAP / 2, w + BAR_GAP, gate_x + STRAP / 2, bar_top)
    pen.rect("met1", gate_x - STRAP / 2, -edge, gate_x + STRAP / 2, bar_top)

    # source and drain straps
    straps = {"s": [], "d": []}
    for region in range(nf + 1):
        centre = region * (l + SD) + SD / 2
        straps["s" if region % 2 == 0 else "d"].append(centre)
        pen.cuts("licon", centre - STRAP / 2, 0, centre + STRAP / 2, w)
        pen.rect("li", centre - STRAP / 2, 0, centre + STRAP / 2, w)
        pen.cuts("mcon", centre - STRAP / 2, 0, centre + STRAP / 2, w)

    # met2 bars join the straps of a terminal with several regions
    levels = {"d": (-1.0, -0.6), "s": (-1.6, -1.2)}
    pins = {"g": [pen.at(gate_x, -edge)[0]]}
    for name, centres in straps.items():
        low, high = levels[name]
        for index, centre in enumerate(centres):
            bottom = -edge if index == 0 else (low if len(centres) > 1 else -edge)
            pen.rect("met1", centre - STRAP / 2, bottom, centre + STRAP / 2, w)
            if len(centres) > 1:
                pen.cuts("via", centre - STRAP / 2, low, centre + STRAP / 2, high)
        if len(centres) > 1:
            pen.rect("met2", centres[0] - STRAP / 2, low, centres[-1] + STRAP / 2, high)
        pins[name] = [pen.at(centres[0], -edge)[0]]

    return {"pins": pins, "box": pen.box(GATE_X - 0.1, -edge, width + 0.125, bar_top + 0.1)}


def ring(cell, inner, kind, width=TAP):
    """Tap ring around the DBox inner: n-tap ("n") or p-tap ("p"), contacted on li."""
    implant = "nsdm" if kind == "n" else "psdm"
    pen = Pen(cell)
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    for index, side in enumerate(sides):
        pen.rect("tap", *side)
        pen.rect("li", *side)
        if index < 2:
            pen.cuts("licon", *side)
        else:
            pen.cuts("licon", side[0], side[1] + 0.3, side[2], side[3] - 0.3)
    pen.rect(implant, x1 - width - 0.125, y1 - width - 0.125, x2 + width + 0.125, y1 + 0.125)
    pen.rect(implant, x1 - width - 0.125, y2 - 0.125, x2 + width + 0.125, y2 + width + 0.125)
    pen.rect(implant, x1 - width - 0.125, y1, x1 + 0.125, y2)
    pen.rect(implant, x2 - 0.125, y1, x2 + width + 0.125, y2)
    return box(x1 - width, y1 - width, x2 + width, y2 + width)


def ring_tie(cell, x, y1, y2):
    """Ties a ring side (li from y1 to y2) to a met1 strap centred on x."""
    Pen(cell).cuts("mcon", x - STRAP / 2, y1, x + STRAP / 2, y2)


def mim(cell, x, y, w, l):
    """MIM capacitor sky130_fd_pr__cap_mim_m3_1 of w x l with its lower left at (x, y).

    Draws capm and the via3 array of the top plate; the caller draws met3 and met4.
    """
    pen = Pen(cell, x, y)
    pen.rect("capm", 0, 0, w, l)
    pen.cuts("via3", 0.2 - 0.09, 0.2 - 0.09, w - 0.2 + 0.09, l - 0.2 + 0.09)
    return pen.box(0, 0, w, l)
