import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt import cell as cells  # noqa: E402
from basalt import liberty_reader, ngspice, rate, schematic  # noqa: E402
from basalt.template import BasaltError, read_text  # noqa: E402
from benches import seu  # noqa: E402
from flow import build_block  # noqa: E402

COMMAND = "python3 benches/shift_register.py"
STAGES = 8

# port ramps of the deck, as in the schematic chain bench
SLEW = 20e-12

# rate search
# the bracket is the Liberty estimate 1 / (clock to Q + setup) times these factors, and 3 rounds
# of 3 trials narrow it to 1/64 of its width, about 2% of the estimate
SLOW_END = 0.5
FAST_END = 2.0
ROUNDS = 3
POINTS = 3
LIBERTY_SLEW_NS = 0.05

# power run
POWER_MHZ = 200.0
POWER_CYCLES = 16

# the hand figure must lie within this ratio of the simulated power, at the typical corner only
HAND_CORNER = "typ_1p20V_25C"
HAND_RATIO = 1.4

# zero-bias junction capacitance of sg13_lv_nmos in the kit's models (cjorbot, cjorsti plus cjorgat)
JUNCTION_AREA = 0.98e-3
JUNCTION_PERIMETER = 5.5e-11

# signoff counts a command bench as one core, so its pool stays small
JOBS = 3


# the block

@dataclasses.dataclass
class Block:
    name: str
    netlist: Path
    ports: list
    nets: set
    flop: str
    stages: list  # instance names from D to Q
    storage: list
    output: str


def chain(name, flop_cells):
    """The flops of a block's Verilog in their order from the port D to the port Q."""
    library = build_block.subcircuits()
    path = ROOT / "blocks" / f"{name}.v"
    if not path.is_file():
        raise BasaltError(f"the block netlist {ngspice.shown(path)} is missing")
    flops = {}
    for cell, instance, nets in build_block.verilog_instances(read_text(path), library):
        if cell not in flop_cells:
            continue
        ports = dict(zip(library[cell][1], nets))
        data, output = flop_cells[cell]
        flops[ports[data]] = (instance, cell, ports[output])
    stages, net = [], "D"
    while net in flops:
        instance, cell, net = flops.pop(net)
        stages.append((instance, cell))
    if flops or net != "Q":
        raise BasaltError(f"the flops of {ngspice.shown(path)} are no single chain from D to Q")
    return stages


def flop_pins(name):
    described = cells.load(name)
    state = described.description.get("ff")
    if not state:
        return None
    outputs = [pin for pin, entry in described.pins.items() if entry["direction"] == "output" and entry.get("function") == state["state"]]
    if len(outputs) != 1:
        raise BasaltError(f"{name} needs one output whose function is {state['state']}")
    return state["next_state"], outputs[0]


def read_block(name, netlist):
    library = build_block.subcircuits()
    flop_cells = {cell: pins for cell in library if (pins := flop_pins(cell)) if cell in cells.library()}
    stages = chain(name, flop_cells)
    kinds = sorted({cell for _, cell in stages})
    if len(stages) != STAGES or len(kinds) != 1:
        raise BasaltError(f"{name} holds {len(stages)} flops of {', '.join(kinds) or 'no cell'}; the rate criterion needs "
                          f"{STAGES} flops of one cell")
    found = seu.find_subckt([netlist], name)
    storage = cells.load(kinds[0]).storage
    missing = [inner_net(instance, node) for instance, _ in stages for node in storage if inner_net(instance, node) not in found.nets]
    if missing:
        raise BasaltError(f"{ngspice.shown(netlist)} has no net {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}; "
                          f"the storage nodes of {kinds[0]} must keep their labels in the extracted block")
    return Block(name, Path(netlist), found.ports, found.nets, kinds[0], [instance for instance, _ in stages], storage, "Q")


