import math

import numpy as np

from vilstrobedll.measure import MeasureError, _count, _number, _scale, _vector


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


# delay line

def delays_to_next(starts, ends, longest):
    """Time from each start to the first end after it; every start must find one within longest."""
    starts = _scale("starts", starts, least=1)
    ends = _scale("ends", ends, least=1)
    longest = _positive("longest", longest)
    index = np.searchsorted(ends, starts, side="right")
    if np.any(index == ends.size):
        first = starts[np.argmax(index == ends.size)]
        raise MeasureError(f"start at {first} has no end after it")
    delays = ends[index] - starts
    if np.any(delays > longest):
        first = starts[np.argmax(delays > longest)]
        raise MeasureError(f"start at {first} has no end within {longest}")
    return delays


def band_ranges(table, vfast, vslow):
    """Input frequency range (low, high) in Hz of each band, where the line delay is half a period."""
    if not table:
        raise MeasureError("empty delay table")
    bands = sorted({band for band, _ in table})
    if bands != list(range(len(bands))):
        raise MeasureError(f"bands {bands} are not numbered from 0")
    ranges = []
    for band in bands:
        if (band, vfast) not in table or (band, vslow) not in table:
            raise MeasureError(f"band {band} lacks a delay at {vfast} V or {vslow} V")
        fast = _positive(f"band {band} delay at {vfast} V", table[(band, vfast)])
        slow = _positive(f"band {band} delay at {vslow} V", table[(band, vslow)])
        if not fast < slow:
            raise MeasureError(f"band {band} is not slower at {vslow} V than at {vfast} V")
        ranges.append((0.5 / slow, 0.5 / fast))
    return ranges


def _ranges(ranges, least=1):
    try:
        array = np.asarray(ranges, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("ranges are not numeric") from None
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < least:
        raise MeasureError(f"ranges must be at least {least} (low, high) pairs")
    if not np.all(np.isfinite(array)):
        raise MeasureError("ranges contain NaN or infinite values")
    if np.any(array[:, 0] >= array[:, 1]) or np.any(array <= 0):
        raise MeasureError("every range needs 0 < low < high")
    return array


def lock_limits(ranges):
    ranges = _ranges(ranges)
    return float(ranges[:, 0].min()), float(ranges[:, 1].max())


def smallest_overlap(ranges):
    """Smallest overlap of neighbouring bands as a share of the narrower one; a gap is negative."""
    ranges = _ranges(ranges, least=2)
    low, high = ranges[:, 0], ranges[:, 1]
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(shared / narrower))


def lock_vctrl(vctrls, delays, target):
    """Control voltage for the target delay and the local gain in s/V, or None outside the sweep.

    The delay is interpolated on a log scale, which follows the line closer
    than a straight line between sweep points.
    """
    vctrls = _scale("vctrls", vctrls)
    delays = _vector("delays", delays, vctrls.size)
    target = _positive("target", target)
    if np.any(delays <= 0):
        raise MeasureError("delays must be positive")
    for v0, v1, d0, d1 in zip(vctrls, vctrls[1:], delays, delays[1:]):
        if (d0 - target) * (d1 - target) <= 0 and d0 != d1:
            share = (math.log(target) - math.log(d0)) / (math.log(d1) - math.log(d0))
            return float(v0 + (v1 - v0) * share), float((d1 - d0) / (v1 - v0))
    return None


def delay_at(vctrls, delays, vctrl, reach=0.25):
    """Delay at vctrl on a log scale between sweep points, or along the end segment up to reach of the
    swept span beyond either end.
    """
    vctrls = _scale("vctrls", vctrls)
    delays = _vector("delays", delays, vctrls.size)
    vctrl = _number("vctrl", vctrl)
    if np.any(delays <= 0):
        raise MeasureError("delays must be positive")
    span = vctrls[-1] - vctrls[0]
    if not vctrls[0] - reach * span <= vctrl <= vctrls[-1] + reach * span:
        raise MeasureError(f"{vctrl} V lies too far outside the sweep's {vctrls[0]} to {vctrls[-1]} V")
    index = int(np.clip(np.searchsorted(vctrls, vctrl), 1, vctrls.size - 1))
    v0, v1 = vctrls[index - 1], vctrls[index]
    d0, d1 = math.log(delays[index - 1]), math.log(delays[index])
    return float(math.exp(d0 + (d1 - d0) * (vctrl - v0) / (v1 - v0)))


