import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tech import box, cut_array, label, rect, stack, write_cell  # noqa: E402
from resistor import HEAD, res_high_po, res_implants  # noqa: E402

WIDTH = 11.1
LENGTH = 542.0
GAP = 1.0
PITCH = WIDTH + GAP

TRACK = 1.0
SPACE = 0.6
EXIT = 1.0
RING = 0.6
RING_GAP = 2.0
OUTSIDE = 1.5

# row order of cells/ina_rnet.spice: name, bottom net, top net
UNITS = [
    ("dummy_left", "vss", "vss"),
    ("r2a_1", "mid_o1", "o1"),
    ("r2d_1", "m", "mid_out"),
    ("r1d", "m", "o1"),
    ("r2d_2", "out", "mid_out"),
    ("r2a_2", "mid_o1", "f1"),
    ("rg", "f2", "f1"),
    ("r2b_2", "f2", "mid_o2"),
    ("r4d_1", "p", "mid_ref"),
    ("r3d", "p", "o2"),
    ("r4d_2", "ref", "mid_ref"),
    ("r2b_1", "o2", "mid_o2"),
    ("dummy_right", "vss", "vss"),
]

# track level of each net at each end, counted outwards from the heads
LEVELS = {
    "bottom": {"mid_o1": 1, "o2": 1, "m": 2, "f2": 2, "out": 3, "p": 3, "ref": 3},
    "top": {"mid_out": 1, "mid_ref": 1, "o1": 2, "mid_o2": 2, "f1": 3, "o2": 3},
}

# tracks that leave the ring
EXITS = [
    ("top", "o1", "left"),
    ("top", "f1", "left"),
    ("top", "o2", "right"),
    ("bottom", "o2", "right"),
    ("bottom", "m", "down"),
    ("bottom", "out", "down"),
    ("bottom", "f2", "down"),
    ("bottom", "p", "down"),
    ("bottom", "ref", "down"),
]

PORTS = ["o1", "f1", "f2", "o2", "m", "p", "ref", "out", "vss"]


def unit_x(index):
    return round(index * PITCH, 3)


def track_y(side, level):
    offset = HEAD + SPACE + (level - 1) * (SPACE + TRACK)
    if side == "bottom":
        return -offset - TRACK, -offset
    return LENGTH + offset, LENGTH + offset + TRACK


def draw_ina_rnet(layout, labels=True):
    cell = layout.create_cell("ina_rnet")
    count = len(UNITS)
    row_right = unit_x(count - 1) + WIDTH

    # units
    heads = []
    for index in range(count):
        heads.append(res_high_po(cell, unit_x(index), 0.0, WIDTH, LENGTH, implants=False))
    res_implants(cell, box(0.0, -HEAD, row_right, LENGTH + HEAD))

    # guard ring
    deepest = max(max(levels.values()) for levels in LEVELS.values())
    inner = box(-RING_GAP, track_y("bottom", deepest)[0] - RING_GAP,
                row_right + RING_GAP, track_y("top", deepest)[1] + RING_GAP)
    outer = box(inner.left - RING, inner.bottom - RING, inner.right + RING, inner.top + RING)
    sides = [
        box(outer.left, outer.bottom, inner.left, outer.top),
        box(inner.right, outer.bottom, outer.right, outer.top),
        box(inner.left, outer.bottom, inner.right, inner.bottom),
        box(inner.left, inner.top, inner.right, outer.top),
    ]
    for side in sides:
        rect(cell, "tap", side.left, side.bottom, side.right, side.top)
        rect(cell, "psdm", side.left - 0.125, side.bottom - 0.125, side.right + 0.125, side.top + 0.125)
        cut_array(cell, "licon", side)
        stack(cell, side, "li", "met1")

    # dummies tied to the ring
    for head in heads[0]:
        rect(cell, "met1", outer.left, head.bottom, head.left, head.top)
    for head in heads[-1]:
        rect(cell, "met1", head.right, head.bottom, outer.right, head.top)

    # straps, tracks and vias
    tracks = {}
    for side_index, side in enumerate(("bottom", "top")):
        for net, level in LEVELS[side].items():
            members = [index for index, unit in enumerate(UNITS) if unit[1 + side_index] == net]
            y1, y2 = track_y(side, level)
            track = box(unit_x(members[0]), y1, unit_x(members[-1]) + WIDTH, y2)
            for index in members:
                head = heads[index][side_index]
                strap = box(head.left, y1 if side == "bottom" else head.bottom,
                            head.right, head.top if side == "bottom" else y2)
                rect(cell, "met1", strap.left, strap.bottom, strap.right, strap.top)
                cut_array(cell, "via", box(head.left, y1, head.right, y2))
            tracks[(side, net)] = track

    # exits to the op-amps
    ports = {}
    left_end = outer.left - OUTSIDE
    right_end = outer.right + OUTSIDE
    bottom_end = outer.bottom - OUTSIDE
    for side, net, direction in EXITS:
        track = tracks[(side, net)]
        if direction == "left":
            tracks[(side, net)] = box(left_end, track.bottom, track.right, track.top)
            ports[net] = box(left_end, track.bottom, left_end + EXIT, track.top)
        elif direction == "right":
            tracks[(side, net)] = box(track.left, track.bottom, right_end, track.top)
            ports[net] = box(right_end - EXIT, track.bottom, right_end, track.top)
        else:
            centre = track.center().x
            rect(cell, "met2", centre - EXIT / 2, bottom_end, centre + EXIT / 2, track.top)
            ports[net] = box(centre - EXIT / 2, bottom_end, centre + EXIT / 2, bottom_end + EXIT)

    # o2 meets the row at both ends, so its two tracks are joined outside the ring
    rect(cell, "met2", right_end - EXIT, bottom_end, right_end, tracks[("top", "o2")].top)
    ports["o2"] = box(right_end - EXIT, bottom_end, right_end, bottom_end + EXIT)

    for track in tracks.values():
        rect(cell, "met2", track.left, track.bottom, track.right, track.top)
    ports["vss"] = sides[0]

    if labels:
        for net in PORTS:
            centre = ports[net].center()
            label(cell, "met1" if net == "vss" else "met2", net, centre.x, centre.y)
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_ina_rnet, sys.argv[1] if len(sys.argv) > 1 else "build/layout_rnet/ina_rnet.gds")
