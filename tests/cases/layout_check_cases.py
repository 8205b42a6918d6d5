# Small layouts for the layout check tests

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}
CONTACT = 0.16
CONTACT_PITCH = 0.36
VIA = 0.19
VIA_PITCH = 0.41
RING = 0.6


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, name, x1, y1, x2, y2, cell=None):
        number, datatype = LAYERS[name]
        target = cell or self.top
        target.shapes(self.layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, name, text, x1, y1, x2, y2):
        number = LAYERS[name][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))

    def cuts(self, name, size, pitch, x1, y1, x2, y2, cell=None):
        """A row or column of cuts centred in a box."""
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2
        bottom = y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = round(left + column * pitch, 3), round(bottom + row * pitch, 3)
                self.rect(name, x, y, x + size, y + size, cell)

    def write(self, folder):
        path = Path(folder) / f"{self.top.name}.gds"
        self.layout.write(str(path))
        print(f"layout cases: wrote {path}", flush=True)


# wide-metal spacing: a wide line and a narrow one beside it

def pair(name, metal, wide, narrow, space, run):
    sheet = Sheet(name)
    sheet.rect(metal, 0, 0, run + 4, wide)
    sheet.rect(metal, 2, wide + space, 2 + run, wide + space + narrow)
    return sheet


def wide_metal_cases():
    yield pair("m1_e_inside", "Metal1", 0.5, 0.2, 0.22, 5.0)
    yield pair("m1_e_outside", "Metal1", 0.5, 0.2, 0.215, 5.0)
    yield pair("m1_e_width_inside", "Metal1", 0.3, 0.2, 0.2, 5.0)
    yield pair("m1_e_width_outside", "Metal1", 0.305, 0.2, 0.2, 5.0)
    yield pair("m1_e_run_inside", "Metal1", 0.5, 0.2, 0.2, 1.0)
    yield pair("m1_e_run_outside", "Metal1", 0.5, 0.2, 0.2, 1.005)
    for level in range(2, 6):
        yield pair(f"m{level}_e_inside", f"Metal{level}", 0.5, 0.2, 0.24, 5.0)
        yield pair(f"m{level}_e_outside", f"Metal{level}", 0.5, 0.2, 0.235, 5.0)
        yield pair(f"m{level}_e_width_inside", f"Metal{level}", 0.39, 0.2, 0.22, 5.0)
        yield pair(f"m{level}_e_width_outside", f"Metal{level}", 0.395, 0.2, 0.22, 5.0)
    for level in (1, 3):
        yield pair(f"m{level}_f_inside", f"Metal{level}", 10.5, 0.5, 0.6, 12.0)
        yield pair(f"m{level}_f_outside", f"Metal{level}", 10.5, 0.5, 0.595, 12.0)
        yield pair(f"m{level}_f_run_inside", f"Metal{level}", 10.5, 0.5, 0.3, 10.0)
        yield pair(f"m{level}_f_run_outside", f"Metal{level}", 10.5, 0.5, 0.3, 10.005)
    yield pair("tm2_br_inside", "TopMetal2", 5.5, 2.0, 5.0, 55.0)
    yield pair("tm2_br_outside", "TopMetal2", 5.5, 2.0, 4.995, 55.0)
    yield pair("tm2_br_run_inside", "TopMetal2", 5.5, 2.0, 3.0, 50.0)
    yield pair("tm2_br_run_outside", "TopMetal2", 5.5, 2.0, 3.0, 50.005)
    yield pair("tm2_br_width_inside", "TopMetal2", 5.0, 2.0, 3.0, 55.0)


# LU.b: a contacted substrate tie and an N+ area beside it

def tie(sheet, x, y, contacted=True):
    sheet.rect("Activ", x, y, x + 1.0, y + 2.0)
    sheet.rect("pSD", x - 0.1, y - 0.1, x + 1.1, y + 2.1)
    sheet.rect("Metal1", x, y, x + 1.0, y + 2.0)
    if contacted:
        sheet.cuts("Cont", CONTACT, CONTACT_PITCH, x + 0.2, y + 0.2, x + 0.8, y + 1.8)


