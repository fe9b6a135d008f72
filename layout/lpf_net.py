import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tech import box, cut_array, rect, stack, write_cell  # noqa: E402
from resistor import HEAD, res_high_po, res_implants  # noqa: E402
from devices import mim  # noqa: E402

# resistor segments: each 2033 um unit of cells/lpf_net.spice is eight of them in series
SEGMENT_WIDTH = 0.35
SEGMENT_LENGTH = 254.125
SEGMENTS = 8
PITCH = SEGMENT_WIDTH + 1.01
DUMMIES = 2

# name, units, first net, last net, in row order
RESISTORS = [
    ("r1", 12, "in", "x"),
    ("r2", 12, "x", "out"),
    ("r3", 6, "x", "m"),
]

TRACK = 1.0
SPACE = 0.6
LEVELS = {"in": 1, "x": 2, "out": 3, "m": 4}
RING = 0.6
RING_GAP = 2.0

# MIM units: columns, rows, unit size and the gaps between them
COLUMNS = 10
ROWS = 9
UNIT = 29.0
GAP_X = 5.2
GAP_Y = 3.5
PLATE = 0.2
STUB = 4.0

# bottom plates reach met3 tracks in the column gaps and top plates met4 tracks in the row gaps;
# every met3 piece that is not a unit's own plate stays 1.34 um from capm (capm.11)
CAPM_CLEAR = 1.34
LINE = 1.0
LINE_SPACE = 0.5
EXIT = 8.0


def c2_units():
    """C2 units in pairs that are point-symmetric about the array centre, two in each row."""
    units = set()
    for row in range(ROWS):
        first = (2 * row + 4) % 5
        units.add((first, row))
        units.add((first + 5, row))
    return units


def segment_x(index):
    return round(index * PITCH, 3)


def level_y(level):
    top = -HEAD - SPACE - (level - 1) * (SPACE + TRACK)
    return top - TRACK, top


def resistor_row(cell, dx, dy):
    """Resistor segments with their terminals at the bottom, p-tap guard ring; returns the port boxes."""
    chains = []
    index = DUMMIES
    for name, units, first, last in RESISTORS:
        count = units * SEGMENTS
        chains.append((list(range(index, index + count)), first, last))
        index += count
    total = index + DUMMIES

    heads = []
    for segment in range(total):
        heads.append(res_high_po(cell, dx + segment_x(segment), dy, SEGMENT_WIDTH, SEGMENT_LENGTH, implants=False))
    row_left = dx
    row_right = dx + segment_x(total - 1) + SEGMENT_WIDTH
    res_implants(cell, box(row_left, dy - HEAD, row_right, dy + SEGMENT_LENGTH + HEAD))

    # series joins alternate top and bottom, so both ends of a resistor are at the bottom
    terminals = {}
    for segments, first, last in chains:
        for position in range(len(segments) - 1):
            side = 1 if position % 2 == 0 else 0
            a, b = heads[segments[position]][side], heads[segments[position + 1]][side]
            rect(cell, "met1", a.left, a.bottom, b.right, a.top)
        for net, segment in ((first, segments[0]), (last, segments[-1])):
            terminals.setdefault(net, []).append(heads[segment][0])

    # bottom tracks
    ports = {}
    deepest = max(LEVELS.values())
    inner = box(row_left - RING_GAP, dy + level_y(deepest)[0] - RING_GAP,
                row_right + RING_GAP, dy + SEGMENT_LENGTH + HEAD + RING_GAP)
    outer = inner.enlarged(RING, RING)
    exit_x = outer.left - 1.5
    for net, level in LEVELS.items():
        low, high = (dy + y for y in level_y(level))
        right = max(head.right for head in terminals[net])
        rect(cell, "met2", exit_x, low, right, high)
        for head in terminals[net]:
            rect(cell, "met1", head.left, low, head.right, head.top)
            cut_array(cell, "via", box(head.left, low, head.right, high))
        ports[net] = box(exit_x, low, exit_x + 1.0, high)

    # guard ring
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
    for side in (0, 1):
        rect(cell, "met1", outer.left, heads[0][side].bottom, heads[DUMMIES - 1][side].right, heads[0][side].top)
        rect(cell, "met1", heads[-DUMMIES][side].left, heads[-1][side].bottom, outer.right, heads[-1][side].top)

    ports["ring"] = sides[0]
    return ports, outer


def unit_origin(column, row):
    return round(column * (UNIT + GAP_X), 3), round(row * (UNIT + GAP_Y), 3)


