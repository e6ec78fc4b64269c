import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from flow import merge_gds, taps

ROOT = Path(__file__).resolve().parent.parent


class FlowError(Exception):
    pass


def run(command, log, environment=None):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                  env={**os.environ, **(environment or {})})
        except OSError as error:
            raise FlowError(f"cannot run {command[0]}: {error}") from error
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{command[0]} ended with exit status {done.returncode}, see {log}\n{tail}")
    return text


def netlist_of(block, netlist=None):
    return Path(netlist) if netlist else ROOT / "blocks" / f"{block}.v"


def place_and_route(block, out, netlist=None, sdc=None):
    text = run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "block.tcl")], out / "openroad.log",
               {"BLOCK": block, "OUT": str(out), "NETLIST": str(netlist_of(block, netlist))})
    return re.findall(r"^(\w+ took .*|detailed route violations: .*|elapsed: .*)$", text, re.M)


def check_taps(block, out, netlist=None, sdc=None):
    # the same extra LEFs and placement reports as flow/block.tcl reads
    lefs = sorted((ROOT / "lef").glob("*.lef")) + [Path(path) for path in os.environ.get("LEFS", "").split()]
    reports = [Path(path) for path in os.environ.get("REPORTS", "").split()] or None
    report = taps.check(out / f"{block}.def", lefs, reports=reports)
    (out / "taps.txt").write_text("\n".join(report.lines()) + "\n")
    if report.faults:
        raise FlowError("\n".join(report.faults))
    return [f"taps at x {' '.join(report.um(report.rows[0].x + x) for x in report.rows[0].taps)} in {len(report.rows)} rows"]


def write_gds(block, out, netlist=None, sdc=None):
    merge_gds.merge(out / f"{block}.def", out / f"{block}.gds")
    return [f"{block}.gds"]


def subcircuits():
    cells = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for name, ports in re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)", path.read_text(), re.M | re.I):
            cells[name] = (path, ports.split())
    return cells


def verilog_instances(netlist, cells):
    """Each instance of a library cell in a structural netlist as (cell, name, nets in the cell's port order)."""
    aliases = {right: left for left, right in re.findall(r"^\s*assign\s+(\w+)\s*=\s*(\w+)\s*;", netlist, re.M)}
    found = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", netlist, re.M | re.S):
        if cell not in cells:
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body))
        ports = cells[cell][1]
        found.append((cell, name, tuple(aliases.get(pins[port], pins[port]) if port in pins else port for port in ports)))
    return found


def name_instances(text, instances):
    """Give each X line of Yosys write_spice, which numbers its instances, the Verilog instance's name."""
    wanted = {(cell, nets): name for cell, name, nets in instances}
    if len(wanted) != len(instances):
        raise FlowError("two instances of one cell have the same nets")
    named = set()

    def rename(match):
        words = match[2].split()
        key = (words[-1], tuple(words[:-1]))
        if key not in wanted:
            raise FlowError(f"the Yosys instance '{match[0].strip()}' matches no instance of the netlist")
        named.add(key)
        return f"X{wanted[key]} {match[2]}"

    text = re.sub(r"^(X\d+) (.*)$", rename, text, flags=re.M)
    missing = sorted(name for key, name in wanted.items() if key not in named)
    if missing:
        raise FlowError(f"Yosys wrote no instance for {', '.join(missing)}")
    return text


