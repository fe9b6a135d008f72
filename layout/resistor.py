import math

import klayout.db as db

from tech import box, layer, rect, stack

# head of poly beyond the body at each end; Magic wants 2.16 of xpc past the body
# and counts 0.08 of the body into the head
HEAD = 2.16
INTO_BODY = 0.08

# licon slots of a precision resistor are 0.19 x 2.0 (licon.1b, licon.1c)
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
SLOT_BORDER = 0.08

RPM_MARGIN = 0.2
RPM_MIN = 1.27
PSDM_MARGIN = 0.11
NPC_MARGIN = 0.1


def res_implants(cell, area):
    """rpm, psdm and npc over area (a DBox around the poly of one or more units)."""
    # rpm is widened to its 1.27 minimum around narrow units (rpm.1a)
    grow_x = max(RPM_MARGIN, math.ceil((RPM_MIN - area.width()) * 100) / 200)
    grow_y = max(RPM_MARGIN, math.ceil((RPM_MIN - area.height()) * 100) / 200)
    rect(cell, "rpm", area.left - grow_x, area.bottom - grow_y, area.right + grow_x, area.top + grow_y)
    rect(cell, "psdm", area.left - PSDM_MARGIN, area.bottom - PSDM_MARGIN, area.right + PSDM_MARGIN, area.top + PSDM_MARGIN)
    rect(cell, "npc", area.left - NPC_MARGIN, area.bottom - NPC_MARGIN, area.right + NPC_MARGIN, area.top + NPC_MARGIN)


def slots(cell, x, w, y1, y2):
    count = max(1, int((w - 2 * SLOT_BORDER + SLOT_SPACE) // (SLOT_WIDTH + SLOT_SPACE) + 1e-9))
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    start = x + (w - span) / 2
    shapes = cell.shapes(layer(cell.layout(), "licon"))
    for index in range(count):
        left = round(start + index * (SLOT_WIDTH + SLOT_SPACE), 3)
        shapes.insert(db.DBox(left, y1, left + SLOT_WIDTH, y2))


def res_high_po(cell, x, y, w, l, implants=True):
    """Vertical sky130_fd_pr__res_high_po, body from (x, y) to (x + w, y + l); returns the bottom and top met1 terminal boxes."""
    rect(cell, "poly", x, y - HEAD, x + w, y + l + HEAD)
    rect(cell, "polyres", x, y, x + w, y + l)
    if implants:
        res_implants(cell, box(x, y - HEAD, x + w, y + l + HEAD))

    # contact slots
    slots(cell, x, w, y - SLOT_LENGTH - SLOT_BORDER, y - SLOT_BORDER)
    slots(cell, x, w, y + l + SLOT_BORDER, y + l + SLOT_LENGTH + SLOT_BORDER)

    bottom = box(x, y - HEAD, x + w, y + INTO_BODY)
    top = box(x, y + l - INTO_BODY, x + w, y + l + HEAD)
    for head in (bottom, top):
        stack(cell, head, "li", "met1")
    return bottom, top