def lock_band(table, vctrls, target, middle):
    """Band whose lock voltage lies nearest middle, with that voltage and the gain."""
    if not table:
        raise MeasureError("empty delay table")
    middle = _number("middle", middle)
    choices = []
    for band in sorted({band for band, _ in table}):
        missing = [v for v in vctrls if (band, v) not in table]
        if missing:
            raise MeasureError(f"band {band} lacks delays at {missing} V")
        found = lock_vctrl(vctrls, [table[(band, v)] for v in vctrls], target)
        if found is not None:
            choices.append((abs(found[0] - middle), band, *found))
    if not choices:
        raise MeasureError(f"no band reaches a delay of {target} s")
    _, band, vctrl, gain = min(choices)
    return band, vctrl, gain


def _band_delays(table, vctrls):
    """Delays of every band at vctrls, as one row a band, checked complete and positive."""
    if not table:
        raise MeasureError("empty delay table")
    vctrls = _scale("vctrls", vctrls)
    bands = sorted({band for band, _ in table})
    if bands != list(range(len(bands))):
        raise MeasureError(f"bands {bands} are not numbered from 0")
    rows = []
    for band in bands:
        missing = [v for v in vctrls if (band, v) not in table]
        if missing:
            raise MeasureError(f"band {band} lacks delays at {missing} V")
        row = _vector(f"band {band} delays", [table[(band, v)] for v in vctrls])
        if np.any(row <= 0):
            raise MeasureError(f"band {band} has a delay that is not positive")
        rows.append(row)
    return np.array(rows)


def band_ratios(table, vctrls):
    """Smallest and largest delay ratio of each band to the band below it, over the sweep points."""
    delays = _band_delays(table, vctrls)
    if delays.shape[0] < 2:
        raise MeasureError("need at least two bands")
    ratios = delays[1:] / delays[:-1]
    return float(ratios.min()), float(ratios.max())


def window_ratios(table, vfast, vslow):
    """Delay at the slow limit over the delay at the fast limit, for each band."""
    delays = _band_delays(table, [vfast, vslow])
    return [float(slow / fast) for fast, slow in delays]


def gain_spread(vctrls, delays):
    """Largest over smallest delay gain across the sweep, from a quadratic fitted to all its points.

    A fit keeps a few picoseconds of measurement noise on closely spaced points
    out of the ratio; the gain of a quadratic is extreme at the ends.
    """
    vctrls = _scale("vctrls", vctrls, least=4)
    delays = _vector("delays", delays, vctrls.size)
    curve = np.polynomial.Polynomial.fit(vctrls, delays, 2).convert()
    slopes = curve.deriv()(np.array([vctrls[0], vctrls[-1]]))
    if np.any(slopes <= 0):
        raise MeasureError("the fitted delay does not rise with vctrl across the whole sweep")
    return float(slopes.max() / slopes.min())


def swing_share(vctrls, swings):
    """Smallest swing over the largest, across the sweep points of one band."""
    _scale("vctrls", vctrls)
    swings = _vector("swings", swings, len(vctrls))
    if np.any(swings <= 0):
        raise MeasureError("a swing is not positive")
    return float(swings.min() / swings.max())


