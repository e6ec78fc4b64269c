import argparse
import concurrent.futures
import dataclasses
import json
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt import ngspice, rate, schematic  # noqa: E402
from basalt.template import BasaltError, read_text, template  # noqa: E402

COMMAND = "python3 benches/trim_study.py"
PARENT = "hb_dff_dice_x1"
PARENT_NETLIST = ROOT / "cells" / f"{PARENT}.spice"
CLOCK_BUFFER = "hb_inv_x2"
CLOCK_BUFFER_NETLIST = ROOT / "cells" / f"{CLOCK_BUFFER}.spice"
STAGES = 8
SLEW = 20e-12
JOBS = 3

# D = 0 writes A0 = A2 = 1 through the inverting write stages, the slave inverts again and G inverts B0 and B2
STORES_ZERO = {"A0": 1, "A1": 0, "A2": 1, "A3": 0, "B0": 0, "B1": 1, "B2": 0, "B3": 1, "G": 1}

# searches
TRIM_CORNER = "slow_1p08V_m40C"
SEARCHES = (("typ_1p20V_25C", False), ("slow_1p08V_125C", False), (TRIM_CORNER, False), (TRIM_CORNER, True))

# The slow end is the specification's floor. The fast ends lie about 1.3 times above hb_dff_dice_x1's rate in this
# chain, which no variant passes with trim off, since an idle auxiliary driver only adds load. Seven rounds of one
# trial narrow each bracket to 1/128, under 1 % of the rates found.
FLOOR_MHZ = 800.0
BRACKETS = {"typ_1p20V_25C": (FLOOR_MHZ, 3200.0), "slow_1p08V_125C": (FLOOR_MHZ, 2000.0), TRIM_CORNER: (FLOOR_MHZ, 2000.0)}
ROUNDS = 7
POINTS = 1

# the trim-on search runs from the highest passing trim-off clock to this multiple of it
ON_REACH = 1.5

# targets
GAIN_FLOOR = 1.10
TYP_CORNER = "typ_1p20V_25C"
TYP_LOSS = 0.05

# the stage that the loop table reads: the 1 reaches its Q at edge 4 and leaves it at edge 5
LOOP_STAGE = 3


# auxiliary drivers

@dataclasses.dataclass(frozen=True)
class Driver:
    tag: str
    nmos: tuple  # devices of the parent in series, from the driven net to VSS
    pmos: tuple  # the same to VDD


WRITE = (Driver("W0", ("XNW0C", "XNW0D"), ("XPW0C", "XPW0D")),
         Driver("W2", ("XNW2C", "XNW2D"), ("XPW2C", "XPW2D")),
         Driver("V0", ("XNV0C", "XNV0D"), ("XPV0C", "XPV0D")),
         Driver("V2", ("XNV2C", "XNV2D"), ("XPV2C", "XPV2D")))
WRITE_DATA = tuple(Driver(driver.tag, driver.nmos[1:], driver.pmos[1:]) for driver in WRITE)
CLOCK = (Driver("C0", ("XNC0",), ("XPC0",)), Driver("C1", ("XNC1",), ("XPC1",)))
GUARD = (Driver("G", ("XNGA", "XNGB"), ("XPGA", "XPGB")),)
OUTPUT = (Driver("Q", ("XNQ",), ("XPQ",)),)


@dataclasses.dataclass(frozen=True)
class Place:
    title: str
    drivers: tuple
    trim: str  # "node": the trim device next to the driven net, "rail": next to the supply


PLACES = {
    "write_rail": Place("write inverters, trim device at the rail", WRITE, "rail"),
    "write_node": Place("write inverters, trim device at the node", WRITE, "node"),
    "write_parallel": Place("write inverters, parallel data device behind the clock device", WRITE_DATA, "node"),
    "clock": Place("clock phase inverters", CLOCK, "node"),
    "guard": Place("guard gate", GUARD, "node"),
    "output": Place("output inverter", OUTPUT, "node"),
}

# the CC inverter takes the sizes of the latch stage of A1
CC_SIZE_FROM = ("XNS1", "XPS1")

