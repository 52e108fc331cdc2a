from pathlib import Path

import numpy as np
import pytest

from vilstrobedll.measure import (
    MeasureError,
    cash_changes,
    code_shift,
    crossings,
    differential_crossings,
    jitter_pp,
    loop_locked,
    mean_power,
    phase_offsets,
    position_range,
    read_trace,
    read_wrdata,
    relock_time,
    static_phase_error,
)

CASES = Path(__file__).parent / "cases"
SOURCES = CASES / "sources_tran.txt"
LOOP_TRACE = CASES / "loop_trace_step.txt"
NS = 1e-9
PS = 1e-12


def write(tmp_path, text, name="input.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def escalator(cash, coin, moves):
    """Codes after each move: up fills the coin before it carries, down empties it before it borrows."""
    codes = [(cash, coin)]
    for move in moves:
        if move > 0:
            if coin < 3:
                coin += 1
            else:
                cash = (cash + 1) % 192
        elif move < 0:
            if coin > 0:
                coin -= 1
            else:
                cash = (cash - 1) % 192
        codes.append((cash, coin))
    return codes


def trace_from_moves(tmp_path, cash, coin, moves, period=10000):
    lines = []
    for k, (record_cash, record_coin) in enumerate(escalator(cash, coin, moves)):
        late = int(k < len(moves) and moves[k] < 0)
        position = (record_cash + record_coin) % 192
        lines.append(f"{period * (k + 1)} {record_cash} {record_coin} {position} {late} 0 0")
    return read_trace(write(tmp_path, "\n".join(lines) + "\n", "trace.txt"))


def trace_from_positions(tmp_path, positions, period=10000):
    lines = [f"{period * (k + 1)} {p} 0 {p} {k % 2} 0 0" for k, p in enumerate(positions)]
    return read_trace(write(tmp_path, "\n".join(lines) + "\n", "trace.txt"))


# read_wrdata

def test_wrdata_columns_from_ngspice():
    data = read_wrdata(SOURCES)
    assert list(data) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert all(column.size == 73 for column in data.values())
    peak = np.argmin(np.abs(data["time"] - 0.25 * NS))
    assert data["time"][peak] == pytest.approx(0.25 * NS)
    assert data["v(a)"][peak] == pytest.approx(1.4)
    assert data["i(vdd)"][0] == pytest.approx(-1e-3)


HEADER = " time            v(a)            v(b)\n"
GOOD_ROWS = " 0.0e+00 1.0 0.0\n 1.0e-12 1.1 0.1\n 2.0e-12 1.2 0.2\n"

BAD_WRDATA = {
    "empty": "",
    "blank": "   \n\n",
    "header only": HEADER,
    "one row": HEADER + " 0.0e+00 1.0 0.0\n",
    "no names": GOOD_ROWS,
    "scale only": " time\n 0.0\n 1.0\n",
    "short row": HEADER + " 0.0e+00 1.0 0.0\n 1.0e-12 1.1\n",
    "long row": HEADER + " 0.0e+00 1.0 0.0\n 1.0e-12 1.1 0.1 0.2\n",
    "non-numeric": HEADER + " 0.0e+00 1.0 0.0\n 1.0e-12 1.1 abc\n",
    "nan": HEADER + " 0.0e+00 1.0 0.0\n 1.0e-12 nan 0.1\n",
    "inf": HEADER + " 0.0e+00 1.0 0.0\n 1.0e-12 1.1 inf\n",
    "time back": HEADER + " 0.0e+00 1.0 0.0\n 2.0e-12 1.1 0.1\n 1.0e-12 1.2 0.2\n",
    "time repeated": HEADER + " 0.0e+00 1.0 0.0\n 1.0e-12 1.1 0.1\n 1.0e-12 1.2 0.2\n",
    "no single scale": " time v(a) time v(b)\n 0.0 1.0 0.0 0.0\n 1.0 1.1 1.0 0.1\n",
    "two plots": HEADER + GOOD_ROWS + "\n" + GOOD_ROWS,
}


def test_wrdata_good_rows_parse(tmp_path):
    data = read_wrdata(write(tmp_path, HEADER + GOOD_ROWS + "\n"))
    np.testing.assert_allclose(data["v(b)"], [0.0, 0.1, 0.2])


@pytest.mark.parametrize("case", sorted(BAD_WRDATA))
def test_wrdata_garbled_raises(tmp_path, case):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, BAD_WRDATA[case]))


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_sine_from_ngspice():
    data = read_wrdata(SOURCES)
    t = data["time"]

    # 0.9 + 0.5 sin(2 pi 1 GHz t) meets 1.15 at T/12 rising and 5T/12 falling
    rises = crossings(t, data["v(a)"], 1.15, "rise")
    falls = crossings(t, data["v(a)"], 1.15, "fall")
    np.testing.assert_allclose(rises, np.array([1, 13]) / 12 * NS, atol=2 * PS)
    np.testing.assert_allclose(falls, np.array([5, 17]) / 12 * NS, atol=2 * PS)


