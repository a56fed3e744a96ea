# Planted layouts for the layout check
import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)

PITCH = 0.6
LENGTH = 0.15
WIDTH = 1.0


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, pair, x1, y1, x2, y2):
        index = self.layout.layer(db.LayerInfo(*pair))
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, text, x, y):
        index = self.layout.layer(db.LayerInfo(*MET1_LABEL))
        self.cell.shapes(index).insert(db.DText(text, x, y))

    # Stack a contact from poly or diffusion up to metal 1 over a square pad
    def contact(self, x, y, bottom=None):
        if bottom is not None:
            self.rect(bottom, x - 0.135, y - 0.135, x + 0.135, y + 0.135)
        self.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(LI1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(MET1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # Land local interconnect on metal 1
    def landing(self, x, y):
        self.rect(LI1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(MET1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # Join metal 1 to metal 2
    def via(self, x, y):
        self.rect(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def write(self, folder):
        path = os.path.join(folder, self.cell.name + ".gds")
        self.layout.write(path)
        return path


# Draw a row of fingers from x0, one letter a finger. A gates are strapped to a
# metal 1 bus below the row, B gates to one above, and D gates are left floating.
def row(sheet, pattern, x0, names):
    count = len(pattern)
    sheet.rect(DIFF, x0 - 0.3, 0.0, x0 + count * PITCH, WIDTH)

    # Contact every source and drain stripe on local interconnect
    for index in range(count + 1):
        x = x0 - 0.05 + index * PITCH
        sheet.rect(LICON, x - 0.085, 0.2, x + 0.085, WIDTH - 0.2)
        sheet.rect(LI1, x - 0.085, 0.15, x + 0.085, WIDTH - 0.15)

    reach = {"A": (-0.75, WIDTH + 0.13), "B": (-0.13, WIDTH + 0.75), "D": (-0.13, WIDTH + 0.13)}
    spans = {}
    for index, mark in enumerate(pattern):
        x = x0 + 0.25 + index * PITCH
        low, high = reach[mark]
        sheet.rect(POLY, x - LENGTH / 2, low, x + LENGTH / 2, high)
        if mark == "A":
            sheet.contact(x, -0.6, POLY)
        elif mark == "B":
            sheet.contact(x, WIDTH + 0.6, POLY)
        else:
            continue
        first, last = spans.get(mark, (x, x))
        spans[mark] = (min(first, x), max(last, x))

    # Run the gate buses and label them
    for mark, y in (("A", -0.6), ("B", WIDTH + 0.6)):
        if mark not in spans:
            continue
        first, last = spans[mark]
        sheet.rect(MET1, first - 0.15, y - 0.15, last + 0.15, y + 0.15)
        sheet.label(names[mark], (first + last) / 2, y)
    return x0 - 0.3, x0 + count * PITCH


# Draw a tap ring with contacts and a metal 1 frame, leaving out the tap
# (but not the metal) over the gap {x1 y1 x2 y2} when one is given. An n
# ring is n+ tap in an n-well that fills it.
def ring(sheet, x1, y1, x2, y2, gap=None, bar=0.5, kind="p", net="VSS"):
    bars = [(x1, y1, x2, y1 + bar), (x1, y2 - bar, x2, y2), (x1, y1, x1 + bar, y2), (x2 - bar, y1, x2, y2)]
    if kind == "n":
        sheet.rect(NWELL, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    tap = db.Region()
    for box in bars:
        tap.insert(db.DBox(*box).to_itype(sheet.layout.dbu))
        sheet.rect(LI1, *box)
        sheet.rect(MET1, *box)
        if kind == "n":
            sheet.rect(NSDM, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
    if gap is not None:
        tap -= db.Region(db.DBox(*gap).to_itype(sheet.layout.dbu))
    index = sheet.layout.layer(db.LayerInfo(*TAP))
    sheet.cell.shapes(index).insert(tap)

    # Contact the bars away from the corners and the gap
    for x in (x1 + bar / 2, x2 - bar / 2):
        y = y1 + 1.0
        while y < y2 - 1.0:
            if gap is None or not (gap[0] <= x <= gap[2] and gap[1] - 0.3 <= y <= gap[3] + 0.3):
                sheet.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                sheet.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            y += 0.5
    for y in (y1 + bar / 2, y2 - bar / 2):
        x = x1 + 1.0
        while x < x2 - 1.0:
            sheet.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            sheet.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            x += 0.5
    sheet.label(net, x1 + bar / 2, (y1 + y2) / 2)


# Draw a row with a ring around it and an unguarded load row in line beyond it
def planted(name, pattern, names, guarded=True, gap=False):
    sheet = Sheet(name)
    left, right = row(sheet, pattern, 0.0, names)
    x1, y1, x2, y2 = left - 1.2, -1.6, right + 1.2, WIDTH + 1.6
    if guarded:
        ring(sheet, x1, y1, x2, y2, gap=(x2 - 0.6, 0.2, x2 + 0.1, 0.8) if gap else None)
    row(sheet, "AAAA", x2 + 4.0, {"A": "LOAD"})
    return sheet


# Draw a common-gate pair row from x0, one letter an island of p+ diffusion.
# An A or B island holds two fingers with their sources on the outer
# stripes, run down to the A bus or up to the B bus on metal 1, and their
# drain on the floating middle stripe. Every A and B gate is on one poly
# strap above the row and no label. A D island holds one floating finger.
# A bus is labelled only when names gives it a name. Returns the ends of
# the row and the x of the A sources.
def common_gate_row(sheet, pattern, x0, names):
    stripe = x0
    gates, sources = [], {"A": [], "B": []}
    for mark in pattern:
        fingers = 1 if mark == "D" else 2
        last = stripe + fingers * PITCH
        sheet.rect(DIFF, stripe - 0.25, 0.0, last + 0.25, WIDTH)
        sheet.rect(PSDM, stripe - 0.375, -0.125, last + 0.375, WIDTH + 0.125)
        for index in range(fingers + 1):
            x = stripe + index * PITCH
            low, high = 0.15, WIDTH - 0.15
            if mark != "D" and index != 1:
                sources[mark].append(x)
                low, high = (-0.75, high) if mark == "A" else (low, WIDTH + 1.15)
            sheet.rect(LICON, x - 0.085, 0.2, x + 0.085, WIDTH - 0.2)
            sheet.rect(LI1, x - 0.085, low, x + 0.085, high)
        for index in range(fingers):
            x = stripe + 0.3 + index * PITCH
            top = WIDTH + 0.13 if mark == "D" else WIDTH + 0.5
            sheet.rect(POLY, x - LENGTH / 2, -0.13, x + LENGTH / 2, top)
            if mark != "D":
                gates.append(x)
        stripe = last + 1.1

    # Strap the pair gates and run the source buses
    if gates:
        sheet.rect(POLY, min(gates) - LENGTH / 2, WIDTH + 0.35, max(gates) + LENGTH / 2, WIDTH + 0.5)
    for mark, y in (("A", -0.6), ("B", WIDTH + 1.0)):
        if not sources[mark]:
            continue
        for x in sources[mark]:
            sheet.landing(x, y)
        first, last = min(sources[mark]), max(sources[mark])
        sheet.rect(MET1, first - 0.15, y - 0.15, last + 0.15, y + 0.15)
        if names.get(mark):
            sheet.label(names[mark], (first + last) / 2, y)
    return x0 - 0.25, stripe - 1.1 + 0.25, sources["A"]


# Draw a common-gate pair in an n ring, with a stray A device out beyond
# the ring on request. The stray device carries no label of its own, so it
# is on INP only through the metal 2 run to the A bus.
def common_gate(name, pattern, guarded=True, stray=False):
    sheet = Sheet(name)
    names = {"A": "INP", "B": "INN"}
    left, right, a_sources = common_gate_row(sheet, pattern, 0.0, names)
    x1, y1, x2, y2 = left - 1.2, -1.6, right + 1.2, WIDTH + 2.5
    if guarded:
        ring(sheet, x1, y1, x2, y2, kind="n", net="VDD")
    if stray:
        _, _, stray_sources = common_gate_row(sheet, "A", x2 + 3.0, {})
        start, end = max(a_sources), min(stray_sources)
        sheet.rect(MET1, start, -0.75, right + 0.45, -0.45)
        sheet.via(right + 0.3, -0.6)
        sheet.via(end - 0.4, -0.6)
        sheet.rect(MET1, end - 0.56, -0.75, end, -0.45)
        sheet.rect(MET2, right + 0.14, -0.76, end - 0.24, -0.44)
    return sheet


COMMON_GATE_CASES = {
    "cg_clean": ("DABBAD", True, False),
    "cg_no_ring": ("DABBAD", False, False),
    "cg_abab": ("DABABD", True, False),
    "cg_no_dummy": ("DABBA", True, False),
    "cg_stray": ("DABBAD", True, True),
}

CASES = {
    "clean_pair": ("DAABBBBAAD", {"A": "INN", "B": "INP"}, True, False),
    "clean_single": ("AAAAAA", {"A": "RFIN"}, True, False),
    "no_ring": ("AAAAAA", {"A": "RFIN"}, False, False),
    "ring_gap": ("AAAAAA", {"A": "RFIN"}, True, True),
    "no_dummy": ("DAABBBBAA", {"A": "INN", "B": "INP"}, True, False),
    "abab": ("DABABD", {"A": "INN", "B": "INP"}, True, False),
}


def main(argv):
    if len(argv) != 1:
        print("usage: plant.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)
    for name, (pattern, names, guarded, gap) in CASES.items():
        path = planted(name, pattern, names, guarded, gap).write(folder)
        print(f"plant: wrote {path} ({pattern}{'' if guarded else ', no ring'}{', ring gap' if gap else ''})")
    for name, (pattern, guarded, stray) in COMMON_GATE_CASES.items():
        path = common_gate(name, pattern, guarded, stray).write(folder)
        print(f"plant: wrote {path} (common gate {pattern}{'' if guarded else ', no ring'}{', stray INP device' if stray else ''})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
