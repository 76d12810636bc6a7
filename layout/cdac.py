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

# array bus, driver stub
JUMPERS = [(f"bp{bit}", f"bp{bit}") for bit in range(9)] + [("ref", "ref"), ("vss", "vss_top")]
PORTS = ["top"] + [f"b{bit}" for bit in range(8, -1, -1)] + ["vref", "vddd", "vss"]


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

    # bottom plates, ref and the dummies' vss: straight up from each stub to its bus
    for bus, stub in JUMPERS:
        x, y, _ = row.ports[stub]
        bus_y = array_y + array.ports[bus][1]
        cdac.wire("met3", [(row_x + x, y), (row_x + x, bus_y)], JUMPER)
        cdac.via(row_x + x, bus_y, "met2", "met3")

    for name in PORTS:
        canvas, x0, y0 = (array, 0, array_y) if name == "top" else (row, row_x, 0)
        x, y, layer = canvas.ports[name]
        cdac.label(layer, name, x0 + x, y0 + y + (150 if y == 0 else -150 if name != "top" else 0))

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
