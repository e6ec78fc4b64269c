import re
from pathlib import Path

import pytest

from basalt import ngspice, rate
from basalt.template import BasaltError
from benches import shift_register

REPO = Path(__file__).resolve().parent.parent

VDD = 1.2
C2MOS_STORAGE = ["x", "xf", "out", "of"]


def fake_netlist(path, inner=True, name="hb_sr8_c2mos"):
    """A block netlist of resistors that carries the nets of a chain of eight C2MOS flops, or none of them."""
    lines = [f".subckt {name} D CLK Q VDD VSS", "r0 D Q 1k"]
    if inner:
        lines += [f"r{stage}{node} xstage{stage}_{node} VSS 1k" for stage in range(8) for node in C2MOS_STORAGE]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


# the chain of a block

def test_chain_runs_from_d_to_q():
    pins = {"hb_dff_dice_x1": ("D", "Q")}
    assert [name for name, _ in shift_register.chain("hb_sr8_dice", pins)] == [f"stage{k}" for k in range(8)]


def test_showcase_is_no_rate_block(tmp_path):
    with pytest.raises(BasaltError, match="holds 4 flops of hb_dff_c2mos_x1, hb_dff_dice_x1"):
        shift_register.read_block("hb_showcase", fake_netlist(tmp_path / "block.spice", name="hb_showcase"))


def test_block_without_storage_labels_fails(tmp_path):
    with pytest.raises(BasaltError, match=r"has no net xstage0_x, xstage0_xf"):
        shift_register.read_block("hb_sr8_c2mos", fake_netlist(tmp_path / "block.spice", inner=False))


def test_missing_netlist_fails(tmp_path, capsys):
    status = shift_register.main(["rate", "hb_sr8_c2mos", "--netlist", str(tmp_path / "absent.spice"), "--corner", "typ_1p20V_25C"])
    assert status == 1
    assert re.search(r"the extracted netlist .*absent\.spice is missing", capsys.readouterr().err)


def test_no_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert shift_register.main(["power", "hb_sr8_c2mos", "--corner", "typ_1p20V_25C"]) == 1
    assert "no netlist: give --netlist or set SIGNOFF_NETLIST" in capsys.readouterr().err


# decks

def test_rate_deck_starts_every_flop_at_zero_and_reads_q_after_edges_7_to_9(tmp_path):
    block = shift_register.read_block("hb_sr8_c2mos", fake_netlist(tmp_path / "block.spice"))
    levels = {"X": 1, "XF": 0, "OUT": 0, "OF": 1}
    deck = shift_register.rate_deck(block, levels, VDD, 1000.0, 3e-15)
    initial = re.findall(r"v\(xblock\.(xstage\d_\w+)\)=(\S+)", deck)
    assert len(initial) == 8 * 4
    assert dict(initial)["xstage7_x"] == "1.2" and dict(initial)["xstage7_out"] == "0"
    assert "vclk clk 0 pulse(0 1.2 1e-09 " in deck
    times = [float(value) for value in re.findall(r"find v\(q\) at=(\S+)", deck)]
    assert times == pytest.approx([7.95e-9, 8.95e-9, 9.95e-9])


def ramps(deck):
    """Start times of the clock's edges and of D's ramps in a rate deck, in seconds."""
    delay, rise, _, width, period = (float(value) for value in re.search(r"^vclk clk 0 pulse\(0 \S+ (\S+) (\S+) (\S+) (\S+) (\S+)\)",
                                                                           deck, re.M).groups())
    edges = [start + k * period for k in range(12) for start in (delay, delay + rise + width)]
    values = [float(value) for value in re.search(r"^vd d 0 pwl\((.*)\)$", deck, re.M)[1].split()]
    points = list(zip(values[0::2], values[1::2]))
    starts = [at for (at, before), (_, after) in zip(points, points[1:]) if after != before]
    return edges, starts


