"""Gain decoder of the gain stage (cells/gain_decode.spice), static CMOS drawn on sky130."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tech import write_cell  # noqa: E402
from opamp import PITCH, finish, mos_group, place, route  # noqa: E402

PORTS = ["vdd", "vss", "g0", "g1", "g2",
         "sel_1", "sel_5", "sel_10", "sel_50", "sel_100",
         "sel_1_b", "sel_5_b", "sel_10_b", "sel_50_b", "sel_100_b"]

# inverters n 0.42 p 0.84 for balanced edges, nand3 pull-down 3x wide for the stack
INVERTER_N = 0.42
INVERTER_P = 0.84
NAND_N = 1.26
NAND_P = 0.84
LENGTH = 0.15

# select, and the inputs of its nand3 besides sel_100_b
TERMS = {"1": ("g1_b", "g0_b"), "5": ("g1_b", "g0"), "10": ("g1", "g0_b"), "50": ("g1", "g0")}


def inverter(name, gate, output):
    n = (f"Xinv_{name}_n", INVERTER_N, LENGTH, 1, False, "vss", output, gate)
    p = (f"Xinv_{name}_p", INVERTER_P, LENGTH, 1, False, "vdd", output, gate)
    return [n], [p]


def nand3(select, gates):
    output = f"sel_{select}_b"
    inner = [output, f"nand_{select}_x", f"nand_{select}_y", "vss"]
    n = [(f"Xnand_{select}_n{part}", NAND_N, LENGTH, 1, False, inner[index + 1], inner[index], gate)
         for index, (part, gate) in enumerate(zip("abc", gates))]
    p = [(f"Xnand_{select}_p{part}", NAND_P, LENGTH, 1, False, "vdd", output, gate)
         for part, gate in zip("abc", gates)]
    return n, p


def devices():
    nmos, pmos = [], []

    # the g2 inverter output is sel_100_b itself
    for name, gate, output in (("g0", "g0", "g0_b"), ("g1", "g1", "g1_b"), ("g2", "g2", "sel_100_b")):
        n, p = inverter(name, gate, output)
        nmos += n
        pmos += p
    for select, (first, second) in TERMS.items():
        for n, p in (nand3(select, ("sel_100_b", first, second)),
                     inverter(select, f"sel_{select}_b", f"sel_{select}")):
            nmos += n
            pmos += p
    n, p = inverter("100", "sel_100_b", "sel_100")
    return nmos + n, pmos + p


def draw_gain_decode(layout, labels=True):
    """Draws the cell gain_decode, with its lower left corner at the origin; returns it and its port boxes.

    Both rings sit above the channel, because pins 0.65 apart at l=0.15 are too close for the
    met3 risers of a row below it.
    """
    top = layout.create_cell("gain_decode")
    nmos, pmos = devices()
    upper = [mos_group(layout, "decode_pmos", pmos, "p", "vdd"),
             mos_group(layout, "decode_nmos", nmos, "n", "vss", flip=False)]

    nets = sorted({p[0] for _, pins in upper for p in pins},
                  key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else 0, n))
    track_y = {net: -1.0 - PITCH * index for index, net in enumerate(nets)}

    pins = []
    x = 0.0
    for child, child_pins in upper:
        bounds = child.dbbox()
        pins += [p + ("up",) for p in place(top, child, child_pins, x - bounds.left, -bounds.bottom)]
        x += bounds.width() + 2.0

    route(top, pins, track_y, PORTS)
    return top, finish(top, track_y, PORTS, labels)


if __name__ == "__main__":
    write_cell(draw_gain_decode, sys.argv[1] if len(sys.argv) > 1 else "build/layout_decode/gain_decode.gds")
