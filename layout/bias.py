"""Bias block of the op-amps (cells/bias.spice), drawn on sky130."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tech import write_cell  # noqa: E402
from opamp import PITCH, capacitors, finish, mos_group, place, resistors, route  # noqa: E402

PORTS = ["vdd", "vss", "ibias", "pbias", "nbias", "pcas", "ncas"]

# name, W, L, nf, lvt, source, drain, gate
PMOS = [
    ("XMpdiode", 8, 4, 1, False, "vdd", "pbias", "pbias"),
    ("XMpull", 0.5, 16, 1, False, "vdd", "kick", "pbias"),
    ("XMbetap1", 2, 4, 1, False, "vdd", "core", "ptop"),
    ("XMbetap2", 2, 4, 1, False, "vdd", "ptop", "ptop"),
    ("XMnsrc", 6, 4, 1, False, "vdd", "ncas", "ptop"),
    ("XMprep", 4, 1, 1, False, "pptat", "pcas", "pcas"),
]
NMOS = [
    ("XMref", 24, 20, 1, False, "refdeg", "ibias", "ibias"),
    ("XMpsink", 24, 20, 1, False, "pdeg", "pbias", "nbias"),
    ("XMbeta1", 8, 2, 1, False, "vss", "core", "core"),
    ("XMbeta2", 64, 2, 4, False, "rbeta", "ptop", "core"),
    ("XMkick", 1, 1, 1, False, "core", "ptop", "kick"),
    ("XMsense", 8, 2, 1, False, "vss", "kick", "core"),
    ("XMpsnk", 16, 2, 1, False, "vss", "pcas", "core"),
    ("XMnrep", 4, 1, 1, False, "nptat", "ncas", "ncas"),
]
# name, W, total L, units in series, first net, last net
RESISTORS = [
    ("XRref", 0.69, 317.8, 8, "vss", "refdeg"),
    ("XRnfilt", 0.69, 100.0, 2, "ibias", "nbias"),
    ("XRpsink", 0.69, 317.8, 8, "pdeg", "vss"),
    ("XRbeta", 0.35, 301.0, 8, "rbeta", "vss"),
    ("XRnptat", 0.35, 904.5, 22, "vss", "nptat"),
    ("XRpptat", 0.35, 502.3, 12, "pptat", "vdd"),
]


def draw_bias(layout, labels=True):
    """Draws the cell bias into layout, with its lower left corner at the origin; returns it and its port boxes."""
    top = layout.create_cell("bias")
    upper = [mos_group(layout, "bias_pmos", PMOS, "p", "vdd"),
             mos_group(layout, "bias_nmos", NMOS, "n", "vss", flip=False)]
    lower = [resistors(layout, "bias_res", RESISTORS),
             capacitors(layout, "bias_caps", [("nbias", "vss"), ("vdd", "pbias")], 25.0, 25.0, 1)]

    nets = sorted({p[0] for _, pins in upper + lower for p in pins},
                  key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else 0, n))
    track_y = {net: -1.0 - PITCH * index for index, net in enumerate(nets)}
    lower_top = min(track_y.values()) - 1.6

    pins = []
    x = 0.0
    for child, child_pins in upper:
        bounds = child.dbbox()
        pins += [p + ("up",) for p in place(top, child, child_pins, x - bounds.left, -bounds.bottom)]
        x += bounds.width() + 2.0
    x = 0.0
    for child, child_pins in lower:
        bounds = child.dbbox()
        pins += [p + ("low",) for p in place(top, child, child_pins, x - bounds.left, lower_top - bounds.top)]
        x += bounds.width() + 2.0

    route(top, pins, track_y, PORTS)
    return top, finish(top, track_y, PORTS, labels)


if __name__ == "__main__":
    write_cell(draw_bias, sys.argv[1] if len(sys.argv) > 1 else "build/layout_bias/bias.gds")
