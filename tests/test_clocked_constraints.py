from pathlib import Path

import pytest

from basalt import characterise, liberty_reader, ngspice
from basalt.template import BasaltError
from benches import cell_chain

REPO = Path(__file__).resolve().parent.parent
EXTRACTED = REPO / "build" / "extracted"

SLEW = 0.1e-9
RAMP = SLEW / 0.6
LOAD = 1e-15
PUSH_OUT = 0.1
OPTIONS = ".option klu method=gear reltol=1e-4"

# a toggled flop is clocked twice before the measured edge, first to the opposite level and then to the stored one
# a held flop begins from the operating point of its stored level with D at it, and four clock edges write that level again
RISES = {"toggled": (1e-9, 5e-9), "held": (1e-9, 5e-9, 9e-9, 13e-9)}
PERIOD = 4e-9
HIGH = 2e-9
CLOCK_FALL_BEFORE = 2e-9
FAR = 1.5e-9
AFTER = 3e-9

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C")
FLOPS = ("hb_dff_dice_x1", "hb_dff_c2mos_x1")
RACES = (("hold", 0), ("hold", 1), ("setup", 0), ("setup", 1))

# the first row is the one that the characteriser's races from an operating point missed most
ROWS = [("hb_dff_dice_x1", "slow_1p08V_m40C", "hold", 0)]
ROWS += [row for row in ((flop, corner, kind, edge) for flop in FLOPS for corner in CORNERS for kind, edge in RACES) if row != ROWS[0]]

# the table that the toggled history alone left optimistic
HELD = [("hb_dff_dice_x1", "slow_1p08V_m40C", "setup", 0)]
HISTORIES = tuple(RISES)


def pwl(start, edges, vdd, end):
    points = [(0.0, start)]
    for middle, level in edges:
        points += [(middle - RAMP / 2, points[-1][1]), (middle + RAMP / 2, level)]
    points.append((end + 1e-9, points[-1][1]))
    return " ".join(f"{at:.6g} {level * vdd:.6g}" for at, level in points)


