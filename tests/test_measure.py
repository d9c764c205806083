import math

import numpy
import pytest

from sim import measure


def square(period, delay, stop, points=40001, rise=20e-12, vdd=0.7):
    time = numpy.linspace(0, stop, points)
    phase = numpy.mod(time - delay + rise / 2, period)
    value = numpy.clip(phase / rise, 0, 1) - numpy.clip((phase - period / 2) / rise, 0, 1)
    return time, vdd * value


def test_rising_crossings_of_a_known_clock():
    time, value = square(4e-9, 1e-9, 40e-9)
    edges = measure.crossings(time, value, 0.35)
    assert len(edges) == 10
    assert numpy.allclose(numpy.diff(edges), 4e-9, atol=1e-13)
    assert edges[0] == pytest.approx(1e-9, abs=2e-12)


def test_falling_edges_are_not_rising_edges():
    time, value = square(4e-9, 1e-9, 40e-9)
    falling = measure.crossings(time, value, 0.35, rising=False)
    assert falling[0] == pytest.approx(3e-9, abs=2e-12)


PERIOD = 4e-9
RELEASE = 2e-9


def edges(offsets, first=4e-9):
    reference = first + numpy.arange(len(offsets)) * PERIOD
    return reference, reference + numpy.asarray(offsets)


def test_offset_sign_lagging_feedback_is_positive():
    reference, feedback = edges([30e-12] * 10)
    times, found = measure.cycle_offsets(reference, feedback, RELEASE, PERIOD, reference[-1] + PERIOD)
    assert len(times) == 10
    assert numpy.allclose(found, 30e-12)
    _, leading = measure.cycle_offsets(reference, reference - 30e-12, RELEASE, PERIOD, reference[-1] + PERIOD)
    assert numpy.allclose(leading, -30e-12)


def test_free_running_feedback_before_release_is_not_counted():
    reference, feedback = edges([10e-12] * 6)
    feedback = numpy.concatenate([[0.5e-9, 1.9e-9], feedback])
    _, found = measure.cycle_offsets(reference, feedback, RELEASE, PERIOD, reference[-1] + PERIOD)
    assert numpy.allclose(found, 10e-12)


def test_an_unfinished_last_interval_is_dropped():
    reference, feedback = edges([10e-12] * 6)
    times, _ = measure.cycle_offsets(reference, feedback[:-1], RELEASE, PERIOD, reference[-1] + PERIOD / 4)
    assert len(times) == 5


def slipped(direction, cycles=100, at=30):
    """A 400 ps step decaying to 4 ps, with FB one ring cycle short or long of a whole REF period from cycle at on."""
    offsets = 4e-12 + 400e-12 * numpy.exp(-numpy.arange(cycles) / 8)
    reference, feedback = edges(offsets)
    if direction > 0:
        # one FB period lost: the later edges all fall a period late, so one interval is empty
        feedback = numpy.concatenate([feedback[:at], feedback[at:-1] + PERIOD])
    else:
        # one FB period gained: an extra edge in one interval
        feedback = numpy.sort(numpy.concatenate([feedback, [feedback[at] + PERIOD / 3]]))
    return reference, feedback


@pytest.mark.parametrize("direction", [1, -1])
def test_a_slip_in_either_direction_fails(direction):
    reference, feedback = slipped(direction)
    with pytest.raises(measure.SlipError):
        measure.cycle_offsets(reference, feedback, RELEASE, PERIOD, reference[-1] + PERIOD)


def test_the_same_run_without_a_slip_passes():
    reference, feedback = slipped(1, at=100)
    _, found = measure.cycle_offsets(reference, feedback, RELEASE, PERIOD, reference[-1] + PERIOD)
    assert measure.lock_error(found) == pytest.approx(4e-12, abs=0.1e-12)


@pytest.mark.parametrize("reference, feedback", [
    ([], [1e-9]),
    ([4e-9, 8e-9, 12e-9], [12e-9, 8e-9, 4e-9]),
    ([4e-9, 8e-9, float("nan")], [4e-9, 8e-9, 12e-9]),
    ([4e-9, 8e-9, 20e-9], [4e-9, 8e-9, 20e-9]),
])
def test_garbled_edges_are_refused(reference, feedback):
    with pytest.raises(measure.MeasureError):
        measure.cycle_offsets(reference, feedback, RELEASE, PERIOD, 30e-9)


def test_tail_slope_of_a_drifting_tail():
    settled = numpy.full(100, -18e-12)
    assert abs(measure.tail_slope(settled)) < 1e-16
    drifting = -25.5e-12 + 40e-12 * numpy.exp(-numpy.arange(100) / 40)
    slope = measure.tail_slope(drifting)
    expected = numpy.polyfit(numpy.arange(32), drifting[-32:], 1)[0]
    assert slope == pytest.approx(expected)
    assert -0.5e-12 < slope < -0.1e-12
    assert measure.tail_slope(-drifting) == pytest.approx(-slope)
    with pytest.raises(measure.MeasureError):
        measure.tail_slope(drifting[:31])


