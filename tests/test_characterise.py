import itertools
import os
import re
import time
from pathlib import Path

import pytest

from basalt import characterise, ngspice
from basalt.template import ROOT, BasaltError

FIXTURES = ROOT / "tests" / "fixtures" / "characterise"
CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = "typ_1p20V_25C"


def run_main(*arguments):
    return characterise.main([*map(str, arguments)])


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    out = tmp_path_factory.mktemp("inverter")
    assert run_main("--cells", "hb_inv_x2", "--corners", TYPICAL, "--netlists", FIXTURES, "--out", out) == 0
    return (out / "lib" / f"hb_sg13g2_{TYPICAL}.lib").read_text()


def near(value, expected, share):
    return abs(value - expected) <= share * abs(expected)


def attribute(text, pattern):
    return float(re.search(pattern, text, re.S)[1])


def table(text, head):
    """The rows of the first table whose group starts with head."""
    block = re.search(re.escape(head) + r".*?values \( \\\n(.*?)\);", text, re.S)[1]
    return [[float(value) for value in line.split(",")] for line in re.findall(r'"([^"]*)"', block)]


def second_run(tmp_path, name, deck, include, expected):
    corner = ngspice.corner(TYPICAL)
    lines = ngspice.model_lines(corner) + [f".include {FIXTURES / 'hb_inv_x2.spice'}"] + include
    return ngspice.run(tmp_path / name, deck, lines, expected)


# one thread a run

def ngspice_threads(folder):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice" or Path(os.readlink(entry / "cwd")) != folder:
                continue
            status = (entry / "status").read_text()
        except OSError:
            continue
        found.append(int(re.search(r"^Threads:\s*(\d+)", status, re.M)[1]))
    return found


def test_ngspice_of_a_run_has_one_thread(tmp_path):
    target = characterise.library_target("hb_dff_c2mos_x1", FIXTURES)
    corner = ngspice.corner(TYPICAL)
    start = {pin: 0 for pin in target.inputs}
    steps = characterise.flop_steps(target, True)
    trials = [characterise.sequence(target, corner.vdd, start, steps, characterise.INDEX.slews[-1], load, f"t{at}")
              for at, load in enumerate(target.loads[:2])]
    folder = (tmp_path / "run").resolve()
    runs = characterise.Runs(1)
    seen = []
    try:
        running = characterise.submit(runs, folder, target, corner, trials, characterise.TABLES)
        while not running.done():
            seen += ngspice_threads(folder)
            time.sleep(0.02)
        running.result()
    finally:
        runs.close()
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert len(seen) > 10, "the run ended before its ngspice was seen"
    assert set(seen) == {1}


# slowest side state

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_is_taken(order):
    states = [(20e-12, 9e-12), (35e-12, 4e-12)]
    assert characterise.slowest([states[at] for at in order]) == (35e-12, 4e-12)


@pytest.mark.parametrize("slow", [0, 2])
def test_when_less_arc_has_the_slowest_state_at_every_point(tmp_path, slow):
    pins = {"A": {"direction": "input"}, "B": {"direction": "input"}, "C": {"direction": "input"},
            "Y": {"direction": "output", "function": "A&(B|C)"}}
    target = characterise.Target("and_or", "logic", tmp_path / "and_or.spice", [*pins, "VDD", "VSS"], [], pins, None, {}, 1.0, 1)
    plan = characterise.Plan(target, ngspice.corner(TYPICAL), tmp_path, characterise.MOST_STEPS)
    readings = {}
    for a, arc in enumerate(plan.arcs):
        for k in range(len(arc.states)):
            for s, l in ((s, l) for s in range(7) for l in range(7)):
                delay = (s + l + 1) * 1e-12 * (3 if k == slow else 1)
                steps = [characterise.Step({"Y": (delay, delay / 2 + k * 1e-12, rising)}, 0.0, {}) for rising in (1, 0)]
                readings[a, k, s, l] = {"capture": steps}
    figures = characterise.Figures(target)
    plan.timing(figures, readings)
    timing = next(found for found in figures.arcs if found.related == "A")
    assert len(plan.arcs[0].states) == 3 and timing.sense == "positive_unate"
    for edge in ("rise", "fall"):
        delays, slews = timing.tables[edge]
        assert near(delays[2][5], 24e-12, 1e-9) and near(delays[0][0], 3e-12, 1e-9)
        assert near(slews[2][5], 12e-12 + slow * 1e-12, 1e-9) and near(slews[0][0], 1.5e-12 + slow * 1e-12, 1e-9)