def test_crossings_pulse_from_ngspice():
    data = read_wrdata(SOURCES)
    rises = crossings(data["time"], data["v(b)"], 0.9, "rise")
    falls = crossings(data["time"], data["v(b)"], 0.9, "fall")
    np.testing.assert_allclose(rises, [0.225 * NS, 1.225 * NS], atol=0.01 * PS)
    np.testing.assert_allclose(falls, [0.675 * NS, 1.675 * NS], atol=0.01 * PS)


def test_crossings_interpolate_trapezoid():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    v = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [1.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [3.75])


def test_crossings_sample_on_level_counts_once():
    np.testing.assert_allclose(crossings([0, 1, 2, 3], [0.0, 0.5, 0.5, 1.0], 0.5, "rise"), [1.0])


RING_T = np.arange(9.0)
RING_V = np.array([0.0, 0.0, 1.0, 0.45, 1.0, 1.0, 0.0, 0.55, 0.0])


def test_crossings_without_hysteresis_see_ringing():
    np.testing.assert_allclose(crossings(RING_T, RING_V, 0.5, "rise"), [1.5, 3 + 0.05 / 0.55, 6 + 0.5 / 0.55])
    np.testing.assert_allclose(crossings(RING_T, RING_V, 0.5, "fall"), [2 + 0.5 / 0.55, 5.5, 7 + 0.05 / 0.55])


def test_crossings_hysteresis_ignores_ringing():
    np.testing.assert_allclose(crossings(RING_T, RING_V, 0.5, "rise", hysteresis=0.1), [1.5, 6 + 0.5 / 0.55])
    np.testing.assert_allclose(crossings(RING_T, RING_V, 0.5, "fall", hysteresis=0.1), [2 + 0.5 / 0.55, 5.5])


def test_crossings_start_inside_hysteresis_is_not_an_edge():
    assert crossings([0, 1, 2], [0.45, 0.45, 1.0], 0.5, "rise", hysteresis=0.1).size == 0
    np.testing.assert_allclose(crossings([0, 1, 2], [0.45, 0.45, 1.0], 0.5, "rise"), [1 + 0.05 / 0.55])


def test_crossings_none_found_is_empty():
    assert crossings([0, 1, 2], [0.0, 0.1, 0.2], 0.5, "rise").size == 0


@pytest.mark.parametrize(
    "arguments",
    [
        ([0, 1, 2], [0, 1, 0], 0.5, "up"),
        ([0, 1, 2], [0, 1, 0], 0.5, "Rise"),
        ([0, 1, 2], [0, 1], 0.5, "rise"),
        ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
        ([0, 1, 1], [0, 1, 0], 0.5, "rise"),
        ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
        ([0, 1, 2], [0, 1, 0], np.nan, "rise"),
        ([0], [0], 0.5, "rise"),
        ([], [], 0.5, "rise"),
        ([0, 1, 2], ["a", "b", "c"], 0.5, "rise"),
    ],
)
def test_crossings_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        crossings(*arguments)


def test_crossings_negative_hysteresis_raises():
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "rise", hysteresis=-0.1)


# differential_crossings

def test_differential_crossings_follow_the_difference():
    period = 1.25 * NS
    delay = 0.1 * NS
    t = np.linspace(0, 2 * period, 2001)
    signal = 0.3 * np.sin(2 * np.pi * (t - delay) / period)
    vp = 1.2 + signal
    vn = 1.1 - signal
    rises = differential_crossings(t, vp, vn, "rise")
    falls = differential_crossings(t, vp, vn, "fall")

    # the 0.1 V offset between the legs moves the crossing by asin(1/6) of a cycle
    shift = np.arcsin(0.1 / 0.6) / (2 * np.pi) * period
    np.testing.assert_allclose(rises, delay - shift + np.array([0, 1]) * period, atol=0.1 * PS)
    np.testing.assert_allclose(falls, delay + shift + np.array([0.5, 1.5]) * period, atol=0.1 * PS)
    np.testing.assert_allclose(differential_crossings(t, vn, vp, "fall"), rises, atol=0.1 * PS)


