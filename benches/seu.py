import argparse
import dataclasses
import itertools
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt import cell as cells  # noqa: E402
from basalt import ngspice, schematic  # noqa: E402
from basalt.template import BasaltError, load_toml, read_text  # noqa: E402

COMMAND = "python3 benches/seu.py"
LIBRARY = ROOT / "signoff" / "hb.toml"

# injected pulse, an ngspice EXP source whose rise and fall start together
RISE = 5e-12
FALL = 100e-12

# critical charge search in fC, bisected on a log scale
# the bracket's ratio after STEPS halvings is (CEILING / FLOOR) ** (1 / 2 ** STEPS), about 0.2%
CEILING = 1000.0
FLOOR = 0.1
STEPS = 12

# trial timing in seconds
PULSE = 0.3e-9
SETTLED = 2e-9
GAP = 0.1e-9
AFTER_EDGE = 1e-9
SLEW = 50e-12
LOAD = 1e-15

# a node within this share of VDD of its rail is at a level
RAIL = 0.1

# the injected charge must match the asked charge this closely, or the time step cut the pulse short
CHARGE_MATCH = 0.01

OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16"
TRANSIENT = "tran 1p {end} 0 5p"

# signoff counts a command bench as one core, so its pool stays small
JOBS = 4

# inputs other than clock and data, held at these levels; trim is off at the corners where upsets are judged
STATIC = {"CB": 1}


def seconds(value):
    return f"{value:.12g}"


def amplitude(charge):
    """Peak current in A of the EXP source that delivers charge coulombs. Its integral is I0 (FALL - RISE)."""
    return charge / (FALL - RISE)


def exp_source(name, plus, minus, charge, start):
    return f"{name} {plus} {minus} exp(0 {amplitude(charge):.9g} {seconds(start)} {seconds(RISE)} {seconds(start)} {seconds(FALL)})"


# netlists

@dataclasses.dataclass
class Netlist:
    path: Path
    ports: list
    nets: set


def find_subckt(paths, name):
    """The ports and inner nets of the .subckt of name in the first of paths that defines it."""
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BasaltError(f"the netlist {ngspice.shown(path)} is missing")
        ports, nets, inside = None, set(), False
        for _, line in schematic.logical_lines(read_text(path)):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt" and words[1:2] == [name]:
                ports, inside = words[2:], True
            elif head == ".ends":
                inside = False
            elif inside and head[0] in "xmcr":
                positional = [word for word in words[1:] if "=" not in word]
                nets.update(net.lower() for net in positional[:4 if head[0] in "xm" else 2])
        if ports is not None:
            return Netlist(path, ports, nets)
    raise BasaltError(f"no netlist of {', '.join(ngspice.shown(path) for path in paths)} defines the .subckt {name}; "
                      "under signoff, a bench's netlist holds the cells of its cell list")


@dataclasses.dataclass
class Flop:
    name: str
    netlist: Netlist
    storage: list
    clock: str
    data: str
    output: str
    static: dict = dataclasses.field(default_factory=dict)  # pin: level


def flop(name, netlists, folder=None):
    cell = cells.load(name, folder)
    if not cell.storage:
        raise BasaltError(f"{name} lists no storage nodes in its description")
    if not cell.description.get("ff"):
        raise BasaltError(f"{name} has no [ff] group, so it has no clock and data to hold")
    state = cell.description["ff"]
    outputs = [pin for pin, entry in cell.pins.items() if entry["direction"] == "output" and entry.get("function") == state["state"]]
    if len(outputs) != 1:
        raise BasaltError(f"{name} needs one output whose function is {state['state']}, and has {len(outputs)}")
    found = find_subckt(netlists, name)
    if sorted(found.ports) != sorted(cell.schematic.ports):
        raise BasaltError(f"{ngspice.shown(found.path)} gives {name} the ports {' '.join(found.ports)}, and the schematic "
                          f"{' '.join(cell.schematic.ports)}")
    missing = [node for node in cell.storage if node.lower() not in found.nets]
    if missing:
        raise BasaltError(f"{ngspice.shown(found.path)}: the storage nodes {' '.join(missing)} of {name} are no nets of its .subckt")
    others = sorted(pin for pin, entry in cell.pins.items()
                    if entry["direction"] == "input" and pin not in (state["clocked_on"], state["next_state"]))
    unheld = [pin for pin in others if pin not in STATIC]
    if unheld:
        raise BasaltError(f"{name}: the input {' '.join(unheld)} has no level to hold while upsets are judged")
    return Flop(name, found, list(cell.storage), state["clocked_on"], state["next_state"], outputs[0],
                {pin: STATIC[pin] for pin in others})


