import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import interpolator  # noqa: E402
from vilstrobedll.measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 1250 * PS
STEP = 6.5 * PS


def edge_train(step=STEP, kick=0.3 * PS, drop=None):
    """One output edge a cycle from the first settle cycle on, the edge before the last of a slow position late by kick."""
    edges = [interpolator.SOURCE_START + (k + 0.5) * PERIOD for k in range(interpolator.SETTLE_CYCLES)]
    for position in range(interpolator.POSITIONS):
        update = interpolator.update_time(position, PERIOD)
        count = interpolator.cycles(position)
        for cycle in range(count):
            late = kick if interpolator.slow_position(position) and cycle == count - 2 else 0.0
            edges.append(update + (cycle + 0.6) * PERIOD + position * step + late)
    if drop is not None:
        del edges[drop]
    return np.array(edges)


def test_slow_positions_are_the_late_selects_and_first_units():
    assert [p for p in range(interpolator.POSITIONS) if interpolator.slow_position(p)] == [1, 16, 17, 32]
    assert interpolator.code(16) == (1, 0, 16)
    assert interpolator.code(32) == (1, 1, 0)


def test_a_slow_position_gets_a_third_cycle():
    spacing = [interpolator.update_time(p + 1, PERIOD) - interpolator.update_time(p, PERIOD) for p in range(4)]
    assert np.allclose(np.array(spacing) / PERIOD, [2, 3, 2, 2])
    total = interpolator.update_time(interpolator.POSITIONS, PERIOD) - interpolator.update_time(0, PERIOD)
    assert total / PERIOD == pytest.approx(2 * 33 + 4)


def test_settled_edges_known_answer():
    times, settling = interpolator.settled_edges(edge_train(), PERIOD)
    np.testing.assert_allclose((np.array(times) - times[0]) / PS, 6.5 * np.arange(33), atol=1e-6)
    assert settling == pytest.approx(0.3 * PS, abs=1e-18)


def test_the_settled_edge_is_the_last_one_of_a_position():
    times, settling = interpolator.settled_edges(edge_train(kick=-3 * PS), PERIOD)
    np.testing.assert_allclose(np.diff(times) / PS, 6.5, atol=1e-6)
    assert settling == pytest.approx(3 * PS, abs=1e-18)


def test_a_missing_edge_fails():
    with pytest.raises(MeasureError, match="one output edge a cycle"):
        interpolator.settled_edges(edge_train(drop=20), PERIOD)
