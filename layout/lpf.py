import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from tech import box, cut_array, label, rect, write_cell  # noqa: E402
from lpf_net import draw_lpf_net  # noqa: E402
from ina import CLEAR, TRUNK, TRUNK_PITCH, Channel, render  # noqa: E402
import opamp  # noqa: E402

ROOT = os.path.dirname(HERE)
OUT = os.path.join(ROOT, "build", "layout")
PNG = os.path.join(ROOT, "doc", "lpf_layout.png")

PORTS = ["vdd", "vss", "in", "vref", "out", "pbias", "nbias", "pcas", "ncas"]
AMPLIFIER = {"inp": "vref", "inn": "m", "out": "out"}

# trunk order from the op-amp to the network
NETS = ["vdd", "pbias", "nbias", "pcas", "ncas", "vref", "vss", "m", "out", "x", "in"]

# the op-amp's ports sit this far above the network's lowest met2 track, clear of the row's exits,
# and the ring's tie to vss lies between the two
AMPLIFIER_LIFT = 60.0
RING_TIE = 40.0


def draw_lpf(layout):
    top = layout.create_cell("lpf")
    network, ports = draw_lpf_net(layout)
    top.insert(db.DCellInstArray(network.cell_index(), db.DTrans()))
    amplifier, amplifier_ports = opamp.draw_opamp(layout, labels=False)

    left_edge = min(port.left for port in ports.values())
    channel_right = left_edge - CLEAR
    first = round(channel_right - TRUNK / 2 - TRUNK_PITCH * (len(NETS) - 1), 3)
    channel = Channel(top, NETS, first, TRUNK_PITCH)

    # the op-amp mirrored, its ports facing the channel
    lowest = min(port.bottom for port in ports.values())
    amplifier_right = round(first - TRUNK / 2 - CLEAR, 3)
    trans = db.DTrans(db.DTrans.M90, db.DVector(amplifier_right, round(lowest + AMPLIFIER_LIFT, 3)))
    top.insert(db.DCellInstArray(amplifier.cell_index(), trans))
    for pin, port in amplifier_ports.items():
        port = trans * port
        net = AMPLIFIER.get(pin, pin)
        rect(top, "met2", port.left, port.bottom, channel.x[net] + TRUNK / 2, port.top)
        channel.land(net, port.bottom, port.top)

    # the network's exits, on met2 from the resistor row and on met4 from the MIM array
    for name, port in ports.items():
        if name == "ring":
            continue
        net = name.replace("_cap", "")
        layer = "met4" if name.endswith("_cap") else "met2"
        rect(top, layer, channel.x[net] - TRUNK / 2, port.bottom, port.right, port.top)
        channel.land(net, port.bottom, port.top, layer)

    # the guard ring to vss
    ring = ports["ring"]
    tie_y = round(ring.bottom + RING_TIE, 3)
    rect(top, "met2", channel.x["vss"] - TRUNK / 2, tie_y - 1.0, ring.right, tie_y + 1.0)
    cut_array(top, "via", box(ring.left, tie_y - 1.0, ring.right, tie_y + 1.0))
    channel.land("vss", tie_y - 1.0, tie_y + 1.0)

    # ports at the lower ends of their trunks
    bottom = round(min(top.dbbox().bottom, lowest) - 2.0, 3)
    for net in PORTS:
        channel.reach(net, bottom)
        label(top, "met3", net, channel.x[net], bottom + 0.5)

    channel.draw()
    return top


def main():
    path = os.path.join(OUT, "lpf.gds")
    write_cell(draw_lpf, path)
    render(path, PNG, 450)


if __name__ == "__main__":
    main()
