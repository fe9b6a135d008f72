"""Folded-cascode class-AB op-amp of the instrumentation amplifier, drawn on sky130."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tech import box, cut_array, label, layer, stack, write_cell  # noqa: E402
from resistor import HEAD, res_high_po, res_implants  # noqa: E402
from devices import SD, STRAP, Pen, mim, mos, ring, ring_tie, snap  # noqa: E402

PORTS = ["vdd", "vss", "inp", "inn", "out", "pbias", "nbias", "pcas", "ncas"]
GAP = 1.5
TRACK = 0.4
PITCH = 0.8

# name, W, L, nf, lvt, source, drain, gate
VDD_WELL = [
    ("XMtail", 32, 4, 1, False, "vdd", "tail", "pbias"),
    ("XMload1", 100, 10, 4, False, "src1", "top1", "mirror"),
    ("XMpcas1", 4, 1, 1, False, "top1", "mirror", "pcas"),
    ("XMpcas2", 4, 1, 1, False, "top2", "gatep", "pcas"),
    ("XMload2", 100, 10, 4, False, "src2", "top2", "mirror"),
    ("XMsrcabn", 4, 4, 1, False, "vdd", "abn", "pbias"),
    ("XMoutp", 8, 2, 2, True, "vdd", "out", "gatep"),
    ("XMrepp", 1, 2, 1, True, "vdd", "outrep", "outrep"),
]
GATEP_WELL = [("XMabp", 2, 0.5, 1, True, "gatep", "gaten", "abp")]
OUTREP_WELL = [("XMrepabp", 4, 0.5, 1, True, "outrep", "abp", "abp")]
SUBSTRATE = [
    ("XMsink1", 60, 20, 3, False, "deg1", "fold1", "nbias"),
    ("XMncas1", 4, 1, 1, False, "fold1", "mirror", "ncas"),
    ("XMncas2", 4, 1, 1, False, "fold2", "gaten", "ncas"),
    ("XMsink2", 60, 20, 3, False, "deg2", "fold2", "nbias"),
    ("XMabn", 1, 0.5, 1, False, "gaten", "gatep", "abn"),
    ("XMrepabn", 2, 0.5, 1, False, "repn", "abn", "abn"),
    ("XMrepn", 0.75, 0.5, 1, False, "vss", "repn", "repn"),
    ("XMsinkabp", 0.75, 0.5, 1, False, "vss", "abp", "repn"),
    ("XMoutn", 6, 0.5, 2, False, "vss", "out", "gaten"),
]
# name, W, total L, units in series, first net, last net (both ends at the top)
RESISTORS = [
    ("XRsink1", 0.69, 126.8, 4, "vss", "deg1"),
    ("XRload1", 0.69, 275.3, 10, "vdd", "src1"),
    ("XRzp", 1.0, 120.0, 4, "out", "zp"),
    ("XRzn", 1.0, 120.0, 4, "zn", "out"),
    ("XRload2", 0.69, 275.3, 10, "src2", "vdd"),
    ("XRsink2", 0.69, 126.8, 4, "deg2", "vss"),
]


def strip(cell, name, x, y1, y2, width=TRACK):
    cell.shapes(layer(cell.layout(), name)).insert(box(x - width / 2, y1, x + width / 2, y2))


def mos_group(layout, name, devices, kind, well_net, flip=None):
    """Devices side by side in one tap ring; pins leave downwards, or upwards when flipped.

    A p group sits in its own n-well, whose n-tap ring is tied to well_net.
    """
    cell = layout.create_cell(name)
    flip = kind == "n" if flip is None else flip
    pen = Pen(cell, 0.0, 0.0, flip)
    pins = []
    x = 0.0
    extents = []
    for _, total, length, fingers, lvt, source, drain, gate in devices:
        info = mos(cell, x + 1.1, 0.0, kind, total / fingers, length, fingers, lvt, flip)
        extents.append(info["box"])
        height = total / fingers
        if kind == "p" and height > 10:
            # n-tap above tall fingers, for latch-up reach
            left, right = info["box"].left, info["box"].right
            pen.rect("tap", left, height + 1.3, right, height + 1.8)
            pen.rect("li", left, height + 1.3, right, height + 1.8)
            pen.rect("nsdm", left - 0.125, height + 1.175, right + 0.125, height + 1.925)
            pen.cuts("licon", left + 0.1, height + 1.3, right - 0.1, height + 1.8)
        for term, net in (("g", gate), ("s", source), ("d", drain)):
            pins.append((net, info["pins"][term][0]))
        x = info["box"].right + GAP + (1.0 if lvt else 0.0)

    left = min(e.left for e in extents)
    right = max(e.right for e in extents)
    tallest = max(e.height() for e in extents) - 2.0
    inner = pen.box(left - 0.8, -2.8, right + 0.8, tallest + 0.8)
    outer = ring(cell, inner, "n" if kind == "p" else "p")
    if kind == "p":
        # an n-tap strip under the diffusions keeps tall fingers within reach of a tap
        pen.rect("tap", left - 0.8, -0.95, right + 0.8, -0.45)
        pen.rect("li", left - 0.8, -0.95, right + 0.8, -0.45)
        pen.rect("nsdm", left - 0.8, -1.075, right + 0.8, -0.325)
        pen.cuts("licon", left - 0.7, -0.95, right + 0.7, -0.45)
        cell.shapes(layer(layout, "nwell")).insert(outer.enlarged(0.3, 0.3))

    # pins cross the ring on met1
    end = outer.top + 0.8 if flip else outer.bottom - 0.8
    tie = inner.left + 0.4
    pins.append((well_net, tie))
    if flip:
        ring_tie(cell, tie, inner.top, outer.top)
    else:
        ring_tie(cell, tie, outer.bottom, inner.bottom)
    edge = 2.0 if flip else -2.0
    for _, px in pins:
        strip(cell, "met1", px, min(end, edge), max(end, edge), STRAP)
    return cell, [(net, px, end, "met1") for net, px in pins]


def pair_row(cell, pen, nets, length, w, gates):
    """One row of the input pair: dummy, then units of two fingers sharing a drain, then dummy.

    Even units belong to nets["g0"]/nets["d0"], odd ones to nets["g1"]/nets["d1"].
    Returns the strap centres by bus name and the gate pad centres by bus name.
    """
    width = gates * length + (gates + 1) * SD
    pen.rect("diff", 0, 0, width, w)
    pen.rect("psdm", -0.125, -0.125, width + 0.125, w + 0.125)
    pen.rect("lvtn", -0.18, -0.18, width + 0.18, w + 0.18)
    lefts = [SD + j * (length + SD) for j in range(gates)]
    for left in lefts:
        pen.rect("poly", left, -0.13, left + length, w + 0.3)

    def head(x1, x2):
        pen.rect("poly", x1, w + 0.3, x2, w + 0.8)
        pen.rect("li", x1, w + 0.3, x2, w + 0.8)
        pen.cuts("licon", x1, w + 0.3, x2, w + 0.8)
        pen.rect("npc", x1 - 0.1, w + 0.2, x2 + 0.1, w + 0.9)

    # n-tap strips on both sides keep every point of the tall fingers near a tap
    for low, high in ((-0.95, -0.45), (w + 1.1, w + 1.6)):
        pen.rect("tap", -5.0, low, width + 5.0, high)
        pen.rect("li", -5.0, low, width + 5.0, high)
        pen.rect("nsdm", -5.0, low - 0.125, width + 5.0, high + 0.125)
        pen.cuts("licon", -4.9, low, width + 4.9, high)

    # dummies are tied to the outer strap through li
    head(SD / 2 - STRAP / 2, lefts[0] + length)
    head(lefts[-1], width - SD / 2 + STRAP / 2)
    for centre in (SD / 2, width - SD / 2):
        pen.rect("li", centre - STRAP / 2, w, centre + STRAP / 2, w + 0.8)

    straps = {"tail": [], "d0": [], "d1": []}
    pads = {"g0": [], "g1": []}
    for region in range(gates + 1):
        centre = region * (length + SD) + SD / 2
        if region % 2 == 1 or region in (0, gates):
            straps["tail"].append(centre)
        else:
            unit = (region - 2) // 2
            straps["d0" if unit % 2 == 0 else "d1"].append(centre)
            head(lefts[region - 1], lefts[region] + length)
            pen.cuts("mcon", centre - 1.0, w + 0.3, centre + 1.0, w + 0.8)
            pen.rect("met1", centre - 1.0, w + 0.3, centre + 1.0, w + 0.8)
            pads["g0" if unit % 2 == 0 else "g1"].append(centre)
        pen.cuts("licon", centre - STRAP / 2, 0, centre + STRAP / 2, w)
        pen.rect("li", centre - STRAP / 2, 0, centre + STRAP / 2, w)
        pen.cuts("mcon", centre - STRAP / 2, 0, centre + STRAP / 2, w)
    return width, straps, pads


def input_pair(layout):
    """XMinn and XMinp in two rows of ABBA units, common centroid, in a well tied to tail."""
    cell = layout.create_cell("opamp_pair")
    w, length, gates = 25.0, 4.0, 22
    buses = {"g0": (w + 1.5, w + 2.1), "g1": (w + 2.6, w + 3.2),
             "tail": (-1.6, -1.0), "d0": (-2.6, -2.0), "d1": (-3.6, -3.0)}
    rows = [
        (Pen(cell, 0.0, 0.0), {"g0": "inn", "g1": "inp", "d0": "fold1", "d1": "fold2", "tail": "tail"}),
        (Pen(cell, 0.0, -7.8, True), {"g0": "inp", "g1": "inn", "d0": "fold2", "d1": "fold1", "tail": "tail"}),
    ]
    width = gates * length + (gates + 1) * SD
    lanes = {"tail": [-2.0, width + 2.0], "fold1": [-3.0], "inn": [-4.0],
             "fold2": [width + 3.0], "inp": [width + 4.0]}
    lane_top = {}

    for pen, nets in rows:
        _, straps, pads = pair_row(cell, pen, nets, length, w, gates)
        for bus, (low, high) in buses.items():
            net = nets[bus]
            xs = lanes[net]
            x1 = min([0.0] + [x - TRACK / 2 for x in xs])
            x2 = max([width] + [x + TRACK / 2 for x in xs])
            pen.rect("met2", x1, low, x2, high)
            for x in xs:
                pen.cuts("via", x - TRACK / 2, low, x + TRACK / 2, high)
                top = pen.at(0, high)[1] if not pen.flip else pen.at(0, low)[1]
                lane_top[x] = max(lane_top.get(x, top), top)
            if bus in pads:
                for centre in pads[bus]:
                    pen.rect("met1", centre - 0.2, w + 0.3, centre + 0.2, high)
                    pen.cuts("via", centre - 0.2, low, centre + 0.2, high)
            else:
                for centre in straps[bus]:
                    pen.rect("met1", centre - STRAP / 2, low, centre + STRAP / 2, w)
                    pen.cuts("via", centre - STRAP / 2, low, centre + STRAP / 2, high)

    bottom = -7.8 - w - 3.2
    inner = box(-5.0, bottom - 0.8, width + 5.0, w + 3.2 + 0.8)
    outer = ring(cell, inner, "n")
    cell.shapes(layer(layout, "nwell")).insert(outer.enlarged(0.3, 0.3))
    end = outer.bottom - 0.8
    pins = []
    for net, xs in lanes.items():
        for x in xs:
            strip(cell, "met1", x, end, lane_top[x])
            pins.append((net, x, end, "met1"))
            if net == "tail":
                ring_tie(cell, x, outer.bottom, inner.bottom)
    return cell, pins


def capacitors(layout, name, columns, w, l, units):
    """Columns of MIM units, each column a (top plate, bottom plate) pair of nets; pins at the top."""
    cell = layout.create_cell(name)
    gap = 1.2
    pins = []
    height = units * l + (units - 1) * gap
    end = height + 2.0 + 1.6
    for column, (top_net, bottom_net) in enumerate(columns):
        x0 = column * (w + 3.0)
        for unit in range(units):
            mim(cell, x0, unit * (l + gap), w, l)
        pen = Pen(cell)
        pen.rect("met3", x0 - 0.2, -0.2, x0 + w + 0.2, height + 0.2)
        pen.rect("met4", x0, 0.0, x0 + w, height)
        strip(cell, "met3", x0 + w - TRACK / 2, height, end)
        strip(cell, "met4", x0 + 1.0, height - 0.5, end)
        pins.append((bottom_net, x0 + w - TRACK / 2, end, "met3"))
        pins.append((top_net, x0 + 1.0, end, "met4"))
    return cell, pins


def resistors(layout, name, table):
    """Each resistor as an even number of straight res_high_po units in series, joined in met1.

    The bodies hang from a common top edge, so that both ends of every resistor are at the top.
    """
    cell = layout.create_cell(name)
    pins = []
    x = 0.0
    lowest = 0.0
    for _, width, total, units, first, last in table:
        length = snap(total / units)
        heads = []
        for unit in range(units):
            heads.append(res_high_po(cell, x, -length, width, length, implants=False))
            x = snap(x + width + 1.01)
        lowest = min(lowest, -length - HEAD)
        for unit in range(units - 1):
            side = 0 if unit % 2 == 0 else 1
            a, b = heads[unit][side], heads[unit + 1][side]
            cell.shapes(layer(layout, "met1")).insert(box(a.left, a.bottom, b.right, a.top))
        for net, head in ((first, heads[0][1]), (last, heads[-1][1])):
            pins.append((net, snap(head.center().x), head.top + 1.0, "met1"))
            strip(cell, "met1", snap(head.center().x), head.bottom, head.top + 1.0)
        x = snap(x + 1.0)
    res_implants(cell, box(0.0, lowest, x - 2.01, HEAD))
    return cell, pins


def place(top, child, pins, dx, dy):
    dx, dy = snap(dx), snap(dy)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    return [(net, round(x + dx, 3), round(y + dy, 3), kind) for net, x, y, kind in pins]


def route(top, pins, track_y, ports):
    """Joins pins (net, x, y, layer, "up" or "low") on one met2 track per net.

    Pins from above drop on met1, pins from below rise on met3; port tracks run out to the left edge.
    """
    layout = top.layout()
    spans = {}
    for net, px, py, kind, side in pins:
        ty = track_y[net]
        if side == "up":
            strip(top, "met1", px, ty - TRACK / 2, py)
            cut_array(top, "via", box(px - TRACK / 2, ty - TRACK / 2, px + TRACK / 2, ty + TRACK / 2))
        else:
            if kind == "met1":
                stack(top, box(px - TRACK / 2, py, px + TRACK / 2, py + 0.5), "met1", "met3")
                rise = py
            elif kind == "met4":
                area = box(px - TRACK / 2, py - 0.5, px + TRACK / 2, py)
                stack(top, area, "met3", "met4")
                rise = py - 0.5
            else:
                rise = py
            strip(top, "met3", px, rise, ty + TRACK / 2)
            cut_array(top, "via2", box(px - TRACK / 2, ty - TRACK / 2, px + TRACK / 2, ty + TRACK / 2))
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))

    left = top.dbbox().left
    for net, (low, high) in spans.items():
        ty = track_y[net]
        low = left if net in ports else low - TRACK / 2
        top.shapes(layer(layout, "met2")).insert(box(low, ty - TRACK / 2, high + TRACK / 2, ty + TRACK / 2))


def finish(top, track_y, ports, labels):
    """Flattens top, moves its lower left corner to the origin and returns the port boxes at its left edge."""
    top.flatten(-1, True)
    bounds = top.dbbox()
    top.transform(db.DTrans(-snap(bounds.left), -snap(bounds.bottom)))
    boxes = {}
    for net in ports:
        ty = track_y[net] - snap(bounds.bottom)
        boxes[net] = box(0.0, ty - TRACK / 2, 1.0, ty + TRACK / 2)
        if labels:
            label(top, "met2", net, 0.5, ty)
    return boxes


def draw_opamp(layout, labels=True):
    """Draws the cell opamp into layout, with its lower left corner at the origin; returns it and its port boxes.

    A parent that flattens its children for extraction should pass labels=False, so that
    the port texts of several instances do not merge their nets.
    """
    top = layout.create_cell("opamp")
    upper = [input_pair(layout), mos_group(layout, "opamp_pmos", VDD_WELL, "p", "vdd")]
    nmos = mos_group(layout, "opamp_nmos", SUBSTRATE, "n", "vss")
    bank = resistors(layout, "opamp_res", RESISTORS)
    caps = capacitors(layout, "opamp_caps", [("zp", "gatep"), ("zn", "gaten")], 30.0, 27.5, 2)
    lower = [mos_group(layout, "opamp_abp", GATEP_WELL, "p", "gatep", flip=True),
             mos_group(layout, "opamp_repabp", OUTREP_WELL, "p", "outrep", flip=True),
             caps]

    nets = sorted({p[0] for _, pins in upper + lower + [nmos, bank] for p in pins},
                  key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else 0, n))
    track_y = {net: -1.0 - PITCH * index for index, net in enumerate(nets)}
    lower_top = min(track_y.values()) - 1.6

    pins = []
    x = 0.0
    for child, child_pins in upper:
        bounds = child.dbbox()
        pins += [p + ("up",) for p in place(top, child, child_pins, x - bounds.left, -bounds.bottom)]
        x += bounds.width() + 2.0

    # the resistor bank sits under the nmos ring, its risers on met3 clear of the nmos pins
    child, child_pins = nmos
    bounds = child.dbbox()
    placed = place(top, child, child_pins, -bounds.left, lower_top - bounds.top)
    pins += [p + ("low",) for p in placed]
    taken = [p[1] for p in placed]
    child, child_pins = bank
    inner = child.dbbox()
    offset = 0.0
    while any(abs(px + offset - t) < 1.0 for _, px, _, _ in child_pins for t in taken):
        offset += 0.05
    bank_top = lower_top - bounds.height() - 2.5
    pins += [p + ("low",) for p in place(top, child, child_pins, offset - inner.left, bank_top - inner.top)]

    x = bounds.width() + 2.0
    for child, child_pins in lower:
        bounds = child.dbbox()
        pins += [p + ("low",) for p in place(top, child, child_pins, x - bounds.left, lower_top - bounds.top)]
        x += bounds.width() + 2.0

    route(top, pins, track_y, PORTS)
    return top, finish(top, track_y, PORTS, labels)


if __name__ == "__main__":
    write_cell(draw_opamp, sys.argv[1] if len(sys.argv) > 1 else "build/layout_opamp/opamp.gds")
