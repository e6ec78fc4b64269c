import importlib.util
import itertools
import math
import time
from pathlib import Path

import pytest

from basalt import liberty_reader, ngspice
from basalt.template import BasaltError
from benches import cell_chain, shift_register

BENCH = Path(__file__).resolve().parent.parent / "benches" / "seu.py"
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("seu", BENCH)
seu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seu)

VDD = 1.2

# the bracket's ratio after the fixed count of halvings
RATIO = (seu.CEILING / seu.FLOOR) ** (1 / 2 ** seu.STEPS)


def threshold(charge_fc, asked):
    def upsets(fc):
        asked.append(fc)
        return fc >= charge_fc
    return upsets


def test_just_above_the_ceiling_reports_the_ceiling_and_no_upset():
    asked = []
    found = seu.critical_charge(threshold(seu.CEILING * 1.001, asked))
    assert (found.charge_fc, found.upset_at_ceiling, found.trials) == (seu.CEILING, False, 1)
    assert asked == [seu.CEILING]


def test_just_below_the_ceiling_reports_its_value():
    asked = []
    found = seu.critical_charge(threshold(seu.CEILING * 0.999, asked))
    assert found.upset_at_ceiling
    assert found.charge_fc < seu.CEILING
    assert abs(math.log(found.charge_fc / (seu.CEILING * 0.999))) <= math.log(RATIO) / 2
    assert found.trials == len(asked) == seu.STEPS + 1


@pytest.mark.parametrize("charge_fc", [0.5, 14.2, 380.0])
def test_search_takes_a_fixed_count_of_trials(charge_fc):
    asked = []
    found = seu.critical_charge(threshold(charge_fc, asked))
    assert len(asked) == seu.STEPS + 1
    assert abs(math.log(found.charge_fc / charge_fc)) <= math.log(RATIO) / 2


@pytest.mark.parametrize("order", [("qcrit_X_0_fc", "qcrit_OF_1_fc"), ("qcrit_OF_1_fc", "qcrit_X_0_fc")])
def test_least_critical_charge_in_either_order(order):
    values = {"qcrit_X_0_fc": 12.5, "qcrit_OF_1_fc": 31.0}
    results = {name: seu.Search(values[name], True, 13) for name in order}
    assert seu.least(results) == ("qcrit_X_0_fc", 12.5)
    assert "qcrit_min_fc = 12.5" in seu.figures(results)


def test_figures_count_only_upsets_at_the_ceiling():
    results = {"qcrit_A0_0_fc": seu.Search(seu.CEILING, False, 1), "qcrit_A2_1_fc": seu.Search(23.0, True, 13)}
    assert seu.figures(results) == ["qcrit_A0_0_fc = 1000", "qcrit_A2_1_fc = 23", "qcrit_min_fc = 23", "upsets_at_ceiling = 1"]


# upset judgement on made-up figures of a two-node flop

TARGET = seu.Flop("toy", None, ["X", "XF"], "CLK", "D", "Q")
STATES = seu.States({0: {"X": 1, "XF": 0}, 1: {"X": 0, "XF": 1}}, ["X", "XF"])
CASE = seu.Case("X", 0)
CHARGE = 20e-15


def readings(**changes):
    found = {"before_x": VDD, "before_xf": 0.0, "settled_x": VDD, "settled_xf": 0.0, "clocked_x": VDD, "clocked_xf": 0.0,
             "output": 0.1, "injected_x": -CHARGE}
    return found | changes


@pytest.mark.parametrize(("changes", "expected"), [
    ({}, False),
    ({"settled_xf": 0.9 * VDD}, True),
    ({"clocked_x": 0.1}, True),
    ({"output": 0.61}, True),
])
def test_upset_by_any_node_or_the_output(changes, expected):
    assert seu.upset(readings(**changes), TARGET, VDD, STATES, CASE, CHARGE, "toy") is expected


@pytest.mark.parametrize(("changes", "message"), [
    ({"injected_x": -CHARGE / 2}, "the pulse into X delivered"),
    ({"injected_x": CHARGE}, "the pulse into X delivered"),
    ({"before_xf": 0.5 * VDD}, "at no rail"),
])
def test_a_trial_that_cannot_be_judged_fails(changes, message):
    with pytest.raises(BasaltError, match=message):
        seu.upset(readings(**changes), TARGET, VDD, STATES, CASE, CHARGE, "toy")


# ngspice runs