def peak_to_peak(times, values, start, stop):
    """Largest less smallest sample in [start, stop], which must hold at least two samples."""
    times = _scale("times", times)
    values = _vector("values", values, times.size)
    start, stop = _number("start", start), _number("stop", stop)
    if not start < stop:
        raise MeasureError(f"empty window [{start}, {stop}]")
    inside = values[(times >= start) & (times <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two samples in [{start}, {stop}]")
    return float(inside.max() - inside.min())


def room(vctrl, vfast, vslow):
    """Distance of vctrl from the nearer window limit, in windows; negative outside."""
    vctrl, vfast, vslow = _number("vctrl", vctrl), _number("vfast", vfast), _number("vslow", vslow)
    if not vfast < vslow:
        raise MeasureError(f"fast limit {vfast} is not below slow limit {vslow}")
    return float(min(vctrl - vfast, vslow - vctrl) / (vslow - vfast))


def lock_room(table, vctrls, target):
    """Band, vctrl and room of the band that locks target with the most room, or None."""
    delays = _band_delays(table, vctrls)
    target = _positive("target", target)
    vctrls = _scale("vctrls", vctrls)
    best = None
    for band, row in enumerate(delays):
        found = lock_vctrl(vctrls, row, target)
        if found is None:
            continue
        share = room(found[0], vctrls[0], vctrls[-1])
        if best is None or share > best[2]:
            best = (band, found[0], share)
    return best


def spacing_error(starts, edges, period):
    """Largest |t_k - (t0 + (k+1) period / n)| over the starts t0, and the signed worst of each phase k.

    edges holds the n phase edge lists in order; for each start the edge of
    phase k nearest its target within 1.5 periods after t0 is used.
    """
    starts = _scale("starts", starts, least=1)
    period = _positive("period", period)
    if not isinstance(edges, (list, tuple)) or not edges:
        raise MeasureError("edges must be a non-empty list of edge lists")
    phases = [_scale(f"phase {k} edges", phase, least=1) for k, phase in enumerate(edges)]
    worst = np.zeros(len(phases))
    for t0 in starts:
        for k, phase in enumerate(phases):
            candidates = phase[(phase >= t0) & (phase <= t0 + 1.5 * period)]
            if candidates.size == 0:
                raise MeasureError(f"phase {k} has no edge after the start at {t0}")
            target = t0 + (k + 1) * period / len(phases)
            deviation = candidates[np.argmin(np.abs(candidates - target))] - target
            if abs(deviation) > abs(worst[k]):
                worst[k] = deviation
    return float(np.max(np.abs(worst))), worst


def gap_error(earlier, later, start, stop, step, period):
    """Mean deviation from step of the gap from each edge of earlier inside [start, stop] to the nearest
    edge of later, which may come first; a deviation of half a period or more means a missing edge."""
    earlier = _scale("earlier", earlier, least=1)
    later = _scale("later", later, least=1)
    start, stop, step = _number("start", start), _number("stop", stop), _number("step", step)
    period = _positive("period", period)
    inside = earlier[(earlier >= start) & (earlier <= stop)]
    if inside.size == 0:
        raise MeasureError(f"no edge of earlier in [{start}, {stop}]")
    targets = inside + step
    nearest = later[np.argmin(np.abs(later[np.newaxis, :] - targets[:, np.newaxis]), axis=1)]
    deviations = nearest - targets
    if np.any(np.abs(deviations) >= period / 2):
        first = inside[np.argmax(np.abs(deviations) >= period / 2)]
        raise MeasureError(f"edge at {first} has no later edge within half a period of its gap")
    return float(np.mean(deviations))


def group_drift(values, size, name="values"):
    """Mean of the last size values less the mean of the size values before them."""
    values = _vector(name, values)
    size = _count("size", size, 1)
    if values.size < 2 * size:
        raise MeasureError(f"{name}: need {2 * size} values for two groups of {size}, got {values.size}")
    return float(np.mean(values[-size:]) - np.mean(values[-2 * size:-size]))


def worst_drift(series, size):
    """Name and group_drift of the series, given as a dict of name to values, whose drift is largest in size."""
    if not isinstance(series, dict) or not series:
        raise MeasureError("series must be a non-empty dict of name to values")
    drifts = [(name, group_drift(values, size, str(name))) for name, values in series.items()]
    return max(drifts, key=lambda pair: abs(pair[1]))


# interpolator

def average_step(times):
    times = _vector("times", times)
    if times.size < 3:
        raise MeasureError(f"need at least 3 edge times, got {times.size}")
    average = (times[-1] - times[0]) / (times.size - 1)
    if average <= 0:
        raise MeasureError("the edges do not move later over the positions")
    return float(average)


def dnl_extremes(times):
    """Largest and smallest step, in units of the average step, less one."""
    average = average_step(times)
    dnl = np.diff(_vector("times", times)) / average - 1
    return float(dnl.max()), float(dnl.min())


def monotonic(values):
    """1 when every value is larger than the one before, else 0."""
    values = _vector("values", values)
    if values.size < 2:
        raise MeasureError(f"need at least 2 values, got {values.size}")
    return int(np.all(np.diff(values) > 0))


# core start-up

def time_average(t, values, t_start, t_stop):
    """Trapezoidal average of values over [t_start, t_stop]."""
    t = _scale("t", t)
    values = _vector("values", values, t.size)
    start, stop = _number("t_start", t_start), _number("t_stop", t_stop)
    if not start < stop:
        raise MeasureError(f"empty window [{start}, {stop}]")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{t[0]}, {t[-1]}]")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    samples = np.interp(grid, t, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def reduces_error(error, vctrl_step, least=1e-3):
    """1 when a control step of at least least volts moves a delay error toward zero, else 0.

    A higher vctrl means a longer delay, so a negative error (line too fast)
    needs a positive step.
    """
    error = _number("error", error)
    step = _number("vctrl_step", vctrl_step)
    least = _positive("least", least)
    return int(abs(step) > least and step * error < 0)


def settle_time(times, values, target, tolerance, hold=4):
    """First time from which values stay within tolerance of target, and whether they settled.

    They settled when at least hold samples end the record inside the band;
    otherwise the time is that of the last sample.
    """
    times = _scale("times", times)
    values = _vector("values", values, times.size)
    target = _number("target", target)
    tolerance = _positive("tolerance", tolerance)
    if isinstance(hold, bool) or not isinstance(hold, int) or not 1 <= hold <= times.size:
        raise MeasureError(f"hold must be an integer from 1 to {times.size}, got {hold!r}")
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if outside.size == 0:
        return float(times[0]), True
    if outside[-1] + hold >= times.size:
        return float(times[-1]), False
    return float(times[outside[-1] + 1]), True


def settling_beta(errors, final, smallest, largest):
    """Loop gain per cycle, one less the median ratio of successive deviations from final.

    Only pairs whose first deviation lies between smallest and largest in size
    and keeps its sign count, so the loop is in its linear range and above the
    dither. An even count takes the upper of the two middle ratios.
    """
    errors = _vector("errors", errors)
    final = _number("final", final)
    smallest = _positive("smallest", smallest)
    largest = _positive("largest", largest)
    if not smallest < largest:
        raise MeasureError(f"smallest {smallest} is not below largest {largest}")
    deviation = errors - final
    first, second = deviation[:-1], deviation[1:]
    used = (np.abs(first) > smallest) & (np.abs(first) < largest) & (first * second > 0)
    if np.count_nonzero(used) < 3:
        raise MeasureError(f"only {np.count_nonzero(used)} cycles in the linear range")
    ratios = np.sort(second[used] / first[used])
    return float(1 - ratios[ratios.size // 2])



# duty-cycle servos

def cycle_averages(times, values, period, cycles, every=1):
    """Average of values over each every-th input cycle up to cycles, as (cycle, average) pairs.

    Cycle k spans [(k - 1) T, k T]. The last may end up to a thousandth of a period past the data,
    since a transient's stop time is printed to six digits.
    """
    period = _positive("period", period)
    if not 1 <= every <= cycles:
        raise MeasureError("no cycle to average: every %r of %r cycles" % (every, cycles))
    if len(times) == 0:
        raise MeasureError("no samples to average")
    rows = []
    for cycle in range(every, cycles + 1, every):
        stop = cycle * period
        if 0 < stop - times[-1] < 1e-3 * period:
            stop = times[-1]
        rows.append((cycle, time_average(times, values, stop - period, stop)))
    return rows


# band search

BANDS = 4
TRIAL_OUTCOMES = ("hi", "lo", "quarter", "inside")


def band_trial_outcome(hi, lo, quarter):
    """What the sequencer reads at the end of a band trial from the sampled window flags."""
    if hi and lo:
        raise MeasureError("hi and lo together are no reading")
    if hi:
        return "hi"
    if lo:
        return "lo"
    return "quarter" if quarter else "inside"


def next_band_trial(band, outcome, moved_for_room=False, returning=False):
    """The sequencer's band-trial table: ("keep", band), ("try", band, moved_for_room, returning) or ("fail",).

    A band whose vctrl ends at the slow limit is too fast, so the next slower band is tried; one that ends
    in the slow quarter is left for the next band for room, and that band returns to it if it ends at the
    fast limit.
    """
    if outcome not in TRIAL_OUTCOMES:
        raise MeasureError(f"unknown band-trial outcome {outcome!r}")
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise MeasureError(f"band must be 0 to {BANDS - 1}, got {band!r}")
    if returning:
        return ("keep", band) if outcome in ("quarter", "inside") else ("fail",)
    if outcome == "lo":
        return ("try", band - 1, False, True) if moved_for_room else ("fail",)
    if outcome == "hi":
        return ("fail",) if band == BANDS - 1 else ("try", band + 1, False, False)
    if outcome == "quarter" and band != BANDS - 1:
        return ("try", band + 1, True, False)
    return ("keep", band)


def wrong_way_cycles(errors, moves, least_error, least_move):
    """Cycles in which the control moved against the line's delay error.

    errors are the line delays less half a period, positive when the line is slow, which asks for a
    negative move of vctrl (a net down pulse). Only errors of at least least_error and moves of at least
    least_move in size count.
    """
    errors = _vector("errors", errors)
    moves = _vector("moves", moves, errors.size)
    least_error = _positive("least_error", least_error)
    least_move = _positive("least_move", least_move)
    counted = (np.abs(errors) >= least_error) & (np.abs(moves) >= least_move)
    return int(np.count_nonzero(counted & (errors * moves > 0)))


def high_time(times, values, level, start, stop):
    """Time that values spend above level inside [start, stop], with linear crossings."""
    times = _scale("times", times)
    values = _vector("values", values, times.size)
    level, start, stop = _number("level", level), _number("start", start), _number("stop", stop)
    if not start < stop:
        raise MeasureError(f"empty window [{start}, {stop}]")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{times[0]}, {times[-1]}]")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    above = np.interp(grid, times, values) - level
    total = 0.0
    for t0, t1, a0, a1 in zip(grid[:-1], grid[1:], above[:-1], above[1:]):
        if a0 >= 0 and a1 >= 0:
            total += t1 - t0
        elif a0 > 0 or a1 > 0:
            total += (t1 - t0) * max(a0, a1) / abs(a1 - a0)
    return total
