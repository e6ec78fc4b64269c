import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")


class TapError(Exception):
    pass


@dataclass
class Row:
    name: str
    x: int
    y: int
    width: int
    taps: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    columns: list = field(default_factory=list)

    def sides(self):
        return sorted(self.taps + self.columns)

    def gaps(self, tap_width):
        sides = self.sides()
        ends = [0] + [x + tap_width for x in sides]
        return [(end, start) for end, start in zip(ends, sides + [self.width])]


@dataclass
class Columns:
    path: Path
    width: int
    offsets: list


@dataclass
class Report:
    units: int
    tap_width: int
    room: int
    rows: list
    faults: list

    def um(self, value):
        return f"{value / self.units:.2f}"

    def lines(self):
        for row in self.rows:
            taps = " ".join(self.um(row.x + x) for x in row.taps) or "none"
            columns = f"; tap columns at x {' '.join(self.um(row.x + x) for x in row.columns)}" if row.columns else ""
            gaps = " ".join(self.um(start - end) for end, start in row.gaps(self.tap_width) if start > end) or "none"
            yield f"{row.name} y {self.um(row.y)}: taps at x {taps}{columns}; gaps {gaps}"
        yield from self.faults
        count = len(self.faults)
        yield f"taps: FAIL, {count} fault{'s' if count > 1 else ''}" if count else "taps: PASS"


def read_template(path=ROOT / "tech" / "template.toml"):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TapError(f"cannot read the template {path}: {error}") from error


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError as error:
        raise TapError(f"{path} is missing") from error
    except (OSError, UnicodeDecodeError) as error:
        raise TapError(f"cannot read {path}: {error}") from error


def read_sizes(paths):
    sizes = {}
    for path in paths:
        text = read_text(path)
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
            size = re.search(r"\bSIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", body)
            if not size:
                raise TapError(f"{path}: MACRO {name} has no SIZE")
            sizes[name] = float(size[1])
    return sizes


def read_columns(master, folders, units):
    """The tap columns of a wide cell by its placement report, or None and the reason when no report lists them."""
    path = next((Path(folder) / f"{master}.placement.txt" for folder in folders
                 if (Path(folder) / f"{master}.placement.txt").is_file()), None)
    if path is None:
        return None, f"no {master}.placement.txt in {', '.join(str(folder) for folder in folders)}"
    text = read_text(path)
    listed = re.findall(r"^tap_columns_um\b(.*)$", text, re.M)
    if not listed:
        return None, f"its placement report {path} lists none"
    width = re.findall(r"^width_um\b(.*)$", text, re.M)
    if len(listed) > 1 or len(width) != 1:
        raise TapError(f"{path}: expected one width_um line and one tap_columns_um line")
    try:
        offsets = [round(float(word) * units) for word in listed[0].split()]
        width = round(float(width[0]) * units)
    except ValueError:
        raise TapError(f"{path}: cannot read '{listed[0].strip()}' as tap columns in um") from None
    if not offsets:
        raise TapError(f"{path}: tap_columns_um lists no column")
    return Columns(path, width, offsets), None


def ruled_columns(width, pitch, tap_width):
    """Tap columns at the left edge, every tap pitch from it and at the right edge."""
    return sorted({*range(0, width - tap_width, pitch), width - tap_width})


def number(token, path, what):
    try:
        return int(token)
    except ValueError:
        raise TapError(f"{path}: {what} '{token}' is not a whole number of database units") from None


def read_def(path):
    text = read_text(path)
    statements = [[]]
    words = iter(re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split())
    for word in words:
        if word == "END" and not statements[-1]:
            statements[-1] = ["END", next(words, "")]
            statements.append([])
        elif word == ";":
            statements.append([])
        else:
            statements[-1].append(word)
    units = None
    rows = []
    components = []
    inside = False
    for words in statements:
        if not words:
            continue
        if words[:3] == ["UNITS", "DISTANCE", "MICRONS"] and len(words) == 4:
            units = number(words[3], path, "the unit")
        elif words[0] == "ROW":
            if len(words) < 11 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
                raise TapError(f"{path}: cannot read the row '{' '.join(words)}'")
            if number(words[9], path, "the row count") != 1:
                raise TapError(f"{path}: row {words[1]} is not one site high")
            columns, step = number(words[7], path, "the site count"), number(words[11], path, "the site step")
            rows.append(Row(words[1], number(words[3], path, "x"), number(words[4], path, "y"), columns * step))
        elif words[0] == "COMPONENTS":
            inside = True
            words = words[2:]
        if inside and words[:2] == ["END", "COMPONENTS"]:
            inside = False
        elif inside and words and words[0] == "-":
            components.append(read_component(words, path))
        elif inside and words:
            raise TapError(f"{path}: cannot read the component '{' '.join(words)}'")
    if units is None:
        raise TapError(f"{path} gives no UNITS DISTANCE MICRONS")
    if not rows:
        raise TapError(f"{path} has no ROW")
    if inside:
        raise TapError(f"{path}: COMPONENTS has no END")
    return units, rows, components


def read_component(words, path):
    if len(words) < 3:
        raise TapError(f"{path}: cannot read the component '{' '.join(words)}'")
    name, master = words[1], words[2]
    for at, word in enumerate(words):
        if word in ("PLACED", "FIXED", "COVER"):
            if words[at + 1:at + 2] != ["("] or words[at + 4:at + 5] != [")"] or (words[at + 5:at + 6] or [""])[0] not in ORIENTS:
                raise TapError(f"{path}: cannot read the place of {name}")
            x, y = number(words[at + 2], path, f"the x of {name}"), number(words[at + 3], path, f"the y of {name}")
            return name, master, x, y, words[at + 5]
    return name, master, None, None, None