def test_pulse_charge_equals_the_integral_of_the_exp_source(tmp_path):
    # 1 mA for tau_fall - tau_rise = 95 ps is 95 fC
    charge = 1e-3 * (100e-12 - 5e-12)
    assert seu.amplitude(charge) == pytest.approx(1e-3)
    deck = "\n".join(["* pulse charge", ".include corner.inc", seu.OPTIONS, seu.exp_source("ipulse", "0", "sense", charge, seu.PULSE),
                      "vsense sense node 0", "rload node 0 1k", "cload node 0 1f", ".control",
                      seu.TRANSIENT.format(end="3.5e-09"), "meas tran chargem integ i(vsense) from=0 to=3.5e-09", "let charge = chargem",
                      "print charge", ".endc", ".end"]) + "\n"
    found = seu.Bench([], VDD, tmp_path, 1).run(tmp_path / "pulse", deck, ["charge"])
    assert found["charge"] == pytest.approx(charge, rel=0.005)


def test_run_without_its_measurements_fails(tmp_path):
    deck = "* no measurements\n.include corner.inc\nrload node 0 1k\nvnode node 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BasaltError, match="gave no value for settled_x"):
        seu.Bench([], VDD, tmp_path, 1).run(tmp_path / "empty", deck, ["settled_x"])