def test_differential_crossings_length_mismatch_raises():
    with pytest.raises(MeasureError):
        differential_crossings([0, 1, 2], [0, 1, 0], [0, 1], "rise")


# phase_offsets, static_phase_error, jitter_pp

PERIOD = 1.25 * NS
REFERENCE = np.arange(20) * PERIOD
PATTERN = np.array([3.0, -2.0, 5.0, -1.0]) * PS
OUTPUT = REFERENCE + np.resize(PATTERN, REFERENCE.size)


def test_phase_offsets_known_pattern():
    offsets = phase_offsets(OUTPUT, REFERENCE, PERIOD, REFERENCE[2], REFERENCE[10])
    expected = np.array([5, -1, 3, -2, 5, -1, 3, -2]) * PS
    np.testing.assert_allclose(offsets, expected, atol=1e-6 * PS)
    assert static_phase_error(offsets) == pytest.approx(1.25 * PS)
    assert jitter_pp(offsets) == pytest.approx(7 * PS)


def test_phase_offsets_sign_follows_late_output():
    late = phase_offsets(REFERENCE + 40 * PS, REFERENCE, PERIOD, 0, REFERENCE[-1])
    early = phase_offsets(REFERENCE - 40 * PS, REFERENCE, PERIOD, 0, REFERENCE[-1])
    np.testing.assert_allclose(late, 40 * PS, atol=1e-6 * PS)
    np.testing.assert_allclose(early, -40 * PS, atol=1e-6 * PS)


def test_phase_offsets_pick_nearest_edge():
    offsets = phase_offsets(REFERENCE + 0.7 * PERIOD, REFERENCE, PERIOD, REFERENCE[1], REFERENCE[-1])
    np.testing.assert_allclose(offsets, -0.3 * PERIOD, atol=1e-6 * PS)


def test_phase_offsets_half_period_wraps_negative():
    reference = np.arange(10.0)
    offsets = phase_offsets(reference + 0.5, reference, 1.0, 0.0, 10.0)
    np.testing.assert_array_equal(offsets, np.full(10, -0.5))


def test_phase_offsets_missing_edge_raises():
    with pytest.raises(MeasureError):
        phase_offsets(np.delete(OUTPUT, 5), REFERENCE, PERIOD, 0, REFERENCE[-1])


def test_phase_offsets_output_stops_early_raises():
    with pytest.raises(MeasureError):
        phase_offsets(OUTPUT[:10], REFERENCE, PERIOD, 0, REFERENCE[-1])


@pytest.mark.parametrize(
    "arguments",
    [
        (OUTPUT, REFERENCE, PERIOD, 100 * NS, 200 * NS),
        (OUTPUT, REFERENCE, PERIOD, REFERENCE[5], REFERENCE[2]),
        (OUTPUT, REFERENCE, 0.0, 0, REFERENCE[-1]),
        (OUTPUT, REFERENCE, -PERIOD, 0, REFERENCE[-1]),
        ([], REFERENCE, PERIOD, 0, REFERENCE[-1]),
        (OUTPUT[::-1], REFERENCE, PERIOD, 0, REFERENCE[-1]),
        (np.append(OUTPUT, np.nan), REFERENCE, PERIOD, 0, REFERENCE[-1]),
    ],
)
def test_phase_offsets_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        phase_offsets(*arguments)


def test_static_phase_error_is_magnitude_of_mean():
    assert static_phase_error([3.0, -2.0, 5.0, -1.0]) == pytest.approx(1.25)
    assert static_phase_error([-3.0, 2.0, -5.0, 1.0]) == pytest.approx(1.25)


@pytest.mark.parametrize("offsets", [[1.0, 5.0, -2.0, 3.0], [3.0, -2.0, 5.0, 1.0], [-2.0, 5.0], [5.0, -2.0]])
def test_jitter_pp_either_order(offsets):
    assert jitter_pp(offsets) == pytest.approx(7.0)


