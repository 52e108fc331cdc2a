import numpy as np
import pytest

from vilstrobedll.benchmath import (
    average_step,
    band_ranges,
    band_trial_outcome,
    band_ratios,
    cycle_averages,
    delay_at,
    delays_to_next,
    dnl_extremes,
    gap_error,
    gain_spread,
    group_drift,
    high_time,
    lock_band,
    lock_limits,
    lock_room,
    lock_vctrl,
    monotonic,
    next_band_trial,
    peak_to_peak,
    reduces_error,
    room,
    settle_time,
    settling_beta,
    smallest_overlap,
    spacing_error,
    swing_share,
    time_average,
    window_ratios,
    worst_drift,
    wrong_way_cycles,
)
from vilstrobedll.measure import MeasureError

NS = 1e-9
PS = 1e-12
VCTRLS = [0.5, 0.8, 1.1]


def delay_table(bands):
    """Delay table from the (fast, middle, slow) delays of each band in ps."""
    return {(band, v): d * PS for band, delays in enumerate(bands) for v, d in zip(VCTRLS, delays)}


# delays_to_next

def test_delays_to_next_pairs_the_following_end():
    starts = np.array([0.0, 10.0, 20.0])
    ends = np.array([-3.0, 4.0, 7.0, 16.0, 22.0])
    np.testing.assert_allclose(delays_to_next(starts, ends, 8.0), [4.0, 6.0, 2.0])


def test_delays_to_next_end_at_start_counts_as_before():
    np.testing.assert_allclose(delays_to_next([1.0, 5.0], [1.0, 3.0, 5.0, 9.0], 5.0), [2.0, 4.0])


@pytest.mark.parametrize(
    "arguments",
    [
        ([0.0, 10.0], [4.0], 8.0),
        ([0.0, 10.0], [4.0, 19.0], 8.0),
        ([], [4.0], 8.0),
        ([0.0], [], 8.0),
        ([0.0, np.nan], [4.0, 14.0], 8.0),
        ([10.0, 0.0], [4.0, 14.0], 8.0),
        ([0.0], [4.0], 0.0),
        ([0.0], ["late"], 8.0),
    ],
)
def test_delays_to_next_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        delays_to_next(*arguments)


# band_ranges, lock_limits, smallest_overlap

def test_band_ranges_half_period_delay():
    ranges = band_ranges(delay_table([(400, 600, 1000), (500, 800, 1250)]), 0.5, 1.1)
    np.testing.assert_allclose(ranges, [(500e6, 1250e6), (400e6, 1000e6)])


@pytest.mark.parametrize(
    "table",
    [
        {},
        delay_table([(1000, 600, 400)]),
        delay_table([(400, 600, 400)]),
        delay_table([(400, 600, np.nan)]),
        delay_table([(-400, 600, 1000)]),
        {(0, 0.5): 400 * PS},
        {(1, 0.5): 400 * PS, (1, 1.1): 800 * PS},
        {(0, 0.5): 400 * PS, (0, 1.1): "slow"},
    ],
)
def test_band_ranges_bad_table_raises(table):
    with pytest.raises(MeasureError):
        band_ranges(table, 0.5, 1.1)


RANGES = [(280e6, 600e6), (400e6, 800e6), (700e6, 1200e6)]


@pytest.mark.parametrize("ranges", [RANGES, RANGES[::-1], [RANGES[1], RANGES[2], RANGES[0]]])
def test_lock_limits_either_order(ranges):
    assert lock_limits(ranges) == pytest.approx((280e6, 1200e6))


def test_smallest_overlap_share_of_narrower():
    # 200 of 320 MHz, then 100 of 400 MHz
    assert smallest_overlap(RANGES) == pytest.approx(0.25)
    assert smallest_overlap(RANGES[::-1]) == pytest.approx(0.25)
    assert smallest_overlap(RANGES[:2]) == pytest.approx(200 / 320)
    assert smallest_overlap(RANGES[1::-1]) == pytest.approx(200 / 320)


def test_smallest_overlap_gap_is_negative():
    assert smallest_overlap([(100e6, 200e6), (250e6, 450e6)]) == pytest.approx(-0.5)


@pytest.mark.parametrize(
    "ranges",
    [
        [],
        [(300e6, 200e6), (250e6, 450e6)],
        [(100e6, np.nan), (250e6, 450e6)],
        [(100e6, 200e6, 300e6)],
        [(-100e6, 200e6), (150e6, 450e6)],
        [("low", "high"), (150e6, 450e6)],
    ],
)
@pytest.mark.parametrize("function", [lock_limits, smallest_overlap])
def test_range_functions_bad_input_raise(function, ranges):
    with pytest.raises(MeasureError):
        function(ranges)