def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "hb_dff_c2mos_x1.spice"
    assert seu.main(["hb_dff_c2mos_x1", "--netlist", str(missing), "--corner", "typ_1p20V_25C", "--folder", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "seu").exists()


def test_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(BasaltError, match="defines the .subckt hb_dff_dice_x1"):
        seu.flop("hb_dff_dice_x1", [other])


# inputs held apart from clock and data

def static_case(tmp_path, pin):
    folder = tmp_path / "case"
    folder.mkdir()
    text = (CASES / "seu_trim_pin" / "hb_case.spice").read_text()
    toml = (CASES / "seu_trim_pin" / "hb_case.toml").read_text()
    (folder / "hb_case.spice").write_text(text.replace(" CB ", f" {pin} "))
    (folder / "hb_case.toml").write_text(toml.replace("CB = ", f"{pin} = "))
    return folder


def test_trim_pin_is_held_off(tmp_path):
    folder = static_case(tmp_path, "CB")
    target = seu.flop("hb_case", [folder / "hb_case.spice"], folder)
    assert target.static == {"CB": 1}
    assert "vcb cb 0 1.2" in seu.source_lines(target, 1.2)


def test_input_without_a_level_fails(tmp_path):
    folder = static_case(tmp_path, "EN")
    with pytest.raises(BasaltError, match="hb_case: the input EN has no level to hold while upsets are judged"):
        seu.flop("hb_case", [folder / "hb_case.spice"], folder)


def test_dice_flops_are_the_library_cells_with_sensitive_pairs():
    assert "hb_dff_dice_x1" in seu.dice_flops()
    assert "hb_dff_c2mos_x1" not in seu.dice_flops()


# one critical charge against a hand calculation
# X of hb_dff_c2mos_x1 holds 1 while the flop stores 0 and CLK is high, restored through the pMOS pair of the master's
# clocked feedback (two 0.55 um devices in series). The node flips once the pulse has taken C VDD/2 more charge from it
# than the pair has put back, and the pair is taken as the effective current of its width, halved for the series pair.

HAND_NODE = seu.Case("X", 0)
HAND_RESTORE = ("pmos", 0.55, 2)
HAND_RATIO = 1.5


def hand_critical_charge(capacitance, current, vdd, steps=20000):
    """The least pulse charge whose net charge after the restoring current reaches capacitance * vdd / 2."""
    end = 10 * seu.FALL
    times = [end * step / steps for step in range(steps + 1)]

    def flips(charge):
        peak = 0.0
        for at in times:
            taken = seu.amplitude(charge) * (seu.FALL * (1 - math.exp(-at / seu.FALL)) - seu.RISE * (1 - math.exp(-at / seu.RISE)))
            peak = max(peak, taken - current * at)
        return peak >= capacitance * vdd / 2

    return least_flipping_charge(flips)


def least_flipping_charge(flips):
    """The least charge up to 1 pC for which flips(charge) holds, by bisection."""
    low, high = 0.0, 1e-12
    assert flips(high)
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (low, middle) if flips(middle) else (middle, high)
    return high


def test_hand_charge_is_the_capacitive_charge_without_a_restoring_current():
    assert hand_critical_charge(5e-15, 0.0, VDD) == pytest.approx(5e-15 * VDD / 2, rel=0.01)


def test_hand_charge_grows_with_the_restoring_current():
    assert hand_critical_charge(5e-15, 50e-6, VDD) > hand_critical_charge(5e-15, 25e-6, VDD) > hand_critical_charge(5e-15, 0.0, VDD)


def simulated_and_hand_inputs(tmp_path, name, case):
    """The bench's critical charge of one case at typ_1p20V_25C on the build's extracted netlist, with the node loads
    and the effective currents that the hand calculations take, as (corner, fC, loads by node, effective by kind)."""
    corner = ngspice.corner("typ_1p20V_25C")
    netlist = seu.ROOT / "build" / "extracted" / f"{name}.spice"
    include = ngspice.model_lines(corner)

    # simulated
    target = seu.flop(name, [netlist])
    bench = seu.Bench(include, corner.vdd, tmp_path, 1)
    known = bench.learn(target)
    assert all(known.levels[case.value][node] == level for node, level in zip(case.nodes, (1, 0)))
    simulated = bench.case(target, known, case).charge_fc * 1e-15

    # inputs of the hand calculation
    library = liberty_reader.read(seu.ROOT / "lib" / f"hb_sg13g2_{corner.name}.lib")
    loads = cell_chain.node_loads(netlist, shift_register.gate_capacitance_per_metre(library))
    folder = tmp_path / "current"
    folder.mkdir()
    (folder / "deck.sp").write_text(cell_chain.current_deck(corner.vdd))
    effective = ngspice.run(folder, folder / "deck.sp", include, ("nmos_effective", "pmos_effective"))
    return corner, simulated, loads, effective


def test_critical_charge_against_a_hand_calculation(tmp_path):
    corner, simulated, loads, effective = simulated_and_hand_inputs(tmp_path, "hb_dff_c2mos_x1", HAND_NODE)
    capacitance = loads[HAND_NODE.node.lower()]
    kind, width, series = HAND_RESTORE
    current = effective[f"{kind}_effective"] * width / series
    hand = hand_critical_charge(capacitance, current, corner.vdd)

    print(f"X, 0 stored, {corner.name}: {capacitance * 1e15:.2f} fF, restoring {current * 1e6:.1f} uA, "
          f"hand {hand * 1e15:.1f} fC, simulated {simulated * 1e15:.1f} fC")
    assert 1 / HAND_RATIO <= simulated / hand <= HAND_RATIO


# pair strikes on made-up figures of a DICE-like flop

DICE_NODES = ["A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3"]
DICE = seu.Flop("toy", seu.Netlist(Path("toy.spice"), ["D", "CLK", "Q", "VDD", "VSS"], set()), DICE_NODES, "CLK", "D", "Q")
STORES_0 = {"A0": 1, "A1": 0, "A2": 1, "A3": 0, "B0": 0, "B1": 1, "B2": 0, "B3": 1}
DICE_STATES = seu.States({0: STORES_0, 1: {node: 1 - bit for node, bit in STORES_0.items()}}, ["A0", "A1", "A2", "A3"])
NEIGHBOURS = seu.Pair("A0", "A1", 0)


def pair_readings(case=NEIGHBOURS, **changes):
    levels = DICE_STATES.levels[case.value]
    found = {f"{label}_{node.lower()}": levels[node] * VDD for label in ("before", "settled", "clocked") for node in DICE_NODES}
    found["output"] = VDD if case.value else 0.0
    for node in case.nodes:
        found[f"injected_{node.lower()}"] = -CHARGE if levels[node] else CHARGE
    return found | changes


def judge(found, case=NEIGHBOURS):
    return seu.upset(found, DICE, VDD, DICE_STATES, case, CHARGE, "toy")


def deck_line(text, start):
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1
    return lines[0].split()


def test_pair_deck_strikes_both_nodes_in_the_senses_of_their_levels():
    text, names = seu.trial_deck(DICE, VDD, DICE_STATES, NEIGHBOURS, CHARGE)

    # A0 holds 1 and is pulled down, A1 holds 0 and is pushed up
    assert deck_line(text, "iinject_a0 ")[1:3] == ["sense_a0", "0"]
    assert deck_line(text, "iinject_a1 ")[1:3] == ["0", "sense_a1"]
    assert deck_line(text, "vsense_a0 ") == ["vsense_a0", "sense_a0", "x0.a0", "0"]
    assert deck_line(text, "vsense_a1 ") == ["vsense_a1", "sense_a1", "x0.a1", "0"]
    assert deck_line(text, "iinject_a0 ")[3:] == deck_line(text, "iinject_a1 ")[3:]
    assert f"{seu.amplitude(CHARGE):.9g}" in deck_line(text, "iinject_a0 ")[4]
    assert {"injected_a0", "injected_a1"} <= set(names)
    assert sum(line.startswith("iinject") for line in text.splitlines()) == 2

    # the master holds while CLK is high
    assert deck_line(text, "vclk ")[3:5] == ["pwl(0", "1.2"]


def test_pairs_are_every_pair_of_each_latch_with_both_stored_values():
    found = seu.pairs(DICE, DICE_STATES)
    assert len(found) == 24
    assert all({seu.latch_of(DICE_STATES, node) for node in case.nodes} in ({"master"}, {"slave"}) for case in found)
    assert {case.nodes for case in found if case.value == 1} == {
        ("A0", "A1"), ("A0", "A2"), ("A0", "A3"), ("A1", "A2"), ("A1", "A3"), ("A2", "A3"),
        ("B0", "B1"), ("B0", "B2"), ("B0", "B3"), ("B1", "B2"), ("B1", "B3"), ("B2", "B3")}


@pytest.mark.parametrize(("case", "message"), [
    (seu.Pair("A0", "A4", 0), "A4 is no storage node"),
    (seu.Pair("A0", "B1", 0), "not in one latch"),
    (seu.Pair("A2", "A2", 1), "names a node twice"),
])
def test_pair_that_cannot_be_struck_fails(case, message):
    with pytest.raises(BasaltError, match=message):
        seu.trial_deck(DICE, VDD, DICE_STATES, case, CHARGE)


@pytest.mark.parametrize(("case", "changes", "expected"), [
    (NEIGHBOURS, {}, False),
    (seu.Pair("B1", "B2", 1), {}, False),
    (NEIGHBOURS, {"settled_a3": 0.6 * VDD}, True),
    (NEIGHBOURS, {"clocked_b0": 0.9 * VDD}, True),
    (NEIGHBOURS, {"output": 0.61}, True),
    (seu.Pair("B0", "B2", 1), {"output": 0.59}, True),
])
def test_pair_upset_by_any_node_or_the_output(case, changes, expected):
    assert judge(pair_readings(case, **changes), case) is expected


@pytest.mark.parametrize("share", [1 - 0.99 * seu.CHARGE_MATCH, 1 + 0.99 * seu.CHARGE_MATCH])
@pytest.mark.parametrize("node", ["a0", "a1"])
def test_delivered_charge_just_inside_the_match_on_either_source_is_judged(node, share):
    found = pair_readings()
    assert judge(found | {f"injected_{node}": found[f"injected_{node}"] * share}) is False


@pytest.mark.parametrize("changes", [{"before_a1": 0.99 * seu.RAIL * VDD}, {"before_a0": 1.01 * (1 - seu.RAIL) * VDD}])
def test_nodes_just_inside_their_levels_before_the_pulse_are_judged(changes):
    assert judge(pair_readings(**changes)) is False


@pytest.mark.parametrize("share", [1 - 1.01 * seu.CHARGE_MATCH, 1 + 1.01 * seu.CHARGE_MATCH])
@pytest.mark.parametrize("node", ["a0", "a1"])
def test_delivered_charge_just_outside_the_match_on_either_source_fails(node, share):
    found = pair_readings()
    with pytest.raises(BasaltError, match=f"the pulse into {node.upper()} delivered"):
        judge(found | {f"injected_{node}": found[f"injected_{node}"] * share})


@pytest.mark.parametrize(("changes", "message"), [
    ({"before_a1": 1.01 * seu.RAIL * VDD}, "A1 before the pulse is at"),
    ({"before_a0": 0.99 * (1 - seu.RAIL) * VDD}, "A0 before the pulse is at"),
    ({"before_b3": 0.0}, "B3 is not at the level that .ic set"),
    ({"injected_a1": -CHARGE}, "the pulse into A1 delivered -20 fC"),
    ({"injected_a0": -2 * CHARGE, "injected_a1": 2 * CHARGE}, "the pulse into A0 delivered 40 fC"),
])
def test_pair_trial_that_cannot_be_judged_fails(changes, message):
    with pytest.raises(BasaltError, match=message):
        judge(pair_readings(**changes))


def test_pair_trial_without_the_charge_of_one_source_fails():
    found = pair_readings()
    del found["injected_a1"]
    with pytest.raises(BasaltError, match="gave no value for injected_a1"):
        judge(found)


def test_garbled_charge_of_one_source_fails():
    _, names = seu.trial_deck(DICE, VDD, DICE_STATES, NEIGHBOURS, CHARGE)
    text = "\n".join(f"{name} = {value}" for name, value in pair_readings().items() if name != "injected_a1")
    with pytest.raises(BasaltError, match="cannot read the value of injected_a1"):
        ngspice.figures(text + "\ninjected_a1 = 2.0e-14fC\n", names, "toy")


@pytest.mark.parametrize("order", [(seu.Pair("B1", "B2", 1), seu.Pair("A0", "A2", 0)), (seu.Pair("A0", "A2", 0), seu.Pair("B1", "B2", 1))])
def test_least_pair_charge_in_either_order(order):
    values = {seu.Pair("B1", "B2", 1): 10.0, seu.Pair("A0", "A2", 0): 17.5}
    results = {("toy", case): seu.Search(values[case], True, 13) for case in order}
    assert seu.least(results) == (("toy", seu.Pair("B1", "B2", 1)), 10.0)
    named = seu.named([DICE], results)
    assert seu.figures(named)[-2:] == ["qcrit_min_fc = 10", "upsets_at_ceiling = 2"]
    assert "qcrit_B1_B2_1_fc = 10" in seu.figures(named)


# the study's tables

def toy_study(corner, scale):
    results = {}
    for case in seu.pairs(DICE, DICE_STATES):
        levels = {DICE_STATES.levels[case.value][node] for node in case.nodes}
        # the neighbours upset only with the node of the lower name at 1
        if len(levels) == 1:
            results[("toy", case)] = seu.Search(20.0 * scale, True, 13)
        elif DICE_STATES.levels[case.value][case.first]:
            results[("toy", case)] = seu.Search((10.0 if case.nodes == ("B1", "B2") else 11.0) * scale, True, 13)
        else:
            results[("toy", case)] = seu.Search(seu.CEILING, False, 1)
    return seu.Study(corner, results, {"toy": DICE_STATES})


def table_rows(text):
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - "):
            row.append(line[7:])
    return rows


def test_study_table_names_its_command_and_each_kind_of_pair():
    text = seu.pair_table([toy_study("typ_1p20V_25C", 1.0), toy_study("slow_1p08V_125C", 0.75)], "python3 benches/seu.py --pairs")
    assert text.splitlines()[0] == ".. generated by python3 benches/seu.py --pairs; do not edit"
    rows = table_rows(text)
    assert rows[:6] == [
        ["Pairs", "typ_1p20V_25C", "slow_1p08V_125C"],
        ["same value, either stored value", "20.0", "15.0"],
        ["neighbours, the stored value that upsets them", "10.0 to 11.0", "7.5 to 8.2"],
        ["neighbours, the other stored value", "holds", "holds"],
        ["least", "B1, B2 with 0 stored, 10.0", "B1, B2 with 0 stored, 7.5"],
        ["transients", str(1 + 16 * 13 + 8), str(1 + 16 * 13 + 8)]]
    assert ["A0, A1", "neighbour", "0", "A0", "A1", "11.0", "8.2"] in rows
    assert ["A0, A1", "neighbour", "1", "A1", "A0", "holds", "holds"] in rows
    assert ["B0, B2", "same value", "1", "B0, B2", "none", "20.0", "15.0"] in rows
    assert len(rows) == 6 + 1 + 24


def test_study_table_lists_a_neighbour_that_upsets_at_one_corner_only():
    typ, slow = toy_study("typ_1p20V_25C", 1.0), toy_study("slow_1p08V_125C", 1.0)
    slow.results[("toy", seu.Pair("A0", "A1", 1))] = seu.Search(900.0, True, 13)
    rows = table_rows(seu.pair_table([typ, slow], "python3 benches/seu.py --pairs"))
    assert rows[2] == ["neighbours, the stored value that upsets them", "10.0 to 11.0, 1 holds", "10.0 to 900.0"]


def test_study_corners_with_other_levels_fail():
    slow = toy_study("slow_1p08V_125C", 1.0)
    slow.learned = {"toy": seu.States({0: STORES_0 | {"A1": 1, "A3": 1}, 1: DICE_STATES.levels[1]}, DICE_STATES.master)}
    with pytest.raises(BasaltError, match="at different levels"):
        seu.pair_table([toy_study("typ_1p20V_25C", 1.0), slow], "python3 benches/seu.py --pairs")


@pytest.mark.parametrize(("extra", "message"), [
    (["--corner", "typ_1p20V_25C", "slow_1p08V_125C"], "a single-node run takes one corner"),
    (["--corner", "typ_1p20V_25C", "--table", "table.rst"], "needs --pairs"),
    (["--pairs", "--corner", "nokit"], "corner nokit is not in the specification's corner table"),
])
def test_study_options_that_cannot_run_fail(tmp_path, capsys, extra, message):
    netlist = tmp_path / "hb_dff_dice_x1.spice"
    netlist.write_text("* empty\n")
    assert seu.main(["--netlist", str(netlist), "--folder", str(tmp_path), *extra]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "seu").exists() and not (tmp_path / "seu_pairs").exists()


def test_study_without_the_extracted_netlist_fails(tmp_path, capsys):
    assert seu.main(["--pairs", "--extracted", str(tmp_path), "--corner", "typ_1p20V_25C", "--folder", str(tmp_path)]) == 1
    assert "hb_dff_dice_x1.spice is missing" in capsys.readouterr().err


# pair strikes on the extracted DICE flop, one pair past its critical charge and two broken decks

def broken(text, node, change):
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(f"iinject_{node.lower()} "))
    lines[index] = " ".join(change(lines[index].split()))
    assert lines != text.splitlines()
    return "\n".join(lines) + "\n"