def test_lock_error_takes_the_largest_of_the_last_cycles_in_either_order():
    values = numpy.zeros(40)
    values[-5], values[-20] = 12e-12, -18e-12
    assert measure.lock_error(values) == pytest.approx(18e-12)
    values[-5], values[-20] = -18e-12, 12e-12
    assert measure.lock_error(values) == pytest.approx(18e-12)
    values[0] = 400e-12
    assert measure.lock_error(values) == pytest.approx(18e-12)


def test_lock_error_needs_32_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_error(numpy.zeros(31))


def damped(step=400e-12, overshoot=0.25, cycles=200, period=4e-9, tau=60e-9, offset=3e-12):
    times = numpy.arange(cycles) * period
    frequency = 1 / tau
    response = step * numpy.exp(-times / tau) * (numpy.cos(2 * math.pi * frequency * times))
    return times, response + offset


def test_overshoot_and_settling_of_a_known_response():
    times, values = damped()
    shoot = measure.overshoot_pct(times, values, 0)
    grid = numpy.arange(200) * 4e-9
    expected = -numpy.min(numpy.exp(-grid / 60e-9) * numpy.cos(2 * math.pi * grid / 60e-9)) * 100
    assert shoot == pytest.approx(expected, rel=1e-4)
    assert 40 < shoot < 70
    settle = measure.settling_time(times, values, 0, 20e-12)
    assert 100e-9 < settle < 300e-9
    slower = measure.settling_time(times, values, 0, 10e-12)
    assert slower > settle


def test_step_of_either_sign_gives_the_same_overshoot():
    times, values = damped()
    assert measure.overshoot_pct(times, -values, 0) == pytest.approx(measure.overshoot_pct(times, values, 0))


def test_unsettled_response_is_an_error():
    times, values = damped(tau=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 0, 1e-12)


def test_percent_error_is_relative_to_the_reference():
    assert measure.percent_error(110, 100) == pytest.approx(10)
    assert measure.percent_error(100, 110) == pytest.approx(100 / 11)
    with pytest.raises(measure.MeasureError):
        measure.percent_error(1, 0)


def test_spur_from_a_known_ripple():
    time = numpy.arange(0, 200e-9, 1e-12)
    amplitude = 100e-6
    ripple = 0.3 + amplitude * numpy.sin(2 * math.pi * 250e6 * time + 0.3) + 50e-6 * numpy.sin(2 * math.pi * 500e6 * time)
    assert measure.tone_amplitude(time, ripple, 250e6, 32) == pytest.approx(amplitude, rel=1e-3)
    expected = 20 * math.log10(4.75e9 * amplitude / 250e6 / 2)
    assert measure.spur_dbc(time, ripple, 250e6, 4.75e9) == pytest.approx(expected, abs=0.05)
    assert measure.spur_dbc(time, ripple, 250e6, 2 * 4.75e9) == pytest.approx(expected + 6.02, abs=0.05)


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_garbled_waveforms_are_refused(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_edge_spur_from_a_known_phase_tone():
    clock = 1 / 4.75e9
    ideal = numpy.arange(19 * 10) * clock
    amplitude = 0.2e-12
    edges = ideal + amplitude * numpy.sin(2 * math.pi * 250e6 * ideal + 0.7) + 0.1e-12 * numpy.sin(2 * math.pi * 500e6 * ideal)
    expected = 20 * math.log10(2 * math.pi * 4.75e9 * amplitude / 2)
    assert measure.edge_spur_dbc(edges, 250e6, 8) == pytest.approx(expected, abs=0.1)
    assert measure.edge_spur_dbc(ideal + 2 * (edges - ideal), 250e6, 8) == pytest.approx(expected + 6.02, abs=0.1)


def test_edge_spur_needs_a_rising_list_long_enough():
    clock = 1 / 4.75e9
    with pytest.raises(measure.MeasureError):
        measure.edge_spur_dbc(numpy.arange(20) * clock, 250e6, 8)
    with pytest.raises(measure.MeasureError):
        measure.edge_spur_dbc(numpy.arange(200)[::-1] * clock, 250e6, 8)


def pulses(duty, period=1 / 4.75e9, delay=30e-12, stop=2.5e-9, step=0.5e-12, rise=12e-12, vdd=0.7):
    """A clock of the given duty in percent with linear edges, high from delay + k periods."""
    time = numpy.arange(0, stop, step)
    phase = numpy.mod(time - delay + rise / 2, period)
    high = duty / 100 * period
    value = numpy.clip(phase / rise, 0, 1) - numpy.clip((phase - high) / rise, 0, 1)
    return time, vdd * value


@pytest.mark.parametrize("duty", [40.0, 60.0])
def test_duty_cycle_of_a_known_clock(duty):
    time, value = pulses(duty)
    assert measure.duty_cycle(time, value, 0.35, 4) == pytest.approx(duty, abs=0.2)
    assert numpy.allclose(measure.period_duties(time, value, 0.35, 4), duty, atol=0.2)


def test_duty_cycle_counts_whole_periods_only():
    time, value = pulses(40.0)
    for end in (0.3, 0.5, 0.7):
        cut = time < 2e-9 + end / 4.75e9
        assert measure.duty_cycle(time[cut], value[cut], 0.35, 3) == pytest.approx(40.0, abs=0.2)


def test_duty_cycle_follows_the_level():
    time, value = pulses(50.0, rise=40e-12)
    low = measure.duty_cycle(time, value, 0.2, 4)
    high = measure.duty_cycle(time, value, 0.5, 4)
    assert low > 50.5 and high < 49.5


def test_duty_cycle_needs_enough_edges():
    time, value = pulses(40.0, stop=0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, value, 0.35, 4)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, numpy.full(time.size, 0.7), 0.35, 1)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, value, 0.35, 0)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1e-10, 0.5e-10, 2e-10], [0.0, 0.7, 0.0, 0.7]),
    ([0.0, 1e-10, 2e-10, 3e-10], [0.0, float("nan"), 0.0, 0.7]),
    ([0.0, 1e-10], [0.0, 0.7, 0.0]),
])
def test_duty_cycle_of_garbled_input_raises(time, value):
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, value, 0.35, 1)