def test_smallest_overlap_needs_two_bands():
    with pytest.raises(MeasureError):
        smallest_overlap(RANGES[:1])


# lock_vctrl, lock_band

def test_lock_vctrl_log_interpolation():
    vctrl, gain = lock_vctrl(VCTRLS, [400 * PS, 800 * PS, 1000 * PS], 566 * PS)
    assert vctrl == pytest.approx(0.5 + 0.3 * np.log(566 / 400) / np.log(2))
    assert gain == pytest.approx(400 * PS / 0.3)


def test_lock_vctrl_at_a_sweep_point():
    vctrl, gain = lock_vctrl(VCTRLS, [400 * PS, 800 * PS, 1000 * PS], 800 * PS)
    assert vctrl == pytest.approx(0.8)
    assert gain == pytest.approx(400 * PS / 0.3)


def test_lock_vctrl_outside_the_sweep_is_none():
    assert lock_vctrl(VCTRLS, [400 * PS, 800 * PS, 1000 * PS], 1100 * PS) is None
    assert lock_vctrl(VCTRLS, [400 * PS, 800 * PS, 1000 * PS], 300 * PS) is None


@pytest.mark.parametrize(
    "arguments",
    [
        (VCTRLS, [400 * PS, 800 * PS], 600 * PS),
        ([1.1, 0.8, 0.5], [400 * PS, 800 * PS, 1000 * PS], 600 * PS),
        (VCTRLS, [400 * PS, np.nan, 1000 * PS], 600 * PS),
        (VCTRLS, [400 * PS, 0.0, 1000 * PS], 600 * PS),
        (VCTRLS, [400 * PS, 800 * PS, 1000 * PS], 0.0),
        ([], [], 600 * PS),
    ],
)
def test_lock_vctrl_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        lock_vctrl(*arguments)


def test_lock_band_nearest_middle_either_order():
    # band 0 locks 625 ps near 0.5 V, band 1 near 0.8 V
    early = (600, 900, 1200)
    centred = (400, 625, 900)
    assert lock_band(delay_table([early, centred]), VCTRLS, 625 * PS, 0.8)[:2] == (1, pytest.approx(0.8))
    assert lock_band(delay_table([centred, early]), VCTRLS, 625 * PS, 0.8)[:2] == (0, pytest.approx(0.8))
    assert lock_band(delay_table([centred, early]), VCTRLS, 625 * PS, 0.5)[0] == 1


def test_lock_band_skips_a_band_that_cannot_reach():
    band, vctrl, gain = lock_band(delay_table([(700, 900, 1200), (400, 625, 900)]), VCTRLS, 625 * PS, 0.5)
    assert (band, vctrl) == (1, pytest.approx(0.8))
    assert gain == pytest.approx(225 * PS / 0.3)


def test_lock_band_unreachable_raises():
    with pytest.raises(MeasureError):
        lock_band(delay_table([(700, 900, 1200), (650, 800, 1000)]), VCTRLS, 625 * PS, 0.8)


def test_lock_band_missing_point_raises():
    table = delay_table([(400, 625, 900)])
    del table[(0, 0.8)]
    with pytest.raises(MeasureError):
        lock_band(table, VCTRLS, 625 * PS, 0.8)
    with pytest.raises(MeasureError):
        lock_band({}, VCTRLS, 625 * PS, 0.8)


# spacing_error

PERIOD = 1.25 * NS
STARTS = np.array([10.0, 11.25]) * NS


def phase_edges(shifts=None):
    """Twelve edge lists, phase k at (k+1)/12 of a cycle after each start, moved by shifts[k]."""
    shifts = shifts or {}
    edges = []
    for k in range(12):
        times = np.concatenate([STARTS, [STARTS[-1] + PERIOD]]) + (k + 1) * PERIOD / 12 + shifts.get(k, 0.0)
        edges.append(np.concatenate([times - PERIOD / 2, times]))
        edges[-1].sort()
    return edges


def test_spacing_error_ideal_is_zero():
    largest, worst = spacing_error(STARTS, phase_edges(), PERIOD)
    assert largest == pytest.approx(0.0, abs=1e-6 * PS)
    np.testing.assert_allclose(worst, 0.0, atol=1e-6 * PS)


@pytest.mark.parametrize(("late", "early"), [(5 * PS, -2 * PS), (2 * PS, -5 * PS)])
def test_spacing_error_worst_in_either_order(late, early):
    largest, worst = spacing_error(STARTS, phase_edges({3: late, 8: early}), PERIOD)
    assert largest == pytest.approx(5 * PS)
    assert worst[3] == pytest.approx(late)
    assert worst[8] == pytest.approx(early)