def reversed_sense(words):
    return [words[0], words[2], words[1], *words[3:]]


def doubled(words):
    peak = words[4]
    return [*words[:4], f"{2 * float(peak):.9g}", *words[5:]]


def test_pair_strike_guards_on_the_extracted_dice_flop(tmp_path):
    corner = ngspice.corner("typ_1p20V_25C")
    netlist = seu.ROOT / "build" / "extracted" / "hb_dff_dice_x1.spice"
    target = seu.flop("hb_dff_dice_x1", [netlist])
    bench = seu.Bench(ngspice.model_lines(corner), corner.vdd, tmp_path, 1)
    known = bench.learn(target)
    case = seu.Pair("B1", "B2", 1)
    assert {known.levels[1][node] for node in case.nodes} == {0, 1}
    charge = 30e-15
    text, names = seu.trial_deck(target, corner.vdd, known, case, charge)

    # well past the neighbours' charge, the pair upsets the slave
    found = bench.run(tmp_path / "pair", text, names)
    assert seu.upset(found, target, corner.vdd, known, case, charge, "pair")

    # one source reversed, and one source of twice the charge
    higher = next(node for node in case.nodes if known.levels[1][node])
    for label, deck in (("reversed", broken(text, "B2", reversed_sense)), ("doubled", broken(text, higher, doubled))):
        found = bench.run(tmp_path / label, deck, names)
        with pytest.raises(BasaltError, match="the pulse into B[12] delivered"):
            seu.upset(found, target, corner.vdd, known, case, charge, label)


