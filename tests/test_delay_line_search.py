import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import delay_line  # noqa: E402
from vilstrobedll.measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 1.8
FAST, SLOW = delay_line.window(VDD)
VCTRLS = delay_line.search_points(VDD)
MIDDLE = 0.5 * (FAST + SLOW)

# line delays in ps of the tt sweep at the window ends and middle, one row a band
TT = [(373, 454, 616), (490, 610, 850), (657, 831, 1159), (902, 1150, 1596)]
FAR = (2000, 2300, 2600)


def search(rows, target):
    """lock_search on a known table, with the plateaus it asked for."""
    table = {(band, v): d * PS for band, row in enumerate(rows) for v, d in zip(VCTRLS, row)}
    asked = []

    def measure(plateaus):
        asked.extend(plateaus)
        return {pair: table[pair] for pair in plateaus}

    return delay_line.lock_search(measure, VCTRLS, target, MIDDLE), asked


def test_search_points_are_sweep_points():
    points = delay_line.sweep_points(VDD)
    assert VCTRLS == [FAST, points[3], SLOW]
    assert VCTRLS[1] == pytest.approx(MIDDLE)


def parabola_gain(delays_ps, vctrl, target):
    """Slope of a parabola through the log delays at the equally spaced VCTRLS, times target."""
    low, centre, high = (math.log(d) for d in delays_ps)
    step = VCTRLS[1] - FAST
    return target * ((high - low) / (2 * step) + (low - 2 * centre + high) * (vctrl - VCTRLS[1]) / step ** 2)


def test_known_answer_at_800_mhz():
    (band, vctrl, gain), asked = search(TT, 625 * PS)
    assert band == 1
    share = math.log(625 / 610) / math.log(850 / 610)
    assert vctrl == pytest.approx(VCTRLS[1] + share * (SLOW - VCTRLS[1]))
    assert gain == pytest.approx(parabola_gain(TT[1], vctrl, 625 * PS))
    assert gain == pytest.approx(1.06e-9, rel=0.02)
    assert sorted(asked) == sorted((band, v) for band in range(delay_line.BANDS) for v in VCTRLS)
    assert asked[:6] == [(0, FAST), (0, VCTRLS[1]), (0, SLOW), (1, SLOW), (1, VCTRLS[1]), (1, FAST)]


def test_band_nearer_the_middle_either_order():
    # at 833 ps band 1 of tt locks near the slow end and band 2 near the middle
    centred, slow_end = TT[2], TT[1]
    first, _ = search([centred, slow_end, FAR, FAR], 833.3 * PS)
    second, _ = search([slow_end, centred, FAR, FAR], 833.3 * PS)
    assert first[0] == 0 and second[0] == 1
    assert first[1] == pytest.approx(second[1])
    assert abs(first[1] - MIDDLE) < 0.05 * (SLOW - FAST)


@pytest.mark.parametrize("target_ps", [300, 1700])
def test_no_band_fails(target_ps):
    with pytest.raises(MeasureError, match="no band"):
        search(TT, target_ps * PS)


def test_line_faster_at_the_slow_end_fails():
    with pytest.raises(MeasureError, match="not monotonic"):
        search([TT[0], (490, 860, 850), TT[2], TT[3]], 625 * PS)


def test_band_bent_near_the_fast_end_keeps_the_chord():
    bent = (100, 110, 1000)
    (band, vctrl, gain), _ = search([bent, FAR, FAR, FAR], 101 * PS)
    assert band == 0
    assert parabola_gain(bent, vctrl, 101 * PS) < 0
    assert gain == pytest.approx(10 * PS / (VCTRLS[1] - FAST))
