"""Area of each block: the drawn cells measured from their GDS, the rest estimated.

Run as `python3 -m bodia.area` after `make layout`; the layouts are read with the klayout module
under $PYTHON_EXE. It prints the datasheet's area table as
reStructuredText. A cell that is not drawn is estimated as the sum of its devices' drawn-size
areas (w times l) times the packing factor of the drawn INA's resistor array, which is measured
here from the INA's layout less its three drawn op-amps.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LAYOUT = ROOT / "build" / "layout"

DEVICE = re.compile(r"sky130_fd_pr__(\w+)")
SIZE = re.compile(r"\b([wWlL])=([0-9.eE+-]+)")

# block: drawn cells in it (by count), then cells that are not drawn
BLOCKS = {
    "ina": ({"ina": 1}, []),
    "pga": ({"pga": 1}, []),
    "lpf": ({"lpf": 1}, []),
    "servo": ({"opamp": 1}, ["servo_net"]),
    "bias": ({"bias": 1}, []),
    "settle_ctl": ({}, ["settle_ctl"]),
}

MEASURE = """\
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox()
    print(path, box.width(), box.height())
"""


class AreaError(Exception):
    pass


def device_area(cell):
    """Sum of w times l over a leaf cell's devices, in um2."""
    path = CELLS / f"{cell}.spice"
    if not path.is_file():
        raise AreaError(f"{path}: no such cell")
    total = 0.0
    for line in path.read_text().splitlines():
        text = line.split("$")[0]
        if not text[:1] in ("x", "X") or not DEVICE.search(text):
            continue
        size = {key.lower(): float(value) for key, value in SIZE.findall(text)}
        if "w" not in size or "l" not in size:
            raise AreaError(f"{path}: a device has no w or l: {line.strip()}")
        total += size["w"] * size["l"]
    return total


def drawn_sizes(cells, python):
    """Bounding box of each drawn cell's top cell, in um."""
    paths = [LAYOUT / f"{cell}.gds" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise AreaError(f"missing layout (run make layout): {', '.join(missing)}")
    result = subprocess.run([python, "-c", MEASURE, *map(str, paths)], capture_output=True, text=True)
    if result.returncode != 0:
        raise AreaError(f"reading the layouts failed: {result.stderr.strip()}")
    sizes = {}
    for line in result.stdout.splitlines():
        path, width, height = line.split()
        sizes[pathlib.Path(path).stem] = (float(width), float(height))
    if set(sizes) != set(cells):
        raise AreaError(f"expected layouts of {sorted(cells)}, read {sorted(sizes)}")
    return sizes


def table(python):
    drawn = drawn_sizes(sorted({"opamp"} | {cell for measured, _ in BLOCKS.values() for cell in measured}), python)
    drawn_area = {cell: width * height for cell, (width, height) in drawn.items()}

    # the INA's resistor array, as drawn, against its devices' own area
    packing = (drawn_area["ina"] - 3 * drawn_area["opamp"]) / device_area("ina_rnet")

    rows = []
    for block, (measured, estimated) in BLOCKS.items():
        area = sum(count * drawn_area[cell] for cell, count in measured.items())
        area += sum(packing * device_area(cell) for cell in estimated)
        if not estimated:
            how = "drawn, measured"
        elif not measured:
            how = "estimated"
        else:
            how = f"{' and '.join(measured)} drawn, {', '.join(estimated)} estimated"
        rows.append((block, area / 1e6, how))
    return packing, rows


def main():
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    try:
        packing, rows = table(python)
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Block")
    print("     - Area, mm2")
    print("     - Source")
    for block, area, how in rows:
        print(f"   * - {block}")
        print(f"     - {area:.3f}")
        print(f"     - {how}")
    print(f"   * - total, without top-level wiring")
    print(f"     - {sum(area for _, area, _ in rows):.3f}")
    print(f"     - packing factor {packing:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