@pytest.mark.parametrize("function", [static_phase_error, jitter_pp])
@pytest.mark.parametrize("offsets", [[], [1.0, np.nan], [[1.0, 2.0]], None])
def test_offset_statistics_bad_input_raises(function, offsets):
    with pytest.raises(MeasureError):
        function(offsets)


# mean_power

def test_mean_power_ramp():
    t = np.arange(5.0) * NS
    current = np.arange(5.0) * 1e-3
    assert mean_power(t, current, 1.8, 0.5 * NS, 3.5 * NS) == pytest.approx(3.6e-3)
    assert mean_power(t, current, 1.8, 0.5 * NS, 1.5 * NS) == pytest.approx(1.8e-3)


def test_mean_power_supply_waveform():
    t = np.arange(5.0) * NS
    assert mean_power(t, np.full(5, 1e-3), np.linspace(1.7, 1.9, 5), 0, 4 * NS) == pytest.approx(1.8e-3)


def test_mean_power_from_ngspice():
    data = read_wrdata(SOURCES)

    # 1 mA in the resistor and a 0.45 mA average from the pulsed sink
    power = mean_power(data["time"], -data["i(vdd)"], 1.8, 0.2 * NS, 1.2 * NS)
    assert power == pytest.approx(1.8 * 1.45e-3, rel=1e-6)


def test_mean_power_source_sign_raises():
    data = read_wrdata(SOURCES)
    with pytest.raises(MeasureError):
        mean_power(data["time"], data["i(vdd)"], 1.8, 0.2 * NS, 1.2 * NS)


@pytest.mark.parametrize(
    "arguments",
    [
        ([0, 1, 2], [1, 1, 1], 1.8, -0.5, 1.0),
        ([0, 1, 2], [1, 1, 1], 1.8, 0.5, 2.5),
        ([0, 1, 2], [1, 1, 1], 1.8, 1.5, 0.5),
        ([0, 1, 2], [1, 1, 1], 1.8, 1.0, 1.0),
        ([0, 1, 2], [1, np.nan, 1], 1.8, 0.0, 2.0),
        ([0, 1, 2], [1, 1], 1.8, 0.0, 2.0),
        ([0, 1, 2], [0, 0, 0], 1.8, 0.0, 2.0),
        ([0, 1, 2], [1, 1, 1], 0.0, 0.0, 2.0),
        ([0, 1, 2], [1, 1, 1], [1.8, 1.8], 0.0, 2.0),
    ],
)
def test_mean_power_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        mean_power(*arguments)


# read_trace

def test_trace_reads_loop_case():
    trace = read_trace(LOOP_TRACE)
    assert trace.size == 40
    assert trace["time_ps"][0] == 3750
    assert trace["time_ps"][-1] == 393750
    assert (trace["cash"][0], trace["coin"][0], trace["position"][0]) == (126, 0, 126)
    assert set(trace["late"]) == {0, 1}


def test_trace_header_line_is_accepted(tmp_path):
    text = "time_ps cash coin position late lock settled\n10000 191 3 2 1 0 0\n"
    trace = read_trace(write(tmp_path, text))
    assert trace["position"].tolist() == [2]


GOOD_RECORD = "10000 126 2 128 1 0 0\n"

BAD_TRACES = {
    "empty": "",
    "blank": "\n  \n",
    "header only": "time_ps cash coin position late lock settled\n",
    "short line": GOOD_RECORD + "20000 126 1 127 0 0\n",
    "long line": GOOD_RECORD + "20000 126 1 127 0 0 0 0\n",
    "letters": GOOD_RECORD + "20000 126 one 127 0 0 0\n",
    "decimal": GOOD_RECORD + "20000.5 126 1 127 0 0 0\n",
    "coin high": GOOD_RECORD + "20000 126 4 130 0 0 0\n",
    "coin negative": GOOD_RECORD + "20000 126 -1 125 0 0 0\n",
    "cash high": GOOD_RECORD + "20000 192 0 0 0 0 0\n",
    "cash negative": GOOD_RECORD + "20000 -1 1 0 0 0 0\n",
    "position wrong": GOOD_RECORD + "20000 126 1 128 0 0 0\n",
    "position unwrapped": GOOD_RECORD + "20000 190 3 193 0 0 0\n",
    "late two": GOOD_RECORD + "20000 126 1 127 2 0 0\n",
    "lock two": GOOD_RECORD + "20000 126 1 127 0 2 0\n",
    "time back": GOOD_RECORD + "5000 126 1 127 0 0 0\n",
    "time repeated": GOOD_RECORD + "10000 126 1 127 0 0 0\n",
    "blank inside": GOOD_RECORD + "\n20000 126 1 127 0 0 0\n",
}