def test_spacing_error_swapped_phases_show_half_a_step():
    edges = phase_edges()
    edges[2], edges[3] = edges[3], edges[2]
    largest, worst = spacing_error(STARTS, edges, PERIOD)
    assert largest == pytest.approx(PERIOD / 12)
    assert worst[2] == pytest.approx(PERIOD / 12)
    assert worst[3] == pytest.approx(-PERIOD / 12)


def test_spacing_error_phase_without_edge_raises():
    edges = phase_edges()
    edges[5] = edges[5][edges[5] < STARTS[1] - 0.1 * NS]
    with pytest.raises(MeasureError):
        spacing_error(STARTS, edges, PERIOD)


@pytest.mark.parametrize(
    "arguments",
    [
        ([], phase_edges(), PERIOD),
        (STARTS, [], PERIOD),
        (STARTS, None, PERIOD),
        (STARTS, phase_edges(), 0.0),
        (STARTS, phase_edges(), np.nan),
        ([np.nan], phase_edges(), PERIOD),
        (STARTS, phase_edges()[:11] + [[]], PERIOD),
        (STARTS, phase_edges()[:11] + [[np.nan]], PERIOD),
    ],
)
def test_spacing_error_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        spacing_error(*arguments)


# average_step, dnl_extremes, monotonic

EDGES = np.array([0.0, 6.0, 13.0, 18.0, 24.0]) * PS


def test_dnl_against_average_step():
    assert average_step(EDGES) == pytest.approx(6 * PS)
    assert dnl_extremes(EDGES) == pytest.approx((1 / 6, -1 / 6))


def test_dnl_either_order():
    reversed_steps = np.concatenate([[0.0], np.cumsum(np.diff(EDGES)[::-1])])
    assert dnl_extremes(reversed_steps) == pytest.approx((1 / 6, -1 / 6))
    assert dnl_extremes([0.0, 9.0, 12.0]) == pytest.approx((0.5, -0.5))
    assert dnl_extremes([0.0, 3.0, 12.0]) == pytest.approx((0.5, -0.5))


def test_dnl_backward_step_is_below_minus_one():
    edges = [0.0, 10.0, 8.0, 18.0]
    assert dnl_extremes(edges) == pytest.approx((2 / 3, -4 / 3))
    assert monotonic(edges) == 0


@pytest.mark.parametrize("edges", [[0.0, 5.0], [10.0, 5.0, 0.0], [0.0, 0.0, 0.0], [0.0, np.nan, 2.0], [], None])
@pytest.mark.parametrize("function", [average_step, dnl_extremes])
def test_dnl_bad_input_raises(function, edges):
    with pytest.raises(MeasureError):
        function(edges)


@pytest.mark.parametrize(
    ("values", "expected"),
    [([1.0, 2.0, 3.0], 1), ([1.0, 2.0, 2.0], 0), ([3.0, 2.0, 1.0], 0), ([1.0, 3.0, 2.0, 4.0], 0), ([2.0, 1.0, 3.0], 0)],
)
def test_monotonic(values, expected):
    assert monotonic(values) == expected


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan], None, ["a", "b"]])
def test_monotonic_bad_input_raises(values):
    with pytest.raises(MeasureError):
        monotonic(values)


# time_average

def test_time_average_ramp_and_uneven_samples():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    values = 2.0 * t
    assert time_average(t, values, 0.0, 4.0) == pytest.approx(4.0)
    assert time_average(t, values, 0.5, 1.5) == pytest.approx(2.0)

    # a plain mean of the samples gives 3.2
    assert time_average(t, np.array([4.0, 4.0, 4.0, 4.0, 0.0]), 0.0, 4.0) == pytest.approx(2.6)


@pytest.mark.parametrize(
    "arguments",
    [
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], -0.5, 1.0),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 2.5),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 0.5),
        ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, 2.0),
        ([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 2.0),
        ([], [], 0.0, 2.0),
    ],
)
def test_time_average_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        time_average(*arguments)


# reduces_error

@pytest.mark.parametrize(
    ("error", "step", "expected"),
    [
        (-20 * PS, 5e-3, 1),
        (20 * PS, -5e-3, 1),
        (-20 * PS, -5e-3, 0),
        (20 * PS, 5e-3, 0),
        (-20 * PS, 0.5e-3, 0),
        (0.0, 5e-3, 0),
    ],
)
def test_reduces_error_sign(error, step, expected):
    assert reduces_error(error, step) == expected


@pytest.mark.parametrize("arguments", [(np.nan, 5e-3), (-20 * PS, np.nan), (None, 5e-3), (-20 * PS, 5e-3, 0.0)])
def test_reduces_error_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        reduces_error(*arguments)


# settle_time

