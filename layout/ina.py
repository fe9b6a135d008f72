import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from tech import LAYERS, box, cut_array, label, rect, write_cell  # noqa: E402
from devices import snap  # noqa: E402
from ina_rnet import draw_ina_rnet  # noqa: E402
from bias import draw_bias  # noqa: E402
import opamp  # noqa: E402

ROOT = os.path.dirname(HERE)
OUT = os.path.join(ROOT, "build", "layout")
PNG = os.path.join(ROOT, "doc", "ina_layout.png")

SHARED = ["vdd", "vss", "pbias", "nbias", "pcas", "ncas"]
AMPLIFIERS = {
    "A1": {"inp": "inp", "inn": "f1", "out": "o1"},
    "A2": {"inp": "inn", "inn": "f2", "out": "o2"},
    "A3": {"inp": "p", "inn": "m", "out": "out"},
}

# trunk order in the channel, from the op-amps to the row
NETS = SHARED + ["inp", "inn", "o1", "f1", "o2", "f2", "out", "m", "p", "ref"]

TRUNK = 0.6
TRUNK_PITCH = 1.4
CLEAR = 2.0
BAND = 0.6
BAND_PITCH = 1.4

# connectors from the row's lower exits to the channel, deeper for an exit further right,
# so that none crosses another
DROPS = ["m", "out", "f2", "p", "ref", "o2"]
DROP_TOP = -13.0


# cut from a landing layer up or down to the met3 trunks
CUT = {"met2": "via2", "met4": "via3"}


class Channel:
    """Vertical met3 trunks beside the port column, one per net, landed on met2 by via2 or on met4 by via3."""

    def __init__(self, cell, nets, x_first, step):
        self.cell = cell
        self.x = {net: round(x_first + index * step, 3) for index, net in enumerate(nets)}
        self.span = {}

    def land(self, net, y1, y2, layer="met2"):
        x = self.x[net]
        area = box(x - TRUNK / 2, y1, x + TRUNK / 2, y2)
        cut_array(self.cell, CUT[layer], area)
        self.reach(net, y1)
        self.reach(net, y2)

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self):
        for net, (low, high) in self.span.items():
            x = self.x[net]
            rect(self.cell, "met3", x - TRUNK / 2, low, x + TRUNK / 2, high)


def place(top, cell, ports, x, y):
    """Places cell mirrored, with its lower right corner at (x, y); returns its port boxes."""
    trans = db.DTrans(db.DTrans.M90, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return {net: trans * port for net, port in ports.items()}


def draw_ina(layout):
    top = layout.create_cell("ina")
    rnet, row = draw_ina_rnet(layout, labels=False)
    top.insert(db.DCellInstArray(rnet.cell_index(), db.DTrans()))
    amplifier, ports = opamp.draw_opamp(layout, labels=False)
    height = amplifier.dbbox().height()

    # one channel between the op-amps and the row
    channel_right = row["o1"].left - CLEAR
    first = round(channel_right - TRUNK / 2 - TRUNK_PITCH * (len(NETS) - 1), 3)
    channel = Channel(top, NETS, first, TRUNK_PITCH)
    amplifier_right = round(first - TRUNK / 2 - CLEAR, 3)

    # A1, A2 and A3 stacked from the top, mirrored so that their ports face the channel
    bottom = round(DROP_TOP - BAND_PITCH * (len(DROPS) - 1) - BAND / 2, 3)
    ceiling = rnet.dbbox().top
    # the gap and the op-amps' rows stay on the 5 nm grid whatever the op-amp's height
    gap = snap((ceiling - bottom - 3 * height) / 2)
    placed = {}
    for index, name in enumerate(("A1", "A2", "A3")):
        y = snap(ceiling - height - index * (height + gap))
        placed[name] = place(top, amplifier, ports, amplifier_right, y)

    # op-amp ports onto the trunks
    for name, pins in placed.items():
        for pin, port in pins.items():
            net = AMPLIFIERS[name].get(pin, pin)
            rect(top, "met2", port.left, port.bottom, channel.x[net] + TRUNK / 2, port.top)
            channel.land(net, port.bottom, port.top)

    # feedback and output of A1 at the row's upper left exits
    for net in ("f1", "o1"):
        port = row[net]
        rect(top, "met2", channel.x[net] - TRUNK / 2, port.bottom, port.right, port.top)
        channel.land(net, port.bottom, port.top)

    # the row's lower exits to the channel
    for index, net in enumerate(DROPS):
        y = DROP_TOP - index * BAND_PITCH
        port = row[net]
        rect(top, "met2", port.left, y - BAND / 2, port.right, port.bottom)
        rect(top, "met2", channel.x[net] - TRUNK / 2, y - BAND / 2, port.right, y + BAND / 2)
        channel.land(net, y - BAND / 2, y + BAND / 2)

    # the row's guard ring to vss, between A2 and A3 where no port crosses
    ring = row["vss"]
    tie_y = snap(bottom + height + gap / 2)
    rect(top, "met2", channel.x["vss"] - TRUNK / 2, tie_y - 1.0, ring.right, tie_y + 1.0)
    cut_array(top, "via", box(ring.left, tie_y - 1.0, ring.right, tie_y + 1.0))
    channel.land("vss", tie_y - 1.0, tie_y + 1.0)

    # ports at the ends of their trunks: inputs at the top, the rest at the bottom
    for net in ["inp", "inn"]:
        channel.reach(net, ceiling)
        label(top, "met3", net, channel.x[net], ceiling - 0.5)
    for net in SHARED + ["ref", "out"]:
        channel.reach(net, bottom)
        label(top, "met3", net, channel.x[net], bottom + 0.5)

    channel.draw()
    return top


def render(gds, path, height=900):
    """Writes a PNG of the GDS through KLayout's view, without a display."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    colours = {
        "tap": "#2e7d32", "poly": "#c62828", "rpm": "#f9a825", "li": "#6a1b9a",
        "met1": "#1565c0", "met2": "#ad1457", "met3": "#00838f", "nwell": "#9e9e9e",
        "diff": "#558b2f", "capm": "#4e342e",
    }
    for name, colour in colours.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{LAYERS[name][0]}/{LAYERS[name][1]}@{index + 1}"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    bounds = view.cellview(index).cell.dbbox()
    view.save_image(path, round(height * bounds.width() / bounds.height()), height)


def main():
    # the op-amp and the bias block on their own, for the testbench's load and bias
    cells = {"ina": draw_ina, "opamp": opamp.draw_opamp, "bias": draw_bias}
    for name, draw in cells.items():
        write_cell(draw, os.path.join(OUT, name + ".gds"))
    render(os.path.join(OUT, "ina.gds"), PNG)


if __name__ == "__main__":
    main()
