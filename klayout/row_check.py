"""Check built cell GDS files against the row numbers held in tcl/row.tcl."""
import argparse
import os
import re
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "psd": (14, 0),
    "nwell": (31, 0),
    "boundary": (189, 4),
}
POWER_PINS = {"VDD": "rail_vdd", "VSS": "rail_vss"}
LABEL_TOLERANCE = 0.005

ROW_NUMBERS = {
    "height": 1, "site": 1,
    "rail_vss": 2, "rail_vdd": 2, "tie_vss": 2, "tie_vdd": 2,
    "tie_contact": 1, "tie_pitch": 1, "tie_first": 1,
    "nwell": 2, "nwell_over": 1, "psd_pmos": 2, "psd_tie": 2, "psd_over": 1,
    "pin_pitch": 1, "pin_clear": 1,
}
NUMBER = r"-?\d+(?:\.\d+)?"
VARIABLE_LINE = re.compile(
    r"^variable\s+(\w+)\s+(?:(%s)|\{\s*(%s)\s+(%s)\s*\})\s*$" % (NUMBER, NUMBER, NUMBER))


class RowError(Exception):
    pass


def read_row(path):
    """Return the row variables as floats or pairs of floats."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RowError("cannot read %s: %s" % (path, error.strerror))

    values = {}
    block = None
    depth = 0
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = "%s line %d" % (path, number)

        # proc bodies are skipped by brace count
        if block == "proc":
            depth += line.count("{") - line.count("}")
            if depth <= 0:
                block = None
            continue

        if not line or line.startswith("#"):
            continue

        if block == "row":
            if line == "}":
                block = None
                continue
            match = VARIABLE_LINE.match(line)
            if not match:
                raise RowError("%s: cannot parse '%s'" % (where, line))
            name, single, low, high = match.groups()
            if name in values:
                raise RowError("%s: %s is set twice" % (where, name))
            values[name] = float(single) if single is not None else (float(low), float(high))
            continue

        if re.match(r"^namespace\s+eval\s+(::)?row\s*\{$", line):
            block = "row"
        elif re.match(r"^proc\s", line) and line.endswith("{"):
            block = "proc"
            depth = line.count("{") - line.count("}")
        else:
            raise RowError("%s: cannot parse '%s'" % (where, line))

    if block == "row":
        raise RowError("%s: namespace block is not closed" % path)

    for name, size in ROW_NUMBERS.items():
        if name not in values:
            raise RowError("%s: variable %s is missing" % (path, name))
        given = 1 if isinstance(values[name], float) else 2
        if given != size:
            raise RowError("%s: variable %s wants %d number(s)" % (path, name, size))
    return values


LEF_SIZE = re.compile(r"^SIZE\s+(%s)\s+BY\s+(%s)\s*;$" % (NUMBER, NUMBER))
LEF_ORIGIN = re.compile(r"^ORIGIN\s+(%s)\s+(%s)\s*;$" % (NUMBER, NUMBER))


def read_lef(path, name):
    """Return SIZE and ORIGIN of MACRO name in a LEF file, each as a pair of floats."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RowError("cannot read %s: %s" % (path, error.strerror))
    found = {}
    inside = False
    macros = 0
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        words = line.split()
        if words[:1] == ["MACRO"]:
            inside = words[1:] == [name]
            macros += inside
        elif inside and words == ["END", name]:
            inside = False
        elif inside and words[:1] in (["SIZE"], ["ORIGIN"]):
            pattern = LEF_SIZE if words[0] == "SIZE" else LEF_ORIGIN
            match = pattern.match(line)
            if not match:
                raise RowError("%s line %d: cannot parse '%s'" % (path, number, line))
            if words[0] in found:
                raise RowError("%s line %d: a second %s" % (path, number, words[0]))
            found[words[0]] = (float(match.group(1)), float(match.group(2)))
    if macros != 1:
        raise RowError("%s has %d MACRO %s" % (path, macros, name))
    for key in ("SIZE", "ORIGIN"):
        if key not in found:
            raise RowError("%s: MACRO %s has no %s" % (path, name, key))
    return found["SIZE"], found["ORIGIN"]