SINGLE_SCALES = (0.5, 1.0)

# combinations of the places whose drivers cost least with trim off
COMBINATIONS = [
    (("write_parallel", 0.5), ("guard", 0.5), ("output", 0.5)),
    (("clock", 0.5), ("guard", 0.5), ("output", 0.5)),
    (("clock", 0.5), ("write_parallel", 0.5), ("guard", 0.5), ("output", 0.5)),
]
VARIANTS = [()] + [((place, scale),) for place in PLACES for scale in SINGLE_SCALES] + COMBINATIONS

# the variant that hb_dff_dice_trim_x1 is drawn from
CHOSEN = (("write_rail", 1.0),)


def variant_key(variant):
    return "+".join(f"{place}_{scale:g}" for place, scale in variant) or PARENT


def variant_title(variant):
    return " + ".join(f"{PLACES[place].title} ({scale:.1f})" for place, scale in variant) or PARENT


def parse_variant(key):
    if key == PARENT:
        return ()
    variant = []
    for part in key.split("+"):
        place, _, scale = part.rpartition("_")
        try:
            value = float(scale)
        except ValueError:
            value = 0.0
        if place not in PLACES or value <= 0:
            raise BasaltError(f"cannot read the variant '{part}'; a variant is PLACE_SCALE joined by +, with PLACE one of "
                              f"{', '.join(PLACES)}")
        variant.append((place, value))
    return tuple(variant)


# netlists

def parent(path=PARENT_NETLIST):
    circuit = schematic.read(path, PARENT)
    devices = {device.name: device for device in circuit.devices}
    wanted = [name for place in PLACES.values() for driver in place.drivers for name in driver.nmos + driver.pmos]
    missing = sorted({name for name in [*wanted, *CC_SIZE_FROM] if name not in devices})
    if missing:
        raise BasaltError(f"{ngspice.shown(path)}: {PARENT} has no device {', '.join(missing)}, which the trim study copies")
    if circuit.ports != ["D", "CLK", "Q", "VDD", "VSS"]:
        raise BasaltError(f"{ngspice.shown(path)}: {PARENT} has the ports {' '.join(circuit.ports)}, not D CLK Q VDD VSS")
    return circuit


def series_nets(devices, rail, where):
    """Nets of a series chain from its free end to the rail, the last device touching the rail."""
    nets = [rail]
    for device in reversed(devices):
        if device.source == nets[-1]:
            nets.append(device.drain)
        elif device.drain == nets[-1]:
            nets.append(device.source)
        else:
            raise BasaltError(f"{where}: {', '.join(one.name for one in devices)} are no series chain to {rail}")
    return nets[::-1]


def scaled(width, scale, rules, kind):
    row = rules.nmos if kind == "n" else rules.pmos
    grid = rules.grid
    value = round(width * scale / grid) * grid
    return round(min(max(value, rules.rules.activ_width), row.max_finger_width), 6)


def driver_lines(circuit, driver, trim, scale, rules):
    devices = {device.name: device for device in circuit.devices}
    lines = []
    for kind, names, trim_gate, rail in (("N", driver.nmos, "CC", "VSS"), ("P", driver.pmos, "CB", "VDD")):
        chain = [devices[name] for name in names]
        nets = series_nets(chain, rail, f"{PARENT} {driver.tag}")
        width = scaled(chain[0].width, scale, rules, kind.lower())
        copies = [(f"X{kind}A{device.name[2:]}", device.gate, device.model, device.length) for device in chain]
        trim_device = (f"X{kind}AT{driver.tag}", trim_gate, chain[0].model, chain[0].length)
        ordered = [trim_device, *copies] if trim == "node" else [*copies, trim_device]
        inner = [f"{kind}A{driver.tag}{index}" for index in range(1, len(ordered))]
        path = [nets[0], *inner, rail]
        for (name, gate, model, length), drain, source in zip(ordered, path, path[1:]):
            lines.append(f"{name} {drain} {gate} {source} {rail} {model} w={width:.3f}u l={length:.2f}u")
    return lines