@pytest.mark.parametrize("case", sorted(BAD_TRACES))
def test_trace_garbled_raises(tmp_path, case):
    with pytest.raises(MeasureError):
        read_trace(write(tmp_path, BAD_TRACES[case]))


def test_trace_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_trace(tmp_path / "absent.txt")


@pytest.mark.parametrize("function", [cash_changes, position_range])
def test_trace_functions_refuse_other_data(function):
    with pytest.raises(MeasureError):
        function(np.arange(10), 0, 100)


# cash_changes

def test_cash_changes_loop_case():
    trace = read_trace(LOOP_TRACE)
    assert cash_changes(trace, 0, 160000) == 0
    assert cash_changes(trace, 160000, 400000) == 8
    assert cash_changes(trace, 0, 400000) == 8


def test_cash_changes_window_edges(tmp_path):
    trace = trace_from_moves(tmp_path, 126, 0, [1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1] + [1] * 7)
    time = trace["time_ps"]
    assert cash_changes(trace, 0, time[-1] + 1) == 6
    assert cash_changes(trace, time[14], time[19]) == 5
    assert cash_changes(trace, time[15], time[19] + 1) == 5


def test_cash_changes_first_record_counts_against_nothing(tmp_path):
    trace = trace_from_positions(tmp_path, [5, 9, 9])
    assert cash_changes(trace, 0, trace["time_ps"][0] + 1) == 0
    assert cash_changes(trace, 0, 40000) == 1


def test_cash_changes_empty_window_raises():
    with pytest.raises(MeasureError):
        cash_changes(read_trace(LOOP_TRACE), 4000, 5000)


def test_cash_changes_trace_cut_short_raises():
    with pytest.raises(MeasureError):
        cash_changes(read_trace(LOOP_TRACE), 0, 450000)


# position_range

def test_position_range_loop_case():
    trace = read_trace(LOOP_TRACE)
    assert position_range(trace, 40000, 160000) == 1
    assert position_range(trace, 160000, 400000) == 9


@pytest.mark.parametrize(
    ("positions", "expected"),
    [
        ([10, 14, 12], 4),
        ([14, 10, 12], 4),
        ([12, 10, 14], 4),
        ([190, 191, 0, 1, 2, 3, 4, 5], 7),
        ([5, 4, 3, 2, 1, 0, 191, 190], 7),
        ([0, 64, 128], 128),
        ([128, 0, 64], 128),
        ([7, 7, 7], 0),
    ],
)
def test_position_range_circular(tmp_path, positions, expected):
    trace = trace_from_positions(tmp_path, positions)
    assert position_range(trace, 0, trace["time_ps"][-1] + 1) == expected


# relock_time and code_shift

def test_relock_loop_case():
    trace = read_trace(LOOP_TRACE)
    assert relock_time(trace, 160000, 400000) == pytest.approx(93750)
    assert code_shift(trace, 160000, 400000) == pytest.approx(9)


STEP_MOVES = [1, 1] + [-1, 1] * 5 + [1] * 7 + [-1, -1, 1, 1] + [-1, 1] * 5


def test_relock_waits_for_cash_then_position(tmp_path):
    trace = trace_from_moves(tmp_path, 126, 0, STEP_MOVES)
    end = trace["time_ps"][-1] + 1

    # the cash settles at record 19, the overshoot to 133 ends at record 22
    assert relock_time(trace, 135000, end) == pytest.approx(200000 - 135000)
    assert relock_time(trace, 135000, end, coin_span=1) == pytest.approx(230000 - 135000)


def test_relock_across_position_zero(tmp_path):
    trace = trace_from_moves(tmp_path, 187, 3, [1, -1] * 6 + [1] * 7 + [-1, 1] * 6)
    end = trace["time_ps"][-1] + 1
    assert trace["position"][13:20].tolist() == [191, 0, 1, 2, 3, 4, 5]
    assert relock_time(trace, 135000, end) == pytest.approx(200000 - 135000)
    assert code_shift(trace, 135000, end) == pytest.approx(6)
    assert position_range(trace, 140000, 200001) == 6