SETTLE_TIMES = np.arange(10.0)


def test_settle_time_last_exit_not_first_entry():
    values = np.array([10.0, 6.0, 2.0, 0.5, 3.0, -0.5, 0.2, 0.1, 0.0, 0.1])
    assert settle_time(SETTLE_TIMES, values, 0.0, 1.0) == (5.0, True)
    assert settle_time(SETTLE_TIMES, values + 7.0, 7.0, 1.0) == (5.0, True)
    assert settle_time(SETTLE_TIMES, -values, 0.0, 1.0) == (5.0, True)
    assert settle_time(SETTLE_TIMES, values, 0.0, 2.0) == (5.0, True)
    assert settle_time(SETTLE_TIMES, values, 0.0, 3.5) == (2.0, True)


def test_settle_time_inside_from_the_start():
    assert settle_time(SETTLE_TIMES, np.zeros(10), 0.0, 1.0) == (0.0, True)


def test_settle_time_too_late_has_not_settled():
    values = np.array([10.0, 6.0, 2.0, 0.5, 0.3, -0.5, 0.2, 3.0, 0.0, 0.1])
    assert settle_time(SETTLE_TIMES, values, 0.0, 1.0) == (9.0, False)
    assert settle_time(SETTLE_TIMES, values, 0.0, 1.0, hold=2) == (8.0, True)


@pytest.mark.parametrize(
    "arguments",
    [
        (SETTLE_TIMES, np.zeros(9), 0.0, 1.0),
        (SETTLE_TIMES, np.append(np.zeros(9), np.nan), 0.0, 1.0),
        (SETTLE_TIMES[::-1], np.zeros(10), 0.0, 1.0),
        (SETTLE_TIMES, np.zeros(10), 0.0, 0.0),
        (SETTLE_TIMES, np.zeros(10), np.nan, 1.0),
        (SETTLE_TIMES, np.zeros(10), 0.0, 1.0, 0),
        (SETTLE_TIMES, np.zeros(10), 0.0, 1.0, 11),
        ([], [], 0.0, 1.0),
    ],
)
def test_settle_time_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        settle_time(*arguments)


# settling_beta

def geometric(beta, first, final, count):
    return final + first * (1 - beta) ** np.arange(count)


@pytest.mark.parametrize("first", [-100 * PS, 100 * PS])
def test_settling_beta_geometric_decay(first):
    errors = geometric(0.125, first, 2 * PS, 30)
    assert settling_beta(errors, 2 * PS, 3 * PS, 300 * PS) == pytest.approx(0.125)


def test_settling_beta_ignores_large_and_dither_cycles():
    # the first step is a slew, the tail dithers about the final value
    errors = np.concatenate([[400 * PS], geometric(0.25, 120 * PS, 0.0, 12), [1 * PS, -1 * PS, 1 * PS]])
    assert settling_beta(errors, 0.0, 3 * PS, 200 * PS) == pytest.approx(0.25)


def test_settling_beta_upper_middle_of_even_count():
    errors = np.array([100.0, 90.0, 72.0, 50.4, 35.28]) * PS
    # ratios 0.9, 0.8, 0.7, 0.7
    assert settling_beta(errors, 0.0, 3 * PS, 300 * PS) == pytest.approx(0.2)
    assert settling_beta(errors[::-1], 0.0, 3 * PS, 300 * PS) < 0


def test_settling_beta_overshoot_is_not_used():
    errors = np.array([100.0, -50.0, 25.0, -12.5, 6.25, 3.0, 1.5]) * PS
    with pytest.raises(MeasureError):
        settling_beta(errors, 0.0, 1 * PS, 300 * PS)


@pytest.mark.parametrize(
    "arguments",
    [
        ([], 0.0, 3 * PS, 300 * PS),
        (geometric(0.1, 100 * PS, 0.0, 3), 0.0, 3 * PS, 300 * PS),
        (np.append(geometric(0.1, 100 * PS, 0.0, 10), np.nan), 0.0, 3 * PS, 300 * PS),
        (geometric(0.1, 100 * PS, 0.0, 10), np.nan, 3 * PS, 300 * PS),
        (geometric(0.1, 100 * PS, 0.0, 10), 0.0, 300 * PS, 3 * PS),
        (geometric(0.1, 100 * PS, 0.0, 10), 0.0, 0.0, 300 * PS),
        (geometric(0.1, 1 * PS, 0.0, 10), 0.0, 3 * PS, 300 * PS),
    ],
)
def test_settling_beta_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        settling_beta(*arguments)


# band_ratios, window_ratios

