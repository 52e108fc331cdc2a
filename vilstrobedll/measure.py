import math
from pathlib import Path

import numpy as np

POSITIONS = 192
COIN_UNITS = 3
TRACE_FIELDS = ("time_ps", "cash", "coin", "position", "late", "lock", "settled")
TRACE_DTYPE = np.dtype([(name, np.int64) for name in TRACE_FIELDS])
EDGES = ("rise", "fall")


class MeasureError(ValueError):
    """A measurement input is missing or garbled, or gives no result."""


# input checks

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise MeasureError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _vector(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} has {array.size} samples, the scale has {length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _scale(name, values, least=2):
    array = _vector(name, values)
    if array.size < least:
        raise MeasureError(f"{name} needs at least {least} values, got {array.size}")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _window_order(t_start, t_stop):
    start = _number("t_start", t_start)
    stop = _number("t_stop", t_stop)
    if not start < stop:
        raise MeasureError(f"empty window [{start}, {stop})")
    return start, stop


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    for number, line in enumerate(lines, 1):
        if not line.strip():
            raise MeasureError(f"{path}:{number}: blank line inside the data")
    return path, lines


# waveforms

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path, lines = _lines(path)
    names = lines[0].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:1: no vector names (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise MeasureError(f"{path}:1: needs a scale and at least one vector")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:1: repeated vector names (set wr_singlescale before wrdata)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        if rows and row[0] <= rows[-1][0]:
            raise MeasureError(f"{path}:{number}: {names[0]} does not increase")
        rows.append(row)

    table = np.array(rows)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def crossings(t, v, level, edge, hysteresis=0.0):
    """Times where v crosses level on the given edge, linearly interpolated.

    A crossing counts only once v has been more than hysteresis on the
    other side of level since the previous counted crossing.
    """
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = _scale("t", t)
    v = _vector("v", v, t.size)
    level = _number("level", level)
    hysteresis = _number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise MeasureError(f"hysteresis must not be negative, got {hysteresis}")

    if edge == "fall":
        v, level = -v, -level
    candidates = np.flatnonzero((v[:-1] < level) & (v[1:] >= level)) + 1
    armed = np.concatenate(([0], np.cumsum(v < level - hysteresis)))

    times = []
    since = 0
    for i in candidates:
        if armed[i] - armed[since] == 0:
            continue
        fraction = (level - v[i - 1]) / (v[i] - v[i - 1])
        times.append(t[i - 1] + fraction * (t[i] - t[i - 1]))
        since = i
    return np.array(times, dtype=float)


def differential_crossings(t, vp, vn, edge, hysteresis=0.0):
    t = _scale("t", t)
    vp = _vector("vp", vp, t.size)
    vn = _vector("vn", vn, t.size)
    return crossings(t, vp - vn, 0.0, edge, hysteresis)


def _edges_in_window(edges, ref_edges, period, t_start, t_stop):
    """Checked edges, the reference edges in [t_start, t_stop), the period and the window."""
    edges = _scale("edges", edges, least=1)
    ref_edges = _scale("ref_edges", ref_edges, least=1)
    period = _number("period", period)
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    start, stop = _window_order(t_start, t_stop)

    reference = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    if reference.size == 0:
        raise MeasureError(f"no reference edge in [{start}, {stop})")
    return edges, reference, period, start, stop


def phase_offsets(edges, ref_edges, period, t_start, t_stop):
    """Nearest edge minus each reference edge in [t_start, t_stop), wrapped into [-period/2, period/2)."""
    edges, reference, period, start, stop = _edges_in_window(edges, ref_edges, period, t_start, t_stop)
    index = np.searchsorted(edges, reference)
    before = edges[np.clip(index - 1, 0, edges.size - 1)]
    after = edges[np.clip(index, 0, edges.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    difference = nearest - reference

    missing = np.abs(difference) > period / 2
    if np.any(missing):
        first = reference[np.argmax(missing)]
        raise MeasureError(f"reference edge at {first} has no edge within half a period")
    return (difference + period / 2) % period - period / 2


def _offsets(offsets):
    return _vector("offsets", offsets)


def static_phase_error(offsets):
    return float(abs(np.mean(_offsets(offsets))))


def jitter_pp(offsets):
    offsets = _offsets(offsets)
    return float(offsets.max() - offsets.min())


def mean_power(t, current, vdd, t_start, t_stop):
    """Average of vdd * current over [t_start, t_stop] by the trapezoidal rule, in W."""
    t = _scale("t", t)
    current = _vector("current", current, t.size)
    if np.ndim(vdd) == 0:
        supply = np.full(t.size, _number("vdd", vdd))
    else:
        supply = _vector("vdd", vdd, t.size)
    if np.any(supply <= 0):
        raise MeasureError("vdd must be positive")
    start, stop = _window_order(t_start, t_stop)
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{t[0]}, {t[-1]}]")

    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    power = np.interp(grid, t, supply * current)
    energy = np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))
    average = float(energy / (stop - start))

    # ngspice reports a source's current as flowing into its positive node
    if average <= 0:
        raise MeasureError(f"mean power {average} W is not positive; pass the current drawn (-i(vdd))")
    return average


# code traces

def read_trace(path):
    """Records of a code trace, one per control-clock rising edge, as a structured array."""
    path, lines = _lines(path)
    if lines[0].lstrip("# ").split() == list(TRACE_FIELDS):
        lines = lines[1:]
        first = 2
    else:
        first = 1
    if not lines:
        raise MeasureError(f"{path}: no records")

    records = []
    for number, line in enumerate(lines, first):
        fields = line.split()
        if len(fields) != len(TRACE_FIELDS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(TRACE_FIELDS)}")
        try:
            record = [int(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-integer field in {line.strip()!r}") from None
        time, cash, coin, position, late, lock, settled = record
        if not 0 <= cash < POSITIONS:
            raise MeasureError(f"{path}:{number}: cash {cash} outside 0..{POSITIONS - 1}")
        if not 0 <= coin <= COIN_UNITS:
            raise MeasureError(f"{path}:{number}: coin {coin} outside 0..{COIN_UNITS}")
        if position != (cash + coin) % POSITIONS:
            raise MeasureError(f"{path}:{number}: position {position} is not (cash + coin) mod {POSITIONS}")
        for name, flag in (("late", late), ("lock", lock), ("settled", settled)):
            if flag not in (0, 1):
                raise MeasureError(f"{path}:{number}: {name} {flag} is not 0 or 1")
        if records and time <= records[-1][0]:
            raise MeasureError(f"{path}:{number}: time {time} ps does not increase")
        records.append(tuple(record))
    return np.array(records, dtype=TRACE_DTYPE)


def _trace(trace):
    if not isinstance(trace, np.ndarray) or trace.dtype.names is None:
        raise MeasureError("trace must be the structured array from read_trace")
    missing = [name for name in TRACE_FIELDS if name not in trace.dtype.names]
    if missing:
        raise MeasureError(f"trace lacks fields {missing}")
    if trace.ndim != 1 or trace.size == 0:
        raise MeasureError("trace has no records")
    if np.any(np.diff(trace["time_ps"]) <= 0):
        raise MeasureError("trace times do not increase")
    return trace


def _covers(trace, t_stop):
    # a trace cut short would count too few changes, so a window that runs
    # more than one and a half update periods past the last record fails
    time = trace["time_ps"]
    slack = 1.5 * float(np.median(np.diff(time))) if time.size > 1 else 0.0
    if t_stop > time[-1] + slack:
        raise MeasureError(f"trace ends at {time[-1]} ps, before {t_stop} ps")


def _records(trace, t_start, t_stop):
    start, stop = _window_order(t_start, t_stop)
    _covers(trace, stop)
    time = trace["time_ps"]
    index = np.flatnonzero((time >= start) & (time < stop))
    if index.size == 0:
        raise MeasureError(f"no trace record in [{start}, {stop}) ps")
    return index


def _wrap(difference):
    return (np.asarray(difference) + POSITIONS // 2) % POSITIONS - POSITIONS // 2


def _circular_range(positions):
    values = np.unique(np.asarray(positions) % POSITIONS)
    if values.size == 1:
        return 0
    gaps = np.diff(np.append(values, values[0] + POSITIONS))
    return int(POSITIONS - gaps.max())


def _circular_median(positions):
    positions = np.asarray(positions)
    if _circular_range(positions) >= POSITIONS // 2:
        raise MeasureError("positions spread over half the circle have no median")
    reference = positions[-1]
    return float((reference + np.median(_wrap(positions - reference))) % POSITIONS)


def cash_changes(trace, t_start, t_stop):
    """Updates in [t_start, t_stop) ps whose cash differs from the record before."""
    trace = _trace(trace)
    index = _records(trace, t_start, t_stop)
    index = index[index > 0]
    cash = trace["cash"]
    return int(np.count_nonzero(cash[index] != cash[index - 1]))


def position_range(trace, t_start, t_stop):
    trace = _trace(trace)
    index = _records(trace, t_start, t_stop)
    return _circular_range(trace["position"][index])


def relock_time(trace, t_step, t_end, coin_span=3, min_hold=8):
    """Time in ps from t_step until the code holds within coin_span of its final position with a fixed cash.

    The final position is the median of the last min_hold records before
    t_end. None when fewer than min_hold records hold that state.
    """
    trace = _trace(trace)
    coin_span = _count("coin_span", coin_span, 0)
    min_hold = _count("min_hold", min_hold, 1)
    step, end = _window_order(t_step, t_end)
    _covers(trace, end)

    time = trace["time_ps"]
    cash = trace["cash"]
    position = trace["position"]
    before_end = np.flatnonzero(time < end)
    if before_end.size < min_hold:
        raise MeasureError(f"fewer than {min_hold} records before {end} ps")
    final = _circular_median(position[before_end[-min_hold:]])
    after_step = before_end[time[before_end] >= step]
    if after_step.size == 0:
        raise MeasureError(f"no record in [{step}, {end}) ps")

    last = after_step[-1]

    def held(i):
        return abs(_wrap(position[i] - final)) <= coin_span and cash[i] == cash[last]

    if not held(last):
        return None
    first = last
    while first > after_step[0] and held(first - 1):
        first -= 1
    if last - first + 1 < min_hold:
        return None
    return float(time[first] - step)


def code_shift(trace, t_step, t_end, window=8):
    """Median position over the last window records before t_end minus that before t_step, in [-96, 96)."""
    trace = _trace(trace)
    window = _count("window", window, 1)
    step, end = _window_order(t_step, t_end)
    _covers(trace, end)

    time = trace["time_ps"]
    position = trace["position"]
    before = np.flatnonzero(time < step)
    after = np.flatnonzero((time >= step) & (time < end))
    if before.size < window or after.size < window:
        raise MeasureError(f"need {window} records on each side of {step} ps")
    shift = _circular_median(position[after[-window:]]) - _circular_median(position[before[-window:]])
    return float(_wrap(shift))


def loop_locked(trace, offsets, t_start, t_stop, coin_span=3, *, max_offset_pp):
    """1 when the code holds within coin_span, late takes both values and the phase jitter is small, else 0.

    The trace window is in ps; offsets and max_offset_pp share their own unit.
    """
    trace = _trace(trace)
    coin_span = _count("coin_span", coin_span, 0)
    limit = _number("max_offset_pp", max_offset_pp)
    if limit <= 0:
        raise MeasureError(f"max_offset_pp must be positive, got {limit}")
    index = _records(trace, t_start, t_stop)

    holds = _circular_range(trace["position"][index]) <= coin_span
    dithers = set(np.unique(trace["late"][index]).tolist()) == {0, 1}
    quiet = jitter_pp(offsets) <= limit
    return int(holds and dithers and quiet)


# supply ripple

def paired_offsets(edges, ref_edges, period, t_start, t_stop):
    """Each edge minus its own reference edge, for the reference edges in [t_start, t_stop).

    Every reference edge must have exactly one edge in [-period/2, period/2) about it, and the
    reference edges must follow one another a period apart, so a missing or doubled edge on either
    side fails instead of being paired with a neighbour.
    """
    edges, reference, period, start, stop = _edges_in_window(edges, ref_edges, period, t_start, t_stop)
    if reference[0] - start >= period or stop - reference[-1] > period:
        raise MeasureError(f"reference edges from {reference[0]} to {reference[-1]} do not fill [{start}, {stop})")
    gaps = np.diff(reference)
    if gaps.size and (gaps.max() > 1.5 * period or gaps.min() < 0.5 * period):
        raise MeasureError("reference edges are not one period apart")

    low = np.searchsorted(edges, reference - period / 2, side="left")
    high = np.searchsorted(edges, reference + period / 2, side="left")
    count = high - low
    if np.any(count != 1):
        bad = int(np.argmax(count != 1))
        raise MeasureError(f"reference edge at {reference[bad]} has {count[bad]} edges within half a period")
    return edges[low] - reference


def ripple_jitter_pp(edges, ref_edges, period, t_start, t_stop, ripple_period, least_periods=2):
    """Peak-to-peak of the paired offsets over a window of at least least_periods ripple periods."""
    ripple_period = _number("ripple_period", ripple_period)
    if ripple_period <= 0:
        raise MeasureError(f"ripple_period must be positive, got {ripple_period}")
    least_periods = _count("least_periods", least_periods, 1)
    start, stop = _window_order(t_start, t_stop)
    if stop - start < least_periods * ripple_period * (1 - 1e-9):
        raise MeasureError(f"window of {stop - start} s is shorter than {least_periods} ripple periods")
    return jitter_pp(paired_offsets(edges, ref_edges, period, start, stop))


def tone_amplitude(t, values, frequency):
    """Peak amplitude of the component of values at frequency, by a least-squares fit with an offset.

    The samples must span at least one period of the tone, and may be spaced unevenly.
    """
    t = _scale("t", t, least=4)
    values = _vector("values", values, t.size)
    frequency = _number("frequency", frequency)
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    if (t[-1] - t[0]) * frequency < 1 - 1e-9:
        raise MeasureError("samples span less than one period of the tone")

    phase = 2 * np.pi * frequency * (t - t[0])
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(sine, cosine))