def cc_lines(circuit):
    devices = {device.name: device for device in circuit.devices}
    n, p = (devices[name] for name in CC_SIZE_FROM)
    return [f"XNCC CC CB VSS VSS {n.model} w={n.width:.3f}u l={n.length:.2f}u",
            f"XPCC CC CB VDD VDD {p.model} w={p.width:.3f}u l={p.length:.2f}u"]


def cell_name(variant):
    return "dice_" + variant_key(variant).replace(".", "p").replace("+", "_")


def variant_netlist(variant, path=PARENT_NETLIST, rules=None):
    """The parent's text with CB added after CLK and the chosen auxiliary drivers and the CC inverter before .ends."""
    circuit = parent(path)
    if not variant:
        return PARENT, read_text(path)
    rules = rules or template()
    name = cell_name(variant)
    added = ["", "* trim inverter, CC follows CB inverted", *cc_lines(circuit)]
    for place, scale in variant:
        entry = PLACES[place]
        added += ["", f"* auxiliary drivers, {entry.title} at {scale:g}"]
        for driver in entry.drivers:
            added += driver_lines(circuit, driver, entry.trim, scale, rules)
    lines = read_text(path).splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt") and line.split()[1] == PARENT)
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    lines[start] = f".subckt {name} D CLK CB Q VDD VSS"
    return name, "\n".join([*lines[:end], *added, *lines[end:]]) + "\n"


def write_netlist(variant, folder, path=PARENT_NETLIST):
    name, text = variant_netlist(variant, path)
    target = Path(folder) / f"{name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    schematic.read(target, name)
    return name, target


# decks

def seconds(value):
    return f"{value:.12g}"


def output(stage):
    return "qload" if stage == STAGES else f"q{stage}"


def chain_deck(name, netlist, trimmed, trim_on, vdd, mhz, loops=False):
    """STAGES flops and a ninth as the load of the last, clocked through two CLOCK_BUFFER as in the shift-register blocks."""
    period = 1e-6 / mhz
    t0 = period
    buffer = schematic.read(CLOCK_BUFFER_NETLIST, CLOCK_BUFFER)
    lines = [f"* {STAGES} {name} in a chain, a single 1 at {mhz:.1f} MHz", ".include corner.inc",
             f".include {Path(netlist).resolve()}", f".include {CLOCK_BUFFER_NETLIST.resolve()}", f"vvdd vdd 0 {vdd:.6g}"]
    if trimmed:
        lines.append(f"vcb cb 0 {0 if trim_on else vdd:.6g}")

    # clock and a single 1, D moving one slew after the falling clock edge
    rise, fall = t0 - period / 2 + SLEW, t0 + period / 2 + SLEW
    lines += [f"vclk clk 0 pulse(0 {vdd:.6g} {seconds(t0)} {seconds(SLEW)} {seconds(SLEW)} {seconds(period / 2 - SLEW)} {seconds(period)})",
              f"vd d 0 pwl(0 0 {seconds(rise)} 0 {seconds(rise + SLEW)} {vdd:.6g} {seconds(fall)} {vdd:.6g} {seconds(fall + SLEW)} 0)"]

    # clock buffer
    for instance, source, drain in (("xclock0", "clk", "clock_n"), ("xclock1", "clock_n", "clock")):
        nets = {"A": source, "Y": drain, "VDD": "vdd", "VSS": "0"}
        lines.append(f"{instance} {' '.join(nets[port] for port in buffer.ports)} {CLOCK_BUFFER}")

    # flops
    data = ["d"] + [output(stage) for stage in range(STAGES)]
    for stage in range(STAGES + 1):
        nets = {"D": data[stage], "CLK": "clock", "CB": "cb", "Q": output(stage), "VDD": "vdd", "VSS": "0"}
        ports = ["D", "CLK", "CB", "Q", "VDD", "VSS"] if trimmed else ["D", "CLK", "Q", "VDD", "VSS"]
        lines.append(f"xstage{stage} {' '.join(nets[port] for port in ports)} {name}")

    # every flop stores 0
    for stage in range(STAGES + 1):
        lines.append(".ic " + " ".join(f"v(xstage{stage}.{node.lower()})={level * vdd:.6g}" for node, level in STORES_ZERO.items()))

    lines += ["", ".control", f"tran {seconds(period / 50)} {seconds(t0 + 9 * period)}"]
    lines += [f"meas tran {sample} find v(q7) at={seconds(t0 + (int(sample[-1]) - 0.05) * period)}" for sample in rate.SAMPLES]
    if loops:
        lines += loop_lines(t0, period, vdd)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# the falling Q of LOOP_STAGE after edge 5 and its rising Q after edge 4, each into the next flop's master
