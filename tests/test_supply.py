import numpy as np
import pytest

from vilstrobedll.measure import MeasureError, paired_offsets, ripple_jitter_pp, tone_amplitude

NS = 1e-9
PS = 1e-12
PERIOD = 1.25 * NS
RIPPLE_HZ = 10e6
RIPPLE_PERIOD = 1 / RIPPLE_HZ
REFERENCE = PERIOD * (1 + np.arange(400)) + 389 * PS


def modulated(amplitude, offset=4 * PS, phase=0.0):
    return REFERENCE + offset + amplitude * np.sin(2 * np.pi * RIPPLE_HZ * REFERENCE + phase)


# paired_offsets

def test_paired_offsets_known_pattern():
    pattern = np.resize(np.array([3.0, -2.0, 5.0, -1.0]) * PS, REFERENCE.size)
    offsets = paired_offsets(REFERENCE + pattern, REFERENCE, PERIOD, 10 * PERIOD, 18 * PERIOD)
    np.testing.assert_allclose(offsets, np.resize([-2.0, 5.0, -1.0, 3.0], 8) * PS, atol=1e-6 * PS)


def test_paired_offsets_sign_follows_late_output():
    late = paired_offsets(REFERENCE + 0.3 * PERIOD, REFERENCE, PERIOD, 20 * NS, 100 * NS)
    early = paired_offsets(REFERENCE - 0.3 * PERIOD, REFERENCE, PERIOD, 20 * NS, 100 * NS)
    np.testing.assert_allclose(late, 0.3 * PERIOD, atol=1e-6 * PS)
    np.testing.assert_allclose(early, -0.3 * PERIOD, atol=1e-6 * PS)


def test_paired_offsets_swapped_inputs_change_sign():
    output = modulated(5 * PS, offset=40 * PS)
    forward = paired_offsets(output, REFERENCE, PERIOD, 20 * NS, 220 * NS)
    backward = paired_offsets(REFERENCE, output, PERIOD, 20 * NS, 220 * NS)
    assert np.mean(forward) == pytest.approx(40 * PS, abs=0.1 * PS)
    assert np.mean(backward) == pytest.approx(-40 * PS, abs=0.1 * PS)


def test_paired_offsets_take_the_edge_within_half_a_period():
    offsets = paired_offsets(REFERENCE + 0.7 * PERIOD, REFERENCE, PERIOD, 20 * NS, 100 * NS)
    np.testing.assert_allclose(offsets, -0.3 * PERIOD, atol=1e-6 * PS)


def test_paired_offsets_missing_edge_raises():
    output = np.delete(modulated(5 * PS), 100)
    with pytest.raises(MeasureError, match="0 edges"):
        paired_offsets(output, REFERENCE, PERIOD, 20 * NS, 220 * NS)


def test_paired_offsets_doubled_edge_raises():
    output = np.sort(np.append(modulated(5 * PS), REFERENCE[100] + 0.4 * PERIOD))
    with pytest.raises(MeasureError, match="2 edges"):
        paired_offsets(output, REFERENCE, PERIOD, 20 * NS, 220 * NS)


def test_paired_offsets_missing_reference_edge_raises():
    with pytest.raises(MeasureError, match="one period apart"):
        paired_offsets(modulated(5 * PS), np.delete(REFERENCE, 100), PERIOD, 20 * NS, 220 * NS)


def test_paired_offsets_reference_stopping_early_raises():
    with pytest.raises(MeasureError, match="do not fill"):
        paired_offsets(modulated(5 * PS), REFERENCE[:150], PERIOD, 20 * NS, 220 * NS)


def test_paired_offsets_output_stopping_early_raises():
    with pytest.raises(MeasureError):
        paired_offsets(modulated(5 * PS)[:150], REFERENCE, PERIOD, 20 * NS, 220 * NS)


@pytest.mark.parametrize(
    "arguments",
    [
        (REFERENCE, REFERENCE, PERIOD, 600 * NS, 700 * NS),
        (REFERENCE, REFERENCE, PERIOD, 100 * NS, 20 * NS),
        (REFERENCE, REFERENCE, 0.0, 20 * NS, 100 * NS),
        ([], REFERENCE, PERIOD, 20 * NS, 100 * NS),
        (REFERENCE[::-1], REFERENCE, PERIOD, 20 * NS, 100 * NS),
        (np.append(REFERENCE, np.nan), REFERENCE, PERIOD, 20 * NS, 100 * NS),
        (REFERENCE, "edges", PERIOD, 20 * NS, 100 * NS),
    ],
)
def test_paired_offsets_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        paired_offsets(*arguments)