def dice_flops(path=LIBRARY):
    """The flops of the library with sensitive pairs, which are the DICE flops."""
    chosen = [name for name in cells.library(path) if load_toml(cells.source_paths(name)[1]).get("sensitive_pairs")]
    if not chosen:
        raise BasaltError(f"no cell of the library in {ngspice.shown(path)} has sensitive_pairs")
    return chosen


# decks

def inner(node):
    return f"x0.{node.lower()}"


def source_lines(target, vdd):
    ports = " ".join(port.lower() for port in target.netlist.ports)
    return [f".include {target.netlist.path.resolve()}", OPTIONS, f"vvdd vdd 0 {vdd:.6g}", "vvss vss 0 0",
            *(f"v{pin.lower()} {pin.lower()} 0 {level * vdd:.6g}" for pin, level in sorted(target.static.items())),
            f"x0 {ports} {target.name}", f"cload {target.output.lower()} 0 {LOAD:.6g}"]


def pwl(points):
    return "pwl(" + " ".join(f"{seconds(at)} {volts:.6g}" for at, volts in points) + ")"


def edge(at, before, after):
    return [(at - SLEW / 2, before), (at + SLEW / 2, after)]


def sample(lines, names, name, vector, at):
    lines += [f"meas tran {name}m find {vector} at={seconds(at)}", f"let {name} = {name}m"]
    names.append(name)


def control(lines, names, end):
    return ["", ".control", "set numdgt=12", TRANSIENT.format(end=seconds(end)), *lines, f"print {' '.join(names)}", ".endc", ".end"]


# write sequence
# The flop takes 0 at the first rising edge, D rises while CLK is low, and the flop takes 1 at the next rising edge.
WRITE_EDGES = (1e-9, 2e-9, 4e-9)
D_RISE = 3e-9
WRITE_SAMPLES = {"stored0": 2.9e-9, "open1": 3.9e-9, "stored1": 4.9e-9}
WRITE_END = 5e-9


@dataclasses.dataclass
class States:
    levels: dict  # stored value: {node: 0 or 1}
    master: list  # nodes that follow D while CLK is low, so they hold while CLK is high


def write_deck(target, vdd):
    first, second, third = WRITE_EDGES
    clock = [(0, 0), *edge(first, 0, vdd), *edge(second, vdd, 0), *edge(third, 0, vdd)]
    lines = [f"* {target.name}, write sequence", ".include corner.inc", *source_lines(target, vdd),
             f"v{target.clock.lower()} {target.clock.lower()} 0 {pwl(clock)}",
             f"v{target.data.lower()} {target.data.lower()} 0 {pwl([(0, 0), *edge(D_RISE, 0, vdd)])}"]
    measures, names = [], []
    for label, at in WRITE_SAMPLES.items():
        for node in target.storage:
            sample(measures, names, f"{label}_{node.lower()}", f"v({inner(node)})", at)
        sample(measures, names, f"{label}_q", f"v({target.output.lower()})", at)
    return "\n".join(lines + control(measures, names, WRITE_END)) + "\n", names


def level(volts, vdd, where):
    if volts <= RAIL * vdd:
        return 0
    if volts >= (1 - RAIL) * vdd:
        return 1
    raise BasaltError(f"{where} is at {volts:.4g} V, at no rail")


