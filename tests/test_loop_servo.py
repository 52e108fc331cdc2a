import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from vilstrobedll.measure import MeasureError  # noqa: E402

PERIOD = 1.25e-9
WINDOW = (8 * PERIOD, 24 * PERIOD)


def servo_waves(time_constants, ripples, final=0.02, cycles=24):
    """Corrections that decay from 0.2 V to final, with a ripple at the input period that the cycle
    averages remove and a wander at a sixteenth of it that they keep, split over control and mirror."""
    t = np.linspace(0.0, cycles * PERIOD, cycles * 200 + 1)
    waves = {"time": t}
    for servo, (tau, ripple) in enumerate(zip(time_constants, ripples)):
        node = loop.SERVO_NODE.format(servo)
        correction = (final + (0.2 - final) * np.exp(-t / tau) + 0.05 * np.sin(2 * np.pi * t / PERIOD)
                      + ripple / 2 * np.sin(2 * np.pi * t / (16 * PERIOD)))
        waves[f"v({node}.control)"] = 1.0 + correction / 2
        waves[f"v({node}.mirror)"] = 1.0 - correction / 2
    return waves


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("slow", [0, 6])
def test_servo_report_takes_the_slowest_servo_and_the_largest_ripple(capsys, slow):
    taus = [0.5 * PERIOD] * loop.SERVOS
    taus[slow] = 2 * PERIOD
    ripples = [0.001] * loop.SERVOS
    ripples[loop.SERVOS - 1 - slow] = 0.004
    loop.servo_report(servo_waves(taus, ripples), PERIOD, WINDOW)
    result = figures(capsys.readouterr().out)

    # 0.18 V exp(-t / 2T) falls under 3 mV after 8.2 cycles, so cycle 9 is the last outside
    assert result["servo_settle_ns"] == pytest.approx(9 * PERIOD * 1e9, abs=1e-3)
    assert result["servos_unsettled"] == 0
    # averaging over a cycle and sixteen samples a wander period take about 2.5% off its 4 mV
    assert result["servo_ripple_mv"] == pytest.approx(3.9, abs=0.1)


def test_servo_report_counts_a_servo_still_moving_at_the_window_end(capsys):
    taus = [0.5 * PERIOD] * loop.SERVOS
    taus[3] = 40 * PERIOD
    loop.servo_report(servo_waves(taus, [0.001] * loop.SERVOS), PERIOD, WINDOW)
    result = figures(capsys.readouterr().out)
    assert result["servos_unsettled"] == 1
    assert result["servo_settle_ns"] == pytest.approx(WINDOW[1] * 1e9, abs=1e-6)


def test_servo_report_fails_on_a_record_shorter_than_the_window():
    waves = servo_waves([0.5 * PERIOD] * loop.SERVOS, [0.001] * loop.SERVOS)
    with pytest.raises(MeasureError):
        loop.servo_report(waves, PERIOD, (8 * PERIOD, 30 * PERIOD))


def test_servo_report_fails_on_a_missing_servo():
    waves = servo_waves([0.5 * PERIOD] * loop.SERVOS, [0.001] * loop.SERVOS)
    del waves[f"v({loop.SERVO_NODE.format(5)}.mirror)"]
    with pytest.raises(KeyError):
        loop.servo_report(waves, PERIOD, WINDOW)


def test_input_pair_starts_balanced_and_the_reference_does_not():
    edges = loop.clock_edges(PERIOD, 4, PERIOD)
    for invert in (True, False):
        balanced = loop.pwl_clock("v", "n", edges, PERIOD, 1.8, 60e-12, invert, balanced_start=True)
        plain = loop.pwl_clock("v", "n", edges, PERIOD, 1.8, 60e-12, invert)
        points = balanced.split("pwl(")[1].rstrip(")").split()
        assert points[:4] == ["0.000p", "0.9", "1220.000p", "0.9"]
        assert points[5] == ("0" if invert else "1.8")
        # after the first edge the two sources are the same
        assert balanced.split("1280.000p")[1] == plain.split("1280.000p")[1]
        assert plain.split("pwl(")[1].split()[1] == ("1.8" if invert else "0")


def test_servo_ripple_leaves_out_the_settling(capsys):
    taus = [0.5 * PERIOD] * loop.SERVOS
    taus[2] = 3 * PERIOD
    loop.servo_report(servo_waves(taus, [0.0] * loop.SERVOS, cycles=40), PERIOD, (8 * PERIOD, 40 * PERIOD))
    result = figures(capsys.readouterr().out)

    # 0.18 V exp(-t / 3T) is 12 mV at cycle 8 and near 3 mV at cycle 12; the whole window's spread is
    # 10 mV, the spread after settling under 3 mV
    assert 11 * PERIOD * 1e9 <= result["servo_settle_ns"] <= 13 * PERIOD * 1e9
    assert result["servo_ripple_mv"] < 3.0
