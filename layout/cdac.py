"""One side's array (design/cdac.spice): the units above, the driver row along the bottom edge.
Usage: $PYTHON_EXE layout/cdac.py build/layout/cdac.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import capacitors
import drivers
from devices import Canvas

GAP = 1000          # driver row's top edge to the array's bottom edge
JUMPER = 400        # met3 from each stub up to its bus, as wide as the stubs

BUSES = [f"bp{bit}" for bit in range(9)] + ["ref"]
PINS = [f"b{bit}" for bit in range(8, -1, -1)] + ["vref", "vddd", "vss"]


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cdac = Canvas(layout, "cdac")
    array = capacitors.draw(layout)
    row = drivers.draw(layout)

    # both centred on the array's axis, the row 10 nm aligned
    width = array.bbox().width()
    row_x = (width - row.bbox().width()) // 20 * 10
    array_y = row.bbox().height() + GAP
    cdac.place(row, row_x, 0)
    cdac.place(array, 0, array_y)

    # bottom plates and ref: straight up from each stub to its bus
    for bus in BUSES:
        x, y, _ = row.ports[bus]
        bus_y = array_y + array.ports[bus][1]
        cdac.wire("met3", [(row_x + x, y), (row_x + x, bus_y)], JUMPER)
        cdac.via(row_x + x, bus_y, "met2", "met3")

    # ports: the top plate's pad, and the row's pins 150 nm in from its bottom edge
    x, y, layer = array.ports["top"]
    cdac.label(layer, "top", x, array_y + y)
    for name in PINS:
        x, y, layer = row.ports[name]
        cdac.label(layer, name, row_x + x, y + 150)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
