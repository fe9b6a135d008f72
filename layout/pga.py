import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from tech import label, rect, write_cell  # noqa: E402
from pga_net import draw_pga_net  # noqa: E402
from gain_decode import draw_gain_decode  # noqa: E402
from ina import TRUNK, Channel, render  # noqa: E402
import opamp  # noqa: E402

ROOT = os.path.dirname(HERE)
OUT = os.path.join(ROOT, "build", "layout")
PNG = os.path.join(ROOT, "doc", "pga_layout.png")

PORTS = ["vdd", "vss", "in", "vref", "out", "g0", "g1", "g2", "pbias", "nbias", "pcas", "ncas"]
SELECTS = ["sel_1", "sel_5", "sel_10", "sel_50", "sel_100"]

# trunk order, the op-amp's own nets nearest to it
NETS = (["in", "pbias", "nbias", "pcas", "ncas", "vdd", "vss", "out", "fb", "vref", "g0", "g1", "g2"]
        + SELECTS + [net + "_b" for net in SELECTS])

AMPLIFIER = {"inp": "in", "inn": "fb"}
NET = {"top": "out", "bot": "vref"}

TRUNK_PITCH = 1.4
CLEAR = 2.0
STACK_GAP = 3.0


def band(ports, dy):
    return min(p.bottom for p in ports.values()) + dy, max(p.top for p in ports.values()) + dy


def draw_pga(layout):
    top = layout.create_cell("pga")
    amplifier, amplifier_ports = opamp.draw_opamp(layout, labels=False)
    net, net_ports = draw_pga_net(layout, labels=False)
    decode, decode_ports = draw_gain_decode(layout, labels=False)

    amplifier_right = amplifier.dbbox().width()
    first = round(amplifier_right + CLEAR + TRUNK / 2, 3)
    channel = Channel(top, NETS, first, TRUNK_PITCH)
    children_left = round(channel.x[NETS[-1]] + TRUNK / 2 + CLEAR, 3)

    # op-amp and decoder mirrored on the left so that their ports face the channel, the string
    # and switches on the right
    decode_y = round(amplifier.dbbox().height() + STACK_GAP, 3)
    left = [band(amplifier_ports, 0.0), band(decode_ports, decode_y)]

    # the net's port band kept clear of the others, so that no two stubs meet
    net_y = 0.0
    while any(low - 1.0 < band(net_ports, net_y)[1] and band(net_ports, net_y)[0] < high + 1.0
              for low, high in left):
        net_y += 1.0

    placed = []
    for cell, ports, y, names in ((amplifier, amplifier_ports, 0.0, AMPLIFIER), (decode, decode_ports, decode_y, {})):
        trans = db.DTrans(db.DTrans.M90, db.DVector(amplifier_right, y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed.append(({names.get(pin, pin): trans * port for pin, port in ports.items()}, "right"))
    trans = db.DTrans(db.DVector(children_left, net_y))
    top.insert(db.DCellInstArray(net.cell_index(), trans))
    placed.append(({NET.get(pin, pin): trans * port for pin, port in net_ports.items()}, "left"))

    # ports onto the trunks
    for ports, facing in placed:
        for name, port in ports.items():
            x = channel.x[name]
            if facing == "right":
                rect(top, "met2", port.left, port.bottom, x + TRUNK / 2, port.top)
            else:
                rect(top, "met2", x - TRUNK / 2, port.bottom, port.right, port.top)
            channel.land(name, port.bottom, port.top)

    # block ports at the lower ends of their trunks
    bottom = top.dbbox().bottom
    for name in PORTS:
        channel.reach(name, bottom)
        label(top, "met3", name, channel.x[name], bottom + 0.5)

    channel.draw()
    return top


def main():
    write_cell(draw_pga, os.path.join(OUT, "pga.gds"))
    render(os.path.join(OUT, "pga.gds"), PNG, 600)


if __name__ == "__main__":
    main()
