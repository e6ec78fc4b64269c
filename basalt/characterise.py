import argparse
import dataclasses
import itertools
import re
import shutil
import sys
import threading
import time
from pathlib import Path

from . import cell as cells
from .cell import SUPPLIES
from . import liberty_writer, ngspice, schematic, views
from .template import ROOT, BasaltError, read_text

COMMAND = "python -m basalt.characterise"
CONFIG = ROOT / "signoff" / "hb.toml"
LIBRARY = "hb_sg13g2"


@dataclasses.dataclass(frozen=True)
class Index:
    slews: tuple
    loads: tuple
    constraint_slews: tuple


# table index, in seconds and farads
# the loads are those of a drive of 1, and each cell's scale with the drive in its name
INDEX = Index((10e-12, 25e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9),
              (1e-15, 3e-15, 7e-15, 15e-15, 30e-15, 60e-15, 120e-15),
              (10e-12, 100e-12, 500e-12))
CAPACITANCE_SLEW = 50e-12

# slew thresholds, with a derate of 1
# signoff's rig drives a straight ramp from rail to rail that lasts slew / (UPPER - LOWER), and so do these runs
LOWER, UPPER = 0.2, 0.8

# steps of a trial
# each lasts SETTLE, two ramps and the load's share, and every output ends it within SETTLED of its rail or the run fails
SETTLE = 1.5e-9
SETTLE_PER_FARAD = 4e4
SETTLED = 0.02
GUARD = 5e-12

# setup and hold search
# the limit is the data edge nearest the clock that holds clock-to-output within PUSH_OUT of its delay with the data edge far away
PUSH_OUT = 0.1
RESOLUTION = 1e-12
MOST_STEPS = 16
REACH = 0.3e-9

# the clock falls LOW_PHASE before the measured edge, or earlier where the farthest data edge would overlap its ramp
LOW_PHASE = 2e-9
HISTORIES = ("toggled", "held")

# simulator options
# the races of setup and hold take a tenth of the tolerance and a 5 ps longest step, because their limit lies on a
# steep bend of clock-to-output and the looser options moved it by over a picosecond
TABLES = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
QUICK = ".option klu method=gear reltol=1e-3 chgtol=1e-16"
RACES = ".option klu method=gear reltol=1e-4 chgtol=1e-16"
LONGEST_STEP = 200e-12
RACE_STEP = 5e-12

REFERENCE = "sg13g2_dfrbp_1"

# the kit's flop, for the datasheets: its reset is held inactive and its QN is left open
REFERENCE_PINS = {"D": {"direction": "input"}, "CLK": {"direction": "input"}, "Q": {"direction": "output", "function": "IQ"}}
REFERENCE_FLOP = {"state": "IQ", "next_state": "D", "clocked_on": "CLK"}
REFERENCE_HELD = {"RESET_B": 1}

VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*")


def ramp(slew):
    return slew / (UPPER - LOWER)


def window(slew, load):
    return SETTLE + 2 * ramp(slew) + load * SETTLE_PER_FARAD


def seconds(value):
    return f"{value:.12g}"


# cells and netlists

@dataclasses.dataclass
class Target:
    name: str
    kind: str
    netlist: Path
    ports: list
    nets: list
    pins: dict
    flop: dict
    held: dict
    area: float
    drive: int

    @property
    def inputs(self):
        return [pin for pin, entry in self.pins.items() if entry["direction"] == "input"]

    @property
    def outputs(self):
        return [pin for pin, entry in self.pins.items() if entry["direction"] == "output"]

    @property
    def loads(self):
        return tuple(load * self.drive for load in INDEX.loads)


def read_netlist(path, name):
    """(ports, inner nets) of the .subckt of name in an extracted netlist, which holds only devices, capacitors and resistors."""
    path = Path(path)
    shown = ngspice.shown(path)
    if not path.is_file():
        raise BasaltError(f"the netlist {shown} is missing; make extract writes it with signoff extract")
    try:
        lines = schematic.logical_lines(read_text(path))
    except BasaltError as error:
        raise BasaltError(f"{shown}: {error}") from None
    ports, nets, place = None, {}, "before"
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        where = f"{shown}:{number}"
        if head == ".subckt" and place == "before" and words[1:2] == [name]:
            ports, place = words[2:], "inside"
        elif head == ".ends" and place == "inside":
            place = "after"
        elif head == ".end" and place == "after":
            continue
        elif place != "inside":
            raise BasaltError(f"{where}: '{line[:60]}' lies outside the .subckt of {name}")
        else:
            positional = [word for word in words[1:] if "=" not in word]
            if head[0] in "xm" and len(positional) == 5:
                nets.update(dict.fromkeys(positional[:4]))
            elif head[0] in "cr" and len(positional) == 3 and VALUE.fullmatch(positional[2]):
                nets.update(dict.fromkeys(positional[:2]))
            else:
                raise BasaltError(f"{where}: cannot read '{line[:60]}'")
    if ports is None:
        raise BasaltError(f"{shown} has no .subckt {name}")
    if place != "after":
        raise BasaltError(f"{shown}: the .subckt of {name} has no .ends")
    return ports, [net for net in nets if net not in ports and net != "0"]


def drive(name):
    found = re.search(r"_x?(\d+)$", name)
    if not found:
        raise BasaltError(f"{name}: the name gives no drive, such as _x1")
    return int(found[1])


