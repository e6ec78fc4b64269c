import concurrent.futures

import pytest

from basalt import ngspice, rate
from basalt.template import BasaltError

VDD = 1.2


def ideal_chain(stages):
    """Q of the last stage of an ideal shift register after edges 7, 8 and 9, with a single 1 taken at edge 1."""
    after = {edge: VDD if edge == stages else 0.0 for edge in (7, 8, 9)}
    return {f"q7_after_{edge}": value for edge, value in after.items()}


@pytest.mark.parametrize(("stages", "expected"), [(8, True), (7, False), (9, False)])
def test_criterion_counts_the_capture_edge_as_edge_one(stages, expected):
    assert rate.passes(ideal_chain(stages), VDD) is expected


def test_criterion_needs_all_three_samples():
    figures = ideal_chain(8)
    del figures["q7_after_9"]
    with pytest.raises(KeyError):
        rate.passes(figures, VDD)


@pytest.fixture
def pool():
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as workers:
        yield workers


def limit_at(mhz):
    return lambda clock: clock <= mhz


def test_search_brackets_the_limit(pool):
    found = rate.ksection(limit_at(1234), 1000, 2000, rounds=2, points=3, pool=pool)
    assert found.fastest_pass_mhz <= 1234 < found.slowest_fail_mhz
    assert found.slowest_fail_mhz - found.fastest_pass_mhz == pytest.approx(1000 / 16)
    assert found.runs == 2 + 2 * 3


def test_search_just_below_and_above_a_step(pool):
    below = rate.ksection(limit_at(1249.9), 1000, 2000, rounds=1, points=3, pool=pool)
    above = rate.ksection(limit_at(1250.0), 1000, 2000, rounds=1, points=3, pool=pool)
    assert (below.fastest_pass_mhz, below.slowest_fail_mhz) == (1000, 1250)
    assert (above.fastest_pass_mhz, above.slowest_fail_mhz) == (1250, 1500)


@pytest.mark.parametrize("failing", [(1250, 1750), (1750, 1250)])
def test_search_takes_the_lowest_failing_clock(pool, failing):
    found = rate.ksection(lambda clock: clock not in failing and clock < 2000, 1000, 2000, rounds=1, points=3, pool=pool)
    assert found.slowest_fail_mhz == 1250
    assert found.fastest_pass_mhz == 1000


def test_fast_end_that_passes_is_an_error(pool):
    with pytest.raises(BasaltError, match="fast end of the bracket, 2000 MHz, passes"):
        rate.ksection(limit_at(3000), 1000, 2000, rounds=1, points=3, pool=pool)


def test_slow_end_that_fails_is_an_error(pool):
    with pytest.raises(BasaltError, match="slow end of the bracket, 1000 MHz, fails"):
        rate.ksection(limit_at(900), 1000, 2000, rounds=1, points=3, pool=pool)


def test_empty_bracket_is_an_error(pool):
    with pytest.raises(BasaltError, match="is empty"):
        rate.ksection(limit_at(900), 2000, 1000, rounds=1, points=3, pool=pool)


# the figures of a run

def test_figures_are_read():
    text = "noise\nq7_after_7          =  5.4e-08\nq7_after_8 = 1.2\nq7_after_9 = -3e-7\n"
    assert ngspice.figures(text, rate.SAMPLES, "run") == {"q7_after_7": 5.4e-08, "q7_after_8": 1.2, "q7_after_9": -3e-7}


def test_missing_figure_fails():
    with pytest.raises(BasaltError, match="no value for q7_after_9"):
        ngspice.figures("q7_after_7 = 0\nq7_after_8 = 1.2\n", rate.SAMPLES, "run")


def test_garbled_figure_fails():
    with pytest.raises(BasaltError, match="cannot read the value of q7_after_8"):
        ngspice.figures("q7_after_7 = 0\nq7_after_8 = 1.2.3\nq7_after_9 = 0\n", rate.SAMPLES, "run")


def test_figure_printed_twice_fails():
    with pytest.raises(BasaltError, match="q7_after_7 is printed twice"):
        ngspice.figures("q7_after_7 = 0\nq7_after_7 = 0\nq7_after_8 = 1\nq7_after_9 = 0\n", rate.SAMPLES, "run")


def test_failed_measurement_fails():
    text = "q7_after_7 = 0\nq7_after_8 = 1.2\n meas tran q7_after_9 find v(q7) at=vexprint3 failed!\n"
    with pytest.raises(BasaltError, match="ngspice reports"):
        ngspice.figures(text, rate.SAMPLES, "run")


def test_unknown_corner_fails():
    with pytest.raises(BasaltError, match="corner nokit is not in the specification's corner table"):
        ngspice.corner("nokit")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(BasaltError, match="cornerMOSlv.lib is missing"):
        ngspice.model_lines(ngspice.corner("typ_1p20V_25C"), tmp_path)
