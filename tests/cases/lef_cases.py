# Small layouts for the LEF writer tests

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Metal1": 8, "Metal2": 10, "Metal5": 67, "TopMetal1": 126}
PIN, LABEL = 2, 25

# port, layer, pin box in um; every box lies on a metal bar of the same layer
PORTS = [
    ("RFIN", "Metal5", (0.0, 18.0, 2.0, 20.0)),
    ("RFOUT1", "TopMetal1", (0.0, 8.0, 3.0, 11.0)),
    ("RFOUT2", "TopMetal1", (27.0, 8.0, 30.0, 11.0)),
    ("VDD", "TopMetal1", (0.0, 14.0, 3.0, 16.0)),
    ("VSS", "Metal5", (0.0, 0.0, 2.0, 2.0)),
]


def draw(name, ports=PORTS, cell="cscd", pin_box=True, off_metal=None, offset=(0.0, 0.0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    child = layout.create_cell("inner")

    # a bar under each pin, across the block
    for port, layer, (x1, y1, x2, y2) in PORTS:
        top.shapes(layout.layer(LAYERS[layer], 0)).insert(db.DBox(0.0, y1, 30.0, y2))

    # Metal1 and Metal2 inside a subcell, which the abstract must flatten
    child.shapes(layout.layer(LAYERS["Metal1"], 0)).insert(db.DBox(5.0, 3.0, 25.0, 5.0))
    child.shapes(layout.layer(LAYERS["Metal2"], 0)).insert(db.DBox(10.0, 3.0, 12.0, 17.0))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, False, 0.0, 0.0)))

    # pins and labels in the top cell
    for port, layer, (x1, y1, x2, y2) in ports:
        if port == off_metal:
            y1, y2 = y1 - 3.0, y2 - 3.0
        if pin_box:
            top.shapes(layout.layer(LAYERS[layer], PIN)).insert(db.DBox(x1, y1, x2, y2))
        top.shapes(layout.layer(LAYERS[layer], LABEL)).insert(db.DText(port, (x1 + x2) / 2, (y1 + y2) / 2))
    # move the block away from the origin
    top.transform(db.DTrans(db.DVector(*offset)))
    layout.write(str(folder / f"{name}.gds"))
    print(f"lef cases: wrote {name}.gds")


folder = Path(globals().get("output") or sys.argv[1])
folder.mkdir(parents=True, exist_ok=True)
draw("good")
draw("moved", offset=(-10.0, -5.0))
draw("no_vss", ports=PORTS[:-1])
draw("foreign_label", ports=PORTS + [("EN", "Metal5", (28.0, 18.0, 30.0, 20.0))])
draw("no_pin_box", pin_box=False)
draw("off_metal", off_metal="RFOUT2")
draw("other_cell", cell="mixer")
(folder / "garbled.gds").write_bytes(b"not a GDS stream\n" * 8)