def capacitor_array(cell):
    """C1 (x over vss) and C2 (m over out) units interleaved in one array; returns the port boxes."""
    width = unit_origin(COLUMNS - 1, 0)[0] + UNIT
    height = unit_origin(0, ROWS - 1)[1] + UNIT
    c2 = c2_units()

    # the line of each gap nearer a unit is the one that unit reaches
    vss_x = [unit_origin(column, 0)[0] + UNIT + CAPM_CLEAR for column in range(COLUMNS)]
    out_x = [unit_origin(column, 0)[0] - CAPM_CLEAR - LINE for column in range(COLUMNS)]
    x_y = [unit_origin(0, row)[1] + UNIT + LINE_SPACE for row in range(ROWS)]
    m_y = [unit_origin(0, row)[1] - LINE_SPACE - LINE for row in range(ROWS)]

    x_trunk = -CAPM_CLEAR - LINE - 1.66 - LINE
    m_trunk = width + 3.0
    vss_bus = height + 2.0
    out_bus = -3.0 - LINE / 2 - 0.5

    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = unit_origin(column, row)
            mim(cell, x, y, UNIT, UNIT)
            rect(cell, "met3", x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
            rect(cell, "met4", x, y, x + UNIT, y + UNIT)
            middle_x = x + UNIT / 2
            middle_y = y + UNIT / 2
            if (column, row) in c2:
                rect(cell, "met4", middle_x - STUB / 2, m_y[row], middle_x + STUB / 2, y)
                rect(cell, "met3", out_x[column], middle_y - STUB / 2, x - PLATE, middle_y + STUB / 2)
            else:
                rect(cell, "met4", middle_x - STUB / 2, y + UNIT, middle_x + STUB / 2, x_y[row] + LINE)
                rect(cell, "met3", x + UNIT + PLATE, middle_y - STUB / 2, vss_x[column] + LINE, middle_y + STUB / 2)

    # met3 lines and buses
    for left in vss_x:
        rect(cell, "met3", left, 0.0, left + LINE, vss_bus + LINE)
    for left in out_x:
        rect(cell, "met3", left, out_bus, left + LINE, height)
    rect(cell, "met3", x_trunk - EXIT, vss_bus, vss_x[-1] + LINE, vss_bus + LINE)
    rect(cell, "met3", x_trunk - EXIT, out_bus, out_x[-1] + LINE, out_bus + LINE)

    # met4 lines and trunks
    for bottom in x_y:
        rect(cell, "met4", x_trunk, bottom, width, bottom + LINE)
    for bottom in m_y:
        rect(cell, "met4", 0.0, bottom, m_trunk + LINE, bottom + LINE)
    rect(cell, "met4", x_trunk, x_y[0], x_trunk + LINE, x_y[-1] + LINE)
    rect(cell, "met4", m_trunk, m_y[0], m_trunk + LINE, m_y[-1] + LINE)

    # exits on met4 at the left
    left = x_trunk - EXIT
    rect(cell, "met4", left, x_y[0], x_trunk, x_y[0] + LINE)
    rect(cell, "met4", left, m_y[0], 0.0, m_y[0] + LINE)
    for bus in (vss_bus, out_bus):
        rect(cell, "met4", left, bus, left + 2.0, bus + LINE)
        cut_array(cell, "via3", box(left, bus, left + 2.0, bus + LINE))
    ports = {
        "x_cap": box(left, x_y[0], left + 1.0, x_y[0] + LINE),
        "m_cap": box(left, m_y[0], left + 1.0, m_y[0] + LINE),
        "vss_cap": box(left, vss_bus, left + 1.0, vss_bus + LINE),
        "out_cap": box(left, out_bus, left + 1.0, out_bus + LINE),
    }
    return ports, box(left, out_bus, m_trunk + LINE, vss_bus + LINE)


def draw_lpf_net(layout):
    """The low-pass network: the resistor row under the MIM array; returns the cell and its port boxes.

    Port boxes are on met2 (in, x, out, m), met1 (ring) and met4 (the array's nets, named NET_cap).
    """
    cell = layout.create_cell("lpf_net")
    ports, array = capacitor_array(cell)

    # the resistor row centred under the array
    row_width = segment_x(DUMMIES * 2 + SEGMENTS * sum(r[1] for r in RESISTORS) - 1) + SEGMENT_WIDTH
    row_height = SEGMENT_LENGTH + 2 * HEAD
    units_width = unit_origin(COLUMNS - 1, 0)[0] + UNIT
    units_height = unit_origin(0, ROWS - 1)[1] + UNIT
    dx = round((units_width - row_width) / 2 / 0.005) * 0.005
    dy = round((units_height - row_height) / 2 / 0.005) * 0.005 + HEAD
    row_ports, _ = resistor_row(cell, dx, dy)
    ports.update(row_ports)
    return cell, ports


def c2_centroid_offset():
    """Distance between the centroids of C1 and C2, in units of the array pitch (zero when common-centroid)."""
    c2 = c2_units()
    c1 = [(c, r) for c in range(COLUMNS) for r in range(ROWS) if (c, r) not in c2]
    mean = lambda units, axis: sum(u[axis] for u in units) / len(units)  # noqa: E731
    return max(abs(mean(c1, axis) - mean(list(c2), axis)) for axis in (0, 1))


if __name__ == "__main__":
    write_cell(draw_lpf_net, sys.argv[1] if len(sys.argv) > 1 else "build/layout_lpf_net/lpf_net.gds")
    print(f"C2 units {len(c2_units())}, centroid offset {c2_centroid_offset():.3g}")
