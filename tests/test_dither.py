import numpy as np
import pytest

from vilstrobedll.dither import bracket_excursions, edges_outside
from vilstrobedll.measure import MeasureError

PS = 1e-12
PERIOD = 1250 * PS
SETTLED = {127: 400 * PS, 128: 406.5 * PS, 129: 413 * PS}


def cycle_edges(phases, first_cycle=0):
    """One edge a period, at the given phases in ps."""
    return np.array([(first_cycle + k) * PERIOD + phase * PS for k, phase in enumerate(phases)])


def test_known_answer():
    edges = cycle_edges([406.5, 406.5, 410.0, 415.0, 413.0, 403.0, 406.5, 406.5])
    updates = [1.5 * PERIOD, 4.5 * PERIOD]
    excursions = bracket_excursions(edges, updates, [128, 129, 128], SETTLED, PERIOD, 8 * PERIOD)
    np.testing.assert_allclose(excursions / PS, [0.0, 2.0, 0.0, 3.5, 0.0, 0.0], atol=1e-6)


def test_edges_before_the_first_update_are_not_checked():
    edges = cycle_edges([390.0, 406.5, 406.5])
    excursions = bracket_excursions(edges, [1.5 * PERIOD], [128, 128], SETTLED, PERIOD, 3 * PERIOD)
    assert excursions.size == 1


@pytest.mark.parametrize("codes", [[128, 129], [129, 128]])
@pytest.mark.parametrize("phase, expected", [(406.4, 0.1), (413.1, 0.1), (406.6, 0.0), (412.9, 0.0)])
def test_just_outside_on_either_side_in_both_orders(codes, phase, expected):
    edges = cycle_edges([phase, phase], first_cycle=1)
    excursions = bracket_excursions(edges, [PERIOD], codes, SETTLED, PERIOD, 3 * PERIOD)
    np.testing.assert_allclose(excursions / PS, [expected, expected], atol=1e-6)
    count, worst = edges_outside(excursions, 0.05 * PS)
    assert count == (2 if expected else 0)
    assert worst == pytest.approx(expected * PS, abs=1e-18)


def test_a_full_step_outside_is_one_step_not_two():
    edges = cycle_edges([419.5, 393.5], first_cycle=1)
    excursions = bracket_excursions(edges, [PERIOD, 2 * PERIOD], [128, 129, 127], SETTLED, PERIOD, 3 * PERIOD)
    np.testing.assert_allclose(excursions / PS, [6.5, 6.5], atol=1e-6)


def test_bracket_across_the_period_wrap():
    settled = {15: 1247 * PS, 16: 3 * PS}
    edges = cycle_edges([1249.0, 1251.0, 1245.0], first_cycle=1)
    excursions = bracket_excursions(edges, [PERIOD], [15, 16], settled, PERIOD, 4 * PERIOD)
    np.testing.assert_allclose(excursions / PS, [0.0, 0.0, 2.0], atol=1e-6)


def test_several_settled_edges_widen_the_bracket():
    settled = {127: [400 * PS], 128: [406.5 * PS, 407.0 * PS]}
    edges = cycle_edges([406.9, 407.2], first_cycle=1)
    excursions = bracket_excursions(edges, [PERIOD], [127, 128], settled, PERIOD, 3 * PERIOD)
    np.testing.assert_allclose(excursions / PS, [0.0, 0.2], atol=1e-6)


def test_edges_outside_counts_beyond_tolerance_only():
    count, worst = edges_outside(np.array([0.0, 0.3, 0.6, 1.2]) * PS, 0.5 * PS)
    assert count == 2
    assert worst == pytest.approx(1.2 * PS)
    assert edges_outside([0.0, 0.0], 0.5 * PS) == (0, 0.0)


@pytest.mark.parametrize(
    "edges, updates, codes, settled, stop",
    [
        (cycle_edges([406.5, 406.5, 406.5]), [0.5 * PERIOD], [128, 129], SETTLED, 5 * PERIOD),
        (np.delete(cycle_edges([406.5] * 5), 2), [0.5 * PERIOD], [128, 129], SETTLED, 5 * PERIOD),
        (np.sort(np.append(cycle_edges([406.5] * 5), 2.9 * PERIOD)), [0.5 * PERIOD], [128, 129], SETTLED, 5 * PERIOD),
        (cycle_edges([406.5] * 5), [2.5 * PERIOD, 1.5 * PERIOD], [128, 129, 128], SETTLED, 5 * PERIOD),
        (cycle_edges([406.5] * 5), [0.5 * PERIOD], [128, 130], SETTLED, 5 * PERIOD),
        (cycle_edges([406.5] * 5), [0.5 * PERIOD], [128], SETTLED, 5 * PERIOD),
        (cycle_edges([406.5] * 5), [0.5 * PERIOD], [128, 129], SETTLED, 0.4 * PERIOD),
        (cycle_edges([406.5] * 5)[::-1], [0.5 * PERIOD], [128, 129], SETTLED, 5 * PERIOD),
        (cycle_edges([406.5, np.nan, 406.5]), [0.5 * PERIOD], [128, 129], SETTLED, 3 * PERIOD),
        (cycle_edges([406.5] * 5), [0.5 * PERIOD], [128, 129], {128: 406.5 * PS, 129: "late"}, 5 * PERIOD),
        (cycle_edges([406.5] * 5), [0.5 * PERIOD], [128, 129], [406.5 * PS, 413 * PS], 5 * PERIOD),
        ([], [0.5 * PERIOD], [128, 129], SETTLED, 5 * PERIOD),
        (cycle_edges([406.5] * 5), [0.5 * PERIOD], [128, 129], SETTLED, np.inf),
    ],
)
def test_missing_or_garbled_input_fails(edges, updates, codes, settled, stop):
    with pytest.raises(MeasureError):
        bracket_excursions(edges, updates, codes, settled, PERIOD, stop)


@pytest.mark.parametrize("excursions, tolerance", [([], 0.5), ([0.1, -0.1], 0.5), ([0.1], -0.5), ([np.nan], 0.5)])
def test_edges_outside_rejects_bad_input(excursions, tolerance):
    with pytest.raises(MeasureError):
        edges_outside(excursions, tolerance)
