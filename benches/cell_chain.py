import argparse
import collections
import concurrent.futures
import dataclasses
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt import cell as cells, liberty_reader, ngspice, rate, schematic  # noqa: E402
from basalt.template import BasaltError, read_text  # noqa: E402
from benches import seu, shift_register  # noqa: E402

COMMAND = "python3 benches/cell_chain.py"
EXTRACTED = ROOT / "build" / "extracted"
FLOPS = ("hb_dff_c2mos_x1", "hb_dff_dice_x1")
FLOP = FLOPS[0]
KIT = shift_register.REFERENCE
CLOCK_BUFFER = "hb_inv_x2"
STAGES = shift_register.STAGES
SLEW = shift_register.SLEW

RATE_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C")
HOLD_CORNER = "fast_1p32V_m40C"

# the kit gives no Liberty at slow_1p08V_m40C, so its bracket there comes from the hot slow corner
KIT_LIBERTY_CORNER = {"slow_1p08V_m40C": "slow_1p08V_125C"}

# clock to Q is read on every flop of one transient at this clock, far below the rate of either chain
MEASURE_MHZ = 1000.0

# hand estimate of the falling clock to Q of FLOP
HAND_CORNER = "typ_1p20V_25C"
HAND_STAGE = 3
HAND_RATIO = 1.5

# the five stages from CLK to a falling Q: node driven, driving width (um), device, devices in series
FALL_PATH = (
    ("clkb", 0.92, "nmos", 1),
    ("clki", 1.20, "pmos", 1),
    ("out", 0.80, "nmos", 2),
    ("of", 1.15, "pmos", 1),
    ("q", 0.64, "nmos", 1),
)

JOBS = 3


# flops under test

@dataclasses.dataclass
class Flop:
    name: str
    netlist: Path
    ports: list
    storage: list  # lower-case inner nets set by .ic, empty when RESET_B starts the flop

    def pins(self, stage, data, output):
        nets = {"D": data, "CLK": "clock", "Q": output, "Q_N": f"qn{stage}", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "0"}
        unknown = [port for port in self.ports if port.upper() not in nets]
        if unknown:
            raise BasaltError(f"{self.name} has the ports {' '.join(unknown)}, which the chain does not drive")
        return " ".join(nets[port.upper()] for port in self.ports)


def extracted(name, folder=EXTRACTED):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise BasaltError(f"the extracted netlist {ngspice.shown(path)} is missing; `signoff extract` writes it")
    return path


def flop(name, folder=EXTRACTED):
    path = extracted(name, folder)
    found = seu.find_subckt([path], name)
    if "RESET_B" in found.ports:
        return Flop(name, path, found.ports, [])
    storage = [node.lower() for node in cells.load(name).storage]
    missing = [node for node in storage if node not in found.nets]
    if missing:
        raise BasaltError(f"{ngspice.shown(path)} has no net {', '.join(missing)}; the storage nodes of {name} must keep their "
                          "labels in the extracted cell")
    return Flop(name, path, found.ports, storage)


def clock_buffer(folder=EXTRACTED):
    found = seu.find_subckt([extracted(CLOCK_BUFFER, folder)], CLOCK_BUFFER)
    if sorted(port.upper() for port in found.ports) != ["A", "VDD", "VSS", "Y"]:
        raise BasaltError(f"{CLOCK_BUFFER} has the ports {' '.join(found.ports)}, not A Y VDD VSS")
    return found


# decks

def output(stage):
    return "q" if stage == STAGES - 1 else "qload" if stage == STAGES else f"q{stage}"


def clock_to_q_lines(vdd):
    """Both clock to Q delays of every flop, from the clock at the flops to their Q, each at VDD/2."""
    lines = []
    for stage in range(STAGES):
        for edge, direction in ((stage + 1, "rise"), (stage + 2, "fall")):
            lines += [f"meas tran m{direction}{stage} trig v(clock) val={vdd / 2:.6g} rise={edge} "
                      f"targ v({output(stage)}) val={vdd / 2:.6g} {direction}=1",
                      f"let clock_to_q_{direction}_{stage} = m{direction}{stage}", f"print clock_to_q_{direction}_{stage}"]
    return lines


