import dataclasses
import math

import numpy as np
import pytest

from vilstrobedll import model, modelbench
from vilstrobedll.model import Loop, LoopParameters, ModelError

FIN = 800e6
PERIOD = 1 / FIN
KDL = 1e-9
PUMP = 250e-6
CAPACITANCE = 1.25e-12


def linear_parameters(**changes):
    """A line of exactly 1 ns/V in every band, so beta = 250 uA x 1 ns/V / 1.25 pF = 0.2."""
    vctrl = [0.4, 0.7, 1.0, 1.3]
    bands = {band: (vctrl, [PERIOD / 2 + (band - 1) * 100e-12 + KDL * (v - 0.8) for v in vctrl])
             for band in range(4)}
    values = dict(fin_hz=FIN, band_delay=bands, pump_up=PUMP, pump_down=PUMP, capacitance=CAPACITANCE,
                  offset_charge=0.0, v_lo=0.5, v_hi=1.1, v_quarter=0.95, v_preset=0.5, v_min=0.3, v_max=1.5,
                  interpolator_edges=[k * PERIOD / 192 for k in range(33)], interpolator_hz=FIN,
                  detector_flip=0.0, path_delay=0.0, output_offset=0.0, noise_rms=0.0)
    values.update(changes)
    return LoopParameters(**values)


def core_errors(parameters, vctrl, cycles):
    loop = Loop(parameters, seed=1)
    loop.vctrl, loop.band, loop.armed = vctrl, 1, True
    errors = []
    for _ in range(cycles):
        errors.append(PERIOD / 2 - loop.line_delay())
        loop.core_cycle(preset=False, pfd_en=True)
    return np.array(errors)


# core

def test_core_error_shrinks_by_one_minus_beta_each_cycle():
    parameters = linear_parameters()
    assert parameters.beta(1) == pytest.approx(0.2, rel=1e-6)
    errors = core_errors(parameters, 0.7, 12)
    assert errors[0] == pytest.approx(100e-12, rel=1e-6)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(11, 0.8), rel=1e-6)
    assert errors[-1] == pytest.approx(100e-12 * 0.8 ** 11, rel=1e-6)


def test_core_error_shrinks_from_the_slow_side_too():
    errors = core_errors(linear_parameters(), 0.95, 6)
    assert errors[0] == pytest.approx(-150e-12, rel=1e-6)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(5, 0.8), rel=1e-6)


def test_doubled_capacitance_halves_beta():
    doubled = linear_parameters(capacitance=2 * CAPACITANCE)
    assert doubled.beta(1) == pytest.approx(0.1, rel=1e-6)
    errors = core_errors(doubled, 0.7, 4)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(3, 0.9), rel=1e-6)


def test_up_and_down_currents_act_on_their_own_side():
    parameters = linear_parameters(pump_down=2 * PUMP)
    rising = core_errors(parameters, 0.7, 3)
    falling = core_errors(parameters, 0.95, 3)
    assert rising[1] / rising[0] == pytest.approx(0.8, rel=1e-6)
    assert falling[1] / falling[0] == pytest.approx(0.6, rel=1e-6)


def test_offset_charge_moves_the_lock_point():
    charge = 10e-15
    loop = Loop(linear_parameters(offset_charge=charge), seed=1)
    loop.vctrl, loop.band, loop.armed = 0.8, 1, True
    for _ in range(200):
        loop.core_cycle(preset=False, pfd_en=True)
    # in lock the pump takes back the offset each cycle: Icp (T/2 - D) = -q_off
    assert PERIOD / 2 - loop.line_delay() == pytest.approx(-charge / PUMP, rel=1e-3)
    assert loop.vctrl == pytest.approx(loop.parameters.lock_vctrl(1), abs=1e-6)
    assert linear_parameters().lock_vctrl(1) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("start, end, limit", [(200e-12, 310e-12, 1.5), (700e-12, 810e-12, 0.3)])
def test_vctrl_clamps_at_the_pump_compliance(start, end, limit):
    bands = {band: ([0.4, 1.5], [start, end]) for band in range(4)}
    loop = Loop(linear_parameters(band_delay=bands), seed=1)
    loop.vctrl, loop.band, loop.armed = 0.9, 2, True
    for _ in range(50):
        loop.core_cycle(preset=False, pfd_en=True)
    assert loop.vctrl == limit


