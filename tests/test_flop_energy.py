from pathlib import Path

import pytest

from basalt import characterise, liberty_reader, ngspice

REPO = Path(__file__).resolve().parent.parent
FLOP = "hb_dff_c2mos_x1"
CORNER = "typ_1p20V_25C"
SLEW = 0.1e-9
RAMP = SLEW / 0.6
LOAD = 7e-15
GUARD = 5e-12
SPAN = 2e-9
TOLERANCE = 0.05

# CLK rises at 1, 5 and 11 ns and falls at 3 and 7 ns, and D rises at 9.5 ns, after the window of the fall, so the
# edges at 5 and 7 ns find D and Q low, as the characteriser measures the clock's energy, and the one at 11 ns moves Q
RISES = (1e-9, 5e-9, 11e-9)
FALLS = (3e-9, 7e-9)
DATA_RISE = 9.5e-9
END = 13e-9


def pwl(edges, vdd):
    points = [(0.0, 0)]
    for middle, level in sorted(edges):
        points += [(middle - RAMP / 2, points[-1][1]), (middle + RAMP / 2, level)]
    points.append((END + 1e-9, points[-1][1]))
    return " ".join(f"{at:.6g} {level * vdd:.6g}" for at, level in points)


def energy_lines(name, middle, rising_load):
    """Energy from VDD over the window of one edge, less the standing current at its end and, for a rising Q, less the
    charge that its load took times VDD."""
    begin, end = middle - RAMP / 2 - GUARD, middle - RAMP / 2 - GUARD + SPAN
    lines = [f"meas tran {name}a find supply at={begin:.6g}", f"meas tran {name}b find supply at={end:.6g}",
             f"meas tran {name}c find i(vvdd) at={end:.6g}", f"meas tran {name}la find load at={begin:.6g}",
             f"meas tran {name}lb find load at={end:.6g}",
             f"let {name} = -vdd_volts * ({name}b - {name}a - {name}c * {end - begin:.6g})"]
    if rising_load:
        lines.append(f"let {name} = {name} - vdd_volts * ({name}lb - {name}la)")
    return lines + [f"print {name}"]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    corner = ngspice.corner(CORNER)
    vdd = corner.vdd
    netlist = REPO / "build" / "extracted" / f"{FLOP}.spice"
    clock = [(at, 1) for at in RISES] + [(at, 0) for at in FALLS]
    nodes = " ".join(port.lower() for port in characterise.read_netlist(netlist, FLOP)[0])
    lines = ["* clock energy of a flop", ".include corner.inc", f".include {netlist}", ".option klu method=gear reltol=1e-4",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"x0 {nodes} {FLOP}",
             f"vclk clk 0 pwl({pwl(clock, vdd)})", f"vd d 0 pwl({pwl([(DATA_RISE, 1)], vdd)})",
             "vload q q_load 0", f"cq q_load 0 {LOAD}", ".control", f"tran 1p {END:.6g} 0 5p",
             f"let vdd_volts = {vdd}", "let supply = integ(i(vvdd))", "let load = integ(i(vload))"]
    lines += energy_lines("standing", RISES[1], False) + energy_lines("moving", RISES[2], True)
    lines += energy_lines("falling", FALLS[1], False)
    lines += ["meas tran before find v(q) at=10.5n", f"meas tran after find v(q) at={END - 10e-12:.6g}", "let q_before = before",
              "let q_after = after", "print q_before q_after", "quit", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("energy")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    found = ngspice.run(folder, folder / "deck.sp", ngspice.model_lines(corner),
                        ["moving", "standing", "falling", "q_before", "q_after"])
    assert found["q_before"] < 0.1 * vdd and found["q_after"] > 0.9 * vdd
    return found


def clock_power(when):
    library = liberty_reader.read(REPO / "lib" / f"hb_sg13g2_{CORNER}.lib")
    groups = [group for group in library.one("cell", FLOP).one("pin", "CLK").all("internal_power") if group.attributes.get("when") == when]
    assert len(groups) == 1, when
    return library, groups[0]


def at_slew(library, group, table, **more):
    return liberty_reader.at(library, group.one(table), {"input_transition_time": SLEW * 1e9, **more}) * 1e-12


def test_edge_that_moves_q_is_charged_once(measured):
    library = liberty_reader.read(REPO / "lib" / f"hb_sg13g2_{CORNER}.lib")
    arc = library.one("cell", FLOP).one("pin", "Q").one("internal_power")
    table = at_slew(library, arc, "rise_power", total_output_net_capacitance=LOAD * 1e12)
    library, clock = clock_power("(D&!Q)|(!D&Q)")
    charged = table + at_slew(library, clock, "rise_power")
    print(f"edge that moves Q: {measured['moving'] * 1e15:.2f} fJ simulated, {charged * 1e15:.2f} fJ charged")
    assert abs(charged - measured["moving"]) <= TOLERANCE * measured["moving"]


def test_edge_with_q_standing_is_the_clock_table(measured):
    library, clock = clock_power("(D&Q)|(!D&!Q)")
    for name, table in (("standing", "rise_power"), ("falling", "fall_power")):
        charged = at_slew(library, clock, table)
        print(f"{name} edge: {measured[name] * 1e15:.2f} fJ simulated, {charged * 1e15:.2f} fJ charged")
        assert abs(charged - measured[name]) <= TOLERANCE * measured[name]
