import argparse
import sys
from pathlib import Path

from . import cell as cells
from . import liberty_reader as liberty
from . import views
from .template import ROOT, BasaltError, template

COMMAND = "python -m basalt.verilog"
CONSTRAINTS = {"setup_rising": "$setup({pin}, posedge {clock}, {value});", "hold_rising": "$hold(posedge {clock}, {pin}, {value});"}


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def specify(library, group, cell):
    """Specify lines from a Liberty cell group, each at the middle grid point of its table, in ns."""
    lines = []
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if related is None:
                raise BasaltError(f"{cell.name}: a timing group of pin {pin.names[0]} has no related_pin")
            if kind in CONSTRAINTS:
                value = max(liberty.middle(library, timing.one(edge)) for edge in ("rise_constraint", "fall_constraint") if timing.all(edge))
                lines.append(CONSTRAINTS[kind].format(pin=pin.names[0], clock=related, value=number(value)))
            elif kind in ("combinational", "rising_edge"):
                rise, fall = (liberty.middle(library, timing.one(edge)) for edge in ("cell_rise", "cell_fall"))
                flop = cell.description.get("ff")
                path = (f"(posedge {related} => ({pin.names[0]} +: {flop['next_state']}))" if kind == "rising_edge"
                        else f"({related} => {pin.names[0]})")
                lines.append(f"{path} = ({number(rise)}, {number(fall)});")
            elif kind != "min_pulse_width":
                raise BasaltError(f"{cell.name}: timing type {kind} of pin {pin.names[0]} has no specify form here")
    return sorted(lines, key=lambda line: (line.startswith("$"), line))


def write(lib, names, out):
    library = liberty.read(lib)
    rules = template()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = cells.load(name, None, rules)
        found = [group for group in library.all("cell") if group.names == [name]]
        if len(found) != 1:
            raise BasaltError(f"{lib} has {len(found)} cells {name}, not one")
        (out / f"{name}.v").write_text(views.verilog(cell, f"{COMMAND} {' '.join(names)}", specify(library, found[0], cell)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib" / "hb_sg13g2_typ_1p20V_25C.lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    args = parser.parse_args(argv)
    try:
        write(args.lib, args.cells, args.out)
    except BasaltError as error:
        print(f"basalt.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