def inner_net(instance, node):
    # the flat extraction names a net n of instance stage0 as xstage0_n
    return f"x{instance}_{node}".lower()


def stored_zero(block, include, vdd, folder):
    """The level of each storage node while the flop stores 0, from a write sequence on the flop's schematic."""
    target = seu.flop(block.flop, [cells.source_paths(block.flop)[0]])
    return seu.Bench(include, vdd, Path(folder), 1).learn(target).levels[0]


# decks

def seconds(value):
    return f"{value:.12g}"


def clock_and_data(vdd, period, t0):
    """The clock, rising at t0, and a single 1 on D around it.
    D moves one slew after the falling clock edges, since ngspice stopped with too small a timestep on the DICE chain
    where both ramps began at the same instant."""
    rise, fall = t0 - period / 2 + SLEW, t0 + period / 2 + SLEW
    return [f"vclk clk 0 pulse(0 {vdd:.6g} {seconds(t0)} {seconds(SLEW)} {seconds(SLEW)} {seconds(period / 2 - SLEW)} {seconds(period)})",
            f"vd d 0 pwl(0 0 {seconds(rise)} 0 {seconds(rise + SLEW)} {vdd:.6g} {seconds(fall)} {vdd:.6g} {seconds(fall + SLEW)} 0)"]


def stimulus(block, vdd, period, t0, load):
    ports = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}
    unknown = [port for port in block.ports if port.upper() not in ports]
    if unknown:
        raise BasaltError(f"{block.name} has the ports {' '.join(unknown)}, which the bench does not drive")
    return [f".include {block.netlist.resolve()}",
            f"vvdd vdd 0 {vdd:.6g}",
            *clock_and_data(vdd, period, t0),
            f"xblock {' '.join(ports[port.upper()] for port in block.ports)} {block.name}",
            f"cload q 0 {load:.6g}"]


def initial(block, levels, vdd):
    return [".ic " + " ".join(f"v(xblock.{inner_net(instance, node)})={levels[node] * vdd:.6g}" for node in block.storage)
            for instance in block.stages]


def samples(t0, period):
    # the capture edge at t0 is edge 1, so edge k is at t0 + (k - 1) period, and Q is read just before the next edge
    return [f"meas tran {name} find v(q) at={seconds(t0 + (int(name[-1]) - 0.05) * period)}" for name in rate.SAMPLES]