def read_states(found, target, vdd, where):
    """Levels of every storage node for each stored value, and the master's nodes, from a run of the write sequence."""
    read = {label: {node: level(found[f"{label}_{node.lower()}"], vdd, f"{where}: {node} at {label}") for node in target.storage}
            for label in WRITE_SAMPLES}
    outputs = {label: level(found[f"{label}_q"], vdd, f"{where}: {target.output} at {label}") for label in WRITE_SAMPLES}
    if outputs != {"stored0": 0, "open1": 0, "stored1": 1}:
        raise BasaltError(f"{where}: {target.output} is {outputs['stored0']}, {outputs['open1']}, {outputs['stored1']} in the write "
                          "sequence, not 0, 0, 1")
    master = [node for node in target.storage if read["stored0"][node] != read["open1"][node]]
    stuck = [node for node in target.storage if read["stored0"][node] == read["stored1"][node]]
    if stuck:
        raise BasaltError(f"{where}: the storage nodes {' '.join(stuck)} do not follow the stored value")
    return States({0: read["stored0"], 1: read["stored1"]}, master)


@dataclasses.dataclass(frozen=True)
class Case:
    node: str
    value: int  # the value that the flop stores

    @property
    def nodes(self):
        return (self.node,)


@dataclasses.dataclass(frozen=True)
class Pair:
    first: str
    second: str
    value: int

    @property
    def nodes(self):
        return (self.first, self.second)


def latch_of(known, node):
    return "master" if node in known.master else "slave"


def struck(target, known, case):
    """The nodes of a case, which must be storage nodes of one latch."""
    unknown = [node for node in case.nodes if node not in target.storage]
    if unknown:
        raise BasaltError(f"{target.name}: {' '.join(unknown)} is no storage node ({' '.join(target.storage)})")
    if len(set(case.nodes)) != len(case.nodes):
        raise BasaltError(f"{target.name}: {' '.join(case.nodes)} names a node twice")
    if len({latch_of(known, node) for node in case.nodes}) != 1:
        raise BasaltError(f"{target.name}: {' and '.join(case.nodes)} are not in one latch, so no hold phase holds both")
    return case.nodes


def sense(node):
    return f"sense_{node.lower()}"


def trial_deck(target, vdd, known, case, charge):
    """One injection of charge coulombs into each node of case at once, in their latch's hold phase."""
    nodes = struck(target, known, case)
    levels = known.levels[case.value]
    held = vdd if nodes[0] in known.master else 0
    settled = PULSE + SETTLED
    clocked = settled + GAP
    after_edge = clocked + AFTER_EDGE
    end = after_edge + GAP

    # the pulse draws charge from a node at 1 and brings charge to a node at 0
    pulses = []
    for node in nodes:
        plus, minus = (sense(node), "0") if levels[node] else ("0", sense(node))
        pulses += [exp_source(f"iinject_{node.lower()}", plus, minus, charge, PULSE), f"vsense_{node.lower()} {sense(node)} {inner(node)} 0"]

    lines = [f"* {target.name}, {' and '.join(nodes)} with {case.value} stored, {charge * 1e15:.6g} fC", ".include corner.inc",
             *source_lines(target, vdd),
             f"v{target.clock.lower()} {target.clock.lower()} 0 {pwl([(0, held), *edge(clocked, held, vdd - held)])}",
             f"v{target.data.lower()} {target.data.lower()} 0 {case.value * vdd:.6g}", *pulses,
             ".ic " + " ".join(f"v({inner(node)})={levels[node] * vdd:.6g}" for node in target.storage)]
    measures, names = [], []
    for label, at in (("before", PULSE - 20e-12), ("settled", settled), ("clocked", after_edge)):
        for node in target.storage:
            sample(measures, names, f"{label}_{node.lower()}", f"v({inner(node)})", at)
    way = "min" if case.value else "max"
    measures += [f"meas tran outputm {way} v({target.output.lower()}) from={seconds(PULSE)} to={seconds(end)}", "let output = outputm"]
    names.append("output")
    for node in nodes:
        measures += [f"meas tran injected_{node.lower()}m integ i(vsense_{node.lower()}) from=0 to={seconds(end)}",
                     f"let injected_{node.lower()} = injected_{node.lower()}m"]
        names.append(f"injected_{node.lower()}")
    return "\n".join(lines + control(measures, names, end)) + "\n", names


def reading(found, name, where):
    if name not in found:
        raise BasaltError(f"{where}: the run gave no value for {name}")
    return found[name]