def test_relock_downward_across_position_zero(tmp_path):
    trace = trace_from_moves(tmp_path, 1, 2, [-1, 1] * 6 + [-1] * 7 + [1, -1] * 6)
    end = trace["time_ps"][-1] + 1
    assert code_shift(trace, 135000, end) == pytest.approx(-6)
    assert relock_time(trace, 135000, end) == pytest.approx(200000 - 135000)


def test_relock_too_late_is_none(tmp_path):
    trace = trace_from_moves(tmp_path, 126, 0, STEP_MOVES)
    assert relock_time(trace, 135000, 240001) is None


def test_relock_never_settles_is_none(tmp_path):
    trace = trace_from_moves(tmp_path, 126, 0, [1] * 30)
    assert relock_time(trace, 50000, trace["time_ps"][-1] + 1) is None


def test_relock_immediate_when_code_holds(tmp_path):
    trace = trace_from_moves(tmp_path, 126, 1, [1, -1] * 15)
    assert relock_time(trace, 95000, trace["time_ps"][-1] + 1) == pytest.approx(5000)
    assert code_shift(trace, 95000, trace["time_ps"][-1] + 1) == pytest.approx(0)


@pytest.mark.parametrize(
    "arguments",
    [
        (160000, 160000),
        (200000, 100000),
        (160000, 500000),
        (395000, 400000),
        (0, 50000),
    ],
)
def test_relock_bad_window_raises(arguments):
    with pytest.raises(MeasureError):
        relock_time(read_trace(LOOP_TRACE), *arguments)


def test_relock_bad_settings_raise():
    trace = read_trace(LOOP_TRACE)
    with pytest.raises(MeasureError):
        relock_time(trace, 160000, 400000, coin_span=-1)
    with pytest.raises(MeasureError):
        relock_time(trace, 160000, 400000, min_hold=0)
    with pytest.raises(MeasureError):
        relock_time(trace, 160000, 400000, coin_span=1.5)


@pytest.mark.parametrize("arguments", [(50000, 400000), (380000, 400000), (160000, 500000), (160000, 100000)])
def test_code_shift_short_side_raises(arguments):
    with pytest.raises(MeasureError):
        code_shift(read_trace(LOOP_TRACE), *arguments)


def test_code_shift_spread_over_half_circle_raises(tmp_path):
    trace = trace_from_positions(tmp_path, [0, 64, 128, 0] + [5] * 4)
    with pytest.raises(MeasureError):
        code_shift(trace, 45000, 90000, window=4)


# loop_locked

LOCKED_OFFSETS = np.array([3.0, -2.0, 5.0, -1.0])


def test_loop_locked_loop_case():
    trace = read_trace(LOOP_TRACE)
    assert loop_locked(trace, LOCKED_OFFSETS, 40000, 160000, max_offset_pp=10.0) == 1
    assert loop_locked(trace, LOCKED_OFFSETS[::-1], 40000, 160000, max_offset_pp=7.0) == 1


def test_loop_locked_each_condition_fails():
    trace = read_trace(LOOP_TRACE)
    assert loop_locked(trace, LOCKED_OFFSETS, 40000, 160000, max_offset_pp=6.9) == 0
    assert loop_locked(trace, LOCKED_OFFSETS, 40000, 160000, coin_span=0, max_offset_pp=10.0) == 0
    assert loop_locked(trace, LOCKED_OFFSETS, 160000, 280000, max_offset_pp=10.0) == 0

    # code 128, 129 while the detector keeps asking for more delay
    assert loop_locked(trace, LOCKED_OFFSETS, 160000, 180000, max_offset_pp=10.0) == 0


def test_loop_locked_needs_limit():
    with pytest.raises(TypeError):
        loop_locked(read_trace(LOOP_TRACE), LOCKED_OFFSETS, 40000, 160000)


@pytest.mark.parametrize(
    ("offsets", "window", "limit"),
    [
        (LOCKED_OFFSETS, (4000, 5000), 10.0),
        ([], (40000, 160000), 10.0),
        ([1.0, np.nan], (40000, 160000), 10.0),
        (LOCKED_OFFSETS, (40000, 160000), 0.0),
        (LOCKED_OFFSETS, (40000, 160000), np.nan),
        (LOCKED_OFFSETS, (40000, 500000), 10.0),
    ],
)
def test_loop_locked_bad_input_raises(offsets, window, limit):
    with pytest.raises(MeasureError):
        loop_locked(read_trace(LOOP_TRACE), offsets, *window, max_offset_pp=limit)