def test_committed_study_has_every_pair_of_each_latch_at_both_corners():
    text = (seu.ROOT / "doc" / "runs" / "pair_strikes.rst").read_text()
    recipe = (seu.ROOT / "Makefile").read_text().split("\npair-strikes: extract\n\t$(PYTHON) ", 1)[1].split("\n", 1)[0]
    assert text.splitlines()[0] == f".. generated by python3 {recipe}; do not edit"
    rows = table_rows(text)
    assert rows[0] == ["Pairs", "typ_1p20V_25C", "slow_1p08V_125C"]
    listed = {(row[0], row[2]) for row in rows if row[1] in ("same value", "neighbour")}
    latches = (["A0", "A1", "A2", "A3"], ["B0", "B1", "B2", "B3"])
    expected = {(f"{first}, {second}", str(value)) for nodes in latches for first, second in itertools.combinations(nodes, 2) for value in (0, 1)}
    assert listed == expected
    charges = [value for row in rows if row[1] in ("same value", "neighbour") for value in row[5:]]
    assert len(charges) == 48
    assert all(value == "holds" or 0 < float(value) < seu.CEILING for value in charges)


# the neighbour pairs of each DICE flop against the committed study

STUDY = Path(__file__).resolve().parent.parent / "doc" / "runs" / "pair_strikes.rst"


