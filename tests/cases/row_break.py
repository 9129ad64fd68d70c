"""Write broken copies of a built cell GDS for tests/row.test."""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "klayout"))
from row_check import LAYERS, POWER_PINS, read_row  # noqa: E402


class Copy:
    def __init__(self, source, row):
        self.layout = db.Layout()
        self.layout.read(source)
        self.top = self.layout.top_cells()[0]
        self.top.flatten(True)
        self.row = row
        self.note = None
        boundary = db.Region(self.top.shapes(self.index("boundary"))).bbox()
        self.width = boundary.right

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def um(self, value):
        return "%.3f" % (value * self.layout.dbu)

    def index(self, key):
        return self.layout.layer(*LAYERS[key])

    def add(self, key, x1, y1, x2, y2):
        self.top.shapes(self.index(key)).insert(db.Box(x1, self.dbu(y1), x2, self.dbu(y2)))

    def cut(self, key, box):
        shapes = self.top.shapes(self.index(key))
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)

    def signal_label(self):
        found = []
        shapes = self.top.shapes(self.index("metal1_text"))
        for shape in shapes.each():
            if shape.is_text() and shape.text_string not in POWER_PINS:
                found.append((shape.text_string, shape))
        return sorted(found, key=lambda item: item[0])[0][1]

    def contact(self, centre_y, site):
        first = self.dbu(self.row["tie_first"] + self.row["tie_contact"] / 2)
        wanted = db.Point(first + site * self.dbu(self.row["tie_pitch"]), self.dbu(centre_y))
        for shape in self.top.shapes(self.index("cont")).each():
            if shape.bbox().center() == wanted:
                return shape
        raise SystemExit("no tie contact at site %d" % site)

    # Breakages

    def wide(self, amount):
        extra = self.dbu(amount)
        old = self.width
        self.width += extra
        boundary = self.top.shapes(self.index("boundary"))
        boundary.clear()
        boundary.insert(db.Box(0, 0, self.width, self.dbu(self.row["height"])))
        for key in ("metal1", "metal1_pin"):
            for band in ("rail_vss", "rail_vdd"):
                self.add(key, old, *self.band_up_to(band, self.width))
        over = self.dbu(self.row["nwell_over"])
        self.add("nwell", old, *self.band_up_to("nwell", self.width + over))
        over = self.dbu(self.row["psd_over"])
        for band in ("psd_pmos", "psd_tie"):
            self.add("psd", old, *self.band_up_to(band, self.width + over))
        for band in ("tie_vss", "tie_vdd"):
            self.add("activ", old, *self.band_up_to(band, self.width))

    def band_up_to(self, band, right):
        low, high = self.row[band]
        return low, right, high

    def psd_cut(self, amount):
        low, high = self.row["psd_pmos"]
        right = self.width + self.dbu(self.row["psd_over"])
        self.cut("psd", db.Box(right - self.dbu(amount), self.dbu(low), right, self.dbu(high)))

    def nwell_short(self, amount):
        low, high = self.row["nwell"]
        left = -self.dbu(self.row["nwell_over"])
        self.cut("nwell", db.Box(left, self.dbu(low), left + self.dbu(amount), self.dbu(high)))

    def label_off(self, amount):
        label = self.signal_label()
        label.text = label.text.moved(self.dbu(amount), 0)

    def label_gone(self, amount):
        label = self.signal_label()
        point = db.Point(label.text.x, label.text.y)
        pins = db.Region(self.top.shapes(self.index("metal1_pin"))).merged()
        for polygon in pins.each():
            if polygon.inside(point):
                outline = polygon.bbox()
                self.note = "x %s..%s y %s..%s\n" % (self.um(outline.left), self.um(outline.right),
                                                     self.um(outline.bottom), self.um(outline.top))
                break
        else:
            raise SystemExit("no pin shape under label %s" % label.text_string)
        label.delete()

    def pin_high(self, amount):
        label = self.signal_label().text
        point = db.Point(label.x, label.y)
        ceiling = self.dbu(self.row["rail_vdd"][0] - self.row["pin_clear"])
        shapes = self.top.shapes(self.index("metal1_pin"))
        for shape in shapes.each():
            if shape.is_box() and shape.box.contains(point):
                box = shape.box
                shape.box = db.Box(box.left, box.bottom, box.right, ceiling + self.dbu(amount))
                return
        raise SystemExit("no pin box under label %s" % label.string)

    def contact_off(self, amount):
        shape = self.contact(0.0, 1)
        shape.box = shape.box.moved(self.dbu(amount), 0)

    def contact_gone(self, amount):
        self.contact(self.row["height"], int(amount)).delete()

    def no_boundary(self, amount):
        self.top.shapes(self.index("boundary")).clear()

    def second_top(self, amount):
        self.layout.create_cell(self.top.name + "_extra")

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)

        # where the checker must place its failure, for the test to compare
        if self.note is not None:
            with open(os.path.join(os.path.dirname(path), "unlabelled.txt"), "w") as handle:
                handle.write(self.note)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--row", required=True)
    parser.add_argument("source")
    parser.add_argument("folder", help="each copy goes to FOLDER/MODE/CELL.gds")
    parser.add_argument("modes", nargs="+", help="MODE=AMOUNT in um, or MODE")
    arguments = parser.parse_args()

    row = read_row(arguments.row)
    cell = os.path.basename(arguments.source)
    for spec in arguments.modes:
        mode, _, amount = spec.partition("=")
        copy = Copy(arguments.source, row)
        getattr(copy, mode)(float(amount or 0))
        copy.write(os.path.join(arguments.folder, spec, cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