def test_a_line_between_one_and_two_periods_locks_at_three_halves():
    vctrl = [0.4, 1.3]
    bands = {band: (vctrl, [1.2 * PERIOD + KDL * (v - 0.4) for v in vctrl]) for band in range(4)}
    loop = Loop(linear_parameters(band_delay=bands), seed=1)
    loop.vctrl, loop.band, loop.armed = 0.5, 0, True
    for _ in range(200):
        loop.core_cycle(preset=False, pfd_en=True)
    assert loop.line_delay() == pytest.approx(1.5 * PERIOD, rel=1e-6)


def test_preset_holds_and_the_pfd_skips_its_two_arming_cycles():
    loop = Loop(linear_parameters(), seed=1)
    loop.vctrl = 1.0
    loop.control_period(1, True, True, 1, 1, 0)
    assert loop.vctrl == 0.5
    first = loop.vctrl
    loop.control_period(1, False, True, 1, 1, 0)
    # six pumped cycles, not eight or seven
    expected = 0.8 + (first - 0.8) * 0.8 ** 6
    assert loop.vctrl == pytest.approx(expected, rel=1e-6)
    loop.control_period(1, False, True, 1, 1, 0)
    assert loop.vctrl == pytest.approx(0.8 + (first - 0.8) * 0.8 ** 14, rel=1e-6)


def test_window_flags_follow_vctrl_as_sampled_at_the_period_start():
    loop = Loop(linear_parameters(), seed=1)
    for vctrl, flags in ((0.45, (False, True, False)), (0.8, (False, False, False)),
                         (1.0, (False, False, True)), (1.15, (True, False, True))):
        loop.vctrl = vctrl
        assert loop.window() == flags
        _, hi, lo, quarter = loop.control_period(1, False, False, 1, 1, 0)
        assert (hi, lo, quarter) == flags
    below = Loop(linear_parameters(quarter_above=False), seed=1)
    below.vctrl = 0.8
    assert below.window()[2] is True


# peripheral

def test_output_phase_rises_one_step_per_position_around_the_circle():
    loop = Loop(linear_parameters(), seed=1)
    loop.vctrl, loop.band = 0.8, 1
    phases = np.array([loop.output_phase(*modelbench.code(p)) for p in range(192)])
    steps = np.diff(np.append(phases, phases[0] + PERIOD))
    assert steps == pytest.approx(np.full(192, PERIOD / 192), abs=1e-16)


def test_measured_steps_set_the_interpolation():
    edges = [k * PERIOD / 192 for k in range(33)]
    edges[1:16] = [e + 2e-12 for e in edges[1:16]]
    loop = Loop(linear_parameters(interpolator_edges=edges), seed=1)
    loop.vctrl, loop.band = 0.8, 1
    assert loop.output_phase(*modelbench.code(1)) - loop.output_phase(*modelbench.code(0)) == \
        pytest.approx(PERIOD / 192 + 2e-12, abs=1e-16)
    # the odd interval uses its own half of the measured edges
    assert loop.output_phase(*modelbench.code(17)) - loop.output_phase(*modelbench.code(16)) == \
        pytest.approx(PERIOD / 192, abs=1e-16)


def test_swapped_selects_show_in_the_output_phase():
    loop = Loop(linear_parameters(), seed=1)
    loop.vctrl, loop.band = 0.8, 1
    even, odd, therm = modelbench.code(20)
    right = loop.output_phase(even, odd, therm)
    wrong = loop.output_phase(even, odd, (~therm) & 0xFFFF)
    assert abs(wrong - right) > 5 * PERIOD / 192
    with pytest.raises(ModelError):
        loop.output_phase(0, 0, therm)


@pytest.mark.parametrize("flip, late, early", [(-5e-12, 96e-12, 94e-12), (5e-12, 106e-12, 104e-12)])
def test_decision_is_late_when_fb_follows_the_flip_point(flip, late, early):
    loop = Loop(linear_parameters(detector_flip=flip), seed=1)
    loop.reference_delay = 100e-12
    assert loop.decision(late)
    assert not loop.decision(early)