def library_target(name, netlists):
    cell = cells.load(name)
    path = Path(netlists) / f"{name}.spice"
    ports, nets = read_netlist(path, name)
    if sorted(ports) != sorted(cell.schematic.ports):
        raise BasaltError(f"{ngspice.shown(path)} has the ports {' '.join(ports)}, and the schematic {' '.join(cell.schematic.ports)}")
    return Target(name, cell.kind, path, ports, nets, cell.pins, cell.description.get("ff"), {}, views.lef_area(ROOT / "lef" / f"{name}.lef", name),
                  drive(name) if cell.kind == "logic" else 1)


def reference_target(netlists):
    path = Path(netlists) / f"{REFERENCE}.spice"
    ports, nets = read_netlist(path, REFERENCE)
    missing = [port for port in [*REFERENCE_PINS, *REFERENCE_HELD, *SUPPLIES] if port not in ports]
    if missing:
        raise BasaltError(f"{ngspice.shown(path)} lacks the ports {' '.join(missing)}")
    return Target(REFERENCE, "logic", path, ports, nets, REFERENCE_PINS, REFERENCE_FLOP, REFERENCE_HELD, views.kit_area(REFERENCE),
                  drive(REFERENCE))


# logic

def evaluate(function, levels):
    """The level of a Liberty function: ! and ' invert, ^ before & * and a space, before | and +."""
    tokens = re.findall(r"[A-Za-z_]\w*|\S", function)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1] if at <= len(tokens) else None

    def factor():
        token = take()
        if token == "!":
            value = 1 - factor()
        elif token == "(":
            value = either()
            if take() != ")":
                raise BasaltError(f"'{function}' has an open bracket")
        elif token in ("0", "1"):
            value = int(token)
        elif token in levels and levels[token] is not None:
            value = levels[token]
        else:
            raise BasaltError(f"cannot evaluate '{function}' at {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def exclusive():
        value = factor()
        while peek() == "^":
            take()
            value ^= factor()
        return value

    def both():
        value = exclusive()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    value = either()
    if at != len(tokens):
        raise BasaltError(f"cannot evaluate '{function}' past {tokens[at]!r}")
    return value


def advance(target, levels, changes):
    """Levels after the inputs change, with a flop's state taken on the rising edge of its clock."""
    after = {**levels, **changes}
    flop = target.flop
    if flop and not evaluate(flop["clocked_on"], levels) and evaluate(flop["clocked_on"], after):
        after[flop["state"]] = evaluate(flop["next_state"], levels)
        after[flop["state"] + "N"] = 1 - after[flop["state"]]
    return after


def outputs_at(target, levels):
    if target.flop and levels.get(target.flop["state"]) is None:
        return dict.fromkeys(target.outputs)
    return {pin: evaluate(target.pins[pin]["function"], levels) for pin in target.outputs}


def stored_levels(target, stored):
    if not target.flop:
        return {}
    state = target.flop["state"]
    return {state: stored, state + "N": None if stored is None else 1 - stored}


@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    kind: str
    sense: str
    states: list  # levels of the other inputs under which the arc exists


def arcs(target):
    found = []
    for pin in target.outputs:
        function = target.pins[pin]["function"]
        if target.flop:
            clock, data = target.flop["clocked_on"], target.flop["next_state"]
            if sorted(target.inputs) != sorted((clock, data)):
                raise BasaltError(f"{target.name}: only a flop whose inputs are its clock and its data is characterised here")
            found.append(Arc(pin, clock, "rising_edge", "non_unate", [{}]))
            continue
        for related in target.inputs:
            others = [other for other in target.inputs if other != related]
            states, senses = [], set()
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low, high = (evaluate(function, {**side, related: level}) for level in (0, 1))
                if low != high:
                    states.append(side)
                    senses.add("positive_unate" if high > low else "negative_unate")
            if states:
                found.append(Arc(pin, related, "combinational", senses.pop() if len(senses) == 1 else "non_unate", states))
    return found


def slowest(measured):
    """The (delay, slew) of the slowest side state at one grid point, from [(delay, slew)] of every state that a when-less arc allows."""
    return max(measured, key=lambda pair: pair[0])


# trials and decks

def node(port):
    return port.lower()


def net_name(net):
    return re.sub(r"[^a-z0-9]", "_", net.lower())


@dataclasses.dataclass
class Trial:
    """One transient: input edges (pin, time of the middle, level, slew), loads, and the lines that print its figures."""

    start: dict
    end: float
    edges: list = dataclasses.field(default_factory=list)
    loads: dict = dataclasses.field(default_factory=dict)
    lines: list = dataclasses.field(default_factory=list)
    names: list = dataclasses.field(default_factory=list)
    checks: list = dataclasses.field(default_factory=list)
    steps: dict = dataclasses.field(default_factory=dict)
    sources: set = dataclasses.field(default_factory=set)

    def printed(self, name, lines):
        self.lines += [*lines, f"print {name}"]
        self.names.append(name)
        return name

    def crossing(self, name, port, volts, rising, after, last=None):
        """The first crossing after a time, or with last given the last crossing once the final point is forced there,
        so that a node that never gets there crosses at the end of the run."""
        way = "rise" if rising else "fall"
        if last is None:
            lines = [f"meas tran {name}m when v({node(port)})={volts:.6g} {way}=1 td={seconds(after)}"]
        else:
            lines = [f"let {name}w = v({node(port)})", f"let {name}k = length({name}w) - 1", f"let {name}w[{name}k] = {last:.6g}",
                     f"meas tran {name}m when {name}w={volts:.6g} {way}=LAST"]
        return self.printed(name, lines + [f"let {name} = {name}m"])

    def level(self, name, net, at):
        return self.printed(name, [f"meas tran {name}m find v({net}) at={seconds(at)}", f"let {name} = {name}m"])

    def charge(self, name, source, begin, end):
        """The charge that a source delivers between two times, less its standing current at the end."""
        self.sources.add(source)
        return self.printed(name, [f"meas tran {name}a find charge_{source} at={seconds(begin)}",
                                   f"meas tran {name}b find charge_{source} at={seconds(end)}",
                                   f"meas tran {name}c find i({source}) at={seconds(end)}",
                                   f"let {name} = -({name}b - {name}a - {name}c * {seconds(end - begin)})"])


def waveform(level, edges, vdd, end, where):
    points = [(0.0, level)]
    for edge in sorted(edges, key=lambda edge: edge.time):
        half = ramp(edge.slew) / 2
        if edge.time - half <= points[-1][0]:
            raise BasaltError(f"{where}: edges of {edge.pin} overlap")
        points += [(edge.time - half, points[-1][1]), (edge.time + half, edge.level)]
    points.append((max(end, points[-1][0]) + 1e-9, points[-1][1]))
    return " ".join(f"{seconds(at)} {value * vdd:.6g}" for at, value in points)


@dataclasses.dataclass(frozen=True)
class Edge:
    pin: str
    time: float
    level: int
    slew: float


def deck(target, corner, trials, title, options, start=None, longest=LONGEST_STEP):
    """One run of trials, each an alter of the sources and loads and a transient. start holds the volts of inner nets
    and outputs that the operating point of every trial begins from."""
    vdd = corner.vdd
    lines = [f"* {title}", ".include corner.inc", f".include {target.netlist.resolve()}", options,
             f"vvdd vdd 0 {vdd:.6g}", "vvss vss 0 0", f"x0 {' '.join(node(port) for port in target.ports)} {target.name}"]
    lines += [f"v{node(pin)} {node(pin)} 0 {level * vdd:.6g}" for pin, level in target.held.items()]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in target.inputs]
    lines += [line for pin in target.outputs for line in (f"vload_{node(pin)} {node(pin)} {node(pin)}_load 0", f"c{node(pin)} {node(pin)}_load 0 1f")]
    lines += nodesets(start or {})
    lines += [".control", "set numdgt=12"]
    for trial in trials:
        for pin in target.inputs:
            edges = [edge for edge in trial.edges if edge.pin == pin]
            lines.append(f"alter @v{node(pin)}[pwl] = [ {waveform(trial.start[pin], edges, vdd, trial.end, title)} ]")
        lines += [f"alter c{node(pin)} = {load:.6g}" for pin, load in trial.loads.items()]
        lines.append(f"tran {seconds(longest / 10)} {seconds(trial.end)} 0 {seconds(longest)}")
        lines += [f"let charge_{source} = integ(i({source}))" for source in sorted(trial.sources)]
        lines += trial.lines + ["destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def nodesets(volts, suffix="", instance="x0"):
    lines = [f".nodeset v({instance}.{net})={value:.6g}" for net, value in volts.get("nets", {}).items()]
    return lines + [f".nodeset v({node(pin)}{suffix})={value:.6g}" for pin, value in volts.get("outputs", {}).items()]


class Runs:
    """The worker pool, one ngspice run a worker and a folder a run, and the count of runs."""

    def __init__(self, jobs):
        self.workers = ngspice.workers(jobs)
        self.pool = ngspice.pool(jobs)
        self.count = 0
        self.lock = threading.Lock()

    def submit(self, folder, text, corner, expected):
        with self.lock:
            self.count += 1
        return self.pool.submit(self.run, Path(folder), text, corner, expected)

    @staticmethod
    def run(folder, text, corner, expected):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        return ngspice.run(folder, folder / "deck.sp", ngspice.model_lines(corner), expected)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def submit(runs, folder, target, corner, trials, options, start=None, longest=LONGEST_STEP):
    text = deck(target, corner, trials, f"{target.name} at {corner.name}, {Path(folder).name}", options, start, longest)
    return runs.submit(folder, text, corner, [name for trial in trials for name in trial.names])


def check(trial, found, vdd, where):
    for name, level, what in trial.checks:
        if abs(found[name] - level * vdd) > SETTLED * vdd:
            raise BasaltError(f"{where}: {what} is at {found[name]:.4g} V, not settled at {level * vdd:g} V")


# sequences: delays, slews, energy and pin capacitance

def sequence(target, vdd, start, steps, slew, load, prefix, stored=None):
    """A trial whose steps lie one window apart. steps are (input changes, label); a labelled step is measured.
    stored is a flop's state at the start, which the run's operating point begins from."""
    span, half = window(slew, load), ramp(slew) / 2
    levels = {**start, **stored_levels(target, stored)}
    trial = Trial(dict(start), span * (len(steps) + 0.25), loads={pin: load for pin in target.outputs})
    for at, (changes, label) in enumerate(steps):
        middle = span * (at + 0.25)
        begin, end = middle - half - GUARD, middle - half - GUARD + span
        before, levels = outputs_at(target, levels), advance(target, levels, changes)
        after = outputs_at(target, levels)
        trial.edges += [Edge(pin, middle, level, slew) for pin, level in changes.items()]
        for pin, level in after.items():
            if level is not None:
                name = trial.level(f"{prefix}s{at}{node(pin)}", node(pin), end - GUARD)
                trial.checks.append((name, level, f"{pin} after step {at} of {prefix}"))
        if not label:
            continue
        switching = {pin: after[pin] for pin in target.outputs if before[pin] is not None and before[pin] != after[pin]}
        crossings = {pin: [trial.crossing(f"{prefix}s{at}{node(pin)}{share}", pin, share / 100 * vdd, rising, begin) for share in (20, 50, 80)]
                     for pin, rising in switching.items()}
        supply = trial.charge(f"{prefix}s{at}vdd", "vvdd", begin, end)
        # a rising output's load charge is measured, not taken as C V, so that the step's error in the large load current cancels
        loads = [trial.charge(f"{prefix}s{at}l{node(pin)}", f"vload_{node(pin)}", begin, end) for pin, rising in switching.items() if rising]
        moved = {pin: (level, trial.charge(f"{prefix}s{at}q{node(pin)}", f"v{node(pin)}", begin, end)) for pin, level in changes.items()}
        trial.steps.setdefault(label, []).append((middle, switching, crossings, supply, loads, moved))
    return trial


@dataclasses.dataclass
class Step:
    delays: dict  # output: (delay, slew, rising)
    energy: float
    charges: dict  # input: (level, coulombs)


def steps_of(trial, found, vdd):
    result = {}
    for label, entries in trial.steps.items():
        for middle, switching, crossings, supply, loads, moved in entries:
            delays = {}
            for pin, rising in switching.items():
                low, center, high = (found[name] for name in crossings[pin])
                delays[pin] = (center - middle, abs(high - low), rising)
            energy = vdd * (found[supply] + sum(found[name] for name in loads))
            result.setdefault(label, []).append(Step(delays, energy, {pin: (level, found[name]) for pin, (level, name) in moved.items()}))
    return result


def flop_steps(target, light):
    """From data and state 0 with the clock low: both captures, and at the lightest load the edges that switch no output."""
    clock, data = target.flop["clocked_on"], target.flop["next_state"]
    steps = [({data: 1}, "data rise open"), ({clock: 1}, "capture"), ({clock: 0}, "clock fall"), ({data: 0}, "data fall open"),
             ({clock: 1}, "capture")]
    if not light:
        return [(changes, label if label == "capture" else None) for changes, label in steps]
    return steps + [({clock: 0}, "clock fall"), ({clock: 1}, "clock rise"), ({data: 1}, "data rise shut"), ({data: 0}, "data fall shut")]


def combinational_steps(target, arc, state):
    function = target.pins[arc.pin]["function"]
    high = next(level for level in (0, 1) if evaluate(function, {**state, arc.related: level}) == 1)
    return {**state, arc.related: high}, [({arc.related: 1 - high}, "capture"), ({arc.related: high}, "capture")]


# leakage

def state_steps(target, state):
    """(start, steps) that leave the inputs at their levels of state, and a flop's state too."""
    if not target.flop:
        return {pin: state[pin] for pin in target.inputs}, []
    clock, data, stored = target.flop["clocked_on"], target.flop["next_state"], state[target.flop["state"]]
    start = {**{pin: state[pin] for pin in target.inputs}, data: stored, clock: 0}
    steps = [({clock: 1}, None), ({clock: 0}, None)] + [({clock: 1}, None)] * state[clock]
    steps += [({data: state[data]}, None)] * (state[data] != stored)
    return start, steps


def state_output(target):
    """The flop's output whose function is its stored state."""
    return next(pin for pin in target.outputs if target.pins[pin]["function"] == target.flop["state"])


def leakage_states(target):
    """[(when, levels)], the flop's by stored state."""
    names = target.inputs + ([target.flop["state"]] if target.flop else [])
    states = [dict(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]
    if not target.flop:
        return [("&".join(pin if state[pin] else f"!{pin}" for pin in target.inputs), state) for state in states]
    output = state_output(target)
    return [(output if state[target.flop["state"]] else f"!{output}", state) for state in states]


def operating_points(target, corner, states, voltages, title):
    vdd = corner.vdd
    lines = [f"* {title}", ".include corner.inc", f".include {target.netlist.resolve()}", ".option klu gmin=1e-15"]
    names = []
    for at, (levels, volts) in enumerate(zip(states, voltages)):
        ports = " ".join(f"{node(port)}_{at}" for port in target.ports)
        lines += [f"x{at} {ports} {target.name}", f"vvdd_{at} vdd_{at} 0 {vdd:.6g}", f"vvss_{at} vss_{at} 0 0"]
        lines += [f"v{node(pin)}_{at} {node(pin)}_{at} 0 {level * vdd:.6g}" for pin, level in target.held.items()]
        lines += [f"v{node(pin)}_{at} {node(pin)}_{at} 0 {levels[pin] * vdd:.6g}" for pin in target.inputs]
        lines += nodesets(volts, f"_{at}", f"x{at}")
        names += [f"leakage{at}"] + [f"level{at}{node(pin)}" for pin in target.outputs]
    lines += [".control", "set numdgt=12", "op"]
    for at, levels in enumerate(states):
        # the inputs held high feed gate current into the cell, so every source that stands above ground counts
        sources = {"vdd": 1, **{pin: level for pin, level in target.held.items()}, **{pin: levels[pin] for pin in target.inputs}}
        power = " ".join(f"- {vdd:.6g} * i(v{node(pin)}_{at})" for pin, level in sources.items() if level)
        lines += [f"let leakage{at} = {power}", f"print leakage{at}"]
        lines += [line for pin in target.outputs for line in (f"let level{at}{node(pin)} = v({node(pin)}_{at})", f"print level{at}{node(pin)}")]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n", names


# setup and hold

class Search:
    """Bisection between a failing and a passing value to a resolution, both ends first, then at most most_steps steps."""

    def __init__(self, name, failing, passing, resolution=RESOLUTION, most_steps=MOST_STEPS):
        self.name, self.failing, self.passing = name, failing, passing
        self.resolution, self.most_steps = resolution, most_steps
        self.steps = 0
        self.started = False
        self.far_delay = None

    def asks(self):
        """The values to try now; none once the bracket is within the resolution."""
        if not self.started:
            return [self.failing, self.passing]
        if abs(self.passing - self.failing) <= self.resolution:
            return []
        if self.steps >= self.most_steps:
            raise BasaltError(f"{self.name}: the search hit its limit of {self.most_steps} steps with {self.failing * 1e12:.4g} ps failing "
                              f"and {self.passing * 1e12:.4g} ps passing, {abs(self.passing - self.failing) * 1e12:.3g} ps apart")
        return [(self.failing + self.passing) / 2]

    def tell(self, passed):
        if not self.started:
            if passed[0]:
                raise BasaltError(f"{self.name}: the failing end of the bracket, {self.failing * 1e12:.4g} ps, passes")
            if not passed[1]:
                raise BasaltError(f"{self.name}: the passing end of the bracket, {self.passing * 1e12:.4g} ps, fails")
            self.started = True
            return
        self.steps += 1
        middle = (self.failing + self.passing) / 2
        if passed[0]:
            self.passing = middle
        else:
            self.failing = middle


def race_start(target, kind, edge, history):
    """(input levels, stored state) where the operating point of a race's trial begins: the opposite of the state that
    the race itself begins from for a toggled flop, and that state with the data pin at it for a held one."""
    stored = 1 - edge if kind == "setup" else edge
    begins = 1 - stored if history == "toggled" else stored
    return {**{pin: 0 for pin in target.inputs}, target.flop["next_state"]: begins}, begins


def race(target, vdd, kind, edge, gap, related, constrained, load, prefix, history):
    """A trial that moves the data pin gap before (setup) or after (hold) the rising clock, and gives the time from the
    clock to the last crossing of each output that the clock switches."""
    clock, data = target.flop["clocked_on"], target.flop["next_state"]
    span, reach = window(max(related, constrained), load), REACH + ramp(related) + ramp(constrained)
    start, begins = race_start(target, kind, edge, history)
    stored = 1 - edge if kind == "setup" else edge
    trial = Trial(start, 0.0, loads={pin: load for pin in target.outputs})

    # clocked history
    # the series nodes of the clocked stages keep the charge of the last clock edges for far longer than a clock period,
    # and a flop that has held its level carries other charge there than one that has just toggled, so every race runs
    # after both histories and the table takes the larger limit
    # a toggled flop follows two clock cycles that write the opposite state and then the stored one, and a held flop
    # begins from the operating point of the stored state and one cycle writes it again
    # D moves in the middle of each high phase, clear of the hold window, as it does a clock-to-output after the edge in a
    # shift register
    first = span / 4
    for pin, level in outputs_at(target, {**start, **stored_levels(target, begins)}).items():
        at = first - ramp(related) / 2 - GUARD
        trial.checks.append((trial.level(f"{prefix}s{node(pin)}", node(pin), at), level, f"{pin} at the start of {prefix}"))
    rises = [first, first + 2 * span] if history == "toggled" else [first]
    for rise in rises:
        trial.edges += [Edge(clock, rise, 1, related), Edge(clock, rise + span, 0, related)]
    if history == "toggled":
        trial.edges.append(Edge(data, first + span / 2, stored, constrained))
    if stored == edge:
        trial.edges.append(Edge(data, rises[-1] + span / 2, 1 - edge, constrained))
    moment = rises[-1] + span + max(LOW_PHASE, reach + (ramp(related) + ramp(constrained)) / 2 + GUARD)
    levels = {**start, data: 1 - edge, **stored_levels(target, stored)}

    # race
    moved = moment - gap if kind == "setup" else moment + gap
    trial.end = max(moment, moved) + span
    trial.edges += [Edge(clock, moment, 1, related), Edge(data, moved, edge, constrained)]
    ready = min(moment - ramp(related) / 2, moved - ramp(constrained) / 2) - GUARD
    for pin, level in outputs_at(target, levels).items():
        trial.checks.append((trial.level(f"{prefix}b{node(pin)}", node(pin), ready), level, f"{pin} before the race of {prefix}"))
    order = [{data: edge}, {clock: 1}] if kind == "setup" else [{clock: 1}, {data: edge}]
    before = outputs_at(target, levels)
    for changes in order:
        levels = advance(target, levels, changes)
    watched = {}
    for pin, level in outputs_at(target, levels).items():
        if level != before[pin]:
            crossing = trial.crossing(f"{prefix}{node(pin)}", pin, vdd / 2, bool(level), 0, last=level * vdd)
            watched[pin] = (crossing, trial.level(f"{prefix}e{node(pin)}", node(pin), trial.end - GUARD), level)
    if not watched:
        raise BasaltError(f"{target.name}: the {kind} race of {data} switches no output")
    return trial, (moment, watched)


def outcome(watch, found, vdd):
    """(whether every output that the clock switches ends at its level, the longest delay from the clock)."""
    moment, watched = watch
    ends = all(abs(found[final] - level * vdd) <= 0.1 * vdd for _, final, level in watched.values())
    return ends, max(found[crossing] - moment for crossing, _, _ in watched.values())


# one cell at one corner

@dataclasses.dataclass
class Power:
    pin: str
    related: str
    when: str
    loads: tuple
    tables: dict


@dataclasses.dataclass
class Constraint:
    pin: str
    related: str
    kind: str
    tables: dict


@dataclasses.dataclass
class Timing:
    pin: str
    related: str
    kind: str
    sense: str
    loads: tuple
    tables: dict


@dataclasses.dataclass
class Figures:
    target: Target
    leakage: list = dataclasses.field(default_factory=list)
    capacitance: dict = dataclasses.field(default_factory=dict)
    arcs: list = dataclasses.field(default_factory=list)
    constraints: list = dataclasses.field(default_factory=list)
    power: list = dataclasses.field(default_factory=list)


class Plan:
    """One cell at one corner: the leakage states first, then the sequences and searches, which begin from those states."""

    def __init__(self, target, corner, folder, most_steps):
        self.target, self.corner, self.folder, self.most_steps = target, corner, Path(folder), most_steps
        self.vdd = corner.vdd
        self.arcs = arcs(target)
        self.states = leakage_states(target)
        self.sequences = {}
        self.searches = []
        self.state_trials = []
        self.state_run = None
        self.found_voltages = None

    def where(self, name):
        return f"{self.target.name} at {self.corner.name}, {name}"

    def submit(self, runs, name, trials, options, start=None, longest=LONGEST_STEP):
        return submit(runs, self.folder / name, self.target, self.corner, trials, options, start, longest)

    def start(self, runs):
        target, vdd, light = self.target, self.vdd, self.target.loads[0]

        # leakage states
        for at, (_, levels) in enumerate(self.states):
            start, steps = state_steps(target, levels)
            trial = sequence(target, vdd, start, steps, CAPACITANCE_SLEW, light, f"t{at}")
            trial.end = max(trial.end, window(CAPACITANCE_SLEW, light))
            for net in target.nets:
                trial.level(f"t{at}n{net_name(net)}", f"x0.{net.lower()}", trial.end - GUARD)
            for pin in target.outputs:
                trial.level(f"t{at}o{node(pin)}", node(pin), trial.end - GUARD)
            self.state_trials.append(trial)
        self.state_run = self.submit(runs, "leakage_states", self.state_trials, QUICK)

        # combinational arcs
        if not target.flop:
            for a, arc in enumerate(self.arcs):
                for k, state in enumerate(arc.states):
                    start, steps = combinational_steps(target, arc, state)
                    for s, slew in enumerate(INDEX.slews):
                        keys = [(a, k, s, l) for l in range(len(target.loads))]
                        trials = [sequence(target, vdd, start, steps, slew, load, f"t{l}") for l, load in enumerate(target.loads)]
                        self.sequences[f"arc{a}_state{k}_s{s}"] = (keys, trials, self.submit(runs, f"arc{a}_state{k}_s{s}", trials, TABLES))

    def voltages(self):
        """The volts of the inner nets and outputs in each leakage state, which later runs begin from."""
        if self.found_voltages is None:
            found = self.state_run.result()
            self.found_voltages = []
            for at, trial in enumerate(self.state_trials):
                check(trial, found, self.vdd, self.where("leakage states"))
                nets = {net.lower(): found[f"t{at}n{net_name(net)}"] for net in self.target.nets}
                self.found_voltages.append({"nets": nets, "outputs": {pin: found[f"t{at}o{node(pin)}"] for pin in self.target.outputs}})
        return self.found_voltages

    def state_volts(self, levels, stored):
        wanted = {**levels, self.target.flop["state"]: stored}
        at = next(at for at, (_, state) in enumerate(self.states) if all(state[key] == wanted[key] for key in state))
        return self.voltages()[at]

    def ready(self, runs):
        """Submit a flop's sequences and open its searches, once its states are known."""
        target, vdd = self.target, self.vdd
        if not target.flop:
            return
        clock, data = target.flop["clocked_on"], target.flop["next_state"]

        # sequences
        start = {pin: 0 for pin in target.inputs}
        volts = self.state_volts(start, 0)
        for s, slew in enumerate(INDEX.slews):
            keys = [(None, None, s, l) for l in range(len(target.loads))]
            trials = [sequence(target, vdd, start, flop_steps(target, l == 0), slew, load, f"t{l}", stored=0) for l, load in enumerate(target.loads)]
            self.sequences[f"sequence_s{s}"] = (keys, trials, self.submit(runs, f"sequence_s{s}", trials, TABLES, volts))

        # searches
        for kind, edge, history in itertools.product(("setup", "hold"), (1, 0), HISTORIES):
            for (r, related), (c, constrained) in itertools.product(enumerate(INDEX.constraint_slews), repeat=2):
                reach = REACH + ramp(related) + ramp(constrained)
                slews = f"{related * 1e12:g} and {constrained * 1e12:g} ps"
                name = self.where(f"{kind} of {data} {'rise' if edge else 'fall'} to {clock} at slews {slews}, {history}")
                search = Search(name, -reach, reach, RESOLUTION, self.most_steps)
                self.searches.append(((kind, edge, history, r, c), search, related, constrained))

    def round(self, runs, turn):
        """Submit one step of every open search, or return None when all are done."""
        groups = {}
        for entry in self.searches:
            (kind, edge, history, r, c), search, related, constrained = entry
            for g, gap in enumerate(search.asks()):
                trial, watch = race(self.target, self.vdd, kind, edge, gap, related, constrained, self.target.loads[0], f"r{r}c{c}g{g}", history)
                groups.setdefault((kind, edge, history), []).append((entry, trial, watch))
        if not groups:
            return None
        futures = {}
        for (kind, edge, history), entries in groups.items():
            volts = self.state_volts(*race_start(self.target, kind, edge, history))
            name = f"{kind}_{'rise' if edge else 'fall'}_{history}_step{turn:02d}"
            futures[kind, edge, history] = self.submit(runs, name, [trial for _, trial, _ in entries], RACES, volts, RACE_STEP)
        return groups, futures

    def settle(self, submitted):
        groups, futures = submitted
        outcomes = {}
        for key, entries in groups.items():
            found = futures[key].result()
            for entry, trial, watch in entries:
                check(trial, found, self.vdd, entry[1].name)
                outcomes.setdefault(id(entry[1]), (entry[1], []))[1].append(outcome(watch, found, self.vdd))
        for search, results in outcomes.values():
            if not search.started:
                ends, delay = results[1]
                search.far_delay = delay if ends else None
            search.tell([ends and search.far_delay is not None and delay <= (1 + PUSH_OUT) * search.far_delay for ends, delay in results])

    def finish(self, runs):
        target, vdd = self.target, self.vdd
        levels = [state for _, state in self.states]
        text, names = operating_points(target, self.corner, levels, self.voltages(), f"{target.name} at {self.corner.name}, leakage")
        points = runs.submit(self.folder / "leakage", text, self.corner, names).result()

        # leakage
        figures = Figures(target)
        by_when = {}
        for at, (when, state) in enumerate(self.states):
            for pin, level in outputs_at(target, {**stored_levels(target, None), **state}).items():
                if abs(points[f"level{at}{node(pin)}"] - level * vdd) > SETTLED * vdd:
                    raise BasaltError(self.where(f"the operating point of state {at} ({when}) lost {pin}"))
            by_when.setdefault(when, []).append(points[f"leakage{at}"])
        figures.leakage = [(when, sum(values) / len(values)) for when, values in by_when.items()]


        # tables
        readings = {}
        for name, (keys, trials, future) in self.sequences.items():
            found = future.result()
            for key, trial in zip(keys, trials):
                check(trial, found, vdd, self.where(name))
                readings[key] = steps_of(trial, found, vdd)
        self.timing(figures, readings)
        self.energy(figures, readings)
        self.capacitance(figures, readings)
        if target.flop:
            self.constraints(figures)
        return figures

    def grid(self, make):
        return [[make(s, l) for l in range(len(self.target.loads))] for s in range(len(INDEX.slews))]

    def keys(self, a, arc, s, l):
        return [(None, None, s, l)] if self.target.flop else [(a, k, s, l) for k in range(len(arc.states))]

    def capture(self, readings, key, pin, rising):
        found = [step for step in readings[key]["capture"] if pin in step.delays and step.delays[pin][2] == rising]
        if len(found) != 1:
            raise BasaltError(self.where(f"{len(found)} steps of trial {key} make {pin} {'rise' if rising else 'fall'}, not one"))
        return found[0]

    def timing(self, figures, readings):
        for a, arc in enumerate(self.arcs):
            tables = {}
            for edge, rising in (("rise", 1), ("fall", 0)):
                def point(s, l, a=a, arc=arc, rising=rising):
                    return slowest([self.capture(readings, key, arc.pin, rising).delays[arc.pin][:2] for key in self.keys(a, arc, s, l)])
                pairs = self.grid(point)
                tables[edge] = ([[pair[0] for pair in line] for line in pairs], [[pair[1] for pair in line] for line in pairs])
            figures.arcs.append(Timing(arc.pin, arc.related, arc.kind, arc.sense, self.target.loads, tables))

    def energy(self, figures, readings):
        target = self.target
        for a, arc in enumerate(self.arcs):
            tables = {}
            for edge, rising in (("rise", 1), ("fall", 0)):
                def mean(s, l, a=a, arc=arc, rising=rising):
                    values = [self.capture(readings, key, arc.pin, rising).energy for key in self.keys(a, arc, s, l)]
                    return sum(values) / len(values)
                tables[edge] = self.grid(mean)
            figures.power.append(Power(arc.pin, arc.related, "", target.loads, tables))
        if not target.flop:
            return
        clock, data = target.flop["clocked_on"], target.flop["next_state"]

        def quiet(name, s):
            steps = readings[None, None, s, 0][name]
            return sum(step.energy for step in steps) / len(steps)

        slews = range(len(INDEX.slews))
        output = state_output(target)
        rise, fall = ([quiet(f"clock {edge}", s) for s in slews] for edge in ("rise", "fall"))

        # the output's table holds the whole energy of a rising edge that moves the output, so the clock's gives it none
        figures.power.append(Power(clock, "", f"({data}&{output})|(!{data}&!{output})", (), {"rise": rise, "fall": fall}))
        figures.power.append(Power(clock, "", f"({data}&!{output})|(!{data}&{output})", (), {"rise": [0.0] * len(slews), "fall": fall}))
        for when, phase in ((f"!{clock}", "open"), (clock, "shut")):
            figures.power.append(Power(data, "", when, (), {edge: [quiet(f"data {edge} {phase}", s) for s in slews] for edge in ("rise", "fall")}))

    def capacitance(self, figures, readings):
        s = INDEX.slews.index(CAPACITANCE_SLEW)
        charges = {pin: {0: [], 1: []} for pin in self.target.inputs}
        for key, labels in readings.items():
            if key[2:] != (s, 0):
                continue
            for steps in labels.values():
                for step in steps:
                    for pin, (level, coulombs) in step.charges.items():
                        charges[pin][level].append(abs(coulombs) / self.vdd)
        for pin, found in charges.items():
            if not found[0] or not found[1]:
                raise BasaltError(self.where(f"no trial moves {pin} both ways"))
            figures.capacitance[pin] = tuple(sum(found[level]) / len(found[level]) for level in (1, 0))

    def constraints(self, figures):
        target, size = self.target, len(INDEX.constraint_slews)
        for kind in ("setup", "hold"):
            tables = {}
            for edge, level in (("rise", 1), ("fall", 0)):
                found = {}
                for (searched, way, _, r, c), search, _, _ in self.searches:
                    if (searched, way) == (kind, level):
                        found[r, c] = max(found.get((r, c), search.passing), search.passing)
                tables[edge] = [[found[r, c] for c in range(size)] for r in range(size)]
            figures.constraints.append(Constraint(target.flop["next_state"], target.flop["clocked_on"], f"{kind}_rising", tables))


# the whole library

def characterise(targets, corners, out, jobs=None, most_steps=MOST_STEPS):
    """{corner name: [Figures]} in the order of targets, with bare figures for cells with no logic."""
    out = Path(out)
    runs = Runs(jobs)
    plans = []
    try:
        for corner in corners:
            for target in targets:
                if target.kind != "logic":
                    continue
                folder = out / "characterise" / corner.name / target.name
                shutil.rmtree(folder, ignore_errors=True)
                plan = Plan(target, corner, folder, most_steps)
                plan.start(runs)
                plans.append(plan)
        for plan in plans:
            plan.ready(runs)
        for turn in itertools.count():
            submitted = [(plan, found) for plan in plans if (found := plan.round(runs, turn))]
            if not submitted:
                break
            for plan, found in submitted:
                plan.settle(found)
        done = {(plan.corner.name, plan.target.name): plan.finish(runs) for plan in plans}
    finally:
        runs.close()
    return {corner.name: [done.get((corner.name, target.name)) or Figures(target) for target in targets] for corner in corners}, runs


def write(figures, corners, out, command):
    written = []
    for corner in corners:
        everything = figures[corner.name]
        own = [entry for entry in everything if entry.target.name != REFERENCE]
        if own:
            path = Path(out) / "lib" / f"{LIBRARY}_{corner.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty_writer.library(f"{LIBRARY}_{corner.name}", corner, own, INDEX, command))
            written.append(path)
        for entry in everything:
            if entry.target.name == REFERENCE:
                path = Path(out) / "reference" / f"{REFERENCE}_{corner.name}.lib"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(liberty_writer.library(f"{REFERENCE}_{corner.name}", corner, [entry], INDEX, command))
                written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--cells", nargs="+", default=None, help=f"cells to characterise, default the library's and {REFERENCE}")
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--most-steps", type=int, default=MOST_STEPS)
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        corners = ngspice.selected(args.corners)
        ngspice.check_kit(corners)
        names = args.cells or [*cells.library(CONFIG), REFERENCE]
        targets = [reference_target(args.netlists) if name == REFERENCE else library_target(name, args.netlists) for name in names]
        figures, runs = characterise(targets, corners, args.out, args.jobs, args.most_steps)
        written = write(figures, corners, args.out, COMMAND)
    except BasaltError as error:
        print(f"basalt.characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {ngspice.shown(path)}")
    print(f"characterised {len(targets)} cells at {len(corners)} corners: {runs.count} ngspice runs in {time.monotonic() - began:.0f} s "
          f"on {runs.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