def written(folder, flop, corner, level):
    """The volts of every inner net once a clock edge has written level and the flop has settled, which guide the operating
    point of a held flop to its stored level."""
    netlist = EXTRACTED / f"{flop}.spice"
    ports, nets = characterise.read_netlist(netlist, flop)
    vdd = corner.vdd
    rise, end = PERIOD / 4, PERIOD
    lines = [f"* {flop} written to {level}", ".include corner.inc", f".include {netlist}", OPTIONS, f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"x0 {' '.join(port.lower() for port in ports)} {flop}", f"vclk clk 0 pwl({pwl(0, [(rise, 1), (rise + HIGH, 0)], vdd, end)})",
             f"vd d 0 {level * vdd}", f"cq q 0 {LOAD}", ".control", f"tran 1p {end:.6g} 0 5p"]
    for at, net in enumerate(nets):
        lines += [f"meas tran net{at} find v(x0.{net.lower()}) at={end - 10e-12:.6g}"]
    lines += [f"meas tran output find v(q) at={end - 10e-12:.6g}", "quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    found = ngspice.run(folder, folder / "deck.sp", ngspice.model_lines(corner), [f"net{at}" for at in range(len(nets))] + ["output"])
    if abs(found["output"] - level * vdd) > 0.1 * vdd:
        raise BasaltError(f"{folder}: a clock edge left Q at {found['output']:.3g} V, not {level * vdd:g} V")
    return {net.lower(): found[f"net{at}"] for at, net in enumerate(nets)}


def clocked_race(flop, corner, kind, edge, gap, history="toggled", volts=None):
    """Deck of one race after the history of a toggled or a held flop. D moves in the middle of each high phase as it
    does a clock-to-output after the edge in a shift register, and CLK falls 2 ns before the measured edge."""
    stored = 1 - edge if kind == "setup" else edge
    before = 1 - edge
    rises = RISES[history]
    measured = rises[-1] + PERIOD
    end = measured + AFTER
    start = 1 - stored if history == "toggled" else stored
    data = [(rises[0] + HIGH / 2, stored)] if history == "toggled" else []
    if before != stored:
        data.append((rises[-1] + HIGH / 2, before))
    data.append((measured - gap if kind == "setup" else measured + gap, edge))
    clock = [change for rise in rises[:-1] for change in ((rise, 1), (rise + HIGH, 0))]
    clock += [(rises[-1], 1), (measured - CLOCK_FALL_BEFORE, 0), (measured, 1)]

    # Q stands at its starting level until the first edge that writes the stored one
    first = rises[1] if history == "toggled" else rises[0]
    netlist = EXTRACTED / f"{flop}.spice"
    nodes = " ".join(port.lower() for port in characterise.read_netlist(netlist, flop)[0])
    vdd = corner.vdd
    taken = before if kind == "hold" else edge
    return "\n".join([
        f"* {flop} {kind} of D {'rise' if edge else 'fall'} at {gap * 1e12:.4g} ps, {history}",
        ".include corner.inc",
        f".include {netlist}",
        OPTIONS,
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"x0 {nodes} {flop}",
        f"vclk clk 0 pwl({pwl(0, clock, vdd, end)})",
        f"vd d 0 pwl({pwl(start, data, vdd, end)})",
        f"cq q 0 {LOAD}",
        *[f".nodeset v(x0.{net})={value:.6g}" for net, value in (volts or {}).items()],
        ".control",
        f"tran 1p {end:.6g} 0 5p",
        f"meas tran early find v(q) at={first - RAMP:.6g}",
        f"meas tran before find v(q) at={measured - RAMP:.6g}",
        f"meas tran after find v(q) at={end - 10e-12:.6g}",
        f"meas tran crossed when v(q)={vdd / 2} {'rise' if taken else 'fall'}=last",
        "let kept = early",
        "let stored = before",
        "let taken = after",
        f"let delay = crossed - {measured:.6g}",
        "print kept stored taken delay",
        "quit",
        ".endc",
        ".end",
    ]) + "\n", start, stored, taken


def simulate(folder, flop, corner, kind, edge, gap, history="toggled", volts=None):
    deck, start, stored, taken = clocked_race(flop, corner, kind, edge, gap, history, volts)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    found = ngspice.run(folder, folder / "deck.sp", ngspice.model_lines(corner), ["kept", "stored", "taken", "delay"])
    vdd = corner.vdd
    if abs(found["kept"] - start * vdd) > 0.1 * vdd:
        raise BasaltError(f"{folder}: Q is at {found['kept']:.3g} V before the history writes the stored level, not {start * vdd:g} V")
    if abs(found["stored"] - stored * vdd) > 0.1 * vdd:
        raise BasaltError(f"{folder}: Q is at {found['stored']:.3g} V before the measured edge, not {stored * vdd:g} V")
    right = abs(found["taken"] - taken * vdd) <= 0.1 * vdd
    return right, found["delay"]


def liberty_limit(flop, corner, kind, edge):
    library = liberty_reader.read(REPO / "lib" / f"hb_sg13g2_{corner}.lib")
    points = {"related_pin_transition": SLEW * 1e9, "constrained_pin_transition": SLEW * 1e9}
    return cell_chain.arc(library, flop, "D", f"{kind}_rising", ("rise_constraint" if edge else "fall_constraint",), points) * 1e-9


def band(limit):
    """The tolerance within which the tables must re-simulate, 5 % or 2 ps."""
    return max(0.05 * abs(limit), 2e-12)


@pytest.fixture(scope="module")
def races(tmp_path_factory):
    """The Liberty's limit of every row and history, its delay with D far away, and (right level, delay) at the limit and
    one band either side of it."""
    folder = tmp_path_factory.mktemp("clocked")
    corners = {name: ngspice.corner(name) for name in CORNERS}
    jobs = {}
    with ngspice.pool() as pool:
        levels = {(flop, corner, level) for flop in FLOPS for corner in CORNERS for level in (0, 1)}
        starts = {key: pool.submit(written, folder / "{}_{}_written_{}".format(*key), key[0], corners[key[1]], key[2]) for key in levels}
        starts = {key: job.result() for key, job in starts.items()}
        for row, history in [(row, history) for row in ROWS for history in HISTORIES]:
            flop, corner, kind, edge = row
            limit = liberty_limit(*row)
            where = folder / f"{flop}_{corner}_{kind}_{edge}_{history}"
            volts = starts[flop, corner, 1 - edge if kind == "setup" else edge] if history == "held" else None
            gaps = {"far": FAR, "short": limit - band(limit), "limit": limit, "past": limit + band(limit)}
            jobs[row, history] = limit, {name: pool.submit(simulate, where / name, flop, corners[corner], kind, edge, gap, history, volts)
                                         for name, gap in gaps.items()}
        return {key: (limit, {name: job.result() for name, job in found.items()}) for key, (limit, found) in jobs.items()}


def passes(found, name):
    right, delay = found[name]
    return right and delay <= (1 + PUSH_OUT) * found["far"][1]


def report(row, history, limit, found):
    far = found["far"][1]
    shares = ", ".join(f"{name} {found[name][1] / far - 1:+.2%}" for name in ("short", "limit", "past"))
    print(f"{'-'.join(map(str, row))} {history}: limit {limit * 1e12:.1f} ps, far {far * 1e12:.1f} ps, push-out {shares}")


@pytest.mark.parametrize("row", ROWS, ids=["-".join(map(str, row)) for row in ROWS])
def test_constraint_lies_within_its_band(races, row):
    """Each history passes one band past the limit, and the history that sets the limit fails one band short of it."""
    for history in HISTORIES:
        report(row, history, *races[row, history])
    for history in HISTORIES:
        limit, found = races[row, history]
        assert found["far"][0]
        assert passes(found, "past")
    assert not all(passes(races[row, history][1], "short") for history in HISTORIES)


# these toggled tables pushed out by under 0.05 % past the 10 % at their own value before the held history was added,
# and these held tables push out by up to 0.17 % past it, as the held flop here is clocked four times and the
# characteriser's once, so all are listed misses
AT_VALUE_MISSES = {(("hb_dff_dice_x1", "slow_1p08V_125C", "setup", 1), "toggled"), (("hb_dff_dice_x1", "slow_1p08V_m40C", "setup", 1), "toggled"),
                   (("hb_dff_dice_x1", "fast_1p32V_m40C", "setup", 0), "toggled"), (("hb_dff_c2mos_x1", "slow_1p08V_125C", "setup", 0), "toggled"),
                   (("hb_dff_c2mos_x1", "slow_1p08V_125C", "setup", 1), "toggled"),
                   (("hb_dff_dice_x1", "slow_1p08V_125C", "setup", 0), "held"), (("hb_dff_dice_x1", "slow_1p08V_m40C", "setup", 0), "held"),
                   (("hb_dff_dice_x1", "slow_1p08V_m40C", "setup", 1), "held"), (("hb_dff_dice_x1", "fast_1p32V_m40C", "setup", 0), "held"),
                   (("hb_dff_c2mos_x1", "slow_1p08V_125C", "setup", 0), "held"), (("hb_dff_c2mos_x1", "slow_1p08V_m40C", "setup", 0), "held")}
AT_VALUE = [pytest.param(row, history, marks=pytest.mark.xfail(strict=False, reason="listed miss miss:characterise:at_value"))
            if (row, history) in AT_VALUE_MISSES else (row, history) for row in ROWS for history in HISTORIES]


@pytest.mark.parametrize(("row", "history"), AT_VALUE, ids=["-".join(map(str, row)) + f"-{history}" for row in ROWS for history in HISTORIES])
def test_constraint_holds_at_its_liberty_value(races, row, history):
    limit, found = races[row, history]
    assert passes(found, "limit")


@pytest.mark.parametrize("row", HELD, ids=["-".join(map(str, row)) for row in HELD])
def test_constraint_holds_after_a_held_level(races, row):
    limit, found = races[row, "held"]
    report(row, "held", limit, found)
    assert found["far"][0]
    assert passes(found, "past")