def listed_neighbours(name="hb_dff_dice_x1"):
    from basalt import cell as cells
    return cells.load(name).description.get("neighbour_pairs", [])


def test_description_lists_every_neighbour_value_that_upsets_and_no_other():
    assert seu.neighbour_faults(listed_neighbours(), seu.study_neighbours(STUDY, "hb_dff_dice_x1")) == ([], [])


def test_unlisted_value_that_upsets_fails():
    listed = [pair for pair in listed_neighbours() if pair != ["B3", "B2"]]
    missing, extra = seu.neighbour_faults(listed, seu.study_neighbours(STUDY, "hb_dff_dice_x1"))
    assert (missing, extra) == ([("B3", "B2")], [])


def test_listed_value_that_holds_at_both_corners_fails():
    listed = listed_neighbours() + [["B2", "B3"]]
    missing, extra = seu.neighbour_faults(listed, seu.study_neighbours(STUDY, "hb_dff_dice_x1"))
    assert (missing, extra) == ([], [("B2", "B3")])


def test_value_that_upsets_at_one_corner_only_is_listed():
    study = {("A1", "A0"): {"typ_1p20V_25C": None, "slow_1p08V_125C": 9.2}, ("A0", "A1"): {"typ_1p20V_25C": None, "slow_1p08V_125C": None}}
    assert seu.neighbour_faults([], study) == ([("A1", "A0")], [])
    assert seu.neighbour_faults([["A1", "A0"]], study) == ([], [])