def check(def_path, lef_paths=None, template=None, reports=None):
    template = template or read_template()
    lef_paths = sorted((ROOT / "lef").glob("*.lef")) if lef_paths is None else lef_paths
    reports = [ROOT / "build" / "gds"] if reports is None else reports
    sizes = read_sizes(lef_paths)
    units, rows, components = read_def(def_path)
    tap_cell = template["tap"]["cell"]
    if tap_cell not in sizes:
        raise TapError(f"no LEF gives the size of {tap_cell}")
    tap_width = round(sizes[tap_cell] * units)
    pitch = round(template["tap"]["pitch"] * units)
    room = pitch - tap_width
    faults = []
    report = Report(units, tap_width, room, rows, faults)

    listed = {}
    tapped = []
    for name, master, x, y, orient in components:
        if master not in sizes:
            raise TapError(f"{def_path}: {name} is a {master}, which no LEF gives")
        if x is None:
            faults.append(f"{name} ({master}) is not placed")
            continue
        width = round(sizes[master] * units)
        row = next((row for row in rows if row.y == y and row.x <= x < row.x + row.width), None)
        if row is None:
            faults.append(f"{name} ({master}) stands in no row, at x {x / units:.2f} y {y / units:.2f}")
            continue
        if master == tap_cell:
            row.taps.append(x - row.x)
            continue
        if width > room:
            if master not in listed:
                listed[master] = read_columns(master, reports, units)
            columns, _ = listed[master]
            if columns:
                tapped.append((row, name, master, x - row.x, width, orient, columns))
                continue
        row.cells.append((name, master, width))

    # self-tapped cells
    checked = set()
    for row, name, master, x, width, orient, columns in tapped:
        if master not in checked:
            checked.add(master)
            if columns.width != width:
                faults.append(f"{columns.path} gives {master} a width of {report.um(columns.width)} um, "
                              f"its LEF {report.um(width)} um")
            ruled = ruled_columns(width, pitch, tap_width)
            if sorted(columns.offsets) != ruled:
                faults.append(f"{master} has tap columns at {' '.join(report.um(offset) for offset in columns.offsets)} um by "
                              f"{columns.path}, where its width of {report.um(width)} um needs them at "
                              f"{' '.join(report.um(offset) for offset in ruled)} um")
        offsets = columns.offsets
        if orient in ("FN", "S"):
            faults.append(f"{name} ({master}) is placed {orient}, mirrored in x, which moves its tap columns off the tap pitch")
            offsets = [width - tap_width - offset for offset in offsets]
        elif orient not in ("N", "FS"):
            faults.append(f"{name} ({master}) is placed {orient}, turned across its row")
        if x % pitch:
            faults.append(f"{name} ({master}) has its left edge at x {report.um(row.x + x)}, "
                          f"off the {report.um(pitch)} um tap pitch from the row's left end at x {report.um(row.x)}")
        if x + width > row.width:
            faults.append(f"{name} ({master}) reaches past the right end of {row.name}")
        for tap in row.taps:
            if tap < x + width and x < tap + tap_width:
                faults.append(f"{row.name} has an {tap_cell} at x {report.um(row.x + tap)} over {name} ({master})")
        row.columns += [x + offset for offset in offsets]

    # ring sides of each row
    for row in rows:
        row.taps.sort()
        row.columns.sort()
        sides = row.sides()
        if not sides or sides[0] != 0:
            faults.append(f"{row.name} has no {tap_cell} at its left end, x {report.um(row.x)}")
        if not sides or sides[-1] + tap_width != row.width:
            faults.append(f"{row.name} has no {tap_cell} at its right end, x {report.um(row.x + row.width - tap_width)}")
        for end, start in row.gaps(tap_width):
            if start - end > room:
                faults.append(f"{row.name} has a gap of {report.um(start - end)} um between taps from x {report.um(row.x + end)} "
                              f"to {report.um(row.x + start)}, more than {report.um(room)} um")
        for name, master, width in row.cells:
            if width > room:
                faults.append(f"{name} ({master}) is {report.um(width)} um wide, wider than the {report.um(room)} um "
                              f"between taps, and carries no tap columns of its own ({listed[master][1]})")

    # the same tap positions in every row, held by hb_tap or by a self-tapped cell's column
    def held(row):
        on_pitch = [x for x in row.columns if x % pitch == 0 or x + tap_width == row.width]
        return sorted(row.x + x for x in row.taps + on_pitch)

    first = rows[0]
    for row in rows[1:]:
        if held(row) != held(first):
            faults.append(f"{row.name} has its taps at other x than {first.name}")
    return report


def main():
    parser = argparse.ArgumentParser(description="Report the hb_tap positions and gaps of each row of a placed DEF.")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("--lef", type=Path, nargs="*", default=[], help="LEF files besides the project's lef/*.lef")
    parser.add_argument("--reports", type=Path, nargs="*", default=[ROOT / "build" / "gds"],
                        help="folders of the cells' placement reports, which list a wide cell's tap columns (default build/gds)")
    arguments = parser.parse_args()
    try:
        report = check(arguments.def_file, sorted((ROOT / "lef").glob("*.lef")) + arguments.lef, reports=arguments.reports)
    except TapError as error:
        print(f"taps: ERROR {error}")
        return 2
    for line in report.lines():
        print(line)
    return 1 if report.faults else 0


if __name__ == "__main__":
    sys.exit(main())