LOOPS = {
    "fall": (5, (("first clock inverter", ("clkb",), "fall"),
                 ("second clock inverter", ("clki",), "rise"),
                 ("slave write", ("b0", "b2"), "fall"),
                 ("guard gate", ("g",), "rise"),
                 ("output inverter", ("q",), "fall"),
                 ("next master write", ("a0", "a2"), "rise"))),
    "rise": (4, (("first clock inverter", ("clkb",), "fall"),
                 ("slave write", ("b0", "b2"), "rise"),
                 ("guard gate", ("g",), "fall"),
                 ("output inverter", ("q",), "rise"),
                 ("next master write", ("a0", "a2"), "fall"))),
}


def probe(net):
    if net == "clock":
        return "clock"
    if net == "q":
        return f"q{LOOP_STAGE}"
    return f"xstage{LOOP_STAGE + 1 if net.startswith('a') else LOOP_STAGE}.{net}"


def loop_lines(t0, period, vdd):
    """A crossing of every node of both loops, each the first of its sense after a quarter period before its edge."""
    lines = []
    for loop, (edge, stages) in LOOPS.items():
        start = t0 + (edge - 1.25) * period
        crossings = {"clock": "rise"}
        for _, ends, direction in stages:
            crossings.update(dict.fromkeys(ends, direction))
        for net, direction in crossings.items():
            lines.append(f"meas tran t_{loop}_{net} when v({probe(net)})={vdd / 2:.6g} {direction}=1 td={seconds(start)}")
    return lines


def loop_names():
    names = []
    for loop, (_, stages) in LOOPS.items():
        nets = ["clock"] + [net for _, ends, _ in stages for net in ends]
        names += [f"t_{loop}_{net}" for net in dict.fromkeys(nets)]
    return names


def loop_delays(figures):
    """Stage delays of each loop in seconds. A stage starts where the one before it ended, and a stage that drives
    a pair of nodes ends at the later of the two."""
    found = {}
    for loop, (_, stages) in LOOPS.items():
        delays, begin = [], figures[f"t_{loop}_clock"]
        for stage, ends, _ in stages:
            end = max(figures[f"t_{loop}_{net}"] for net in ends)
            delays.append((stage, end - begin))
            begin = end
        found[loop] = delays
    return found


# runs