def clock_to_q_names():
    return [f"clock_to_q_{direction}_{stage}" for stage in range(STAGES) for direction in ("rise", "fall")]


def deck(target, buffer, levels, vdd, mhz, measure=False):
    """STAGES flops in a chain with a ninth as the load of the last, clocked through two CLOCK_BUFFER."""
    period = 1e-6 / mhz
    t0 = period

    seconds = shift_register.seconds
    lines = [f"* {STAGES} {target.name} clocked through {CLOCK_BUFFER}, a single 1 at {mhz:.1f} MHz", ".include corner.inc",
             f".include {target.netlist.resolve()}", f".include {buffer.path.resolve()}", f"vvdd vdd 0 {vdd:.6g}",
             *shift_register.clock_and_data(vdd, period, t0)]

    # clock buffer
    for name, source, drain in (("xclock0", "clk", "clock_n"), ("xclock1", "clock_n", "clock")):
        nets = {"A": source, "Y": drain, "VDD": "vdd", "VSS": "0"}
        lines.append(f"{name} {' '.join(nets[port.upper()] for port in buffer.ports)} {CLOCK_BUFFER}")

    # flops
    data = ["d"] + [output(stage) for stage in range(STAGES)]
    lines += [f"xstage{stage} {target.pins(stage, data[stage], output(stage))} {target.name}" for stage in range(STAGES + 1)]

    # start storing 0
    if target.storage:
        lines += [".ic " + " ".join(f"v(xstage{stage}.{node})={levels[node.upper()] * vdd:.6g}" for node in target.storage)
                  for stage in range(STAGES + 1)]
    else:
        lines.append(f"vreset reset_b 0 pwl(0 0 10p 0 {seconds(10e-12 + SLEW)} {vdd:.6g})")

    lines += ["", ".control", f"tran {seconds(period / 50)} {seconds(t0 + 9 * period)}", *shift_register.samples(t0, period)]
    if measure:
        lines += clock_to_q_lines(vdd)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# liberty