@pytest.mark.parametrize("change, message", [
    (("holds\n", "hold\n"), "cannot read 'hold'"),
    (("     - 12.1\n", "     - 12,1\n"), "cannot read '12,1'"),
    (("   * - A0, A1\n", "   * - A0, A1\n     - extra\n"), "has 8 cells, not 7"),
])
def test_garbled_study_fails(tmp_path, change, message):
    title = "critical charge of every pair and stored value"
    head, table = STUDY.read_text().split(title)
    copy = tmp_path / "pair_strikes.rst"
    copy.write_text(head + title + table.replace(*change, 1))
    with pytest.raises(BasaltError, match=message):
        seu.study_neighbours(copy, "hb_dff_dice_x1")


def test_study_without_the_table_of_every_pair_fails(tmp_path):
    copy = tmp_path / "pair_strikes.rst"
    copy.write_text(STUDY.read_text().replace("critical charge of every pair", "charge of every pair"))
    with pytest.raises(BasaltError, match="no table of every pair"):
        seu.study_neighbours(copy, "hb_dff_dice_x1")


def test_missing_study_fails(tmp_path):
    with pytest.raises(BasaltError, match="cannot read the pair-strike study"):
        seu.study_neighbours(tmp_path / "pair_strikes.rst", "hb_dff_dice_x1")


# staleness of the study, on the extracted netlist of the build

def known_levels():
    """Levels of the landed DICE flop: with 0 stored A0, A2, B1 and B3 are at 1."""
    zero = {"A0": 1, "A1": 0, "A2": 1, "A3": 0, "B0": 0, "B1": 1, "B2": 0, "B3": 1}
    return seu.States({0: zero, 1: {node: 1 - level for node, level in zero.items()}}, ["A0", "A1", "A2", "A3"])


def test_staleness_trials_are_the_holding_values_and_each_latchs_least_pair():
    study = seu.study_neighbours(STUDY, "hb_dff_dice_x1")
    trials = seu.staleness_trials(study, listed_neighbours(), known_levels(), "typ_1p20V_25C")
    ceiling = [case for case, charge, expected in trials if charge == seu.CEILING]
    assert len(ceiling) == 8 and not any(expected for case, charge, expected in trials if charge == seu.CEILING)
    bracket = [(case.nodes, round(charge, 3), expected) for case, charge, expected in trials if charge != seu.CEILING]
    assert bracket == [(("A3", "A2"), round(0.95 * 11.5, 3), False), (("A3", "A2"), round(1.05 * 11.5, 3), True),
                       (("B3", "B2"), round(0.95 * 9.7, 3), False), (("B3", "B2"), round(1.05 * 9.7, 3), True)]


@pytest.mark.parametrize("order", [1, -1])
def test_least_listed_pair_in_either_order(order):
    study = {("B3", "B2"): {"typ_1p20V_25C": 9.7}, ("B2", "B1"): {"typ_1p20V_25C": 9.9}}
    listed = [["B3", "B2"], ["B2", "B1"]][::order]
    trials = seu.staleness_trials(study, listed, known_levels(), "typ_1p20V_25C")
    assert {case.nodes for case, _, _ in trials} == {("B3", "B2")}


def test_study_without_the_corner_fails():
    study = {("A0", "A1"): {"slow_1p08V_125C": None}, ("B3", "B2"): {"typ_1p20V_25C": 9.7}}
    with pytest.raises(BasaltError, match="the study gives no figure at typ_1p20V_25C for A0 A1"):
        seu.staleness_trials(study, [["B3", "B2"]], known_levels(), "typ_1p20V_25C")


def test_listed_pair_missing_from_the_study_fails():
    with pytest.raises(BasaltError, match="the listed pair B3 B2 has no charge at typ_1p20V_25C"):
        seu.staleness_trials({}, [["B3", "B2"]], known_levels(), "typ_1p20V_25C")


def test_outcomes_other_than_the_studys_are_stale():
    trials = [(seu.Pair("A0", "A1", 0), seu.CEILING, False), (seu.Pair("B3", "B2", 0), 9.215, False), (seu.Pair("B3", "B2", 0), 10.185, True)]
    assert seu.stale(trials, [False, False, True]) == []
    assert seu.stale(trials, [True, False, True]) == ["A0 A1 with 0 stored upsets at 1000 fC"]
    assert seu.stale(trials, [False, True, False]) == ["B3 B2 with 0 stored upsets at 9.215 fC", "B3 B2 with 0 stored holds at 10.19 fC"]
    with pytest.raises(BasaltError, match="2 outcomes for 3 trials"):
        seu.stale(trials, [False, False])