def test_decision_wraps_around_the_period():
    loop = Loop(linear_parameters(), seed=1)
    loop.reference_delay = 10e-12
    assert not loop.decision(PERIOD - 10e-12)
    assert loop.decision(PERIOD + 20e-12)


def test_detector_noise_has_its_stated_rms_and_a_fixed_seed():
    parameters = linear_parameters(noise_rms=2e-12)
    draws = []
    for _ in range(2):
        loop = Loop(parameters, seed=3)
        draws.append([loop.decision(0.5e-12) for _ in range(4000)])
    assert draws[0] == draws[1]
    share_late = np.mean(draws[0])
    # P(w > -0.5 ps) for 2 ps rms is 0.599; for 1 ps rms it would be 0.691
    assert share_late == pytest.approx(0.599, abs=0.03)


def test_parameters_round_trip_and_reject_bad_samples():
    parameters = linear_parameters()
    again = LoopParameters.from_json(parameters.to_json())
    assert again.beta(1) == pytest.approx(parameters.beta(1))
    bands = dict(parameters.band_delay)
    bands[2] = ([0.4, 0.7, 1.0], [500e-12, 480e-12, 600e-12])
    with pytest.raises(ModelError):
        dataclasses.replace(parameters, band_delay=bands)
    with pytest.raises(ModelError):
        dataclasses.replace(parameters, v_quarter=1.2)
    with pytest.raises(ModelError):
        dataclasses.replace(parameters, interpolator_edges=parameters.interpolator_edges[:32])
    with pytest.raises(ModelError):
        dataclasses.replace(parameters, interpolator_edges=parameters.interpolator_edges[::-1])
    dipped = list(parameters.interpolator_edges)
    dipped[5] = dipped[3]
    assert dataclasses.replace(parameters, interpolator_edges=dipped).step_fractions()[0][5] < \
        dataclasses.replace(parameters, interpolator_edges=dipped).step_fractions()[0][4]


def test_nominal_parameters_give_a_beta_inside_the_budget():
    parameters = model.nominal_parameters(800e6)
    betas = [parameters.beta(band) for band in range(4) if parameters.lock_vctrl(band) is not None]
    assert betas and all(0.1 <= b <= 0.35 for b in betas)


def test_nominal_parameters_set_quarter_towards_slow():
    loop = Loop(model.nominal_parameters(800e6), seed=1)
    quarter = loop.parameters.v_quarter
    loop.vctrl = quarter + 0.01
    assert loop.window() == (False, False, True)
    loop.vctrl = quarter - 0.01
    assert loop.window() == (False, False, False)


# taps' high time

def settled_loop(parameters, cycles=200):
    loop = Loop(parameters, seed=1)
    loop.vctrl, loop.band, loop.armed = 0.7, 1, True
    for _ in range(cycles):
        loop.core_cycle(preset=False, pfd_en=True)
    return loop


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_input_duty_moves_phase_6_and_the_lock_delay(duty):
    parameters = linear_parameters(tap_high=duty * PERIOD)
    loop = settled_loop(parameters)
    offset = (duty - 0.5) * PERIOD
    assert loop.line_delay() == pytest.approx(PERIOD / 2 - offset, abs=1e-16)
    assert parameters.lock_vctrl(1) == pytest.approx(0.8 - offset / KDL, abs=1e-9)
    assert loop.line_phase(6) == pytest.approx(PERIOD / 2 + offset, abs=1e-16)
    assert loop.line_phase(5) == pytest.approx(5 * (PERIOD / 2 - offset) / 6, abs=1e-16)
    assert loop.line_phase(11) == pytest.approx(duty * PERIOD + 5 * (PERIOD / 2 - offset) / 6, abs=1e-16)
    assert loop.line_phase(12) == pytest.approx(PERIOD, abs=1e-16)


def test_47_percent_is_3_percent_of_the_period_on_phase_6_and_the_lock():
    today = settled_loop(linear_parameters())
    duty = settled_loop(linear_parameters(tap_high=0.47 * PERIOD))
    assert (duty.line_phase(6) - today.line_phase(6)) / PERIOD == pytest.approx(-0.03, abs=1e-9)
    assert (duty.line_delay() - today.line_delay()) / PERIOD == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("fin_hz", [FIN, 700e6, 600e6 * 1.01 ** 7])
