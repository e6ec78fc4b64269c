import concurrent.futures
import importlib.util
import re
from pathlib import Path

import pytest

from basalt import cell, ngspice, rate, schematic
from basalt.template import BasaltError

REPO = Path(__file__).resolve().parent.parent
BENCH = REPO / "benches" / "trim_study.py"
spec = importlib.util.spec_from_file_location("trim_study", BENCH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# each place's driven nets with the gates of its auxiliary nMOS and pMOS chains, from that net to the rail
EXPECTED = {
    "write_rail": {"A0": (["CLKB", "D", "CC"], ["CLKI", "D", "CB"]), "A2": (["CLKB", "D", "CC"], ["CLKI", "D", "CB"]),
                   "B0": (["CLKI", "A0", "CC"], ["CLKB", "A0", "CB"]), "B2": (["CLKI", "A2", "CC"], ["CLKB", "A2", "CB"])},
    "write_node": {"A0": (["CC", "CLKB", "D"], ["CB", "CLKI", "D"]), "A2": (["CC", "CLKB", "D"], ["CB", "CLKI", "D"]),
                   "B0": (["CC", "CLKI", "A0"], ["CB", "CLKB", "A0"]), "B2": (["CC", "CLKI", "A2"], ["CB", "CLKB", "A2"])},
    "write_parallel": {"NW0": (["CC", "D"], None), "PW0": (None, ["CB", "D"]), "NW2": (["CC", "D"], None),
                       "PW2": (None, ["CB", "D"]), "NV0": (["CC", "A0"], None), "PV0": (None, ["CB", "A0"]),
                       "NV2": (["CC", "A2"], None), "PV2": (None, ["CB", "A2"])},
    "clock": {"CLKB": (["CC", "CLK"], ["CB", "CLK"]), "CLKI": (["CC", "CLKB"], ["CB", "CLKB"])},
    "guard": {"G": (["CC", "B0", "B2"], ["CB", "B0", "B2"])},
    "output": {"Q": (["CC", "G"], ["CB", "G"])},
}


def added_devices(variant, tmp_path):
    name, path = study.write_netlist(variant, tmp_path)
    circuit = schematic.read(path, name)
    plain = {device.name: device for device in schematic.read(study.PARENT_NETLIST, study.PARENT).devices}
    kept = [device for device in circuit.devices if device.name in plain]
    assert kept == list(plain.values())
    assert circuit.ports == ["D", "CLK", "CB", "Q", "VDD", "VSS"]
    return [device for device in circuit.devices if device.name not in plain]


def walk(devices, start, rail):
    """Gates of the series chain of added devices from start to rail, or None when there is none."""
    gates, net, left = [], start, list(devices)
    while net != rail:
        step = [device for device in left if net in (device.drain, device.source)]
        if len(step) != 1:
            return None
        device = step[0]
        left.remove(device)
        gates.append(device.gate)
        net = device.source if device.drain == net else device.drain
    return gates


@pytest.mark.parametrize("place", list(EXPECTED))
def test_every_auxiliary_driver_is_gated_by_cb_and_cc_on_its_node(place, tmp_path):
    added = added_devices(((place, 0.5),), tmp_path)
    inverter = {device.name: device for device in added if device.gate == "CB" and device.drain == "CC"}
    assert sorted((device.kind, device.source) for device in inverter.values()) == [("n", "VSS"), ("p", "VDD")]
    drivers = [device for device in added if device not in inverter.values()]
    for net, (nmos, pmos) in EXPECTED[place].items():
        if nmos:
            assert walk([device for device in drivers if device.kind == "n"], net, "VSS") == nmos, net
        if pmos:
            assert walk([device for device in drivers if device.kind == "p"], net, "VDD") == pmos, net
    chains = sum(1 for nmos, pmos in EXPECTED[place].values() for gates in (nmos, pmos) if gates)
    assert len(drivers) == sum(len(gates) for nmos, pmos in EXPECTED[place].values() for gates in (nmos, pmos) if gates)
    assert sum(1 for device in drivers if device.gate in ("CB", "CC")) == chains


def test_widths_are_multiples_of_the_driven_stage():
    rules = study.template()
    assert study.scaled(0.64, 0.5, rules, "n") == pytest.approx(0.32)
    assert study.scaled(1.15, 0.5, rules, "p") == pytest.approx(0.575)
    assert study.scaled(0.64, 2.0, rules, "n") == pytest.approx(rules.nmos.max_finger_width)


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(BasaltError, match="is missing"):
        study.write_netlist((("clock", 0.5),), tmp_path, tmp_path / "hb_dff_dice_x1.spice")


def test_a_garbled_schematic_fails_with_its_line(tmp_path):
    path = tmp_path / "hb_dff_dice_x1.spice"
    path.write_text(study.PARENT_NETLIST.read_text().replace("XNGB NG B2 VSS VSS sg13_lv_nmos", "XNGB NG B2 VSS sg13_lv_nmos"))
    with pytest.raises(BasaltError, match=r"hb_dff_dice_x1.spice:\d+: a MOS device needs"):
        study.write_netlist((("guard", 0.5),), tmp_path / "out", path)


def test_a_schematic_without_a_copied_device_fails(tmp_path):
    path = tmp_path / "hb_dff_dice_x1.spice"
    text = study.PARENT_NETLIST.read_text()
    path.write_text(re.sub(r"^XNQ .*\n", "", text, flags=re.M))
    with pytest.raises(BasaltError, match="has no device XNQ"):
        study.write_netlist((("output", 0.5),), tmp_path / "out", path)


def test_an_unknown_variant_fails():
    with pytest.raises(BasaltError, match="cannot read the variant 'latch_0.5'"):
        study.parse_variant("clock_0.5+latch_0.5")
    assert study.parse_variant("clock_0.5+output_1") == (("clock", 0.5), ("output", 1.0))


def found(passes, fails):
    return rate.Search(passes, fails, 9, [])


@pytest.mark.parametrize(("on", "off", "gain"), [
    (found(2000, 2010), found(1800, 1820), 2000 / 1820),
    (found(1700, 1710), found(1800, 1820), 1700 / 1820),
])
def test_gain_is_highest_passing_on_over_lowest_failing_off(on, off, gain):
    assert study.trim_gain(on, off) == pytest.approx(gain)


def test_no_passing_clock_with_trim_on_gives_no_gain():
    assert study.trim_gain(found(None, 1800), found(1800, 1820)) is None


@pytest.fixture
def pool():
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as workers:
        yield workers


def test_a_slow_end_that_fails_fails(pool):
    with pytest.raises(BasaltError, match="slow end of the bracket, 800 MHz, fails"):
        study.search(lambda mhz: mhz > 1000, 800, 2000, 3, 1, pool)


def test_a_fast_end_that_passes_fails(pool):
    with pytest.raises(BasaltError, match="fast end of the bracket, 2000 MHz, passes"):
        study.search(lambda mhz: True, 800, 2000, 3, 1, pool)


def test_a_variant_below_the_slow_end_keeps_its_row(pool):
    below = study.search(lambda mhz: False, 800, 2000, 3, 1, pool)
    assert below.fastest_pass_mhz is None
    assert below.slowest_fail_mhz == 800
    assert study.mhz(below) == "below 800"


def test_trim_on_starts_at_the_highest_passing_clock_with_trim_off():
    assert study.on_bracket(found(1600, 1610)) == (1600, 2400)


def row(name, typ, cold_off, cold_on):
    found = {("typ_1p20V_25C", False): found_at(typ), ("slow_1p08V_125C", False): found_at(cold_off),
             (study.TRIM_CORNER, False): found_at(cold_off)}
    if cold_on:
        found[study.TRIM_CORNER, True] = found_at(cold_on)
    return study.Row(((name, 1.0),) if cold_on else (), found)


def found_at(mhz):
    return found(mhz, mhz + 10)


PLAIN = row("plain", 2400, 1600, None)


def test_no_variant_at_the_gain_floor_gives_the_nearest_gain():
    far = row("guard", 2350, 1550, 1570)
    near = row("write_rail", 1900, 1250, 1360)
    assert [study.targets(one, PLAIN) for one in (far, near)] == [(False, False, True), (False, False, False)]
    assert study.choose([PLAIN, far, near], PLAIN) is near


def test_the_gain_floor_comes_before_the_later_targets():
    slower = row("clock", 2000, 1300, 1500)
    faster = row("guard", 2300, 1500, 1700)
    losing = row("output", 1900, 1500, 1700)
    assert study.targets(slower, PLAIN) == (True, False, False)
    assert study.targets(faster, PLAIN) == (True, True, True)
    assert study.targets(losing, PLAIN) == (True, True, False)
    assert study.choose([PLAIN, slower, losing, faster], PLAIN) is faster
    assert study.choose([PLAIN, slower, losing], PLAIN) is losing


def test_the_cell_is_the_chosen_variant(tmp_path):
    table = (REPO / "doc" / "runs" / "trim_study.rst").read_text()
    rows = re.findall(r"^   \* - (.*) \(chosen\)$", table, flags=re.M)
    assert rows == [study.variant_title(study.CHOSEN)]
    name, path = study.write_netlist(study.CHOSEN, tmp_path)
    variant = schematic.read(path, name)
    trimmed = cell.load("hb_dff_dice_trim_x1")
    assert trimmed.schematic.ports == variant.ports
    assert sorted(map(repr, trimmed.schematic.devices)) == sorted(map(repr, variant.devices))


def committed_rate(title, column):
    """A highest passing clock of the committed table, by the row's variant and the column's index."""
    table = (REPO / "doc" / "runs" / "trim_study.rst").read_text()
    block = table.split(f"   * - {title}\n", 1)[1]
    return float(re.findall(r"^     - (.*)$", block, flags=re.M)[column - 1])


def test_falling_loop_at_slow_cold_spans_one_period_at_the_rate(tmp_path):
    corner = ngspice.corner(study.TRIM_CORNER)
    mhz = committed_rate(study.variant_title(()), 3)
    name, path = study.write_netlist((), tmp_path)
    chain = study.Chain((), name, path)
    figures = chain.run(study.Runner(tmp_path, 1), corner, False, mhz, loops=True)
    assert rate.passes(figures, corner.vdd)
    delays = study.loop_delays(figures)
    falling = sum(delay for _, delay in delays["fall"])
    rising = sum(delay for _, delay in delays["rise"])
    period = 1e-6 / mhz

    # the falling Q sets the rate, and its loop from the clock at the flops to the next master's nodes takes about
    # one period; the rising Q's loop skips the second clock inverter and must be clearly shorter
    assert 0.9 < falling / period < 1.1
    assert rising < 0.92 * falling