def latchup(name, far_edge, contacted=True, nwell=False):
    sheet = Sheet(name)
    tie(sheet, 0, 0, contacted)
    sheet.rect("Activ", far_edge - 4.0, 0, far_edge, 2.0)
    if nwell:
        sheet.rect("NWell", far_edge - 5.0, -1.0, far_edge + 1.0, 3.0)
    return sheet


def latchup_cases():
    yield latchup("lu_b_inside", 21.0)
    yield latchup("lu_b_outside", 21.005)
    yield latchup("lu_b_uncontacted", 10.0, contacted=False)
    yield latchup("lu_b_nwell", 40.0, nwell=True)


# guard ring around an NMOS

def device(sheet):
    cell = sheet.layout.cell("nmos")
    if cell is None:
        cell = sheet.layout.create_cell("nmos")
        sheet.rect("Activ", 0, 0, 4.0, 1.0, cell)
        sheet.rect("GatPoly", 1.935, -0.3, 2.065, 1.3, cell)
        for left in (0.3, 3.3):
            sheet.rect("Metal1", left, 0.1, left + 0.4, 0.9, cell)
            sheet.cuts("Cont", CONTACT, CONTACT_PITCH, left + 0.05, 0.1, left + 0.35, 0.9, cell)
    return cell


def ring(name, side=20.0, gap=False, contacts="all", net="VSS", outside=False):
    sheet = Sheet(name)
    sheet.top.insert(db.DCellInstArray(device(sheet).cell_index(), db.DTrans(8.0, 9.5)))
    if outside:
        sheet.top.insert(db.DCellInstArray(device(sheet).cell_index(), db.DTrans(side + 6.0, 9.5)))

    # four sides, the top one split where it has a gap
    low, high = -RING, side + RING
    pieces = {"bottom": [(low, low, high, 0)], "left": [(low, 0, 0, side)], "right": [(side, 0, high, side)],
              "top": [(low, side, high, high)]}
    if gap:
        pieces["top"] = [(low, side, side / 2 - 0.5, high), (side / 2 + 0.5, side, high, high)]
    for where, boxes in pieces.items():
        for x1, y1, x2, y2 in boxes:
            sheet.rect("Activ", x1, y1, x2, y2)
            sheet.rect("Metal1", x1, y1, x2, y2)
            sheet.rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
            if contacts == "all" or (contacts == "bottom" and where == "bottom"):
                sheet.cuts("Cont", CONTACT, CONTACT_PITCH, x1 + 0.22, y1 + 0.22, x2 - 0.22, y2 - 0.22)

    # strap the bottom side up to Metal2 and label it
    sheet.rect("Metal2", low, low, high, 0)
    sheet.cuts("Via1", VIA, VIA_PITCH, low + 0.3, low + 0.05, high - 0.3, -0.05)
    if net:
        sheet.label("Metal2", net, low, low, low + 0.6, 0)
    return sheet


def ring_cases():
    yield ring("ring_good")
    yield ring("ring_gap", gap=True)
    yield ring("ring_uncontacted", contacts="none")
    yield ring("ring_sparse_contacts", contacts="bottom")
    yield ring("ring_wrong_net", net="VDD")
    yield ring("ring_unlabelled", net=None)
    yield ring("ring_device_outside", outside=True)


def main():
    folder = globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("layout cases: give the folder with -rd output=FOLDER or as the first argument", file=sys.stderr)
        sys.exit(1)
    Path(folder).mkdir(parents=True, exist_ok=True)

    # draw every case
    for cases in (wide_metal_cases, latchup_cases, ring_cases):
        for sheet in cases():
            sheet.write(folder)

    # an empty top cell
    Sheet("empty").write(folder)


main()