def rate_deck(block, levels, vdd, mhz, load):
    period = 1e-6 / mhz
    t0 = period
    lines = [f"* {block.name}, a single 1 at {mhz:.1f} MHz", ".include corner.inc", *stimulus(block, vdd, period, t0, load),
             *initial(block, levels, vdd), "", ".control", f"tran {seconds(period / 50)} {seconds(t0 + 9 * period)}",
             *samples(t0, period), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power_deck(block, levels, vdd, load):
    period = 1e-6 / POWER_MHZ
    t0 = period
    end = t0 + POWER_CYCLES * period
    lines = [f"* {block.name}, supply power over {POWER_CYCLES} cycles at {POWER_MHZ:g} MHz", ".include corner.inc",
             *stimulus(block, vdd, period, t0, load), *initial(block, levels, vdd), "", ".control",
             f"tran {seconds(period / 200)} {seconds(end)}", *samples(t0, period),
             f"meas tran supplym avg i(vvdd) from={seconds(t0)} to={seconds(end)}", "let supply_current = supplym",
             "print supply_current", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# liberty

def liberty(corner):
    path = ROOT / "lib" / f"hb_sg13g2_{corner}.lib"
    return liberty_reader.read(path)


def input_capacitance(library, cell, pin):
    return float(library.one("cell", cell).one("pin", pin).attributes["capacitance"]) * 1e-12


def bracket(library, flop):
    """Slow and fast ends in MHz around 1 / (clock to Q + setup) of the corner's Liberty."""
    found = library.one("cell", flop)
    data, output = flop_pins(flop)
    load = input_capacitance(library, flop, data) * 1e12
    arcs = [timing for timing in found.one("pin", output).all("timing") if timing.attributes.get("timing_type") == "rising_edge"]
    setups = [timing for timing in found.one("pin", data).all("timing") if timing.attributes.get("timing_type") == "setup_rising"]
    if len(arcs) != 1 or len(setups) != 1:
        raise BasaltError(f"the Liberty gives {flop} {len(arcs)} clock to Q arcs and {len(setups)} setup arcs, not one each")
    delay = max(liberty_reader.at(library, arcs[0].one(kind), {"input_net_transition": LIBERTY_SLEW_NS, "total_output_net_capacitance": load})
                for kind in ("cell_rise", "cell_fall"))
    setup = max(liberty_reader.at(library, setups[0].one(kind), {"related_pin_transition": LIBERTY_SLEW_NS,
                                                                   "constrained_pin_transition": LIBERTY_SLEW_NS})
                for kind in ("rise_constraint", "fall_constraint"))
    estimate = 1000 / (delay + setup)
    return SLOW_END * estimate, FAST_END * estimate


# hand figure

def gate_capacitance_per_metre(library):
    """Gate capacitance per metre of width, from the input capacitance of hb_inv_x2 over its gate width."""
    circuit = schematic.read(cells.source_paths("hb_inv_x2")[0])
    width = sum(device.width for device in circuit.devices if device.gate == "A") * 1e-6
    return input_capacitance(library, "hb_inv_x2", "A") / width


def switched_capacitance(block, library):
    """Capacitance charged from the supply in one clock cycle: every clock net once a cycle, and every other net
    inside the chain once in POWER_CYCLES cycles, as the single 1 passes each node up and down once."""
    per_metre = gate_capacitance_per_metre(library)
    nets = {}
    for _, line in schematic.logical_lines(read_text(block.netlist)):
        words = line.split()
        head = words[0].lower()
        if head.startswith(".") or len(words) < 3:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if head[0] == "c":
            for net in words[1:3]:
                nets[net.lower()] = nets.get(net.lower(), 0.0) + number(words[3])
        elif head[0] == "x" and "w" in values:
            drain, gate, source = (net.lower() for net in words[1:4])
            width = number(values["w"])
            nets[gate] = nets.get(gate, 0.0) + width * per_metre
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                junction = number(values.get(area, "0")) * JUNCTION_AREA + number(values.get(perimeter, "0")) * JUNCTION_PERIMETER
                nets[net] = nets.get(net, 0.0) + junction
    clocks = {"clock_n", "clock_buffered"} | {inner_net(instance, phase) for instance in block.stages for phase in ("clkb", "clki")}
    fixed = {"vdd", "vss", "0", "d", "clk"}
    return sum(capacitance * (1 if net in clocks else 1 / POWER_CYCLES) for net, capacitance in nets.items() if net not in fixed)


def number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnum])?", text.lower())
    if not match:
        raise BasaltError(f"cannot read the value '{text}'")
    return float(match[1]) * (1e6 if match[2] == "meg" else scales.get(match[2], 1.0))


# runs

