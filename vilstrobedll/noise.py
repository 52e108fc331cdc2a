import math
from pathlib import Path

import numpy as np

from vilstrobedll.measure import MeasureError

GROUPS = ("line", "replica", "interpolator", "converter", "buffer", "adjuster")


def _finite(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name} needs at least {least} values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasureError(f"{name} must be positive and finite, got {value!r}")
    return number


# ngspice binary raw files

def read_raw(path):
    """Vectors of the first plot of a real binary ngspice raw file, by name, with v(...) stripped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) < 3:
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            name = parts[1]
            if name.startswith(("v(", "V(")) and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
        elif line.startswith("Variables:"):
            reading = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2 or points < 1:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# edges

def ancestor(crossings_of, child_time, after=False):
    """The last crossing before child_time, or with after=True the first one after it."""
    times = _finite("crossings", crossings_of)
    if after:
        later = times[times > child_time]
        if later.size == 0:
            raise MeasureError(f"no crossing after {child_time:.4e} s")
        return float(later[0])
    earlier = times[times < child_time]
    if earlier.size == 0:
        raise MeasureError(f"no crossing before {child_time:.4e} s")
    return float(earlier[-1])


def edge_shifts(reference, kicked, expected, tolerance):
    """Kicked minus reference time of the edge nearest each expected time, both within tolerance."""
    reference = _finite("reference edges", reference)
    kicked = _finite("kicked edges", kicked)
    expected = _finite("expected edges", expected)
    tolerance = _positive("tolerance", tolerance)
    shifts = []
    for at in expected:
        pair = []
        for name, edges in (("reference", reference), ("kicked", kicked)):
            nearest = edges[np.argmin(np.abs(edges - at))]
            if abs(nearest - at) > tolerance:
                raise MeasureError(f"the {name} run has no edge within {tolerance:.3e} s of {at:.4e} s")
            pair.append(nearest)
        shifts.append(pair[1] - pair[0])
    return np.array(shifts)


def sensitivities(shifts, charges):
    """Edge shift per coulomb of each kick."""
    shifts = _finite("shifts", shifts)
    charges = _finite("charges", charges, shifts.size)
    if charges.size != shifts.size:
        raise MeasureError(f"{shifts.size} shifts for {charges.size} charges")
    if np.any(charges == 0):
        raise MeasureError("a kick has no charge")
    return shifts / charges


def linearity(full, half):
    """Ratio of the shift of a half-charge kick to half the shift of the full kick, 1 when linear."""
    full = float(full)
    half = float(half)
    if not (math.isfinite(full) and math.isfinite(half)) or full == 0:
        raise MeasureError("the linearity pair has no shift")
    return 2 * half / full


# noise densities

def split_density(frequencies, density):
    """White level, flicker coefficient and exponent of a one-sided density S(f) = W + K / f**alpha.

    The highest frequency gives the white level and the two lowest the flicker slope, each corrected
    for the other in a few passes.
    """
    frequencies = _finite("frequencies", frequencies, 3)
    density = _finite("density", density, frequencies.size)
    if density.size != frequencies.size:
        raise MeasureError(f"{density.size} densities for {frequencies.size} frequencies")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    white = density[-1]
    coefficient, alpha = 0.0, 1.0
    for _ in range(4):
        flicker = density[:2] - white
        if flicker[0] <= 0 or flicker[1] <= 0:
            return float(density[-1]), 0.0, 1.0
        alpha = math.log(flicker[0] / flicker[1]) / math.log(frequencies[1] / frequencies[0])
        alpha = min(max(alpha, 0.5), 1.5)
        coefficient = flicker[1] * frequencies[1] ** alpha
        white = max(density[-1] - coefficient / frequencies[-1] ** alpha, 0.0)
    return float(white), float(coefficient), float(alpha)


# jitter

def cell_widths(times):
    """Width of the time each sample stands for: half the gap to each neighbour, mirrored at the ends."""
    times = _finite("kick times", times, 2)
    if np.any(np.diff(times) <= 0):
        raise MeasureError("kick times must increase")
    gaps = np.diff(times)
    left = np.concatenate(([gaps[0]], gaps))
    right = np.concatenate((gaps, [gaps[-1]]))
    return 0.5 * (left + right)


def white_variance(times, sensitivity, white):
    """Edge variance in s^2 from a one-sided white current density against kick time.

    sigma^2 = 1/2 * integral of h(t)^2 S(t) dt over the samples' cells.
    """
    widths = cell_widths(times)
    sensitivity = _finite("sensitivity", sensitivity, widths.size)
    white = _finite("white density", white, widths.size)
    if sensitivity.size != widths.size or white.size != widths.size:
        raise MeasureError("sensitivity and density need one value per kick time")
    if np.any(white < 0):
        raise MeasureError("a white density is negative")
    return float(0.5 * np.sum(widths * sensitivity ** 2 * white))


def transfer(times, sensitivity, coefficient, frequencies):
    """|H(f)|^2 of the edge shift for a flicker source whose coefficient varies with kick time."""
    widths = cell_widths(times)
    times = np.asarray(times, dtype=float)
    sensitivity = _finite("sensitivity", sensitivity, widths.size)
    coefficient = _finite("flicker coefficient", coefficient, widths.size)
    if np.any(coefficient < 0):
        raise MeasureError("a flicker coefficient is negative")
    frequencies = _finite("frequencies", frequencies)
    weights = widths * sensitivity * np.sqrt(coefficient)
    phase = np.exp(-2j * np.pi * np.outer(frequencies, times))
    return np.abs(phase @ weights) ** 2


def flicker_variance(times, sensitivity, coefficient, alpha, low, high, points=400):
    """Edge variance in s^2 from flicker noise K(t) / f**alpha, integrated from low to high."""
    low = _positive("low frequency", low)
    high = _positive("high frequency", high)
    if high <= low:
        raise MeasureError("the flicker band is empty")
    alpha = _positive("alpha", alpha)
    frequencies = np.geomspace(low, high, points)
    spectrum = transfer(times, sensitivity, coefficient, frequencies) / frequencies ** alpha
    return float(np.trapezoid(spectrum, frequencies))


def phase_noise_dbc(period, white_variance_s2, flicker_spectra, frequencies):
    """Single-sideband phase noise in dBc/Hz of edges whose time error has the given white
    variance per edge and flicker density (s^2/Hz at each frequency), up to half the edge rate."""
    period = _positive("period", period)
    frequencies = _finite("frequencies", frequencies)
    if np.any(frequencies <= 0) or np.any(frequencies > 0.5 / period):
        raise MeasureError("offsets must lie between 0 and half the clock frequency")
    if white_variance_s2 < 0:
        raise MeasureError("a variance is negative")
    density = np.full(frequencies.size, 2 * period * white_variance_s2)
    for spectrum in flicker_spectra:
        density = density + _finite("flicker spectrum", spectrum, frequencies.size)
    ssb = 0.5 * (2 * np.pi / period) ** 2 * density
    if np.any(ssb <= 0):
        raise MeasureError("a phase noise density is not positive")
    return 10 * np.log10(ssb)


def total_rms(variances):
    """Root of the sum of uncorrelated variances."""
    values = _finite("variances", list(variances))
    if np.any(values < 0):
        raise MeasureError("a variance is negative")
    return float(math.sqrt(values.sum()))


def largest(shares):
    """Name and value of the largest entry of a mapping."""
    if not shares:
        raise MeasureError("no shares")
    for name, value in shares.items():
        if not math.isfinite(value):
            raise MeasureError(f"share {name} is not finite")
    name = max(shares, key=lambda key: shares[key])
    return name, float(shares[name])


def loop_bandwidth(pump_current, delay_gain, capacitance, frequency):
    """Core loop bandwidth beta * fin / 2 pi, with beta = Icp * K_DL / C."""
    beta = _positive("pump current", pump_current) * _positive("delay gain", delay_gain) \
        / _positive("capacitance", capacitance)
    return beta * _positive("frequency", frequency) / (2 * math.pi), beta


def static_gain(shifts, voltages):
    """Least-squares edge shift per volt of a slow node, from its excursions at the edges it moved."""
    shifts = _finite("shifts", shifts)
    voltages = _finite("voltages", voltages, shifts.size)
    if voltages.size != shifts.size:
        raise MeasureError(f"{shifts.size} shifts for {voltages.size} voltages")
    energy = float(np.sum(voltages ** 2))
    if energy == 0:
        raise MeasureError("the kicked node did not move")
    return float(np.sum(shifts * voltages) / energy)


def band_integral(frequencies, density, low, high, points=400):
    """Integral of a density from low to high, interpolated on log scales between the given points."""
    frequencies = _finite("frequencies", frequencies, 2)
    density = _finite("density", density, frequencies.size)
    if density.size != frequencies.size:
        raise MeasureError(f"{density.size} densities for {frequencies.size} frequencies")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise MeasureError("a noise density is not positive")
    low = _positive("low frequency", low)
    high = _positive("high frequency", high)
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"the band {low:.3g} to {high:.3g} Hz lies outside the simulated frequencies")
    grid = np.geomspace(low, high, points)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))
    return float(np.trapezoid(values, grid))


def density_at(frequencies, density, at):
    """A density interpolated on log scales at the given frequencies."""
    frequencies = _finite("frequencies", frequencies, 2)
    density = _finite("density", density, frequencies.size)
    at = _finite("offsets", at)
    if np.any(density <= 0):
        raise MeasureError("a noise density is not positive")
    if at.min() < frequencies[0] or at.max() > frequencies[-1]:
        raise MeasureError("an offset lies outside the simulated frequencies")
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(density)))