def upset(found, target, vdd, known, case, charge, where):
    """Whether a trial's figures show an upset. A node off its level before the pulse or a short pulse is a failed run."""
    nodes = struck(target, known, case)
    levels = known.levels[case.value]
    for node in target.storage:
        if level(reading(found, f"before_{node.lower()}", where), vdd, f"{where}: {node} before the pulse") != levels[node]:
            raise BasaltError(f"{where}: {node} is not at the level that .ic set before the pulse")

    # each vsense carries its pulse into a node at 0 and out of a node at 1
    for node in nodes:
        measured = reading(found, f"injected_{node.lower()}", where)
        injected = -measured if levels[node] else measured
        if abs(injected - charge) > CHARGE_MATCH * charge:
            raise BasaltError(f"{where}: the pulse into {node} delivered {injected * 1e15:.4g} fC, not {charge * 1e15:.4g} fC")

    wrong = [node for node in target.storage for label in ("settled", "clocked")
             if (reading(found, f"{label}_{node.lower()}", where) > vdd / 2) != bool(levels[node])]
    output = reading(found, "output", where)
    crossed = (output < vdd / 2) if case.value else (output > vdd / 2)
    return bool(wrong) or crossed


# search

@dataclasses.dataclass
class Search:
    charge_fc: float
    upset_at_ceiling: bool
    trials: int


def critical_charge(upsets, ceiling=CEILING, floor=FLOOR, steps=STEPS):
    """The least charge in fC that upsets, from upsets(fc). A case that holds at the ceiling reports the ceiling.
    Otherwise the bracket between floor and ceiling is halved on a log scale steps times, and its geometric middle is reported."""
    if steps < 1 or not 0 < floor < ceiling:
        raise BasaltError(f"a search needs a step and 0 < floor < ceiling, not {steps}, {floor:g}, {ceiling:g}")
    if not upsets(ceiling):
        return Search(ceiling, False, 1)
    low, high = floor, ceiling
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if upsets(middle):
            high = middle
        else:
            low = middle
    return Search(math.sqrt(low * high), True, steps + 1)


def least(results):
    """The least critical charge of {name: Search}, and its name."""
    if not results:
        raise BasaltError("no case was measured")
    name = min(results, key=lambda key: results[key].charge_fc)
    return name, results[name].charge_fc


def figure_name(target, case, several):
    prefix = f"{target.name}_" if several else ""
    return f"{prefix}qcrit_{'_'.join(case.nodes)}_{case.value}_fc"


