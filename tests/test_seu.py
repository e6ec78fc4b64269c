import importlib.util
import math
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
             "output": 0.1, "injected": -CHARGE}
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
    ({"injected": -CHARGE / 2}, "the pulse delivered"),
    ({"injected": CHARGE}, "the pulse delivered"),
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


def test_critical_charge_against_a_hand_calculation(tmp_path):
    corner = ngspice.corner("typ_1p20V_25C")
    netlist = seu.ROOT / "build" / "extracted" / "hb_dff_c2mos_x1.spice"
    include = ngspice.model_lines(corner)

    # simulated
    target = seu.flop("hb_dff_c2mos_x1", [netlist])
    bench = seu.Bench(include, corner.vdd, tmp_path, 1)
    known = bench.learn(target)
    assert known.levels[HAND_NODE.value][HAND_NODE.node] == 1
    simulated = bench.case(target, known, HAND_NODE).charge_fc * 1e-15

    # by hand
    library = liberty_reader.read(seu.ROOT / "lib" / f"hb_sg13g2_{corner.name}.lib")
    capacitance = cell_chain.node_loads(netlist, shift_register.gate_capacitance_per_metre(library))[HAND_NODE.node.lower()]
    folder = tmp_path / "current"
    folder.mkdir()
    (folder / "deck.sp").write_text(cell_chain.current_deck(corner.vdd))
    effective = ngspice.run(folder, folder / "deck.sp", include, ("nmos_effective", "pmos_effective"))
    kind, width, series = HAND_RESTORE
    current = effective[f"{kind}_effective"] * width / series
    hand = hand_critical_charge(capacitance, current, corner.vdd)

    print(f"X, 0 stored, {corner.name}: {capacitance * 1e15:.2f} fF, restoring {current * 1e6:.1f} uA, "
          f"hand {hand * 1e15:.1f} fC, simulated {simulated * 1e15:.1f} fC")
    assert 1 / HAND_RATIO <= simulated / hand <= HAND_RATIO
