import pytest

import bisection

PS = 1e-12


def slicer_at(instant, jitter=0.6 * PS, unresolved=None):
    """A slicer that samples at instant; each run's crossing lands within jitter of its target."""
    runs = []

    def run(target):
        actual = target + jitter * (-1) ** len(runs)
        runs.append(actual)
        if unresolved is not None and abs(actual - unresolved) < 1 * PS:
            return None, actual
        return actual < instant, actual
    return run, runs


@pytest.mark.parametrize("instant", [37 * PS, 91 * PS, 163 * PS, 260 * PS, -40 * PS])
def test_sampling_instant_within_half_the_resolution_from_either_side(instant):
    run, runs = slicer_at(instant)
    found = bisection.sampling_instant(run, 100 * PS, 100 * PS, 4 * PS)
    assert found == pytest.approx(instant, abs=2 * PS)
    assert len(runs) <= 9


def test_a_bracket_of_a_hundred_ps_takes_seven_runs():
    run, runs = slicer_at(131 * PS, jitter=0.0)
    bisection.sampling_instant(run, 100 * PS, 100 * PS, 4 * PS)
    assert len(runs) == 7


def test_an_unresolved_decision_is_the_instant():
    run, runs = slicer_at(91 * PS, jitter=0.0, unresolved=100 * PS)
    assert bisection.sampling_instant(run, 100 * PS, 100 * PS, 4 * PS) == pytest.approx(100 * PS)
    assert len(runs) == 1


def test_decisions_against_the_crossing_fail():
    with pytest.raises(ValueError):
        bisection.sampling_instant(lambda target: (target > 50 * PS, target), 100 * PS, 100 * PS, 4 * PS)


def test_a_slicer_that_never_flips_fails():
    with pytest.raises(ValueError):
        bisection.sampling_instant(lambda target: (True, target), 100 * PS, 100 * PS, 4 * PS, limit=6)


def test_error_threshold_finds_the_offset_that_errs():
    found = bisection.error_threshold(lambda offset: offset > 0.37, 1.0, 5)
    assert found == pytest.approx(0.37, abs=1 / 32)
    assert bisection.error_threshold(lambda offset: offset > 0.74, 2.0, 5) == pytest.approx(2 * found)


def test_no_error_is_a_failed_search():
    with pytest.raises(ValueError):
        bisection.error_threshold(lambda offset: False, 1.0, 5)