class CellCheck:
    def __init__(self, name, layout, cell, row, lef=None):
        self.name = name
        self.layout = layout
        self.cell = cell
        self.row = row
        self.lef = lef
        self.failures = 0
        self.width = None

    def report(self, check, problem):
        if problem:
            self.failures += 1
            print("FAIL %s %s: %s" % (self.name, check, problem))
        else:
            print("PASS %s %s" % (self.name, check))

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def um(self, value):
        return "%.3f" % (value * self.layout.dbu)

    def region(self, key):
        layer, datatype = LAYERS[key]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return None
        found = db.Region(self.cell.begin_shapes_rec(index))
        return None if found.is_empty() else found

    def texts(self, key):
        layer, datatype = LAYERS[key]
        index = self.layout.find_layer(layer, datatype)
        found = []
        if index is None:
            return found
        shapes = self.cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, text.x, text.y))
            shapes.next()
        return found

    def missing(self, key):
        return "no shapes on %d/%d" % LAYERS[key]

    # Boundary and width

    def check_boundary(self):
        boundary = self.region("boundary")
        if boundary is None:
            return self.missing("boundary")
        boundary = boundary.merged()
        if boundary.count() != 1 or not boundary[0].is_box():
            return "boundary is not one rectangle"
        outline = boundary.bbox()
        if outline.left != 0 or outline.bottom != 0:
            return "boundary starts at (%s, %s), not at the origin" % (
                self.um(outline.left), self.um(outline.bottom))
        self.width = outline.right
        if outline.top != self.dbu(self.row["height"]):
            return "boundary is %s tall, not %s" % (self.um(outline.top), self.row["height"])
        site = self.dbu(self.row["site"])
        if outline.right <= 0 or outline.right % site:
            return "width %s is not a whole number of %s um sites" % (
                self.um(outline.right), self.row["site"])
        return None

    # LEF outline against the drawn boundary, to the database unit

    def check_lef(self):
        path = os.path.join(self.lef, self.name + ".lef")
        try:
            (width, height), (x, y) = read_lef(path, self.name)
        except RowError as error:
            return str(error)
        outline = self.region("boundary").merged().bbox()
        problems = []
        if (self.dbu(width), self.dbu(height)) != (outline.width(), outline.height()):
            problems.append("LEF SIZE %g BY %g, boundary %s by %s" % (
                width, height, self.um(outline.width()), self.um(outline.height())))
        if (self.dbu(x), self.dbu(y)) != (-outline.left, -outline.bottom):
            problems.append("LEF ORIGIN %g %g, boundary from (%s, %s)" % (
                x, y, self.um(outline.left), self.um(outline.bottom)))
        return "; ".join(problems) if problems else None

    # Bands that must be covered

    def check_covered(self, key, x_over, band):
        shapes = self.region(key)
        if shapes is None:
            return self.missing(key)
        low, high = band
        over = self.dbu(x_over)
        wanted = db.Region(db.Box(-over, self.dbu(low), self.width + over, self.dbu(high)))
        uncovered = wanted - shapes
        if uncovered.is_empty():
            return None
        gap = uncovered.bbox()
        return "%d/%d does not cover x %s..%s y %s..%s" % (
            LAYERS[key] + (self.um(gap.left), self.um(gap.right),
                           self.um(gap.bottom), self.um(gap.top)))

    # Tie contacts, one per site

    def check_contacts(self, band, centre_y):
        contacts = self.region("cont")
        if contacts is None:
            return self.missing("cont")
        low, high = band
        tie = db.Region(db.Box(0, self.dbu(low), self.width, self.dbu(high)))
        side = self.dbu(self.row["tie_contact"])
        first = self.dbu(self.row["tie_first"] + self.row["tie_contact"] / 2)
        pitch = self.dbu(self.row["tie_pitch"])
        wanted_y = self.dbu(centre_y)

        problems = []
        seen = {}
        for polygon in contacts.merged().interacting(tie).each():
            outline = polygon.bbox()
            centre = outline.center()
            where = "(%s, %s)" % (self.um(centre.x), self.um(centre.y))
            if not polygon.is_box() or outline.width() != side or outline.height() != side:
                problems.append("contact at %s is not %s um square" % (where, self.row["tie_contact"]))
                continue
            if centre.y != wanted_y or (centre.x - first) % pitch:
                problems.append("contact at %s is off the tie grid" % where)
                continue
            site = (centre.x - first) // pitch
            seen[site] = seen.get(site, 0) + 1

        sites = self.width // self.dbu(self.row["site"])
        for site in range(sites):
            if seen.get(site, 0) != 1:
                problems.append("site %d has %d contacts" % (site, seen.get(site, 0)))
        return "; ".join(problems) if problems else None

    # Signal pins on the pin grid, clear of the rails

    def check_pins(self):
        pins = self.region("metal1_pin")
        if pins is None:
            return self.missing("metal1_pin")
        labels = self.texts("metal1_text")
        if not labels:
            return "no text labels on %d/%d" % LAYERS["metal1_text"]

        pitch = self.dbu(self.row["pin_pitch"])
        tolerance = self.dbu(LABEL_TOLERANCE)
        ceiling = self.dbu(self.row["rail_vdd"][0] - self.row["pin_clear"])
        floor = self.dbu(self.row["rail_vss"][1] + self.row["pin_clear"])

        shapes = list(pins.merged().each())
        names = [set() for _ in shapes]
        problems = []
        signals = 0
        for text, x, y in labels:
            under = [number for number, shape in enumerate(shapes)
                     if shape.inside(db.Point(x, y))]
            if not under:
                problems.append("label %s at (%s, %s) sits on no pin shape" % (
                    text, self.um(x), self.um(y)))
                continue
            for number in under:
                names[number].add(text)

            if text in POWER_PINS:
                low, high = self.row[POWER_PINS[text]]
                if not self.dbu(low) <= y <= self.dbu(high):
                    problems.append("label %s at y %s is off its rail" % (text, self.um(y)))
                continue

            signals += 1
            offset = abs(x - pitch * int(round(x / pitch)))
            if offset > tolerance:
                problems.append("pin %s label at x %s is %s um off the %s um grid" % (
                    text, self.um(x), self.um(offset), self.row["pin_pitch"]))
            for number in under:
                outline = shapes[number].bbox()
                if outline.top > ceiling:
                    problems.append("pin %s top %s is above %s" % (
                        text, self.um(outline.top), self.um(ceiling)))
                if outline.bottom < floor:
                    problems.append("pin %s bottom %s is below %s" % (
                        text, self.um(outline.bottom), self.um(floor)))

        for number, shape in enumerate(shapes):
            outline = shape.bbox()
            where = "x %s..%s y %s..%s" % (self.um(outline.left), self.um(outline.right),
                                           self.um(outline.bottom), self.um(outline.top))
            if not names[number]:
                problems.append("pin shape at %s has no label" % where)
            elif len(names[number]) > 1:
                problems.append("pin shape at %s carries labels %s" % (
                    where, " ".join(sorted(names[number]))))
        if signals == 0:
            problems.append("no signal pins")
        return "; ".join(problems) if problems else None

    def run(self):
        row = self.row
        self.report("boundary", self.check_boundary())
        checks = [
            ("rail_vss", lambda: self.check_covered("metal1", 0, row["rail_vss"])),
            ("rail_vdd", lambda: self.check_covered("metal1", 0, row["rail_vdd"])),
            ("nwell", lambda: self.check_covered("nwell", row["nwell_over"], row["nwell"])),
            ("psd_pmos", lambda: self.check_covered("psd", row["psd_over"], row["psd_pmos"])),
            ("psd_tie", lambda: self.check_covered("psd", row["psd_over"], row["psd_tie"])),
            ("tie_vss", lambda: self.check_covered("activ", 0, row["tie_vss"])),
            ("tie_vdd", lambda: self.check_covered("activ", 0, row["tie_vdd"])),
            ("contacts_vss", lambda: self.check_contacts(row["tie_vss"], 0.0)),
            ("contacts_vdd", lambda: self.check_contacts(row["tie_vdd"], row["height"])),
            ("pins", self.check_pins),
        ]
        if self.lef is not None:
            checks.insert(0, ("lef_size", self.check_lef))
        for check, action in checks:
            if self.width is None or self.width <= 0:
                self.report(check, "no usable boundary to measure against")
            else:
                self.report(check, action())
        return self.failures


def check_file(path, row, lef=None):
    name = os.path.splitext(os.path.basename(path))[0]
    if not os.path.isfile(path):
        print("FAIL %s read: no file %s" % (name, path))
        return 1
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        print("FAIL %s read: %s" % (name, str(error).splitlines()[0]))
        return 1
    print("PASS %s read" % name)

    tops = layout.top_cells()
    if len(tops) != 1:
        print("FAIL %s top: %d top cells" % (name, len(tops)))
        return 1
    if tops[0].name != name:
        print("FAIL %s top: top cell is %s" % (name, tops[0].name))
        return 1
    print("PASS %s top" % name)

    return CellCheck(name, layout, tops[0], row, lef).run()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--row", required=True, help="row numbers (tcl/row.tcl)")
    parser.add_argument("--lef", help="folder of CELL.lef, whose SIZE and ORIGIN must match the boundary")
    parser.add_argument("gds", nargs="+", help="cell GDS files, one top cell each")
    arguments = parser.parse_args()

    try:
        row = read_row(arguments.row)
    except RowError as error:
        print("FAIL row: %s" % error)
        return 1
    print("PASS row")

    failures = 0
    for path in arguments.gds:
        failures += check_file(path, row, arguments.lef)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