def write_schematic(block, out, netlist=None, sdc=None):
    source = netlist_of(block, netlist)
    cells = subcircuits()
    netlist = source.read_text()
    placed = verilog_instances(netlist, cells)
    instances = [name for _, name, _ in placed]
    stubs = out / "cells.v"
    stubs.write_text("".join(f"(* blackbox *) module {name} ({', '.join(ports)}); inout {', '.join(ports)}; endmodule\n"
                             for name, (_, ports) in cells.items()))
    files = sorted({path for path, _ in cells.values()})
    (out / "cells.spice").write_text("".join(f"* {path.relative_to(ROOT)}\n{path.read_text()}\n" for path in files))
    # opt_clean merges q7 into the port Q, because write_spice would otherwise join the two names
    # with a zero-volt source, an ideal element that LVS refuses
    script = [f"read_verilog -lib {stubs}", f"read_verilog {source}", f"hierarchy -top {block}",
              "opt_clean -purge", f"setattr -mod -unset top {block}", f"cd {block}", "add -inout VDD 1", "add -inout VSS 1",
              *[f"connect -port {name} {supply} {supply}" for name in instances for supply in ("VDD", "VSS")],
              "cd ..", f"write_spice -pos VDD -neg VSS {out / f'{block}.spice'}"]
    run(["yosys", "-q", "-p", "; ".join(script)], out / "yosys.log")

    # name the instances as the Verilog does, so that the extracted netlist's inner nets read stage0_x and not x7_x
    schematic = out / f"{block}.spice"
    schematic.write_text(name_instances(schematic.read_text(), placed))
    return [f"{block}.spice with {len(instances)} instances"]


def write_logic_model(block, out, netlist=None, sdc=None):
    """The block's Verilog with the models of its cells in front, one file that a simulator compiles alone."""
    netlist = netlist_of(block, netlist).read_text()
    used = sorted({cell for cell, _ in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", netlist, re.M)} - {"module"})
    missing = [cell for cell in used if not (ROOT / "verilog" / f"{cell}.v").is_file()]
    if missing:
        raise FlowError(f"no Verilog model of {', '.join(missing)} in verilog/")
    models = [(ROOT / "verilog" / f"{cell}.v").read_text() for cell in used]
    (out / f"{block}.logic.v").write_text("\n".join([*models, netlist]))
    return [f"{block}.logic.v with the models of {', '.join(used)}"]


def check_timing(block, out, netlist=None, sdc=None):
    text = run(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")], out / "timing.txt",
               {"BLOCK": block, "OUT": str(out), "SDC": str(sdc or ROOT / "flow" / f"{block}.sdc")})
    slacks = dict(re.findall(r"^worst slack (max|min) (\S+)$", text, re.M))
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"no worst slack in {out / 'timing.txt'}")
    lines = [f"setup slack {slacks['max']} ns", f"hold slack {slacks['min']} ns"]
    if min(float(value) for value in slacks.values()) < 0:
        raise FlowError(", ".join(lines))
    return lines


STEPS = [("place and route", place_and_route), ("taps", check_taps), ("gds", write_gds),
         ("schematic", write_schematic), ("logic model", write_logic_model), ("timing", check_timing)]


def main():
    parser = argparse.ArgumentParser(description="Place and route a block of blocks/ and write its GDS, schematic and timing.")
    parser.add_argument("block", nargs="?", default="hb_sr8_c2mos")
    parser.add_argument("--out", type=Path, help="output folder (default build/block/BLOCK)")
    parser.add_argument("--netlist", type=Path, help="structural Verilog (default blocks/BLOCK.v)")
    parser.add_argument("--sdc", type=Path, help="timing constraints (default flow/BLOCK.sdc)")
    arguments = parser.parse_args()
    out = (arguments.out or ROOT / "build" / "block" / arguments.block).resolve()
    out.mkdir(parents=True, exist_ok=True)

    print(f"block {arguments.block}")
    sources = [netlist_of(arguments.block, arguments.netlist), arguments.sdc or ROOT / "flow" / f"{arguments.block}.sdc"]
    absent = [str(path) for path in sources if not path.is_file()]
    if absent:
        print(f"sources: FAIL {' and '.join(absent)} missing")
        return 1
    times = []
    for name, step in STEPS:
        begin = time.monotonic()
        try:
            lines = step(arguments.block, out, arguments.netlist and arguments.netlist.resolve(),
                         arguments.sdc and arguments.sdc.resolve())
        except (FlowError, taps.TapError, merge_gds.MergeError) as error:
            print(f"{name}: FAIL {error}")
            return 1
        times.append(f"{name} {time.monotonic() - begin:.1f} s")
        for line in lines:
            print(f"{name}: {line}")
        print(f"{name} took {time.monotonic() - begin:.1f} s")
    (out / "steps.txt").write_text("\n".join(times) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