class Bench:
    def __init__(self, block, include, corner, vdd, folder, jobs):
        self.block = block
        self.include = include
        self.corner = corner
        self.vdd = vdd
        self.folder = Path(folder)
        self.jobs = jobs
        self.library = liberty(corner)
        self.load = input_capacitance(self.library, block.flop, flop_pins(block.flop)[0])
        self.levels = stored_zero(block, include, vdd, self.folder / "levels")

    def run(self, folder, text, expected):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        return ngspice.run(folder, folder / "deck.sp", self.include, expected)

    def trial(self, mhz):
        folder = self.folder / "rate" / f"{mhz:.1f}MHz"
        figures = self.run(folder, rate_deck(self.block, self.levels, self.vdd, mhz, self.load), rate.SAMPLES)
        return rate.passes(figures, self.vdd)

    def search(self):
        slow, fast = bracket(self.library, self.block.flop)
        with ngspice.pool(self.jobs) as pool:
            return slow, fast, rate.ksection(self.trial, slow, fast, ROUNDS, POINTS, pool)

    def power(self):
        folder = self.folder / "power"
        figures = self.run(folder, power_deck(self.block, self.levels, self.vdd, self.load), (*rate.SAMPLES, "supply_current"))
        if not rate.passes(figures, self.vdd):
            raise BasaltError(f"{ngspice.shown(folder)}: the single 1 does not pass the chain at {POWER_MHZ:g} MHz")
        return -figures["supply_current"] * self.vdd

    def hand(self):
        return switched_capacitance(self.block, self.library) * self.vdd ** 2 * POWER_MHZ * 1e6


def header_lines(header, corner):
    return seu.header_lines(header, corner)


# reference chain
# eight sg13g2_dfrbp_1 of the kit with ideal wires and an ideal clock, loaded by a ninth; the flops start at 0
# by RESET_B, which is asserted in the operating point and released 10 ps into the run, long before edge 1

REFERENCE = "sg13g2_dfrbp_1"
REFERENCE_BRACKET = (500.0, 4000.0)