def test_band_ratios_smallest_and_largest():
    # 1.3 and 1.4 at 0.5 V, 1.25 and 1.5 at 1.1 V
    table = delay_table([(400, 600, 800), (520, 750, 1000), (728, 1000, 1500)])
    assert band_ratios(table, VCTRLS) == (pytest.approx(1.25), pytest.approx(1.5))


def test_band_ratios_either_order_of_bands():
    # a slower band below a faster one gives a ratio under 1, never hidden
    table = delay_table([(520, 750, 1000), (400, 600, 800)])
    assert band_ratios(table, VCTRLS) == (pytest.approx(400 / 520), pytest.approx(0.8))


def test_window_ratios_each_band():
    table = delay_table([(400, 600, 800), (500, 600, 1000)])
    assert window_ratios(table, 0.5, 1.1) == [pytest.approx(2.0), pytest.approx(2.0)]
    table = delay_table([(400, 600, 640), (500, 600, 1000)])
    assert window_ratios(table, 0.5, 1.1) == [pytest.approx(1.6), pytest.approx(2.0)]


@pytest.mark.parametrize(
    "table",
    [
        {},
        delay_table([(400, 600, 800)]),
        {(1, 0.5): 1e-9, (1, 0.8): 2e-9, (1, 1.1): 3e-9},
        {**delay_table([(400, 600, 800)]), (1, 0.5): 5e-10, (1, 0.8): 6e-10},
        delay_table([(400, np.nan, 800), (500, 600, 900)]),
        delay_table([(400, -600, 800), (500, 600, 900)]),
    ],
)
def test_band_ratios_bad_input_raises(table):
    with pytest.raises(MeasureError):
        band_ratios(table, VCTRLS)


def test_window_ratios_missing_limit_raises():
    with pytest.raises(MeasureError):
        window_ratios(delay_table([(400, 600, 800)]), 0.5, 1.2)


# gain_spread, swing_share

def quadratic(v, slope, curvature):
    return (400 + slope * (v - 0.5) + curvature * (v - 0.5) ** 2) * PS


SPREAD_POINTS = np.array([0.5, 0.54, 0.6, 0.7, 0.8, 0.86, 0.9])


@pytest.mark.parametrize(("slope", "curvature"), [(500, 1000), (1300, -1000)])
def test_gain_spread_ends_of_a_quadratic_either_order(slope, curvature):
    # slopes 500 and 1300 ps/V at the two ends
    delays = quadratic(SPREAD_POINTS, slope, curvature)
    assert gain_spread(SPREAD_POINTS, delays) == pytest.approx(2.6)


def test_gain_spread_straight_line_is_one_and_noise_is_smoothed():
    assert gain_spread(SPREAD_POINTS, quadratic(SPREAD_POINTS, 800, 0)) == pytest.approx(1.0)
    noise = np.array([1.5, -1.5, 1.5, -1.5, 1.5, -1.5, 1.5]) * PS
    assert gain_spread(SPREAD_POINTS, quadratic(SPREAD_POINTS, 500, 1000) + noise) == pytest.approx(2.6, rel=0.1)


@pytest.mark.parametrize(
    "arguments",
    [
        (SPREAD_POINTS, quadratic(SPREAD_POINTS, 300, -1000)),
        (SPREAD_POINTS, quadratic(SPREAD_POINTS, 0, 0)),
        (SPREAD_POINTS[:3], quadratic(SPREAD_POINTS[:3], 500, 1000)),
        (SPREAD_POINTS[::-1], quadratic(SPREAD_POINTS, 500, 1000)),
        (SPREAD_POINTS, np.append(quadratic(SPREAD_POINTS, 500, 1000)[:-1], np.nan)),
        (SPREAD_POINTS, quadratic(SPREAD_POINTS, 500, 1000)[:-1]),
    ],
)
def test_gain_spread_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        gain_spread(*arguments)


def test_swing_share_either_order():
    assert swing_share([0.5, 0.6, 0.7], [1.25, 1.1, 1.0]) == pytest.approx(0.8)
    assert swing_share([0.5, 0.6, 0.7], [1.0, 1.1, 1.25]) == pytest.approx(0.8)
    assert swing_share([0.5, 0.6, 0.7], [1.2, 0.6, 1.2]) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "arguments",
    [([0.5, 0.6], [1.0]), ([0.5, 0.6], [1.0, 0.0]), ([0.5, 0.6], [1.0, np.nan]), ([0.6, 0.5], [1.0, 1.1])],
)
def test_swing_share_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        swing_share(*arguments)


# peak_to_peak

def test_peak_to_peak_inside_the_window_only():
    t = np.linspace(0.0, 10.0, 1001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * t)
    v[t > 8.0] = 3.0
    assert peak_to_peak(t, v, 1.0, 7.0) == pytest.approx(1.0, abs=1e-3)
    assert peak_to_peak(t, 2 * v, 1.0, 7.0) == pytest.approx(2.0, abs=2e-3)
    assert peak_to_peak(t, v, 1.0, 9.0) == pytest.approx(2.9, abs=1e-3)


