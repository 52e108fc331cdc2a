import numpy as np

from vilstrobedll.measure import MeasureError, _number, _scale, _vector


def _wrap(values, period):
    return (np.asarray(values, dtype=float) + period / 2) % period - period / 2


def bracket_excursions(edges, updates, codes, settled, period, stop):
    """Distance of every edge in [updates[0], stop) outside the settled edges of its two codes.

    codes[0] holds before updates[0] and codes[i + 1] from updates[i] on, so an
    edge after updates[i] is judged against codes[i] and codes[i + 1]. settled
    maps each code to one or more settled edge times, taken modulo period. The
    result is 0 for an edge inside its bracket. Every period of the window must
    hold exactly one edge.
    """
    edges = _scale("edges", edges, least=1)
    updates = _scale("updates", updates, least=1)
    period = _number("period", period)
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    stop = _number("stop", stop)
    if not stop > updates[-1]:
        raise MeasureError(f"stop {stop} is not after the last update {updates[-1]}")
    if not isinstance(codes, (list, tuple, np.ndarray)) or len(codes) != updates.size + 1:
        raise MeasureError(f"need {updates.size + 1} codes for {updates.size} updates")
    if not isinstance(settled, dict):
        raise MeasureError("settled must map each code to its settled edges")
    for code in codes:
        if code not in settled:
            raise MeasureError(f"no settled edge for code {code}")
    settled = {code: _vector(f"settled edges of code {code}", np.atleast_1d(settled[code])) for code in set(codes)}

    checked = edges[(edges >= updates[0]) & (edges < stop)]
    if checked.size == 0:
        raise MeasureError(f"no edge in [{updates[0]}, {stop})")
    gaps = np.diff(np.concatenate(([updates[0]], checked, [stop])))
    wrong = np.abs(gaps - period) > period / 4
    wrong[[0, -1]] = gaps[[0, -1]] > 1.25 * period
    if np.any(wrong):
        where = checked[min(np.argmax(wrong), checked.size - 1)]
        raise MeasureError(f"an edge is missing or extra near {where}")

    segment = np.searchsorted(updates, checked, side="right") - 1
    excursions = np.zeros(checked.size)
    for index, (edge, i) in enumerate(zip(checked, segment)):
        phases = np.concatenate((settled[codes[i]], settled[codes[i + 1]]))
        reference = phases[0]
        bracket = _wrap(phases - reference, period)
        offset = _wrap(edge - reference, period)
        excursions[index] = max(bracket.min() - offset, offset - bracket.max(), 0.0)
    return excursions


def edges_outside(excursions, tolerance):
    """Count of excursions beyond tolerance, and the largest excursion (0 for none)."""
    excursions = _vector("excursions", excursions)
    tolerance = _number("tolerance", tolerance)
    if tolerance < 0 or np.any(excursions < 0):
        raise MeasureError("tolerance and excursions must not be negative")
    return int(np.count_nonzero(excursions > tolerance)), float(excursions.max())