def test_data_ramps_start_one_slew_away_from_every_clock_edge(tmp_path):
    # the DICE block at slow_1p08V_m40C with both ramps starting together is the hazard that stopped the chain bench
    block = shift_register.read_block("hb_sr8_c2mos", fake_netlist(tmp_path / "block.spice"))
    deck = shift_register.rate_deck(block, {"X": 1, "XF": 0, "OUT": 0, "OF": 1}, VDD, 1000.0, 3e-15)
    edges, starts = ramps(deck)
    assert len(starts) == 2
    nearest = [min(abs(start - edge) for edge in edges) for start in starts]
    assert min(nearest) == pytest.approx(shift_register.SLEW)


def test_dice_block_at_slow_cold_runs_to_a_verdict(tmp_path):
    corner = ngspice.corner("slow_1p08V_m40C")
    include = ngspice.model_lines(corner)
    block = shift_register.read_block("hb_sr8_dice", REPO / "build" / "extracted" / "hb_sr8_dice.spice")
    bench = object.__new__(shift_register.Bench)
    bench.block, bench.vdd, bench.folder, bench.include = block, corner.vdd, tmp_path, include
    bench.load = shift_register.input_capacitance(shift_register.liberty(corner.name), block.flop, "D")
    bench.levels = shift_register.stored_zero(block, include, corner.vdd, tmp_path / "levels")
    assert bench.trial(600.0) is True


def test_run_without_measurement_fails(tmp_path, monkeypatch):
    block = shift_register.read_block("hb_sr8_c2mos", fake_netlist(tmp_path / "block.spice"))
    monkeypatch.setattr(shift_register, "samples", lambda t0, period: [])
    bench = object.__new__(shift_register.Bench)
    bench.block, bench.vdd, bench.load, bench.folder = block, VDD, 3e-15, tmp_path
    bench.include = ngspice.model_lines(ngspice.corner("typ_1p20V_25C"))
    bench.levels = {"X": 1, "XF": 0, "OUT": 0, "OF": 1}
    with pytest.raises(BasaltError, match="ngspice gave no value for q7_after_7"):
        bench.trial(1000.0)


def test_reference_deck_has_nine_flops_and_no_initial_conditions():
    deck = shift_register.reference_deck(REPO / "build" / "extracted" / "sg13g2_dfrbp_1.spice", VDD, 1000.0)
    flops = re.findall(r"^xstage\d .* sg13g2_dfrbp_1$", deck, re.M)
    assert len(flops) == 9
    assert ".ic" not in deck
    assert re.search(r"^xstage7 q .* sg13g2_dfrbp_1$", deck, re.M)


# bracket and hand figure

@pytest.mark.parametrize("flop", ["hb_dff_c2mos_x1", "hb_dff_dice_x1"])
def test_bracket_holds_the_liberty_estimate(flop):
    slow, fast = shift_register.bracket(shift_register.liberty("typ_1p20V_25C"), flop)
    assert fast / slow == pytest.approx(shift_register.FAST_END / shift_register.SLOW_END)
    assert 500 < slow < fast < 10000


def test_switched_capacitance_counts_clocks_every_cycle_and_data_once_in_sixteen(tmp_path):
    library = shift_register.liberty("typ_1p20V_25C")
    per_metre = shift_register.gate_capacitance_per_metre(library)
    path = tmp_path / "block.spice"
    path.write_text(".subckt hb_sr8_c2mos D CLK Q VDD VSS\n"
                    "cw0 clock_buffered VSS 2f\n"
                    "cw1 q3 VSS 16f\n"
                    "x0 q3 xstage0_clkb VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                    ".ends\n")
    block = shift_register.Block("hb_sr8_c2mos", path, [], set(), "hb_dff_c2mos_x1", [f"stage{k}" for k in range(8)], [], "Q")
    expected = 2e-15 + 1e-6 * per_metre + 16e-15 / shift_register.POWER_CYCLES
    assert shift_register.switched_capacitance(block, library) == pytest.approx(expected)


def test_gate_capacitance_is_about_two_femtofarads_a_micron():
    per_metre = shift_register.gate_capacitance_per_metre(shift_register.liberty("typ_1p20V_25C"))
    assert 1e-9 < per_metre < 3e-9


def test_criterion_is_the_shared_one():
    assert shift_register.rate.passes is rate.passes