@pytest.mark.parametrize(
    "arguments",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.5], 0.4, 0.6),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.5], 2.0, 1.0),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.5], 0.0, 2.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 2.0),
        ([2.0, 1.0, 0.0], [0.0, 1.0, 0.5], 0.0, 2.0),
    ],
)
def test_peak_to_peak_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        peak_to_peak(*arguments)


# room, lock_room

@pytest.mark.parametrize(
    ("vctrl", "expected"),
    [(0.6, 0.25), (0.8, 0.25), (0.7, 0.5), (0.55, 0.125), (0.85, 0.125), (0.45, -0.125), (1.0, -0.25)],
)
def test_room_from_the_nearer_limit(vctrl, expected):
    assert room(vctrl, 0.5, 0.9) == pytest.approx(expected)


@pytest.mark.parametrize("arguments", [(0.7, 0.9, 0.5), (0.7, 0.5, 0.5), (np.nan, 0.5, 0.9), ("low", 0.5, 0.9)])
def test_room_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        room(*arguments)


def test_lock_room_picks_the_band_with_most_room_either_order():
    # 625 ps: band with (400, 625, 900) locks at 0.8 V (room 0.5), the other near 0.55 V
    centred = (400, 625, 900)
    early = (600, 700, 800)
    band, vctrl, share = lock_room(delay_table([early, centred]), VCTRLS, 625 * PS)
    assert (band, vctrl, share) == (1, pytest.approx(0.8), pytest.approx(0.5))
    band, vctrl, share = lock_room(delay_table([centred, early]), VCTRLS, 625 * PS)
    assert (band, vctrl, share) == (0, pytest.approx(0.8), pytest.approx(0.5))


def test_lock_room_outside_every_band_is_none():
    assert lock_room(delay_table([(400, 500, 600), (450, 550, 620)]), VCTRLS, 625 * PS) is None


@pytest.mark.parametrize(
    "arguments",
    [({}, VCTRLS, 625 * PS), (delay_table([(400, 625, 900)]), VCTRLS, 0.0),
     (delay_table([(400, 625, 900)]), [0.5, 0.8, 1.2], 625 * PS)],
)
def test_lock_room_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        lock_room(*arguments)


# gap_error

def wrapped_phases(gap, cycles=4):
    """Phase 5 rises at 0.5 ns a period, phase 6 follows gap later."""
    fives = 0.5 * NS + PERIOD * np.arange(cycles)
    return fives, fives + gap


@pytest.mark.parametrize("gap", [PERIOD / 12 + 7 * PS, PERIOD / 12 - 20 * PS, -15 * PS])
def test_gap_error_is_the_signed_deviation_from_one_step(gap):
    fives, sixes = wrapped_phases(gap)
    error = gap_error(fives, sixes, 0.0, 3 * PERIOD, PERIOD / 12, PERIOD)
    assert error == pytest.approx(gap - PERIOD / 12, abs=1e-6 * PS)


def test_gap_error_of_swapped_phases_changes_sign():
    fives, sixes = wrapped_phases(PERIOD / 12 + 7 * PS)
    error = gap_error(sixes, fives, 0.0, 3 * PERIOD, PERIOD / 12, PERIOD)
    assert error == pytest.approx(-2 * PERIOD / 12 - 7 * PS, abs=1e-6 * PS)