# netlists

def test_missing_netlist_fails(tmp_path, capsys):
    assert run_main("--cells", "hb_inv_x2", "--corners", TYPICAL, "--netlists", tmp_path, "--out", tmp_path / "out") == 1
    assert "hb_inv_x2.spice is missing; make extract writes it" in capsys.readouterr().err


@pytest.mark.parametrize(("case", "message"), [("garbled", "hb_inv_x2.spice:5: cannot read 'X2 Y A VSS'"),
                                               ("unended", "the .subckt of hb_inv_x2 has no .ends")])
def test_garbled_netlist_fails(tmp_path, capsys, case, message):
    assert run_main("--cells", "hb_inv_x2", "--corners", TYPICAL, "--netlists", CASES / case, "--out", tmp_path) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# runs and searches that fail

def test_run_without_its_measurement_fails(tmp_path):
    target = characterise.library_target("hb_inv_x2", FIXTURES)
    corner = ngspice.corner(TYPICAL)
    trial = characterise.Trial({"A": 0}, 2e-9, loads={"Y": 1e-15})
    trial.crossing("never", "Y", corner.vdd / 2, True, 0)
    runs = characterise.Runs(1)
    try:
        with pytest.raises(BasaltError, match="gave no value for never"):
            characterise.submit(runs, tmp_path / "run", target, corner, [trial], characterise.QUICK).result()
    finally:
        runs.close()


def search_until_done(search, boundary):
    while gaps := search.asks():
        search.tell([gap >= boundary for gap in gaps])
    return search


def test_search_brackets_the_boundary_within_its_steps():
    search = search_until_done(characterise.Search("setup", -100e-12, 100e-12, 1e-12, 8), 37.2e-12)
    assert 37.2e-12 <= search.passing < 37.2e-12 + 1e-12
    assert search.steps == 8


def test_search_that_hits_its_step_limit_fails():
    with pytest.raises(BasaltError, match="setup: the search hit its limit of 7 steps"):
        search_until_done(characterise.Search("setup", -100e-12, 100e-12, 1e-12, 7), 37.2e-12)


@pytest.mark.parametrize(("boundary", "message"), [(-150e-12, "failing end of the bracket, -100 ps, passes"),
                                                   (150e-12, "passing end of the bracket, 100 ps, fails")])
def test_search_bracket_that_misses_fails(boundary, message):
    with pytest.raises(BasaltError, match=message):
        search_until_done(characterise.Search("hold", -100e-12, 100e-12, 1e-12, 16), boundary)


def test_characterisation_whose_search_hits_its_limit_fails(tmp_path, capsys):
    assert run_main("--cells", "hb_dff_c2mos_x1", "--corners", TYPICAL, "--netlists", FIXTURES, "--out", tmp_path, "--most-steps", 2) == 1
    assert "the search hit its limit of 2 steps" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# races of setup and hold

def level_at(trial, pin, time):
    level = trial.start[pin]
    for edge in sorted((edge for edge in trial.edges if edge.pin == pin), key=lambda edge: edge.time):
        if edge.time <= time:
            level = edge.level
    return level


RACES = [(kind, edge, slews, history) for kind in ("setup", "hold") for edge in (1, 0) for history in characterise.HISTORIES
         for slews in ((10e-12, 10e-12), (500e-12, 10e-12), (10e-12, 500e-12))]


