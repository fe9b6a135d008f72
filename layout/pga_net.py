"""String, tap switches and lead capacitor of the gain stage (cells/pga_net.spice), drawn on sky130."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tech import box, rect, stack, write_cell  # noqa: E402
from resistor import HEAD, INTO_BODY, res_high_po, res_implants  # noqa: E402
from devices import Pen, ring, ring_tie  # noqa: E402
from opamp import PITCH, TRACK, capacitors, finish, mos_group, place, route  # noqa: E402

PORTS = ["vdd", "vss", "top", "bot", "fb",
         "sel_1", "sel_5", "sel_10", "sel_50", "sel_100",
         "sel_1_b", "sel_5_b", "sel_10_b", "sel_50_b", "sel_100_b"]

WIDTH = 1.41
LENGTH = 172.0
GAP = 1.0
STEP = WIDTH + GAP

LEVEL = 0.6
LEVEL_SPACE = 0.4
RING_GAP = 2.0
EXIT = 0.8

# tapped nets, which leave the string at its upper edge
TAPS = ["bot", "tap_100", "tap_50", "tap_10", "tap_5", "top"]

# the chain above the two unit pairs, from tap_50 to top
CHAIN = (["seg_10_%d" % n for n in range(1, 5)] + ["seg_5_%d" % n for n in range(1, 6)]
         + ["seg_top_%d" % n for n in range(1, 41)])
ENDS = {"seg_10_4": "tap_10", "seg_5_5": "tap_5", "seg_top_40": "top"}

# name, W, L, nf, lvt, source, drain, gate
# l=0.5 keeps off-state leakage at fb low, gain 1 pair wider since it sits inside the follower loop
SWITCHES_P = [
    ("Xsw_5_p", 2, 0.5, 1, False, "tap_5", "fb", "sel_5_b"),
    ("Xsw_10_p", 2, 0.5, 1, False, "tap_10", "fb", "sel_10_b"),
    ("Xsw_50_p", 2, 0.5, 1, False, "tap_50", "fb", "sel_50_b"),
    ("Xsw_100_p", 2, 0.5, 1, False, "tap_100", "fb", "sel_100_b"),
    ("Xsw_1_p", 8, 0.5, 1, False, "top", "fb", "sel_1_b"),
]
SWITCHES_N = [
    ("Xsw_5_n", 1, 0.5, 1, False, "tap_5", "fb", "sel_5"),
    ("Xsw_10_n", 1, 0.5, 1, False, "tap_10", "fb", "sel_10"),
    ("Xsw_50_n", 1, 0.5, 1, False, "tap_50", "fb", "sel_50"),
    ("Xsw_100_n", 1, 0.5, 1, False, "tap_100", "fb", "sel_100"),
    ("Xsw_1_n", 4, 0.5, 1, False, "top", "fb", "sel_1"),
]


def row():
    """Strips left to right as (name, bottom net, top net).

    The two unit pairs straddle seg_10_1 at the centre. The chain runs out to the left end,
    then continues from the inner end of the right half out to the right end.
    """
    nets = []
    previous = "tap_50"
    for name in CHAIN:
        following = ENDS.get(name, name)
        nets.append((name, previous, following))
        previous = following

    # seg_10_1 has tap_50 at the bottom, and each strip after it turns the chain round
    oriented = []
    for index, (name, entry, leave) in enumerate(nets):
        oriented.append((name, entry, leave) if index % 2 == 0 else (name, leave, entry))
    half = (len(oriented) - 1) // 2
    left = oriented[1:1 + half]
    right = oriented[1 + half:]
    centre = [("unit_50_a", "tap_50", "tap_100"), ("unit_100_a", "bot", "tap_100"), oriented[0],
              ("unit_100_b", "bot", "tap_100"), ("unit_50_b", "tap_50", "tap_100")]
    return ([("dummy_left", "vss", "vss")] + left[::-1] + centre + right
            + [("dummy_right", "vss", "vss")])


UNITS = row()


def unit_x(index):
    return round(index * STEP, 3)


def level_y(side, level):
    offset = HEAD + LEVEL_SPACE + (level - 1) * (LEVEL_SPACE + LEVEL)
    if side == "bottom":
        return -offset - LEVEL, -offset
    return LENGTH + offset, LENGTH + offset + LEVEL


def draw_string(layout):
    """The string in one row in a p-tap ring; returns the cell and its pins at the upper edge."""
    cell = layout.create_cell("pga_string")
    count = len(UNITS)
    row_right = unit_x(count - 1) + WIDTH

    heads = []
    for index in range(count):
        heads.append(res_high_po(cell, unit_x(index), 0.0, WIDTH, LENGTH, implants=False))
    res_implants(cell, box(0.0, -HEAD, row_right, LENGTH + HEAD))

    # every head reaches the band of a full-length unit, where bridges and straps start
    bands = {"bottom": (-HEAD, INTO_BODY), "top": (LENGTH - INTO_BODY, LENGTH + HEAD)}

    # members of each net on each side; a run of neighbours is bridged, others get a track
    groups = {}
    for index, unit in enumerate(UNITS[1:-1], start=1):
        for side_index, side in enumerate(("bottom", "top")):
            groups.setdefault((side, unit[1 + side_index]), []).append(index)
    levels = {}
    taken = {"bottom": [], "top": []}
    for (side, net), members in sorted(groups.items(), key=lambda item: item[1][-1] - item[1][0]):
        if members == list(range(members[0], members[-1] + 1)):
            continue
        level = 1
        while any(used == level and not (members[-1] < a - 1 or members[0] > b + 1) for used, a, b in taken[side]):
            level += 1
        taken[side].append((level, members[0], members[-1]))
        levels[(side, net)] = level
    deepest = max([1] + list(levels.values()))

    inner = box(-RING_GAP, level_y("bottom", deepest)[0] - RING_GAP,
                row_right + RING_GAP, level_y("top", deepest)[1] + RING_GAP)
    outer = ring(cell, inner, "p")
    edge = outer.top + EXIT

    for (side, net), members in groups.items():
        low, high = bands[side]
        side_index = 0 if side == "bottom" else 1
        for index in members:
            head = heads[index][side_index]
            rect(cell, "met1", head.left, min(head.bottom, low), head.right, max(head.top, high))
        if (side, net) in levels:
            y1, y2 = level_y(side, levels[(side, net)])
            rect(cell, "met2", unit_x(members[0]), y1, unit_x(members[-1]) + WIDTH, y2)
            for index in members:
                head = heads[index][side_index]
                rect(cell, "met1", head.left, min(y1, head.bottom), head.right, max(y2, head.top))
                stack(cell, box(head.left, y1, head.right, y2), "met1", "met2")
        elif len(members) > 1:
            rect(cell, "met1", unit_x(members[0]), low, unit_x(members[-1]) + WIDTH, high)

    # taps leave upwards: on met1 from a top head, on met3 from a bottom head
    pins = []
    for net in TAPS:
        if ("top", net) in groups:
            index = groups[("top", net)][0]
            head = heads[index][1]
            centre = head.center().x
            rect(cell, "met1", centre - TRACK / 2, head.bottom, centre + TRACK / 2, edge)
            pins.append((net, round(centre, 3), edge, "met1"))
        if ("bottom", net) in groups:
            index = groups[("bottom", net)][-1]
            head = heads[index][0]
            centre = head.center().x
            stack(cell, head, "met1", "met3")
            rect(cell, "met3", centre - TRACK / 2, head.bottom, centre + TRACK / 2, edge)
            pins.append((net, round(centre, 3), edge, "met3"))

    # dummies tied to the ring in li
    for head in heads[0]:
        rect(cell, "li", inner.left, head.bottom, head.left, head.top)
    for head in heads[-1]:
        rect(cell, "li", head.right, head.bottom, inner.right, head.top)

    tie = inner.left + 0.4
    ring_tie(cell, tie, inner.top, outer.top)
    rect(cell, "met1", tie - TRACK / 2, inner.top, tie + TRACK / 2, edge)
    pins.append(("vss", tie, edge, "met1"))
    return cell, pins


def draw_pga_net(layout, labels=True):
    """Draws the cell pga_net, with its lower left corner at the origin; returns it and its port boxes."""
    top = layout.create_cell("pga_net")
    string = draw_string(layout)

    # phase lead, bottom plate on top
    lead = capacitors(layout, "pga_lead", [("fb", "top")], 27.4, 27.4, 1)
    upper = [mos_group(layout, "pga_switch_p", SWITCHES_P, "p", "vdd", flip=False),
             mos_group(layout, "pga_switch_n", SWITCHES_N, "n", "vss", flip=False)]
    lower = [string, lead]

    nets = sorted({p[0] for _, pins in upper + lower for p in pins},
                  key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else 0, n))
    track_y = {net: -1.0 - PITCH * index for index, net in enumerate(nets)}
    lower_top = min(track_y.values()) - 1.6

    # switches over the taps, from tap_5 along
    pins = []
    child, child_pins = string
    bounds = child.dbbox()
    placed = place(top, child, child_pins, -bounds.left, lower_top - bounds.top)
    pins += [p + ("low",) for p in placed]
    x = min(p[1] for p in placed if p[0] == "tap_5") - 4.0
    child, child_pins = lead
    bounds = child.dbbox()
    pins += [p + ("low",) for p in place(top, child, child_pins, top.dbbox().right + 2.0 - bounds.left, lower_top - bounds.top)]
    for child, child_pins in upper:
        bounds = child.dbbox()
        pins += [p + ("up",) for p in place(top, child, child_pins, x - bounds.left, -bounds.bottom)]
        x += bounds.width() + 2.0

    route(top, pins, track_y, PORTS)
    return top, finish(top, track_y, PORTS, labels)


if __name__ == "__main__":
    write_cell(draw_pga_net, sys.argv[1] if len(sys.argv) > 1 else "build/layout_pga_net/pga_net.gds")