# ngspice run statistics

RUSAGE = CASES / "rusage_tran.log"


def test_run_statistics_reads_the_transient_counts():
    from vilstrobedll.spice import run_statistics
    statistics = run_statistics(RUSAGE.read_text())
    assert statistics["accepted"] == 2134
    assert statistics["rejected"] == 17
    assert statistics["iterations"] == 4266
    assert statistics["seconds"] == pytest.approx(0.00855464)
    assert statistics["load_seconds"] == pytest.approx(0.002012)


def test_run_statistics_takes_the_last_transient():
    from vilstrobedll.spice import run_statistics
    text = RUSAGE.read_text()
    later = text.replace("Accepted timepoints = 2134", "Accepted timepoints = 999")
    assert run_statistics(text + later)["accepted"] == 999
    assert run_statistics(later + text)["accepted"] == 2134


@pytest.mark.parametrize("line", ["Rejected timepoints = 17", "Transient iterations = 4266"])
def test_run_statistics_without_a_count_fails(line):
    from vilstrobedll.spice import SimulationError, run_statistics
    with pytest.raises(SimulationError):
        run_statistics(RUSAGE.read_text().replace(line + "\n", ""))


def test_run_statistics_with_a_garbled_count_fails():
    from vilstrobedll.spice import SimulationError, run_statistics
    with pytest.raises(SimulationError):
        run_statistics(RUSAGE.read_text().replace("Rejected timepoints = 17", "Rejected timepoints = 1x7"))


def test_run_statistics_of_an_empty_log_fails():
    from vilstrobedll.spice import SimulationError, run_statistics
    with pytest.raises(SimulationError):
        run_statistics("")


# ngspice log checks

@pytest.mark.parametrize("line", [
    "Error: time reversal (3.2e-10->3.118296091e-10) in Icarus Shim VPI!",
    "XSPICE time is behind vtime:",
    "WARNING: client simulator requested output in the past: 1e-09 < 2e-09",
    "WARNING: output scheduled with impossible delay (-1e-12) at 1e-09/2e-09.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
    "tran simulation(s) aborted",
])
def test_log_problem_flags_a_broken_run(line):
    from vilstrobedll.spice import log_problem
    assert log_problem(f"Circuit: loop bench\n{line}\nTotal analysis time (seconds) = 1\n") is not None


@pytest.mark.parametrize("number", ["1 ", "22"])
@pytest.mark.parametrize("message", ["pause requested", "Too many iterations without convergence"])
def test_log_problem_passes_a_transient_ended_by_stop_when(message, number):
    from vilstrobedll.spice import log_problem
    # with save lines in the deck the stop condition's number follows them and loses its space
    text = (f"adac#branch_1_38   0\n\n{number}: condition met: stop  when v(relock_shown) > 0.9\n"
            f"doAnalyses: {message}\n\ntran simulation interrupted\nTotal elapsed time (seconds) = 776.300\n")
    assert log_problem(text) is None
    assert log_problem(text + "doAnalyses: TRAN:  Timestep too small\n") is not None


def test_log_problem_flags_a_failure_without_a_stop_condition():
    from vilstrobedll.spice import log_problem
    text = "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
    assert log_problem(text) is not None


# loop run record

def loop_record():
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_record", Path(__file__).parents[1] / "benches" / "loop_record.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FINISHED = "fin_mhz = 800\nlocked = 1\nstatic_phase_error_ps = 6.4843\nrelock_ns = 95.5520\ncpu_minutes_total = 15.2\n"


def test_record_reads_a_finished_run():
    record = loop_record()
    assert record.failure(FINISHED) is None
    assert record.values(FINISHED)["static_phase_error_ps"] == "6.4843"


def test_record_keeps_the_error_of_a_failed_run():
    record = loop_record()
    text = "fin_mhz = 600\nloop bench failed: ngspice reported 'Error: time reversal' on loop.sp\n"
    assert record.failure(text) == "loop bench failed: ngspice reported 'Error: time reversal' on loop.sp"


def test_record_marks_a_run_cut_short():
    record = loop_record()
    assert record.failure(FINISHED.replace("cpu_minutes_total = 15.2\n", "")) is not None
    assert record.failure("") is not None