@pytest.mark.parametrize(("kind", "edge", "slews", "history"), RACES,
                         ids=[f"{kind}-{edge}-{slews[0] * 1e12:g}-{slews[1] * 1e12:g}-{history}" for kind, edge, slews, history in RACES])
def test_race_follows_its_history(kind, edge, slews, history):
    target = characterise.library_target("hb_dff_c2mos_x1", FIXTURES)
    related, constrained = slews
    reach = characterise.REACH + characterise.ramp(related) + characterise.ramp(constrained)
    cycles = 2 if history == "toggled" else 1
    stored = 1 - edge if kind == "setup" else edge
    begins = 1 - stored if history == "toggled" else stored
    assert characterise.race_start(target, kind, edge, history) == ({"D": begins, "CLK": 0}, begins)
    for gap in (-reach, reach):
        trial, (moment, watched) = characterise.race(target, 1.2, kind, edge, gap, related, constrained, 1e-15, "r", history)
        rises = sorted(found.time for found in trial.edges if found.pin == "CLK" and found.level == 1)
        falls = sorted(found.time for found in trial.edges if found.pin == "CLK" and found.level == 0)
        assert rises[-1] == moment and len(rises) == cycles + 1 and len(falls) == cycles
        assert [(level, what) for _, level, what in trial.checks if "start" in what] == [(begins, "Q at the start of r")]

        # a toggled flop writes the opposite level and then the stored one, and a held flop writes its level again
        written = [level_at(trial, "D", rise) for rise in rises[:-1]]
        assert trial.start["D"] == begins
        assert written == ([1 - stored, stored] if history == "toggled" else [stored])
        assert level_at(trial, "D", falls[-1]) == 1 - edge

        # the clock's last fall and its data moves lie clear of the hold window and of the farthest race edge
        assert moment - falls[-1] > characterise.LOW_PHASE - 1e-15
        data = sorted(found.time for found in trial.edges if found.pin == "D")
        assert all(rises[at] + characterise.ramp(related) < data[at] < falls[at] - characterise.ramp(related) for at in range(len(data) - 1))
        assert falls[-1] + characterise.ramp(related) / 2 < data[-1] - characterise.ramp(constrained) / 2
        assert [level for _, _, level in watched.values()] == [1 - stored]


@pytest.mark.parametrize("larger", characterise.HISTORIES)
def test_constraint_takes_the_larger_limit_of_the_two_histories(larger):
    target = characterise.library_target("hb_dff_c2mos_x1", FIXTURES)
    plan = characterise.Plan(target, ngspice.corner(TYPICAL), "unused", characterise.MOST_STEPS)
    size = len(characterise.INDEX.constraint_slews)
    for kind, edge, history in itertools.product(("setup", "hold"), (1, 0), characterise.HISTORIES):
        for r, c in itertools.product(range(size), repeat=2):
            search = characterise.Search("race", -1e-10, 1e-10)
            search.passing = (20e-12 if history == larger else 10e-12) + (r * size + c) * 1e-12 - 50e-12 * (kind == "hold")
            plan.searches.append(((kind, edge, history, r, c), search, None, None))
    figures = characterise.Figures(target)
    plan.constraints(figures)
    for constraint in figures.constraints:
        offset = -50e-12 if constraint.kind == "hold_rising" else 0.0
        for edge in ("rise", "fall"):
            assert constraint.tables[edge] == [[pytest.approx(20e-12 + (r * size + c) * 1e-12 + offset) for c in range(size)] for r in range(size)]


# figures that signoff compares only within a factor, against a second simulation