# ripple_jitter_pp

@pytest.mark.parametrize("amplitude", [3 * PS, 6 * PS])
def test_ripple_jitter_is_twice_the_modulation(amplitude):
    jitter = ripple_jitter_pp(modulated(amplitude), REFERENCE, PERIOD, 100 * NS, 300 * NS, RIPPLE_PERIOD)
    assert jitter == pytest.approx(2 * amplitude, rel=0.01)


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_ripple_jitter_either_order(phase):
    jitter = ripple_jitter_pp(modulated(6 * PS, phase=phase), REFERENCE, PERIOD, 100 * NS, 300 * NS,
                              RIPPLE_PERIOD)
    assert jitter == pytest.approx(12 * PS, rel=0.01)


def test_ripple_jitter_ignores_a_constant_offset():
    near = ripple_jitter_pp(modulated(6 * PS, offset=0.0), REFERENCE, PERIOD, 100 * NS, 300 * NS, RIPPLE_PERIOD)
    far = ripple_jitter_pp(modulated(6 * PS, offset=-300 * PS), REFERENCE, PERIOD, 100 * NS, 300 * NS,
                           RIPPLE_PERIOD)
    assert near == pytest.approx(far, rel=1e-9)


def test_ripple_jitter_sees_a_single_outlier():
    output = modulated(0.0)
    output[180] += 9 * PS
    jitter = ripple_jitter_pp(output, REFERENCE, PERIOD, 100 * NS, 300 * NS, RIPPLE_PERIOD)
    assert jitter == pytest.approx(9 * PS, rel=1e-6)


def test_ripple_jitter_window_shorter_than_two_periods_raises():
    with pytest.raises(MeasureError, match="shorter"):
        ripple_jitter_pp(modulated(6 * PS), REFERENCE, PERIOD, 100 * NS, 299 * NS, RIPPLE_PERIOD)


def test_ripple_jitter_missing_edge_raises():
    with pytest.raises(MeasureError):
        ripple_jitter_pp(np.delete(modulated(6 * PS), 200), REFERENCE, PERIOD, 100 * NS, 300 * NS, RIPPLE_PERIOD)


@pytest.mark.parametrize("ripple_period", [0.0, -RIPPLE_PERIOD, np.nan, "slow"])
def test_ripple_jitter_bad_ripple_period_raises(ripple_period):
    with pytest.raises(MeasureError):
        ripple_jitter_pp(modulated(6 * PS), REFERENCE, PERIOD, 100 * NS, 300 * NS, ripple_period)


# tone_amplitude

def test_tone_amplitude_known_answer_on_uneven_samples():
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(250 * NS, 450 * NS, 3000))
    values = 1.8 + 0.020 * np.sin(2 * np.pi * RIPPLE_HZ * (t - 250 * NS)) + 0.005 * np.sin(2 * np.pi * 50e6 * t)
    assert tone_amplitude(t, values, RIPPLE_HZ) == pytest.approx(0.020, rel=0.01)


@pytest.mark.parametrize("amplitude", [3 * PS, 6 * PS])
def test_tone_amplitude_of_modulated_edges(amplitude):
    inside = (REFERENCE >= 100 * NS) & (REFERENCE < 300 * NS)
    offsets = modulated(amplitude, phase=1.0)[inside] - REFERENCE[inside]
    assert tone_amplitude(REFERENCE[inside], offsets, RIPPLE_HZ) == pytest.approx(amplitude, rel=1e-6)


def test_tone_amplitude_other_frequency_is_small():
    t = np.linspace(0, 200 * NS, 2001)
    values = 0.020 * np.sin(2 * np.pi * 25e6 * t)
    assert tone_amplitude(t, values, RIPPLE_HZ) < 0.001 * 0.020


@pytest.mark.parametrize(
    "arguments",
    [
        (np.linspace(0, 90 * NS, 101), np.zeros(101), RIPPLE_HZ),
        (np.linspace(0, 200 * NS, 101), np.zeros(100), RIPPLE_HZ),
        (np.linspace(0, 200 * NS, 3), np.zeros(3), RIPPLE_HZ),
        (np.linspace(0, 200 * NS, 101), np.full(101, np.nan), RIPPLE_HZ),
        (np.linspace(0, 200 * NS, 101), np.zeros(101), 0.0),
        (np.linspace(200 * NS, 0, 101), np.zeros(101), RIPPLE_HZ),
    ],
)
def test_tone_amplitude_bad_input_raises(arguments):
    with pytest.raises(MeasureError):
        tone_amplitude(*arguments)