def test_study_is_not_stale_on_the_build(tmp_path, capsys):
    began = time.monotonic()
    corner = ngspice.corner("typ_1p20V_25C")
    netlist = seu.ROOT / "build" / "extracted" / "hb_dff_dice_x1.spice"
    target = seu.flop("hb_dff_dice_x1", [netlist])
    bench = seu.Bench(ngspice.model_lines(corner), corner.vdd, tmp_path, seu.JOBS)
    known = bench.learn(target)
    trials = seu.staleness_trials(seu.study_neighbours(STUDY, "hb_dff_dice_x1"), listed_neighbours(), known, corner.name)

    def outcome(number):
        case, charge, _ = trials[number]
        folder = tmp_path / f"trial{number}"
        text, names = seu.trial_deck(target, corner.vdd, known, case, charge * 1e-15)
        return seu.upset(bench.run(folder, text, names), target, corner.vdd, known, case, charge * 1e-15, str(folder))

    with ngspice.pool(seu.JOBS) as pool:
        outcomes = list(pool.map(outcome, range(len(trials))))
    assert seu.stale(trials, outcomes) == []
    with capsys.disabled():
        print(f"\npair-strike staleness check: {len(trials) + 1} transients in {time.monotonic() - began:.0f} s")


# one pair-strike charge against a hand calculation
# B3 at 1 and B2 at 0, with 0 stored, are the least neighbour pair. B3 is restored by XPT3, a 0.55 um pMOS that B2 gates,
# and B2 by XNT2C and XNT2D, two 0.30 um nMOS in series that B3 gates. Each restoring current is the effective current
# of its width and falls in a straight line to nothing as the gating node crosses VDD/2, and the pair upsets once both
# nodes have crossed VDD/2.

PAIR_HAND = seu.Pair("B3", "B2", 0)
PAIR_RESTORE = {"B3": ("pmos", 0.55, 1), "B2": ("nmos", 0.30, 2)}


def hand_pair_charge(one, zero, vdd, steps=20000):
    """The least charge that takes the node at 1 and the node at 0 of a pair past VDD/2, each given as (C, I)."""
    (c_one, i_one), (c_zero, i_zero) = one, zero
    half, step = vdd / 2, 10 * seu.FALL / steps

    def flips(charge):
        high, low = vdd, 0.0
        for count in range(steps):
            at = count * step
            pulse = seu.amplitude(charge) * (math.exp(-at / seu.FALL) - math.exp(-at / seu.RISE))
            high += (i_one * min(1.0, max(0.0, 1 - low / half)) - pulse) * step / c_one
            low += (pulse - i_zero * min(1.0, max(0.0, high / half - 1))) * step / c_zero
            high, low = min(vdd, max(0.0, high)), min(vdd, max(0.0, low))
            if high < half < low:
                return True
        return False

    return least_flipping_charge(flips)


def test_hand_pair_charge_without_restoring_currents_is_the_larger_capacitive_charge():
    assert hand_pair_charge((3e-15, 0.0), (6e-15, 0.0), VDD) == pytest.approx(6e-15 * VDD / 2, rel=0.01)


def test_hand_pair_charge_grows_with_either_restoring_current():
    base = hand_pair_charge((5e-15, 20e-6), (5e-15, 20e-6), VDD)
    assert hand_pair_charge((5e-15, 40e-6), (5e-15, 20e-6), VDD) > base
    assert hand_pair_charge((5e-15, 20e-6), (5e-15, 40e-6), VDD) > base


def test_pair_critical_charge_against_a_hand_calculation(tmp_path, capsys):
    corner, simulated, loads, effective = simulated_and_hand_inputs(tmp_path, "hb_dff_dice_x1", PAIR_HAND)
    nodes = {}
    for node, (kind, width, series) in PAIR_RESTORE.items():
        nodes[node] = (loads[node.lower()], effective[f"{kind}_effective"] * width / series)
    hand = hand_pair_charge(nodes["B3"], nodes["B2"], corner.vdd)

    with capsys.disabled():
        print(f"\nB3 and B2, 0 stored, {corner.name}: " + ", ".join(f"{node} {c * 1e15:.2f} fF restored by {i * 1e6:.1f} uA"
                                                                   for node, (c, i) in nodes.items())
              + f", hand {hand * 1e15:.2f} fC, simulated {simulated * 1e15:.2f} fC")
    assert 1 / HAND_RATIO <= simulated / hand <= HAND_RATIO