def fc(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def figures(results):
    """The name = value lines of {figure name: Search}."""
    lines = [f"{name} = {fc(found.charge_fc)}" for name, found in results.items()]
    _, smallest = least(results)
    return lines + [f"qcrit_min_fc = {fc(smallest)}", f"upsets_at_ceiling = {sum(found.upset_at_ceiling for found in results.values())}"]


# runs

class Bench:
    def __init__(self, include, vdd, folder, jobs):
        self.include = include
        self.vdd = vdd
        self.folder = Path(folder)
        self.jobs = jobs

    def run(self, folder, text, expected):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        return ngspice.run(folder, folder / "deck.sp", self.include, expected)

    def learn(self, target):
        folder = self.folder / target.name / "write"
        text, names = write_deck(target, self.vdd)
        return read_states(self.run(folder, text, names), target, self.vdd, ngspice.shown(folder))

    def case(self, target, known, case):
        # each case is one worker's, and its trials run one after another in its folder
        folder = self.folder / target.name / f"{'_'.join(case.nodes)}_{case.value}"

        def upsets(charge_fc):
            text, names = trial_deck(target, self.vdd, known, case, charge_fc * 1e-15)
            where = f"{ngspice.shown(folder)} at {charge_fc:.6g} fC"
            return upset(self.run(folder, text, names), target, self.vdd, known, case, charge_fc * 1e-15, where)

        return critical_charge(upsets)

    def measure(self, targets, strikes=None):
        """The search of every case of strikes(target, known), by (cell, case), and the learned states by cell."""
        strikes = strikes or cases
        pool = ngspice.pool(self.jobs)
        try:
            learned = dict(zip((target.name for target in targets), pool.map(self.learn, targets)))
            jobs = {(target.name, case): pool.submit(self.case, target, learned[target.name], case)
                    for target in targets for case in strikes(target, learned[target.name])}
            return {key: job.result() for key, job in jobs.items()}, learned
        finally:
            # a failed case leaves the cases not yet started unrun
            pool.shutdown(wait=True, cancel_futures=True)


def cases(target, known=None):
    return [Case(node, value) for node in target.storage for value in (0, 1)]


def pairs(target, known):
    """Every pair of nodes of each latch, master first, with both stored values."""
    found = []
    for latch in ("master", "slave"):
        nodes = [node for node in target.storage if latch_of(known, node) == latch]
        found += [Pair(first, second, value) for first, second in itertools.combinations(nodes, 2) for value in (0, 1)]
    if not found:
        raise BasaltError(f"{target.name} has no latch with two storage nodes, so it has no pair to strike")
    return found


def named(targets, results):
    """{figure name: Search} of {(cell, case): Search}."""
    by_name = {target.name: target for target in targets}
    several = len(targets) > 1
    return {figure_name(by_name[cell], case, several): found for (cell, case), found in results.items()}


# pair-strike study table

@dataclasses.dataclass
class Study:
    corner: str
    results: dict  # (cell, Pair): Search
    learned: dict  # cell: States


def one(charge_fc):
    return f"{charge_fc:.1f}"


def charge_shown(found):
    return one(found.charge_fc) if found.upset_at_ceiling else "holds"


def spread(searches):
    if not searches:
        return "none"
    upsets = sorted(found.charge_fc for found in searches if found.upset_at_ceiling)
    holding = len(searches) - len(upsets)
    if not upsets:
        return "holds"
    shown = one(upsets[0]) if one(upsets[0]) == one(upsets[-1]) else f"{one(upsets[0])} to {one(upsets[-1])}"
    return shown if not holding else f"{shown}, {holding} {'holds' if holding == 1 else 'hold'}"


def rst_rows(rows):
    lines = []
    for row in rows:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines


def study_neighbours(path, cell):
    """The neighbour pairs of one cell in a committed study table, as {(node at 1, node at 0): {corner: fC or None}},
    None where the pair holds at the ceiling."""
    try:
        text = read_text(path)
    except OSError as error:
        raise BasaltError(f"cannot read the pair-strike study: {error}") from None
    title = f"Pair strikes on {cell}, critical charge of every pair and stored value (fC)"
    if title not in text:
        raise BasaltError(f"{ngspice.shown(Path(path))} has no table of every pair of {cell}")
    table = text.split(title, 1)[1].split(".. list-table::", 1)[0]
    rows = [[cell_text.strip() for cell_text in re.split(r"\n\s+- ", row)] for row in re.split(r"\n\s+\* - ", "\n" + table)[1:]]
    header, body = rows[0], rows[1:]
    if header[:5] != ["Pair", "Kind", "Stored", "At 1", "At 0"] or len(header) < 6:
        raise BasaltError(f"{ngspice.shown(Path(path))}: the table of {cell} has the columns {header!r}")
    corners = header[5:]
    found = {}
    for row in body:
        if len(row) != len(header):
            raise BasaltError(f"{ngspice.shown(Path(path))}: a row of {cell} has {len(row)} cells, not {len(header)}: {row!r}")
        if row[1] != "neighbour":
            continue
        charges = {}
        for corner, value in zip(corners, row[5:]):
            if value == "holds":
                charges[corner] = None
                continue
            try:
                charges[corner] = float(value)
            except ValueError:
                raise BasaltError(f"{ngspice.shown(Path(path))}: cannot read {value!r} as a charge of {row[0]} at {corner}") from None
        found[row[3], row[4]] = charges
    if not found:
        raise BasaltError(f"{ngspice.shown(Path(path))}: the table of {cell} lists no neighbour pair")
    return found


def neighbour_faults(listed, study):
    """Values that upset at either corner and are not listed, and listed values that hold at both or are not in the study."""
    listed = {tuple(pair) for pair in listed}
    upsetting = {pair for pair, charges in study.items() if any(charge is not None for charge in charges.values())}
    return sorted(upsetting - listed), sorted(listed - upsetting)


def staleness_trials(study, listed, known, corner):
    """The trials that find a stale study at one corner, as (Pair, fC, whether it must upset): a ceiling trial of every
    neighbour value that held, and each latch's least listed pair at 0.95 and 1.05 times its study figure."""
    def pair(at_one, at_zero):
        values = [value for value in (0, 1) if known.levels[value][at_one] == 1 and known.levels[value][at_zero] == 0]
        if len(values) != 1:
            raise BasaltError(f"no stored value puts {at_one} at 1 and {at_zero} at 0")
        return Pair(at_one, at_zero, values[0])

    lacking = [" ".join(nodes) for nodes, charges in sorted(study.items()) if corner not in charges]
    if lacking:
        raise BasaltError(f"the study gives no figure at {corner} for {', '.join(lacking)}")
    trials = [(pair(*nodes), CEILING, False) for nodes, charges in sorted(study.items()) if charges[corner] is None]
    least = {}
    for nodes in map(tuple, listed):
        charge = study.get(nodes, {}).get(corner)
        if charge is None:
            raise BasaltError(f"the listed pair {' '.join(nodes)} has no charge at {corner} in the study")
        latch = latch_of(known, nodes[0])
        if latch not in least or charge < least[latch][1]:
            least[latch] = (nodes, charge)
    for latch in sorted(least):
        nodes, charge = least[latch]
        trials += [(pair(*nodes), 0.95 * charge, False), (pair(*nodes), 1.05 * charge, True)]
    return trials


def stale(trials, outcomes):
    """The trials whose outcome, whether it upset, differs from the study's, each as a line."""
    if len(outcomes) != len(trials):
        raise BasaltError(f"{len(outcomes)} outcomes for {len(trials)} trials")
    return [f"{' '.join(case.nodes)} with {case.value} stored {'holds' if expected else 'upsets'} at {charge:.4g} fC"
            for (case, charge, expected), found in zip(trials, outcomes) if found != expected]


def pair_levels(studies, cell, case):
    """The levels of the pair's nodes, which every corner's write sequence must agree on."""
    found = {tuple(study.learned[cell].levels[case.value][node] for node in case.nodes) for study in studies}
    if len(found) != 1:
        raise BasaltError(f"{cell}: the write sequences of {', '.join(study.corner for study in studies)} leave "
                          f"{' '.join(case.nodes)} at different levels with {case.value} stored")
    return dict(zip(case.nodes, found.pop()))


def pair_table(studies, command):
    """The study's tables in reStructuredText, a summary by kind of pair and every case, for each cell."""
    corners = [study.corner for study in studies]
    cells_seen = list(dict.fromkeys(cell for study in studies for cell, _ in study.results))
    lines = [f".. generated by {command}; do not edit"]
    for cell in cells_seen:
        keys = [key for key in studies[0].results if key[0] == cell]
        missing = [study.corner for study in studies if [key for key in study.results if key[0] == cell] != keys]
        if missing:
            raise BasaltError(f"{cell}: the cases at {', '.join(missing)} differ from those at {corners[0]}")
        levels = {case: pair_levels(studies, cell, case) for _, case in keys}
        same = [key for key in keys if len(set(levels[key[1]].values())) == 1]
        neighbours = [key for key in keys if key not in same]
        upsetting = [key for key in neighbours if any(study.results[key].upset_at_ceiling for study in studies)]
        holding = [key for key in neighbours if key not in upsetting]

        # by kind
        summary = [["Pairs", *corners]]
        for label, group in (("same value, either stored value", same), ("neighbours, the stored value that upsets them", upsetting),
                             ("neighbours, the other stored value", holding)):
            summary.append([label, *(spread([study.results[key] for key in group]) for study in studies)])
        least_row = ["least"]
        for study in studies:
            (_, case), charge = least({key: study.results[key] for key in keys})
            least_row.append(f"{', '.join(case.nodes)} with {case.value} stored, {one(charge)}" if study.results[(cell, case)].upset_at_ceiling
                             else "every pair holds")
        summary.append(least_row)
        summary.append(["transients", *(str(1 + sum(study.results[key].trials for key in keys)) for study in studies)])
        lines += ["", f".. list-table:: Pair strikes on {cell}, critical charge by kind of pair (fC)", "   :header-rows: 1", "",
                  *rst_rows(summary)]

        # every case
        table = [["Pair", "Kind", "Stored", "At 1", "At 0", *corners]]
        for key in keys:
            case = key[1]
            at = {bit: ", ".join(node for node in case.nodes if levels[case][node] == bit) for bit in (1, 0)}
            table.append([", ".join(case.nodes), "same value" if key in same else "neighbour", str(case.value), at[1] or "none",
                          at[0] or "none", *(charge_shown(study.results[key]) for study in studies)])
        lines += ["", f".. list-table:: Pair strikes on {cell}, critical charge of every pair and stored value (fC)", "   :header-rows: 1", "",
                  *rst_rows(table)]
    return "\n".join(lines) + "\n"


def header_lines(header, corner):
    if header:
        if not Path(header).is_file():
            raise BasaltError(f"the header {header} is missing")
        return [f".include {Path(header).resolve()}"]
    if not corner:
        raise BasaltError("no corner: give --corner or run under signoff, which sets SIGNOFF_CORNER and SIGNOFF_HEADER")
    return ngspice.model_lines(ngspice.corner(corner))


def supply(corner):
    given = os.environ.get("SIGNOFF_VDD")
    if given:
        return float(given)
    if not corner:
        raise BasaltError("no supply: give --corner or set SIGNOFF_VDD")
    return ngspice.corner(corner).vdd


def netlists(name, given, extracted):
    if extracted:
        return [Path(extracted) / f"{name}.spice"]
    if not given:
        raise BasaltError("no netlist: give --netlist or --extracted, or set SIGNOFF_NETLIST")
    return given


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Critical charge of every storage node and stored value of flops, "
                                     "by a double-exponential current pulse in the hold phase of the node's latch, or of every "
                                     "pair of nodes of each latch struck at once.")
    parser.add_argument("cells", nargs="*", help="flops to measure; the library's DICE flops if none")
    parser.add_argument("--netlist", nargs="+", default=[os.environ["SIGNOFF_NETLIST"]] if os.environ.get("SIGNOFF_NETLIST") else None,
                        help="extracted netlists, default $SIGNOFF_NETLIST")
    parser.add_argument("--extracted", help="folder of extracted netlists, one CELL.spice a flop, in place of --netlist")
    parser.add_argument("--corner", nargs="+", default=[os.environ["SIGNOFF_CORNER"]] if os.environ.get("SIGNOFF_CORNER") else None,
                        help="corner, default $SIGNOFF_CORNER; the pair strikes take several")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and options, default $SIGNOFF_HEADER, else the corner's models")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build")), help="run folders, default $SIGNOFF_DIR, else build")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, default {JOBS}")
    parser.add_argument("--pairs", action="store_true", help="strike both nodes of every pair of each latch at once")
    parser.add_argument("--table", help="with --pairs, write the study's tables in reStructuredText here")
    args = parser.parse_args(argv)
    try:
        corners = args.corner or [None]
        if len(corners) > 1 and not args.pairs:
            raise BasaltError("a single-node run takes one corner")
        if len(corners) > 1 and (args.header or os.environ.get("SIGNOFF_VDD")):
            raise BasaltError("a header or $SIGNOFF_VDD holds one corner, and several are given")
        if args.table and not args.pairs:
            raise BasaltError("--table writes the pair-strike study, so it needs --pairs")
        if args.table and None in corners:
            raise BasaltError("--table needs --corner, since its columns are named by corner")
        runs = [(corner, header_lines(args.header, corner), supply(corner)) for corner in corners]
        targets = [flop(name, netlists(name, args.netlist, args.extracted)) for name in args.cells or dice_flops()]
        studies = []
        for corner, include, vdd in runs:
            folder = Path(args.folder) / ("seu_pairs" if args.pairs else "seu") / (corner or "")
            results, learned = Bench(include, vdd, folder, args.jobs).measure(targets, pairs if args.pairs else cases)
            studies.append(Study(corner, results, learned))
        table = pair_table(studies, " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])) if args.table else None
    except BasaltError as error:
        print(f"seu: {error}", file=sys.stderr)
        return 1
    for study in studies:
        prefix = f"{study.corner}_" if len(studies) > 1 else ""
        print("\n".join(prefix + line for line in figures(named(targets, study.results))))
    if table:
        Path(args.table).write_text(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