def liberty(name, corner):
    if name == KIT:
        kit_corner = KIT_LIBERTY_CORNER.get(corner, corner)
        return kit_corner, liberty_reader.read(ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{kit_corner}.lib")
    return corner, shift_register.liberty(corner)


def arc(library, name, pin, kind, tables, points):
    found = [timing for timing in library.one("cell", name).one("pin", pin).all("timing") if timing.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise BasaltError(f"the Liberty gives {name} {len(found)} {kind} arcs on {pin}, not one")
    return max(liberty_reader.at(library, found[0].one(table), points) for table in tables)


def constraint(library, name, kind):
    points = {"related_pin_transition": shift_register.LIBERTY_SLEW_NS, "constrained_pin_transition": shift_register.LIBERTY_SLEW_NS}
    return arc(library, name, "D", kind, ("rise_constraint", "fall_constraint"), points)


def bracket(library, name):
    """Slow and fast ends in MHz around 1 / (clock to Q + setup), the flop loaded by its own D."""
    load = float(library.one("cell", name).one("pin", "D").attributes["capacitance"])
    points = {"input_net_transition": shift_register.LIBERTY_SLEW_NS, "total_output_net_capacitance": load}
    delay = arc(library, name, "Q", "rising_edge", ("cell_rise", "cell_fall"), points)
    estimate = 1000 / (delay + constraint(library, name, "setup_rising"))
    return shift_register.SLOW_END * estimate, shift_register.FAST_END * estimate


def ratio(flop_mhz, kit_mhz):
    if kit_mhz <= 0:
        raise BasaltError(f"the kit figure {kit_mhz:g} MHz is no rate")
    return flop_mhz / kit_mhz


# hand estimate

def junction(size, area, perimeter):
    return (shift_register.number(size.get(area, "0")) * shift_register.JUNCTION_AREA
            + shift_register.number(size.get(perimeter, "0")) * shift_register.JUNCTION_PERIMETER)


def node_loads(path, per_metre):
    """Capacitance on each net of an extracted cell: wiring to any net as if grounded, gates and diffusion junctions."""
    loads = collections.Counter()
    for _, line in schematic.logical_lines(read_text(path)):
        words = line.lower().split()
        if words[0].startswith("cw"):
            for net in words[1:3]:
                loads[net] += shift_register.number(words[3])
        elif words[0].startswith("x") and "w=" in line.lower():
            drain, gate, source = words[1:4]
            size = dict(word.split("=", 1) for word in words if "=" in word)
            loads[gate] += shift_register.number(size["w"]) * per_metre
            loads[drain] += junction(size, "ad", "pd")
            loads[source] += junction(size, "as", "ps")
    return loads


def current_deck(vdd):
    """Effective current (I_H + I_L) / 2 of a 1 um wide device at L = 0.13 um, I_H at |Vgs| = VDD and |Vds| = VDD/2,
    I_L at |Vgs| = VDD/2 and |Vds| = VDD."""
    half = f"{vdd / 2:.6g}"
    return "\n".join([
        "* effective drive current per um of width", ".include corner.inc", f"vvdd vdd 0 {vdd:.6g}", f"vhalf half 0 {half}",
        f"vnh nh 0 {half}", "xnh nh vdd 0 0 sg13_lv_nmos w=1u l=0.13u",
        f"vnl nl 0 {vdd:.6g}", "xnl nl half 0 0 sg13_lv_nmos w=1u l=0.13u",
        f"vph ph 0 {half}", "xph ph 0 vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "vpl pl 0 0", "xpl pl half vdd vdd sg13_lv_pmos w=1u l=0.13u",
        ".control", "op", "let nmos_effective = -(i(vnh) + i(vnl)) / 2", "let pmos_effective = (i(vph) + i(vpl)) / 2",
        "print nmos_effective", "print pmos_effective", ".endc", ".end"]) + "\n"


def hand_estimate(path, library, vdd, current):
    """Per stage of FALL_PATH: node, load (F), drive (A), delay (s), as load times VDD/2 over the effective current.
    A series stack drives half the current of one device. Q carries the D of the next flop as well."""
    loads = node_loads(path, shift_register.gate_capacitance_per_metre(library))
    stages = []
    for node, width, kind, series in FALL_PATH:
        load = loads[node] + (loads["d"] if node == "q" else 0.0)
        drive = current[kind] * width / series
        stages.append((node, load, drive, load * vdd / 2 / drive))
    return stages


def check_hand(simulated, estimate):
    share = simulated / estimate
    if not 1 / HAND_RATIO <= share <= HAND_RATIO:
        raise BasaltError(f"the simulated falling clock to Q, {simulated * 1e12:.0f} ps, is {share:.2f} times the hand estimate "
                          f"{estimate * 1e12:.0f} ps, outside 1/{HAND_RATIO:g} to {HAND_RATIO:g}")
    return share


# runs

class Chain:
    def __init__(self, target, buffer, corner, folder, cores):
        self.target = target
        self.buffer = buffer
        self.corner = corner
        self.folder = Path(folder) / target.name / corner.name
        self.cores = cores
        self.include = ngspice.model_lines(corner)
        self.levels = {}
        self.seconds = 0.0

    def start(self):
        if self.target.storage:
            learned = seu.flop(self.target.name, [cells.source_paths(self.target.name)[0]])
            with self.cores:
                self.levels = seu.Bench(self.include, self.corner.vdd, self.folder / "levels", 1).learn(learned).levels[0]
        return self

    def run(self, name, mhz, expected, measure=False):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck(self.target, self.buffer, self.levels, self.corner.vdd, mhz, measure))
        with self.cores:
            began = time.monotonic()
            figures = ngspice.run(folder, folder / "deck.sp", self.include, expected)
            self.seconds += time.monotonic() - began
        return figures

    def effective_current(self):
        """Effective current per um of width of each device kind, in amperes."""
        folder = self.folder / "current"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(current_deck(self.corner.vdd))
        with self.cores:
            figures = ngspice.run(folder, folder / "deck.sp", self.include, ("nmos_effective", "pmos_effective"))
        if not all(figures[name] > 0 for name in figures):
            raise BasaltError(f"{ngspice.shown(folder)}: an effective current is not positive: {figures}")
        return {"nmos": figures["nmos_effective"], "pmos": figures["pmos_effective"]}

    def trial(self, mhz):
        return rate.passes(self.run(f"{mhz:.1f}MHz", mhz, rate.SAMPLES), self.corner.vdd)

    def search(self, slow, fast):
        with ngspice.pool(shift_register.POINTS) as pool:
            return rate.ksection(self.trial, slow, fast, shift_register.ROUNDS, shift_register.POINTS, pool)

    def clock_to_q(self):
        """Rising and falling clock to Q of each flop, in seconds, at MEASURE_MHZ."""
        figures = self.run("clock_to_q", MEASURE_MHZ, (*rate.SAMPLES, *clock_to_q_names()), measure=True)
        if not rate.passes(figures, self.corner.vdd):
            raise BasaltError(f"{ngspice.shown(self.folder / 'clock_to_q')}: the single 1 does not pass the chain at {MEASURE_MHZ:g} MHz")
        return {name: figures[name] for name in clock_to_q_names()}


@dataclasses.dataclass
class Hold:
    flop: str
    edge: str
    least: float
    limit: float

    @property
    def margin(self):
        return self.least - self.limit

    def shown_edge(self):
        return self.edge.replace("clock_to_q_", "").replace("_", " of stage ")


@dataclasses.dataclass
class Rate:
    corner: str
    flop: str
    liberty_corner: str
    slow: float
    fast: float
    found: rate.Search
    seconds: float


def measure_rate(target, buffer, corner, folder, cores):
    liberty_corner, library = liberty(target.name, corner.name)
    slow, fast = bracket(library, target.name)
    chain = Chain(target, buffer, corner, folder, cores).start()
    found = chain.search(slow, fast)
    return Rate(corner.name, target.name, liberty_corner, slow, fast, found, chain.seconds)


def measure_hold(target, buffer, folder, cores):
    corner = ngspice.corner(HOLD_CORNER)
    delays = Chain(target, buffer, corner, folder, cores).start().clock_to_q()
    hold = constraint(shift_register.liberty(HOLD_CORNER), target.name, "hold_rising") * 1e-9
    edge = least_edge(delays)
    return Hold(target.name, edge, delays[edge], hold)


def least_edge(delays):
    if not delays:
        raise BasaltError("no clock to Q was measured")
    return min(delays, key=delays.get)


def measure_hand(target, buffer, folder, cores):
    corner = ngspice.corner(HAND_CORNER)
    chain = Chain(target, buffer, corner, folder, cores).start()
    current = chain.effective_current()
    simulated = chain.clock_to_q()[f"clock_to_q_fall_{HAND_STAGE}"]
    stages = hand_estimate(target.netlist, shift_register.liberty(HAND_CORNER), corner.vdd, current)
    estimate = sum(stage[3] for stage in stages)
    return stages, estimate, simulated, check_hand(simulated, estimate), current


def study(corners, folder, jobs=JOBS, extracted_folder=EXTRACTED, names=FLOPS):
    ngspice.check_kit([ngspice.corner(name) for name in (*corners, HOLD_CORNER, HAND_CORNER)])
    buffer = clock_buffer(extracted_folder)
    ours = [flop(name, extracted_folder) for name in names]
    kit = flop(KIT, extracted_folder)
    cores = threading.BoundedSemaphore(ngspice.workers(jobs))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners) * (len(ours) + 1) + len(ours) + 1) as pool:
        rates = [pool.submit(measure_rate, target, buffer, ngspice.corner(name), Path(folder) / "rate", cores)
                 for name in corners for target in [*ours, kit]]
        holds = [pool.submit(measure_hold, target, buffer, Path(folder) / "hold", cores) for target in ours]
        hand = None
        if FLOP in names:
            hand = pool.submit(measure_hand, ours[names.index(FLOP)], buffer, Path(folder) / "hand", cores)
        return [job.result() for job in rates], [job.result() for job in holds], hand.result() if hand else None