def test_duty_cycle_refuses_a_glitch():
    time, value = pulses(50.0)
    value = value.copy()
    value[(time > 1.5e-9 + 30e-12) & (time < 1.5e-9 + 45e-12)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, value, 0.35, 8)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_of_unequal_values_in_either_order(order):
    seeds = [3, 9, 17][::order]
    values = [47.2, 53.1, 50.0][::order]
    assert measure.extremes(seeds, values) == (3, 47.2, 9, 53.1)


def test_extremes_refuse_missing_or_garbled_values():
    with pytest.raises(measure.MeasureError):
        measure.extremes([], [])
    with pytest.raises(measure.MeasureError):
        measure.extremes([1, 2], [50.0])
    with pytest.raises(measure.MeasureError):
        measure.extremes([1, 2], [50.0, float("nan")])


def _ring_on_tail(count=250):
    cycles = numpy.arange(count)
    return -30e-12 * numpy.exp(-cycles / 60) + 12e-12 * numpy.exp(-cycles / 90) * numpy.sin(2 * numpy.pi * cycles / 40)


def test_settled_cycle_rejects_a_ring_caught_at_its_peak():
    offsets = _ring_on_tail()
    # the slope of the last 32 alone passes at cycle 69, on a peak, with the tail still 10 ps from the next window
    assert abs(measure.tail_slope(offsets[:69])) < 0.05e-12
    found = measure.settled_cycle(offsets, 0)
    assert found == 206
    assert abs(numpy.mean(offsets[found - 32:found]) - numpy.mean(offsets[found - 64:found - 32])) < 1e-12


def test_settled_cycle_waits_for_the_earliest_count_and_the_sign_does_not_matter():
    offsets = numpy.full(120, 3e-12)
    assert measure.settled_cycle(offsets, 0) == 64
    assert measure.settled_cycle(offsets, 90) == 90
    assert measure.settled_cycle(-_ring_on_tail(), 0) == 206
    assert measure.settled_cycle(offsets, 121) is None


def test_settled_cycle_sees_a_step_between_the_windows_either_way():
    offsets = numpy.concatenate([numpy.zeros(40), numpy.full(40, 2e-12)])
    assert measure.settled_cycle(offsets, 0) is None
    assert measure.settled_cycle(offsets[::-1].copy(), 0) is None
    # the window before holds 15 of the old cycles at 89, where its mean comes within 1 ps
    assert measure.settled_cycle(numpy.concatenate([offsets, numpy.full(64, 2e-12)]), 0) == 89


def test_settled_cycle_refuses_garbled_offsets():
    with pytest.raises(measure.MeasureError):
        measure.settled_cycle([1e-12, float("nan")] * 40, 0)
    with pytest.raises(measure.MeasureError):
        measure.settled_cycle(numpy.zeros((2, 40)), 0)
    with pytest.raises(measure.MeasureError):
        measure.settled_cycle(numpy.zeros(80), -1)