def test_half_the_period_reproduces_todays_numbers(fin_hz):
    today, half = linear_parameters(), linear_parameters(tap_high=PERIOD / 2)
    loops = []
    for parameters in (today, half):
        loop = Loop(parameters, seed=1)
        loop.fin_hz, loop.vctrl, loop.band, loop.armed = fin_hz, 0.7, 1, True
        for _ in range(40):
            loop.core_cycle(preset=False, pfd_en=True)
        loops.append(loop)
    assert loops[0].vctrl == loops[1].vctrl
    assert [loops[0].line_phase(k) for k in range(13)] == [loops[1].line_phase(k) for k in range(13)]
    assert today.lock_vctrl(1, fin_hz) == half.lock_vctrl(1, fin_hz)
    assert loops[0].line_phase(6) == 0.5 / fin_hz
    assert loops[0].line_phase(12) == 1 / fin_hz


def test_half_the_period_keeps_the_nominal_output_phases():
    today = Loop(model.nominal_parameters(800e6), seed=1)
    half = Loop(dataclasses.replace(model.nominal_parameters(800e6), tap_high=0.5 / 800e6), seed=1)
    for loop in (today, half):
        loop.vctrl, loop.band = 0.7, 2
    codes = [modelbench.code(p) for p in range(192)]
    assert [today.output_phase(*c) for c in codes] == [half.output_phase(*c) for c in codes]


def test_tap_high_keeps_its_share_of_the_period_at_another_frequency():
    loop = Loop(linear_parameters(tap_high=0.47 * PERIOD), seed=1)
    loop.fin_hz = 700e6
    assert loop.tap_high == pytest.approx(0.47 / 700e6, rel=1e-12)
    assert loop.line_phase(6) == pytest.approx(0.47 / 700e6, rel=1e-12)


@pytest.mark.parametrize("tap_high", [0.0, -0.1 * PERIOD, PERIOD, 1.5 * PERIOD, float("nan"), float("inf")])
def test_tap_high_outside_the_period_is_rejected(tap_high):
    with pytest.raises(ModelError):
        linear_parameters(tap_high=tap_high)


def test_tap_high_survives_the_json_round_trip():
    parameters = linear_parameters(tap_high=0.47 * PERIOD)
    assert LoopParameters.from_json(parameters.to_json()).tap_high == parameters.tap_high
    assert LoopParameters.from_json(linear_parameters().to_json()).tap_high is None


# comparison with the transistor loop

def step_trace(relock_updates, shift, phase=0, length=40, step_update=16):
    """Positions dithering by one step that jump by shift steps relock_updates updates after the step."""
    records = []
    for k in range(length):
        moved = shift if k >= step_update + relock_updates else 0
        records.append((k * 10e-9, 127 + moved + (k + phase) % 2, 126 + moved))
    return records


def test_out_of_phase_dither_gives_no_code_shift_error():
    first = step_trace(4, 9, phase=0)
    second = step_trace(4, 9, phase=1)
    assert model.relock_and_shift(first, 160e-9)[1] == pytest.approx(9.0)
    assert model.model_error_pct(first, second, 160e-9) == pytest.approx(0.0, abs=1e-9)


def test_a_relock_twice_as_slow_gives_100_percent():
    fast, slow = step_trace(4, 9), step_trace(8, 9)
    assert model.relock_and_shift(fast, 160e-9)[0] == pytest.approx(40e-9)
    assert model.relock_and_shift(slow, 160e-9)[0] == pytest.approx(80e-9)
    assert model.model_error_pct(slow, fast, 160e-9) == pytest.approx(100.0)
    assert model.model_error_pct(fast, slow, 160e-9) == pytest.approx(50.0)