def test_pin_capacitance_equals_small_signal_capacitance_over_the_swing(tmp_path, inverter):
    corner = ngspice.corner(TYPICAL)
    biases = [corner.vdd * at / 120 for at in range(121)]
    lines = ["* input capacitance of hb_inv_x2 over its input's swing, by small-signal analysis", ".include corner.inc",
             f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", "va a 0 dc 0 ac 1", "x0 a y vdd vss hb_inv_x2",
             f"cy y 0 {characterise.INDEX.loads[0] * 2}", ".control"]
    for at, bias in enumerate(biases):
        lines += [f"alter va dc = {bias:.6g}", "ac lin 1 1e5 1e5", f"let c{at} = -imag(i(va)) / (2 * pi * 1e5)", f"print c{at}", "destroy all"]
    deck = tmp_path / "capacitance.sp"
    deck.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    names = [f"c{at}" for at in range(len(biases))]
    found = ngspice.run(tmp_path / "capacitance", deck, ngspice.model_lines(corner) + [f".include {FIXTURES / 'hb_inv_x2.spice'}"], names)
    values = [found[name] for name in names]
    mean = sum((values[at] + values[at + 1]) / 2 for at in range(len(values) - 1)) / (len(values) - 1)
    stated = attribute(inverter, r"pin \(A\).*?\bcapacitance : (\S+);") * 1e-12
    print(f"A: Liberty {stated * 1e15:.4g} fF, small-signal {mean * 1e15:.4g} fF")
    assert near(stated, mean, 0.03)


def test_leakage_with_input_high_equals_an_operating_point(tmp_path, inverter):
    found = second_run(tmp_path, "leakage", CASES / "leakage.sp", [f".param vdd = {ngspice.corner(TYPICAL).vdd}"], ["power"])
    high, low = (attribute(inverter, rf'when : "{when}";\s*value : (\S+);') * 1e-12 for when in ("A", "!A"))
    print(f"A: Liberty {high * 1e12:.4g} pW, operating point {found['power'] * 1e12:.4g} pW; !A: Liberty {low * 1e12:.4g} pW")
    assert near(high, found["power"], 0.01)
    assert abs(low / found["power"] - 1) > 0.2


def energy_run(tmp_path, name, slew, load):
    corner = ngspice.corner(TYPICAL)
    period = 2 * characterise.window(slew, load)
    include = [f".param vdd = {corner.vdd} slew = {slew:g} load = {load:g} period = {period:g}"]
    return second_run(tmp_path, name, CASES / "energy.sp", include, ["falling", "rising"])


def test_energy_of_each_edge_equals_a_second_simulation(tmp_path, inverter):
    vdd, slew, load = ngspice.corner(TYPICAL).vdd, characterise.INDEX.slews[0], characterise.INDEX.loads[0] * 2
    found = energy_run(tmp_path, "light", slew, load)
    rise, fall = (table(inverter, f"{edge}_power (energy_7x7)")[0][0] * 1e-12 for edge in ("rise", "fall"))
    print(f"Y rise: Liberty {rise * 1e15:.4g} fJ, supply less CV2 {(found['rising'] - load * vdd ** 2) * 1e15:.4g} fJ; "
          f"Y fall: Liberty {fall * 1e15:.4g} fJ, supply {found['falling'] * 1e15:.4g} fJ")
    assert near(rise, found["rising"] - load * vdd ** 2, 0.05)
    assert abs(fall - found["falling"]) < 0.15e-15
    assert rise - fall > 5e-15


def test_energy_of_a_cycle_at_the_heaviest_load_is_its_cv2_and_a_little(tmp_path, inverter):
    vdd, slew, load = ngspice.corner(TYPICAL).vdd, characterise.INDEX.slews[0], characterise.INDEX.loads[-1] * 2
    found = energy_run(tmp_path, "heavy", slew, load)
    rise, fall = (table(inverter, f"{edge}_power (energy_7x7)")[0][-1] * 1e-12 for edge in ("rise", "fall"))
    cycle = found["rising"] + found["falling"]
    print(f"cycle at {load * 1e15:g} fF: supply {cycle * 1e15:.5g} fJ, CV2 {load * vdd ** 2 * 1e15:.5g} fJ, Liberty's {(rise + fall) * 1e15:.4g} fJ")
    assert 1 < cycle / (load * vdd ** 2) < 1.05
    assert near(rise + fall, cycle - load * vdd ** 2, 0.05)