class Runner:
    def __init__(self, out, jobs, reuse=False):
        self.out = Path(out)
        self.cores = threading.BoundedSemaphore(ngspice.workers(jobs))
        self.reuse = reuse
        self.seconds = 0.0
        self.transients = 0
        self.reused = 0
        self.lock = threading.Lock()

    def transient(self, folder, deck, include, expected, netlist):
        """Run one deck in its folder, or with reuse read its figures there when the deck, the corner lines and the
        netlist that it includes are unchanged."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        kept = folder / "figures.json"
        inputs = {"deck.sp": deck, "corner.inc": "\n".join(include) + "\n", "netlist.spice": read_text(netlist)}
        if self.reuse and kept.is_file() and all((folder / name).is_file() and read_text(folder / name) == text
                                                  for name, text in inputs.items()):
            figures = json.loads(read_text(kept))
            if sorted(figures) == sorted(expected):
                with self.lock:
                    self.reused += 1
                return figures
        kept.unlink(missing_ok=True)
        (folder / "deck.sp").write_text(deck)
        (folder / "netlist.spice").write_text(inputs["netlist.spice"])
        with self.cores:
            began = time.monotonic()
            figures = ngspice.run(folder, folder / "deck.sp", include, expected)
            spent = time.monotonic() - began
        kept.write_text(json.dumps(figures, sort_keys=True))
        with self.lock:
            self.seconds += spent
            self.transients += 1
        return figures


@dataclasses.dataclass
class Chain:
    variant: tuple
    name: str
    netlist: Path

    @property
    def trimmed(self):
        return bool(self.variant)

    def folder(self, out, corner, trim_on):
        state = "on" if trim_on else "off"
        return Path(out) / variant_key(self.variant) / f"{corner.name}_{state}"

    def run(self, runner, corner, trim_on, mhz, loops=False):
        folder = self.folder(runner.out, corner, trim_on) / (f"loop_{mhz:.1f}MHz" if loops else f"{mhz:.1f}MHz")
        deck = chain_deck(self.name, self.netlist, self.trimmed, trim_on, corner.vdd, mhz, loops)
        expected = (*rate.SAMPLES, *(loop_names() if loops else ()))
        return runner.transient(folder, deck, ngspice.model_lines(corner), expected, self.netlist)

    def trial(self, runner, corner, trim_on):
        return lambda mhz: rate.passes(self.run(runner, corner, trim_on, mhz), corner.vdd)


def search(trial, slow_mhz, fast_mhz, rounds, points, pool):
    """rate.ksection, except that a slow end that fails below a failing fast end is a result, with no passing clock."""
    seen = {}

    def once(mhz):
        seen[mhz] = trial(mhz)
        return seen[mhz]

    try:
        return rate.ksection(once, slow_mhz, fast_mhz, rounds, points, pool)
    except BasaltError:
        if seen.get(slow_mhz) is False and seen.get(fast_mhz) is False:
            return rate.Search(None, slow_mhz, 2, [(slow_mhz, False), (fast_mhz, False)])
        raise


def on_bracket(off):
    """From the highest passing trim-off clock to ON_REACH times it, or the trim-off bracket when trim off has no passing
    clock."""
    if off.fastest_pass_mhz is None:
        return BRACKETS[TRIM_CORNER]
    return off.fastest_pass_mhz, ON_REACH * off.fastest_pass_mhz


def trim_gain(on, off):
    """Highest passing clock with trim on over the lowest failing clock with trim off, or None when trim on has no
    passing clock."""
    if on.fastest_pass_mhz is None:
        return None
    return on.fastest_pass_mhz / off.slowest_fail_mhz


@dataclasses.dataclass
class Row:
    variant: tuple
    found: dict  # (corner, trim on): rate.Search

    def passing(self, corner, trim_on=False):
        return self.found[corner, trim_on].fastest_pass_mhz

    def gain(self):
        if (TRIM_CORNER, True) not in self.found:
            return None
        return trim_gain(self.found[TRIM_CORNER, True], self.found[TRIM_CORNER, False])

    def runs(self):
        return sum(found.runs for found in self.found.values())


def measure(chain, runner, rounds, points):
    corners = ngspice.corners()
    found = {}
    with ngspice.pool(points) as pool, concurrent.futures.ThreadPoolExecutor(max_workers=len(SEARCHES)) as searches:
        jobs = {(name, False): searches.submit(search, chain.trial(runner, corners[name], False), *BRACKETS[name], rounds,
                                               points, pool)
                for name, trim_on in SEARCHES if not trim_on}
        for key, job in jobs.items():
            found[key] = job.result()
        if chain.trimmed:
            off = found[TRIM_CORNER, False]
            found[TRIM_CORNER, True] = search(chain.trial(runner, corners[TRIM_CORNER], True), *on_bracket(off), rounds,
                                              points, pool)
    return Row(chain.variant, found)


# targets

def targets(row, plain):
    """Whether the row meets each target, in the order of the study."""
    gain = row.gain()
    rates = [row.passing(TYP_CORNER), row.passing("slow_1p08V_125C"), row.passing(TRIM_CORNER, True) if row.variant else None]
    floors = all(value is not None and value >= FLOOR_MHZ for value in rates) and gain is not None and gain >= GAIN_FLOOR
    on = row.passing(TRIM_CORNER, True) if row.variant else None
    faster = on is not None and on > plain.passing(TRIM_CORNER)
    loss = typ_loss(row, plain)
    return floors, faster, loss is not None and loss <= TYP_LOSS


def typ_loss(row, plain):
    value = row.passing(TYP_CORNER)
    return None if value is None else 1 - value / plain.passing(TYP_CORNER)


def choose(rows, plain):
    """Keep the variants that meet each target in turn. Where none meets a target, take the one nearest to it: the
    highest gain, the highest trim-on rate or the least loss at TYP_CORNER. The highest trim-on rate decides the rest."""
    kept = [row for row in rows if row.variant]
    if not kept:
        raise BasaltError("the study holds no trimmed variant to choose from")
    nearest = (lambda row: row.gain() or 0.0, lambda row: row.passing(TRIM_CORNER, True) or 0.0,
               lambda row: -typ_loss(row, plain) if typ_loss(row, plain) is not None else -1.0)
    for index, near in enumerate(nearest):
        met = [row for row in kept if targets(row, plain)[index]]
        if not met:
            return max(kept, key=near)
        kept = met
    return max(kept, key=nearest[1])


def study(variants, out, jobs=JOBS, rounds=ROUNDS, points=POINTS, reuse=False):
    ngspice.check_kit([ngspice.corner(name) for name, _ in SEARCHES])
    if () not in variants:
        variants = [(), *variants]
    runner = Runner(out, jobs, reuse)
    chains = [Chain(variant, *write_netlist(variant, Path(out) / "netlists")) for variant in variants]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(chains)) as pool:
        rows = list(pool.map(lambda chain: measure(chain, runner, rounds, points), chains))
    plain = rows[variants.index(())]
    chosen = choose(rows, plain)
    loops = loop_table([(chains[variants.index(())], False, plain), (chains[rows.index(chosen)], False, chosen),
                        (chains[rows.index(chosen)], True, chosen)], runner)
    return rows, plain, chosen, loops, runner


def loop_table(cases, runner):
    """Stage delays of both loops at TRIM_CORNER, each case at its own highest passing clock."""
    corner = ngspice.corner(TRIM_CORNER)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases)) as pool:
        jobs = [pool.submit(chain.run, runner, corner, trim_on, row.passing(TRIM_CORNER, trim_on), True)
                for chain, trim_on, row in cases]
        found = [job.result() for job in jobs]
    return [(chain.variant, trim_on, row.passing(TRIM_CORNER, trim_on), loop_delays(figures))
            for (chain, trim_on, row), figures in zip(cases, found)]


# tables

def mhz(found):
    return f"below {found.slowest_fail_mhz:.0f}" if found.fastest_pass_mhz is None else f"{found.fastest_pass_mhz:.0f}"


def shown_gain(row):
    if not row.variant:
        return "-"
    gain = row.gain()
    if gain is None:
        on, off = row.found[TRIM_CORNER, True], row.found[TRIM_CORNER, False]
        return f"below {on.slowest_fail_mhz / off.slowest_fail_mhz:.3f}"
    return f"{gain:.3f}"


def shown_targets(row, plain):
    if not row.variant:
        return "-"
    met = [str(index) for index, passed in enumerate(targets(row, plain), 1) if passed]
    return ", ".join(met) or "none"


def rst(rows, plain, chosen, loops, command):
    lines = [f".. generated by {command}; do not edit", "",
             f".. list-table:: Eight flops in a chain, schematic, highest passing clock in MHz; trim on only at {TRIM_CORNER}",
             "   :header-rows: 1", "",
             "   * - Variant", f"     - {TYP_CORNER}", "     - slow_1p08V_125C", f"     - {TRIM_CORNER}, trim off",
             f"     - {TRIM_CORNER}, trim off, lowest failing", f"     - {TRIM_CORNER}, trim on", "     - Trim gain",
             f"     - On over {PARENT} off", f"     - Loss at {TYP_CORNER} (%)", "     - Targets met", "     - Transients"]
    for row in rows:
        on = row.found.get((TRIM_CORNER, True))
        loss = typ_loss(row, plain)
        lines += [f"   * - {variant_title(row.variant)}{' (chosen)' if row is chosen else ''}",
                  f"     - {mhz(row.found[TYP_CORNER, False])}", f"     - {mhz(row.found['slow_1p08V_125C', False])}",
                  f"     - {mhz(row.found[TRIM_CORNER, False])}", f"     - {row.found[TRIM_CORNER, False].slowest_fail_mhz:.0f}",
                  f"     - {mhz(on) if on else '-'}", f"     - {shown_gain(row)}",
                  f"     - {on.fastest_pass_mhz / plain.passing(TRIM_CORNER):.3f}" if on and on.fastest_pass_mhz else "     - -",
                  f"     - {loss * 100:.1f}" if row.variant and loss is not None else "     - -",
                  f"     - {shown_targets(row, plain)}", f"     - {row.runs()}"]

    lines += ["", f".. list-table:: Stage delays in ps at {TRIM_CORNER}, stage {LOOP_STAGE} of the chain into stage {LOOP_STAGE + 1}, "
              "each chain at its highest passing clock", "   :header-rows: 1", "",
              "   * - Loop", "     - Stage", *(f"     - {variant_title(variant)}{(', trim on' if trim_on else ', trim off') if variant else ''}, "
                                                f"{clock:.0f} MHz" for variant, trim_on, clock, _ in loops)]
    for loop, title in (("fall", "falling Q"), ("rise", "rising Q")):
        for index, (stage, _) in enumerate(loops[0][3][loop]):
            lines += [f"   * - {title}", f"     - {stage}", *(f"     - {delays[loop][index][1] * 1e12:.0f}" for *_, delays in loops)]
        lines += [f"   * - {title}", "     - sum", *(f"     - {sum(delay for _, delay in delays[loop]) * 1e12:.0f}"
                                                      for *_, delays in loops)]
    lines += ["   * - period", "     -", *(f"     - {1e6 / clock:.0f}" for _, _, clock, _ in loops)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--variants", nargs="+", default=None, help=f"PLACE_SCALE joined by +, or {PARENT}")
    parser.add_argument("--out", default=str(ROOT / "build" / "trim_study"))
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, default {JOBS}")
    parser.add_argument("--rounds", type=int, default=ROUNDS)
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--reuse", action="store_true", help="read a transient from its run folder when its deck is unchanged")
    parser.add_argument("--table", default=None)
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        variants = [parse_variant(key) for key in args.variants] if args.variants else list(VARIANTS)
        rows, plain, chosen, loops, runner = study(variants, args.out, args.jobs, args.rounds, args.points, args.reuse)
    except BasaltError as error:
        print(f"trim_study: {error}", file=sys.stderr)
        return 1
    for row in rows:
        rates = ", ".join(f"{name} {'on' if trim_on else 'off'} {mhz(found)}" for (name, trim_on), found in row.found.items())
        print(f"{variant_key(row.variant)}: {rates}, gain {shown_gain(row)}, targets {shown_targets(row, plain)}")
    print(f"chosen: {variant_key(chosen.variant)}")
    for variant, trim_on, clock, delays in loops:
        for loop, stages in delays.items():
            print(f"{variant_key(variant)} trim {'on' if trim_on else 'off'} at {clock:.0f} MHz, {loop} loop: "
                  + ", ".join(f"{stage} {delay * 1e12:.0f} ps" for stage, delay in stages))
    print(f"{runner.transients} transients in {runner.seconds / 60:.1f} core-minutes, {runner.reused} reused, "
          f"{(time.monotonic() - began) / 60:.1f} minutes")
    if args.table:
        Path(args.table).write_text(rst(rows, plain, chosen, loops, " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