def test_eight_record_means_on_a_trace_ended_after_relock():
    # the CI loop run ends eight records after relock: 16 records from the step on
    first = step_trace(4, 9, phase=0, length=32)
    second = step_trace(4, 9, phase=1, length=32)
    assert model.model_error_pct(first, second, 160e-9, window=8) == pytest.approx(0.0, abs=1e-9)
    slow = step_trace(8, 9, length=40)
    assert model.model_error_pct(slow, first, 160e-9, window=8) == pytest.approx(100.0)
    with pytest.raises(ModelError):
        model.model_error_pct(first[:28], second[:28], 160e-9)


def test_a_smaller_code_shift_shows():
    assert model.model_error_pct(step_trace(4, 6), step_trace(4, 9), 160e-9) >= 33.0


def test_comparison_rejects_short_or_unordered_traces():
    with pytest.raises(ModelError):
        model.model_error_pct(step_trace(4, 9)[:20], step_trace(4, 9), 160e-9)
    shuffled = step_trace(4, 9)
    shuffled[5], shuffled[6] = shuffled[6], shuffled[5]
    with pytest.raises(ModelError):
        model.model_error_pct(shuffled, step_trace(4, 9), 160e-9)
    with pytest.raises(ModelError):
        model.model_error_pct(step_trace(4, 9), [(k * 10e-9, 127, 126) for k in range(40)], 160e-9)


def test_sweep_frequencies_cover_the_range_in_one_percent_steps():
    values = modelbench.sweep_frequencies()
    assert values[0] == 600e6 and values[-1] == 800e6
    ratios = np.array(values[1:-1]) / np.array(values[:-2])
    assert ratios == pytest.approx(np.full(ratios.size, 1.01))
    assert math.isclose(values[-2] * 1.01, 800e6, rel_tol=0.011) or values[-2] * 1.01 > 800e6


@pytest.mark.parametrize("rows", [
    [(600e6, 2, 0.12), (700e6, None, None), (800e6, 1, 0.03)],
    [(600e6, 2, 0.03), (700e6, None, None), (800e6, 1, 0.12)],
])
def test_sweep_summary_takes_the_least_room_in_either_order(rows):
    # window of 0.6 V, so 30 mV is 0.05 of it
    failures, room, share = modelbench.sweep_summary(rows, linear_parameters())
    assert failures == 1
    assert room == pytest.approx(0.03)
    assert share == pytest.approx(0.05)


def test_sweep_summary_counts_every_failure_and_gives_no_room():
    rows = [(600e6, None, None), (800e6, None, None)]
    assert modelbench.sweep_summary(rows, linear_parameters()) == (2, 0.0, 0.0)


@pytest.mark.parametrize("rows", [[], [(600e6, 2, None)], [(600e6, 2, float("nan"))]])
def test_sweep_summary_rejects_an_empty_or_garbled_sweep(rows):
    with pytest.raises(ModelError):
        modelbench.sweep_summary(rows, linear_parameters())


# closed loop around the RTL

CASES = "closed_loop_cases"


def cases_folder():
    from pathlib import Path
    return Path(__file__).resolve().parent / "cases" / "cocotb"


def test_the_rtl_locks_with_a_one_step_dither_around_the_model(tmp_path):
    from vilstrobedll import closed_loop
    results = closed_loop.run_cocotb(CASES, tmp_path, test_dir=cases_folder(),
                                     testcase=["one_step_dither", "manual_load_resumes_from_the_loaded_code"])
    assert results.is_file()


def test_a_failing_cocotb_case_raises(tmp_path):
    from vilstrobedll import closed_loop
    with pytest.raises(closed_loop.ClosedLoopError):
        closed_loop.run_cocotb(CASES, tmp_path, test_dir=cases_folder(), testcase=["fails_on_purpose"])


def test_a_missing_cocotb_module_raises(tmp_path):
    from vilstrobedll import closed_loop
    with pytest.raises(closed_loop.ClosedLoopError):
        closed_loop.run_cocotb("no_such_module", tmp_path, test_dir=cases_folder())


def test_a_broken_rtl_source_raises(tmp_path):
    from vilstrobedll import closed_loop
    broken = tmp_path / "broken.sv"
    broken.write_text("module dll_ctrl(input logic a;\nendmodule\n")
    with pytest.raises(closed_loop.ClosedLoopError):
        closed_loop.run_cocotb(CASES, tmp_path / "sim", test_dir=cases_folder(), sources=[str(broken)])