def test_gap_error_averages_the_edges_inside_the_span():
    fives, sixes = wrapped_phases(PERIOD / 12)
    sixes = sixes + np.array([0.0, 4.0, 8.0, 30.0]) * PS
    assert gap_error(fives, sixes, 0.0, 2.5 * PERIOD, PERIOD / 12, PERIOD) == pytest.approx(4 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize(
    "change",
    [
        lambda fives, sixes: (fives, sixes[:2]),
        lambda fives, sixes: (fives, []),
        lambda fives, sixes: (fives[::-1], sixes),
        lambda fives, sixes: (fives, np.where(np.arange(4) == 1, np.nan, sixes)),
        lambda fives, sixes: (fives + 10 * PERIOD, sixes),
    ],
    ids=["missing later edge", "no later edges", "falling times", "nan", "nothing inside the span"],
)
def test_gap_error_fails_on_missing_or_garbled_edges(change):
    fives, sixes = change(*wrapped_phases(PERIOD / 12))
    with pytest.raises(MeasureError):
        gap_error(fives, sixes, 0.0, 3 * PERIOD, PERIOD / 12, PERIOD)


# group_drift, worst_drift

def test_group_drift_of_a_ramp_is_the_rise_over_one_group():
    values = 100.0 + 0.5 * np.arange(12)
    assert group_drift(values, 5) == pytest.approx(2.5, abs=1e-12)
    assert group_drift(values[::-1], 5) == pytest.approx(-2.5, abs=1e-12)


def test_group_drift_reads_the_last_two_groups_only():
    settled = np.concatenate(([400.0, -90.0, 250.0], np.full(6, 3.0), np.full(3, 3.6)))
    assert group_drift(settled, 3) == pytest.approx(0.6, abs=1e-12)
    assert group_drift(np.full(8, -0.09), 4) == 0.0


@pytest.mark.parametrize(
    "arguments",
    [
        ([1.0, 2.0, 3.0], 2),
        ([], 1),
        ([1.0, np.nan, 3.0, 4.0], 2),
        ([1.0, "late", 3.0, 4.0], 2),
        ([1.0, 2.0, 3.0, 4.0], 0),
        ([1.0, 2.0, 3.0, 4.0], 2.0),
        ([1.0, 2.0, 3.0, 4.0], True),
    ],
)
def test_group_drift_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        group_drift(*arguments)


def ramp(step, count=10):
    return step * np.arange(count)


@pytest.mark.parametrize("order", [("servo 1", "servo 4"), ("servo 4", "servo 1")])
def test_worst_drift_picks_the_largest_either_order(order):
    ramps = {"servo 1": ramp(-3e-3), "servo 4": ramp(1e-3)}
    name, drift = worst_drift({key: ramps[key] for key in order}, 5)
    assert name == "servo 1"
    assert drift == pytest.approx(-15e-3, abs=1e-12)


def test_worst_drift_keeps_the_name_of_a_settled_pair():
    assert worst_drift({"servo 0": np.full(10, 0.2), "servo 6": ramp(2e-4)}, 4) == ("servo 6", pytest.approx(8e-4))


@pytest.mark.parametrize(
    "series",
    [{}, [np.arange(10.0)], {"servo 0": np.arange(10.0), "servo 1": np.arange(3.0)},
     {"servo 0": np.arange(10.0), "servo 1": [0.0] * 9 + [np.inf]}, None],
    ids=["empty", "not a dict", "too short", "infinite", "none"],
)
def test_worst_drift_bad_input_raises(series):
    with pytest.raises(MeasureError):
        worst_drift(series, 5)


# cycle_averages

def test_cycle_averages_of_a_ramp_under_a_cycle_ripple():
    period = 1.25e-9
    t = np.linspace(0.0, 10 * period, 2001)
    values = 0.01 * t / period + 0.2 * np.sin(2 * np.pi * t / period)
    rows = cycle_averages(t, values, period, 10, every=1)
    assert [cycle for cycle, _ in rows] == list(range(1, 11))

    # the ripple averages out, and cycle k holds the ramp's value at its middle
    for cycle, average in rows:
        assert average == pytest.approx(0.01 * (cycle - 0.5), abs=1e-5)
    assert [cycle for cycle, _ in cycle_averages(t, values, period, 10, every=5)] == [5, 10]


def test_cycle_averages_take_a_last_cycle_just_past_the_data():
    period = 1.0
    t = np.linspace(0.0, 3.0 - 1e-4, 301)
    rows = cycle_averages(t, np.full(t.size, 2.0), period, 3)
    assert rows[-1] == (3, pytest.approx(2.0))


@pytest.mark.parametrize(
    "arguments",
    [
        ([], [], 1.0, 3, 1),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 2, 3),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 2, 0),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], -1.0, 2, 1),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 4, 1),
        ([0.0, 1.0, 2.0], [1.0, 1.0], 1.0, 2, 1),
    ],
)
def test_cycle_averages_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        cycle_averages(*arguments)


# band search

@pytest.mark.parametrize("flags, outcome", [((1, 0, 0), "hi"), ((1, 0, 1), "hi"), ((0, 1, 0), "lo"),
                                            ((0, 0, 1), "quarter"), ((0, 0, 0), "inside")])
def test_band_trial_outcome_reads_the_flags(flags, outcome):
    assert band_trial_outcome(*flags) == outcome


def test_band_trial_outcome_hi_and_lo_is_no_reading():
    with pytest.raises(MeasureError):
        band_trial_outcome(True, True, False)