# tables

def rst(rates, holds, hand, command):
    by = {(found.corner, found.flop): found for found in rates}
    corners = list(dict.fromkeys(found.corner for found in rates))
    names = list(dict.fromkeys(found.flop for found in rates if found.flop != KIT))
    lines = [f".. generated by {command}; do not edit", "",
             f".. list-table:: Eight flops in a chain on their extracted netlists, clocked through two {CLOCK_BUFFER}",
             "   :header-rows: 1", "",
             "   * - Corner", "     - Flop", "     - Passes (MHz)", "     - Fails (MHz)", f"     - Ratio to {KIT}",
             "     - Bracket from the Liberty of", "     - Transients"]
    for corner in corners:
        kit = by[corner, KIT]
        for name in [*names, KIT]:
            found = by[corner, name]
            lines += [f"   * - {corner}", f"     - {name}", f"     - {found.found.fastest_pass_mhz:.0f}",
                      f"     - {found.found.slowest_fail_mhz:.0f}",
                      f"     - {ratio(found.found.fastest_pass_mhz, kit.found.fastest_pass_mhz):.3f}",
                      f"     - {found.liberty_corner}", f"     - {found.found.runs}"]

    lines += ["", f".. list-table:: Hold of each flop driving itself at {HOLD_CORNER}, chain at {MEASURE_MHZ:g} MHz",
              "   :header-rows: 1", "",
              "   * - Flop", "     - Least clock to Q (ps)", "     - Edge", "     - Hold time (ps)", "     - Margin (ps)"]
    for hold in holds:
        lines += [f"   * - {hold.flop}", f"     - {hold.least * 1e12:.1f}", f"     - {hold.shown_edge()}",
                  f"     - {hold.limit * 1e12:.1f}", f"     - {hold.margin * 1e12:.1f}"]

    if hand:
        stages, estimate, simulated, share, current = hand
        lines += ["", f".. list-table:: Falling clock to Q of {FLOP} by hand at {HAND_CORNER}, effective current "
                  f"{current['nmos'] * 1e6:.0f} uA/um nMOS and {current['pmos'] * 1e6:.0f} uA/um pMOS", "   :header-rows: 1", "",
                  "   * - Node", "     - Load (fF)", "     - Drive (uA)", "     - Delay (ps)"]
        for node, load, drive, delay in stages:
            lines += [f"   * - {node}", f"     - {load * 1e15:.2f}", f"     - {drive * 1e6:.0f}", f"     - {delay * 1e12:.1f}"]
        lines += ["   * - sum", "     -", "     -", f"     - {estimate * 1e12:.1f}",
                  f"   * - simulated, stage {HAND_STAGE}", "     -", "     -", f"     - {simulated * 1e12:.1f}",
                  "   * - simulated over hand", "     -", "     -", f"     - {share:.2f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"Rate of {STAGES} flops and of {STAGES} {KIT} in a chain on their "
                                     f"extracted netlists, the hold margin of each flop and a hand check of the clock to Q of {FLOP}.")
    parser.add_argument("--corners", nargs="+", default=list(RATE_CORNERS))
    parser.add_argument("--flops", nargs="+", default=list(FLOPS), choices=FLOPS)
    parser.add_argument("--folder", default=str(ROOT / "build" / "cell_chain"), help="run folders")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="extracted netlists")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, default {JOBS}")
    parser.add_argument("--table", default=None)
    args = parser.parse_args(argv)
    try:
        rates, holds, hand = study(args.corners, args.folder, args.jobs, args.extracted, args.flops)
    except BasaltError as error:
        print(f"cell_chain: {error}", file=sys.stderr)
        return 1
    for found in rates:
        print(f"{found.corner} {found.flop}: bracket {found.slow:.0f} to {found.fast:.0f} MHz from {found.liberty_corner}, "
              f"passes {found.found.fastest_pass_mhz:.1f} MHz, fails {found.found.slowest_fail_mhz:.1f} MHz, "
              f"{found.found.runs} transients, {found.seconds:.0f} core-s")
    for hold in holds:
        print(f"{HOLD_CORNER} {hold.flop}: least clock to Q {hold.least * 1e12:.1f} ps ({hold.shown_edge()}), "
              f"hold {hold.limit * 1e12:.1f} ps, margin {hold.margin * 1e12:.1f} ps")
    if hand:
        stages, estimate, simulated, share, current = hand
        print(f"{HAND_CORNER} {FLOP}: effective current {current['nmos'] * 1e6:.0f} uA/um nMOS, {current['pmos'] * 1e6:.0f} uA/um pMOS; "
              f"falling clock to Q {simulated * 1e12:.1f} ps simulated, {estimate * 1e12:.1f} ps by hand, ratio {share:.2f}")
    if args.table:
        Path(args.table).write_text(rst(rates, holds, hand, " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