def reference_deck(netlist, vdd, mhz, power=False):
    period = 1e-6 / mhz
    t0 = period
    rise, fall = t0 - period / 2, t0 + period / 2
    found = seu.find_subckt([netlist], REFERENCE)
    if sorted(found.ports) != sorted(["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]):
        raise BasaltError(f"{ngspice.shown(netlist)} gives {REFERENCE} the ports {' '.join(found.ports)}")
    nets = [f"q{stage - 1}" if stage else "d" for stage in range(STAGES + 1)]
    outputs = [f"q{stage}" for stage in range(STAGES)] + ["qload"]
    outputs[STAGES - 1] = "q"
    nets[STAGES] = "q"
    lines = [f"* {STAGES} {REFERENCE} with ideal wires, a single 1 at {mhz:.1f} MHz", ".include corner.inc",
             f".include {Path(netlist).resolve()}", f"vvdd vdd 0 {vdd:.6g}",
             f"vclk clk 0 pulse(0 {vdd:.6g} {seconds(t0)} {seconds(SLEW)} {seconds(SLEW)} {seconds(period / 2 - SLEW)} {seconds(period)})",
             f"vd d 0 pwl(0 0 {seconds(rise)} 0 {seconds(rise + SLEW)} {vdd:.6g} {seconds(fall)} {vdd:.6g} {seconds(fall + SLEW)} 0)",
             f"vreset reset_b 0 pwl(0 0 10p 0 {seconds(10e-12 + SLEW)} {vdd:.6g})"]
    for stage in range(STAGES + 1):
        pins = {"D": nets[stage], "CLK": "clk", "Q": outputs[stage], "Q_N": f"qn{stage}", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "0"}
        lines.append(f"xstage{stage} {' '.join(pins[port.upper()] for port in found.ports)} {REFERENCE}")
    if power:
        end = t0 + POWER_CYCLES * period
        lines += ["", ".control", f"tran {seconds(period / 200)} {seconds(end)}", *samples(t0, period),
                  f"meas tran supplym avg i(vvdd) from={seconds(t0)} to={seconds(end)}", "let supply_current = supplym",
                  "print supply_current", ".endc", ".end"]
    else:
        lines += ["", ".control", f"tran {seconds(period / 50)} {seconds(t0 + 9 * period)}", *samples(t0, period), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference(corner, netlist, folder, jobs):
    ngspice.check_kit([corner])
    include = ngspice.model_lines(corner)

    def trial(mhz):
        run = Path(folder) / corner.name / f"{mhz:.1f}MHz"
        run.mkdir(parents=True, exist_ok=True)
        (run / "deck.sp").write_text(reference_deck(netlist, corner.vdd, mhz))
        return rate.passes(ngspice.run(run, run / "deck.sp", include, rate.SAMPLES), corner.vdd)

    with ngspice.pool(jobs) as pool:
        found = rate.ksection(trial, *REFERENCE_BRACKET, ROUNDS, POINTS, pool)

    run = Path(folder) / corner.name / "power"
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(reference_deck(netlist, corner.vdd, POWER_MHZ, power=True))
    figures = ngspice.run(run, run / "deck.sp", include, (*rate.SAMPLES, "supply_current"))
    if not rate.passes(figures, corner.vdd):
        raise BasaltError(f"{ngspice.shown(run)}: the single 1 does not pass the chain at {POWER_MHZ:g} MHz")
    return found, -figures["supply_current"] * corner.vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Highest clock at which a single 1 passes an 8-flop shift register "
                                     "block, or its supply power at 200 MHz, on the block's extracted netlist.")
    parser.add_argument("figure", choices=["rate", "power", "reference"],
                        help=f"reference: the rate of {STAGES} {REFERENCE} of the kit, with ideal wires, at --corner")
    parser.add_argument("block", nargs="?", default=REFERENCE)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted block, default $SIGNOFF_NETLIST")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner, default $SIGNOFF_CORNER")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and options, default $SIGNOFF_HEADER, else the corner's models")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folders, default $SIGNOFF_DIR, else build/shift_register/BLOCK/CORNER")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, default {JOBS}")
    args = parser.parse_args(argv)
    try:
        if args.figure == "reference" and not args.netlist:
            args.netlist = str(ROOT / "build" / "extracted" / f"{REFERENCE}.spice")
        if not args.netlist:
            raise BasaltError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        if not Path(args.netlist).is_file():
            raise BasaltError(f"the extracted netlist {args.netlist} is missing")
        if not args.corner:
            raise BasaltError("no corner: give --corner or run under signoff, which sets SIGNOFF_CORNER")
        ngspice.corner(args.corner)
        if args.figure == "reference":
            found, power = reference(ngspice.corner(args.corner), args.netlist,
                                     Path(args.folder or ROOT / "build" / "shift_register" / REFERENCE), args.jobs)
            print(f"fmax_mhz = {found.fastest_pass_mhz:.1f}\nfail_mhz = {found.slowest_fail_mhz:.1f}\ntransients = {found.runs}")
            print(f"power_uw = {power * 1e6:.3f}")
            return 0
        include = header_lines(args.header, args.corner)
        vdd = seu.supply(args.corner)
        block = read_block(args.block, args.netlist)
        folder = Path(args.folder or ROOT / "build" / "shift_register" / args.block / args.corner)
        bench = Bench(block, include, args.corner, vdd, folder, args.jobs)
        if args.figure == "rate":
            slow, fast, found = bench.search()
            print(f"bracket_slow_mhz = {slow:.1f}\nbracket_fast_mhz = {fast:.1f}")
            print(f"fmax_mhz = {found.fastest_pass_mhz:.1f}\nfail_mhz = {found.slowest_fail_mhz:.1f}\ntransients = {found.runs}")
            return 0
        simulated, hand = bench.power(), bench.hand()
        print(f"power_uw = {simulated * 1e6:.3f}\npower_hand_uw = {hand * 1e6:.3f}\npower_ratio = {simulated / hand:.3f}")
        if args.corner == HAND_CORNER and not 1 / HAND_RATIO <= simulated / hand <= HAND_RATIO:
            raise BasaltError(f"the simulated power, {simulated * 1e6:.2f} uW, is {simulated / hand:.2f} times the hand figure "
                              f"C V^2 f, {hand * 1e6:.2f} uW, outside 1/{HAND_RATIO:g} to {HAND_RATIO:g}")
    except BasaltError as error:
        print(f"shift_register: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