def test_next_band_trial_follows_the_table():
    assert next_band_trial(0, "hi") == ("try", 1, False, False)
    assert next_band_trial(3, "hi") == ("fail",)
    assert next_band_trial(1, "inside") == ("keep", 1)
    assert next_band_trial(1, "quarter") == ("try", 2, True, False)
    assert next_band_trial(3, "quarter") == ("keep", 3)
    assert next_band_trial(1, "lo") == ("fail",)
    assert next_band_trial(2, "lo", moved_for_room=True) == ("try", 1, False, True)
    assert next_band_trial(1, "quarter", returning=True) == ("keep", 1)
    assert next_band_trial(1, "hi", returning=True) == ("fail",)


@pytest.mark.parametrize("arguments", [(4, "hi"), (-1, "hi"), (True, "hi"), (1, "high"), (1.0, "hi")])
def test_next_band_trial_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        next_band_trial(*arguments)


def test_wrong_way_cycles_counts_moves_with_the_error():
    # a slow line (positive error) asks for a net down pulse (negative move)
    errors = np.array([-40, -20, 30, 50, -3, 20]) * PS
    moves = np.array([35, -18, -28, 45, 4, 1]) * PS
    assert wrong_way_cycles(errors, moves, 15 * PS, 2 * PS) == 2
    assert wrong_way_cycles(errors, -moves, 15 * PS, 2 * PS) == 2
    assert wrong_way_cycles(errors, np.abs(moves) * -np.sign(errors), 15 * PS, 2 * PS) == 0


def test_wrong_way_cycles_ignores_small_errors_and_moves():
    errors = np.array([10, 40]) * PS
    moves = np.array([30, 1]) * PS
    assert wrong_way_cycles(errors, moves, 15 * PS, 2 * PS) == 0


@pytest.mark.parametrize("arguments", [([], [], 1, 1), ([1.0], [1.0, 2.0], 1, 1), ([1.0], [1.0], 0, 1),
                                       ([1.0], [1.0], 1, -1), ([np.nan], [1.0], 1, 1)])
def test_wrong_way_cycles_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        wrong_way_cycles(*arguments)


def test_high_time_of_a_pulse_with_linear_edges():
    t = np.array([0.0, 1.0, 2.0, 5.0, 6.0, 10.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert high_time(t, v, 0.5, 0.0, 10.0) == pytest.approx(4.0)
    assert high_time(t, v, 0.5, 3.0, 10.0) == pytest.approx(2.5)
    assert high_time(t, v, 0.25, 0.0, 10.0) == pytest.approx(4.5)
    assert high_time(t, 1.0 - v, 0.5, 0.0, 10.0) == pytest.approx(6.0)


@pytest.mark.parametrize("arguments", [([0.0, 1.0], [0.0, 1.0], 0.5, 1.0, 0.5),
                                       ([0.0, 1.0], [0.0, 1.0], 0.5, -1.0, 0.5),
                                       ([0.0, 1.0], [0.0], 0.5, 0.0, 1.0),
                                       ([0.0, 1.0], [0.0, np.nan], 0.5, 0.0, 1.0)])
def test_high_time_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        high_time(*arguments)


# delay at a window end between or beyond the sweep points

def test_delay_at_is_geometric_between_points():
    assert delay_at(VCTRLS, [400 * PS, 900 * PS, 1000 * PS], 0.65) == pytest.approx(600 * PS)
    assert delay_at(VCTRLS, [400 * PS, 900 * PS, 1000 * PS], 0.8) == pytest.approx(900 * PS)


def test_delay_at_follows_the_end_segment_beyond_either_end():
    # 400 to 900 ps over 0.3 V is 1.5 times for each 0.15 V
    assert delay_at(VCTRLS, [400 * PS, 900 * PS, 1000 * PS], 0.35) == pytest.approx(400 / 1.5 * PS)
    assert delay_at(VCTRLS, [400 * PS, 640 * PS, 1024 * PS], 1.25) == pytest.approx(1024 * 1.6 ** 0.5 * PS)


@pytest.mark.parametrize("vctrl", [0.34, 1.26])
def test_delay_at_far_outside_the_sweep_fails(vctrl):
    with pytest.raises(MeasureError):
        delay_at(VCTRLS, [400 * PS, 900 * PS, 1000 * PS], vctrl)


@pytest.mark.parametrize(("vctrls", "delays", "vctrl"), [
    (VCTRLS, [400 * PS, 0.0, 1000 * PS], 0.7),
    (VCTRLS, [400 * PS, 900 * PS], 0.7),
    ([0.5, 1.1, 0.8], [400 * PS, 900 * PS, 1000 * PS], 0.7),
    (VCTRLS, [400 * PS, np.nan, 1000 * PS], 0.7),
    (VCTRLS, [400 * PS, 900 * PS, 1000 * PS], "high"),
])
def test_delay_at_bad_input_fails(vctrls, delays, vctrl):
    with pytest.raises(MeasureError):
        delay_at(vctrls, delays, vctrl)
