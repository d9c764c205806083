import importlib.util
import math
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from sim import loop, measure, spice

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def clocks(divide, cycles=5, ring_hz=4.75e9, points_per_period=40):
    """A ring clock and an FB pulse every divide ring periods, both 0 to 0.7 V."""
    period = 1 / ring_hz
    time = numpy.arange(0, cycles * divide * period, period / points_per_period)
    ring_phase = time / period
    clock = 0.7 * (numpy.mod(ring_phase + 0.25, 1) < 0.5)
    feedback = 0.7 * (numpy.mod(ring_phase / divide + 0.1, 1) < 0.5)
    return time, {"clkout": clock, "fb": feedback}


@pytest.mark.parametrize("divide", [10, 19])
def test_division_count_is_the_number_of_ring_cycles(divide):
    time, waves = clocks(divide)
    counts = bench.divider_counts(time, waves, 0.7, 0)
    assert counts and set(counts) == {divide}


def test_a_wrong_division_shows():
    time, waves = clocks(19)
    _, twentieth = clocks(20)
    waves["fb"] = twentieth["fb"][: len(time)]
    assert set(bench.divider_counts(time, waves, 0.7, 0)) != {19}


def test_too_few_feedback_edges_fail():
    time, waves = clocks(19, cycles=1)
    with pytest.raises(measure.MeasureError):
        bench.divider_counts(time, waves, 0.7, 0)


GAIN = 40e-6
ZERO = -18e-12


def test_corrections_pass_when_the_charge_follows_the_fitted_gain():
    offsets = numpy.array([40e-12, 20e-12, 5e-12, -30e-12, -45e-12])
    charges = -GAIN * (offsets - ZERO) * numpy.array([1.0, 0.6, 1.9, 1.3, 0.55])
    passed, ratio = bench.corrections(charges, offsets, GAIN, ZERO)
    assert all(passed)
    assert ratio == pytest.approx([1.0, 0.6, 1.9, 1.3, 0.55])


def test_a_wrong_sign_or_a_doubled_gain_fails_its_cycle():
    offsets = numpy.array([40e-12, 20e-12, 5e-12])
    right = -GAIN * (offsets - ZERO)
    for factor, cycle in ((-1.0, 0), (2.2, 1), (0.4, 2)):
        charges = right.copy()
        charges[cycle] *= factor
        passed, _ = bench.corrections(charges, offsets, GAIN, ZERO)
        assert passed == [index != cycle for index in range(3)]


def test_the_error_is_taken_from_the_zero_charge_offset():
    offsets = numpy.array([-10e-12])
    # FB 8 ps later than the zero-charge offset: VCTRL must fall
    passed, _ = bench.corrections(-GAIN * 8e-12 * numpy.ones(1), offsets, GAIN, ZERO)
    assert passed == [True]
    passed, _ = bench.corrections(GAIN * 8e-12 * numpy.ones(1), offsets, GAIN, ZERO)
    assert passed == [False]


def test_an_error_under_the_floor_is_held_to_a_bound_on_the_charge():
    offsets = ZERO + numpy.array([1.4e-12, -1.0e-12, 1.4e-12, 3e-12])
    # 2.16 times a 1.4 ps error is within twice the charge of the 2 ps floor, either sign; 5 times is not,
    # and at 3 ps the ratio itself holds
    charges = GAIN * numpy.array([-2.16 * 1.4e-12, -1.5e-12, -5 * 1.4e-12, -2.16 * 3e-12])
    passed, _ = bench.corrections(charges, offsets, GAIN, ZERO)
    assert passed == [True, True, False, False]


@pytest.mark.parametrize("charges, offsets, gain", [
    ([], [], GAIN),
    ([1e-15, 2e-15], [1e-12], GAIN),
    ([float("nan")], [1e-12], GAIN),
    ([1e-15], [1e-12], -GAIN),
])
def test_corrections_refuse_garbled_input(charges, offsets, gain):
    with pytest.raises(measure.MeasureError):
        bench.corrections(charges, offsets, gain, ZERO)


def test_cycle_charge_of_a_known_kick():
    period = loop.PERIOD
    time = numpy.linspace(0, 5 * period, 50001)
    reference = numpy.array([1, 2, 3]) * period
    c1, c2 = 25e-12, 1e-12
    charge = -2e-15
    # each kick lands on C2 and leaks into C1 through R1 with 3.85 ns, the charge shared at every instant
    kicks = sum(numpy.where(time >= edge, 1.0, 0.0) for edge in reference)
    shared = sum(numpy.where(time >= edge, numpy.exp(-(time - edge) / 3.85e-9), 0.0) for edge in reference)
    vz = 0.3 + charge * (kicks - shared) / (c1 + c2)
    vctrl = 0.3 + charge * (kicks - shared) / (c1 + c2) + charge * shared / c2
    found = bench.cycle_charges(time, vctrl, vz, reference, (c1, c2))
    assert found == pytest.approx([charge] * 3, rel=2e-3)
    swapped = bench.cycle_charges(time, vctrl, vz, reference, (c2, c1))
    assert not numpy.allclose(swapped, charge, rtol=0.2, atol=0)


def test_cycle_charge_outside_the_run_fails():
    time = numpy.linspace(0, 8e-9, 100)
    with pytest.raises(spice.SimulationError):
        bench.cycle_charges(time, time, time, [7e-9], (25e-12, 1e-12))


def fake_currents(up, down):
    return {"up": list(up), "dn": list(down)}


def test_short_offset_is_the_charge_over_the_mean_pump_current():
    offsets = bench.short_offsets([0.4e-15, -0.4e-15, 0.4e-15], fake_currents([40e-6, 40e-6, 20e-6], [40e-6, 40e-6, 20e-6]))
    # net DN charge puts FB late; half the current doubles the offset
    assert offsets == pytest.approx([10e-12, -10e-12, 20e-12])
    # the mean of UP and DN, not either one
    assert bench.short_offsets([0.4e-15, 0.0], fake_currents([30e-6, 40e-6], [50e-6, 40e-6]))[0] == pytest.approx(10e-12)


def test_worst_seed_in_both_orders():
    seeds = [3, 4, 5]
    assert bench.worst_seed(seeds, [-10e-12, -31e-12, 20e-12]) == 4
    assert bench.worst_seed(seeds, [20e-12, -31e-12, -10e-12]) == 4
    assert bench.worst_seed(seeds, [31e-12, -10e-12, 20e-12]) == 3
    assert bench.worst_seed(seeds, [20e-12, -10e-12, 31e-12]) == 5


@pytest.mark.parametrize("charges, currents", [
    ([1e-16] * 3, fake_currents([40e-6] * 3, [40e-6] * 2)),
    ([1e-16] * 2, fake_currents([40e-6] * 3, [40e-6] * 3)),
    ([1e-16, float("nan"), 1e-16], fake_currents([40e-6] * 3, [40e-6] * 3)),
    ([1e-16] * 3, fake_currents([40e-6, float("nan"), 40e-6], [40e-6] * 3)),
    ([1e-16] * 3, fake_currents([40e-6, -40e-6, 40e-6], [40e-6] * 3)),
    ([1e-16] * 3, fake_currents([40e-6, 0.0, 40e-6], [40e-6] * 3)),
    ([1e-16] * 3, {"up": [40e-6] * 3}),
    ([1e-16], fake_currents([40e-6], [40e-6])),
])
def test_seed_inputs_that_are_garbled_fail(charges, currents):
    with pytest.raises(measure.MeasureError):
        bench.short_offsets(charges, currents)


def test_seed_sweep_ranks_by_the_short_runs(monkeypatch, tmp_path):
    from sim import detector, pump

    up = [40e-6] * 30
    down = [40e-6] * 30
    # seed 5 has the largest UP against DN, but seed 20 the largest net charge
    up[4] = 46e-6
    charges = [0.05e-15] * 30
    charges[19], charges[9] = -0.3e-15, 0.2e-15
    asked = []

    def currents(found, folder, seeds, icode, vctrl):
        return {"up": [up[seed - 1] for seed in seeds], "dn": [down[seed - 1] for seed in seeds]}

    def runs(found, folder, seeds, icode, vctrl):
        asked.append((list(seeds), icode, vctrl))
        return {"charge": [charges[seed - 1] for seed in seeds], "width": [90e-12 + seed * 1e-12 for seed in seeds]}

    monkeypatch.setattr(pump, "seed_currents", currents)
    monkeypatch.setattr(detector, "seed_runs", runs)
    start = loop.Start(icode=17, vctrl=0.29)
    short, widths = bench.seed_sweep({}, tmp_path, start)
    assert asked == [(list(bench.SEEDS), 17, 0.29)]
    assert bench.worst_seed(bench.SEEDS, short) == 20
    assert short[19] == pytest.approx(-7.5e-12) and short[9] == pytest.approx(5e-12)
    assert short[4] == pytest.approx(0.05e-15 / 43e-6)
    assert widths[20] == pytest.approx(110e-12) and len(widths) == 30


def test_ranking_check_of_known_seeds_in_both_orders():
    seeds = [1, 2, 3, 4]
    short = numpy.array([1e-12, -4e-12, 3e-12, 2e-12])
    # the gain runs put seed 3 worst, which the short runs rank second
    gain = numpy.array([2e-12, -6e-12, 9e-12, 3e-12])
    worst, rank, correlation = bench.ranking_check(seeds, short, gain)
    assert (worst, rank) == (3, 2)
    assert correlation == pytest.approx(numpy.corrcoef(short, gain)[0, 1])
    assert bench.ranking_check(seeds[::-1], short[::-1], gain[::-1])[:2] == (3, 2)
    # a perfect ranking, and one of the other sign
    assert bench.ranking_check(seeds, short, 2 * short + 1e-12) == (2, 1, pytest.approx(1.0))
    assert bench.ranking_check(seeds, short, -short)[2] == pytest.approx(-1.0)
    # a tie in the short runs ranks the lower seed first
    assert bench.ranking_check(seeds, [1e-12, 4e-12, -4e-12, 2e-12], [0, 1e-12, 5e-12, 0])[:2] == (3, 2)


@pytest.mark.parametrize("short, gain", [
    ([1e-12, 2e-12, 3e-12], [1e-12, 2e-12]),
    ([1e-12, 2e-12], [1e-12, 2e-12]),
    ([1e-12, float("nan"), 3e-12, 4e-12], [1e-12, 2e-12, 3e-12, 4e-12]),
    ([1e-12, 2e-12, 3e-12, 4e-12], [2e-12] * 4),
    ([], []),
])
def test_garbled_ranking_check_fails(short, gain):
    with pytest.raises(measure.MeasureError):
        bench.ranking_check(range(1, len(short) + 1), short, gain)


def test_gain_fit_of_a_known_line():
    gain, zero = loop.gain_fit({1: 5e-16 - 40e-6 * 100e-12, -1: 5e-16 + 40e-6 * 100e-12}, 100e-12)
    assert gain == pytest.approx(40e-6)
    assert zero == pytest.approx(5e-16 / 40e-6)
    with pytest.raises(spice.SimulationError):
        loop.gain_fit({1: 5e-16 + 4e-15, -1: 5e-16 - 4e-15}, 100e-12)
    with pytest.raises(spice.SimulationError):
        loop.gain_fit({1: float("nan"), -1: 1e-15}, 100e-12)


def fake_gain(offsets):
    asked = []

    def measure_seed(seed):
        asked.append(seed)
        return 40e-6, offsets[seed]
    return asked, measure_seed


def test_one_seed_of_gain_runs_where_the_shared_offset_agrees():
    short = numpy.zeros(30)
    short[6], short[11] = -20e-12, 15e-12
    # seed 7 measures -30 ps, so the shared difference is -10 ps and seed 12 predicts only +5 ps
    asked, measure_seed = fake_gain({7: -30e-12})
    seed, gain, offset, shared, run = bench.worst_by_gain(bench.SEEDS, short, measure_seed)
    assert (seed, asked, run) == (7, [7], [7])
    assert offset == pytest.approx(-30e-12) and shared == pytest.approx(-10e-12) and gain == 40e-6


def test_a_shared_offset_of_the_other_sign_runs_the_other_seed_in_both_orders():
    short = numpy.zeros(30)
    short[6], short[11] = -20e-12, 15e-12
    # seed 7 measures -5 ps, a shared +15 ps, which puts seed 12 at +30 ps
    asked, measure_seed = fake_gain({7: -5e-12, 12: 31e-12})
    seed, _, offset, shared, _ = bench.worst_by_gain(bench.SEEDS, short, measure_seed)
    assert asked == [7, 12] and seed == 12 and offset == pytest.approx(31e-12) and shared == pytest.approx(15e-12)

    # the same with the signs swapped
    asked, measure_seed = fake_gain({7: 5e-12, 12: -31e-12})
    seed, _, _, _, _ = bench.worst_by_gain(bench.SEEDS, -short, measure_seed)
    assert asked == [7, 12] and seed == 12

    # the second seed measures less than the first, so the first is kept
    asked, measure_seed = fake_gain({7: -5e-12, 12: 3e-12})
    assert bench.worst_by_gain(bench.SEEDS, short, measure_seed)[0] == 7


@pytest.mark.parametrize("short", [[1e-12] * 29, [float("nan")] + [0.0] * 29, []])
def test_garbled_short_offsets_fail(short):
    with pytest.raises(measure.MeasureError):
        bench.worst_by_gain(bench.SEEDS, short, lambda seed: (40e-6, 0.0))


def test_free_run_steps_by_its_slope():
    # the ring runs 1% fast at 0.30 V, so a slope of 10 GHz/V asks for 4.75 mV more
    assert bench.next_vctrl(0.30, 4.7975e9, 4.75e9, 10e9) == pytest.approx(0.30 + 0.0475e9 / 10e9)
    # 1% slow asks for less
    assert bench.next_vctrl(0.30, 4.7025e9, 4.75e9, 10e9) == pytest.approx(0.30 - 0.0475e9 / 10e9)
    for slope in (0.0, -10e9, float("nan")):
        with pytest.raises(measure.MeasureError):
            bench.next_vctrl(0.30, 4.7975e9, 4.75e9, slope)


def decaying_run(slope_hz_per_v, kick=8e-3, stop=6e-9, points=60):
    """A free run whose VCTRL decays from a kick toward 0.3 V over 4 ns and whose ring follows it by a known slope."""
    ring_hz = lambda vctrl: 4.75e9 - slope_hz_per_v * (vctrl - 0.3)
    time = numpy.arange(0, stop, 1 / 4.75e9 / points)
    vctrl = 0.3 + kick * numpy.exp(-time / 4e-9)
    rate = ring_hz(vctrl)
    phase = numpy.concatenate([[0.0], numpy.cumsum(rate[1:] * numpy.diff(time))])
    return time, vctrl, numpy.sin(2 * math.pi * phase), ring_hz


@pytest.mark.parametrize("slope", [7.9e9, 4.0e9])
def test_own_slope_of_a_ring_on_a_decaying_vctrl(slope):
    time, vctrl, ring, _ = decaying_run(slope)
    clock_edges = measure.crossings(time, ring, 0.0)
    assert bench.own_slope(time, vctrl, clock_edges) == pytest.approx(slope, rel=0.01)


def test_own_slope_needs_vctrl_to_move_and_enough_edges():
    time, vctrl, ring, _ = decaying_run(7.9e9, kick=0.5e-3)
    clock_edges = measure.crossings(time, ring, 0.0)
    assert bench.own_slope(time, vctrl, clock_edges) is None
    with pytest.raises(measure.MeasureError):
        bench.own_slope(time, vctrl, clock_edges[clock_edges < 3e-9])


def test_the_step_takes_the_own_slope_only_near_the_fit():
    assert bench.step_slope(7.9e9, 6.86e9) == 7.9e9
    assert bench.step_slope(6.86e9, 7.9e9) == 6.86e9
    assert bench.step_slope(None, 6.86e9) == 6.86e9
    assert bench.step_slope(20e9, 6.86e9) == 6.86e9
    assert bench.step_slope(-7.9e9, 6.86e9) == 6.86e9


def tail(cycles, drift):
    return -12e-12 + drift * numpy.exp(-numpy.arange(cycles) / 17)


def step_offsets(cycles, tau=8.0, static=-12e-12, step=400e-12, ring=0.0):
    index = numpy.arange(cycles)
    after = numpy.maximum(index - 4, 0)
    return static + step * numpy.exp(-after / tau) * numpy.cos(ring * after) * (index >= 4)


def test_a_pending_earliest_count_holds_the_settling_run_until_the_model_ends(monkeypatch):
    from concurrent.futures import Future

    model = Future()
    pending = bench.Pending(model, lambda result: result + 5)
    offsets = tail(200, 40e-12)
    expected = measure.settled_cycle(offsets, 75)
    seen = []

    def settling_run(found, folder, start, name, stop=None, **extra):
        # settled offsets do not stop the run while the model still runs, and do once it has ended
        seen.append(stop(offsets[:expected]))
        model.set_result(70)
        seen.append(stop(offsets[:expected]))
        return None, None, offsets, 40e-12

    monkeypatch.setattr(bench, "settling_run", settling_run)
    assert pending.known() is None
    _, _, _, count = bench.settle({}, None, loop.Start(cycles=250), earliest=pending)
    assert seen == [False, True] and count == expected and pending.known() == 75


def test_the_settling_run_stops_at_the_settled_count_and_not_before_the_earliest(monkeypatch):
    calls = []

    def settling_run(found, folder, start, name, stop=None, **extra):
        offsets = tail(200, 40e-12)
        calls.append([count for count in range(1, 201) if stop(offsets[:count])])
        return None, None, offsets, 40e-12

    monkeypatch.setattr(bench, "settling_run", settling_run)
    _, offsets, _, count = bench.settle({}, None, loop.Start(cycles=250), earliest=70)
    expected = measure.settled_cycle(tail(200, 40e-12), 70)
    assert count == expected and calls[0][0] == expected and len(offsets) == 200
    _, _, _, later = bench.settle({}, None, loop.Start(cycles=250), earliest=expected + 20)
    assert later == expected + 20 and calls[1][0] == later

    # a tail still drifting at the end never settles
    monkeypatch.setattr(bench, "settling_run", lambda found, folder, start, name, stop=None, **extra: (None, None, tail(130, 1e-9), 40e-12))
    assert bench.settle({}, None, loop.Start(cycles=130), earliest=70)[3] is None


def test_the_earliest_count_reaches_the_model_settling_cycle():
    start = loop.Start(cycles=250)
    modelled = step_offsets(250)
    settling = bench.step_figures(modelled, start)["settling"]
    # 400 ps decaying by e in 8 cycles enters the 20 ps band 24 cycles after the step, at index 28
    assert settling == pytest.approx(24.5 * loop.PERIOD)
    assert bench.earliest_count(settling, start) == 29
    assert bench.earliest_count(settling, loop.Start(step_cycle=6)) == 31


def settling_bench(monkeypatch, offsets, modelled):
    monkeypatch.setattr(bench, "model_offsets", lambda found, folder, start, gain: (modelled[:start.cycles], 0.31))
    seen = {}

    def settle(found, folder, start, earliest, **extra):
        earliest = earliest.result() if isinstance(earliest, bench.Pending) else earliest
        seen.update(earliest=earliest, **extra)
        return None, offsets, 40e-12, measure.settled_cycle(offsets, earliest)

    monkeypatch.setattr(bench, "settle", settle)
    return seen


def test_the_lock_error_is_taken_at_the_settled_count(monkeypatch):
    offsets = step_offsets(200, tau=10.0)
    offsets[150:] += 30e-12
    seen = settling_bench(monkeypatch, offsets, step_offsets(250))
    figures, record = bench.settling_figures({}, None, loop.Start(), 30e-6, 4e9, 100e-12)
    count = measure.settled_cycle(offsets, 29)
    assert seen["earliest"] == 29 and seen["rise_tail"] == pytest.approx(80e-12 / 0.65)
    assert figures["settled_cycles"] == count < 150 and figures["settling_run_cycles"] == 200
    assert figures["lock_error_ps"][0] == pytest.approx(12.0, abs=0.05)
    assert len(record["offsets_settling"]) == len(record["offsets_model"]) == count
    assert figures["settling_error_pct"][0] == pytest.approx(abs(24.5 - 30.5) / 30.5 * 100, abs=0.01)


def test_an_unsettled_run_prints_no_lock_error(monkeypatch):
    offsets = step_offsets(250, tau=10.0) + numpy.linspace(0, 20e-12, 250)
    settling_bench(monkeypatch, offsets, step_offsets(250))
    figures, _ = bench.settling_figures({}, None, loop.Start(), 30e-6, 4e9, 100e-12)
    assert figures["tail_settled"] == 0 and "lock_error_ps" not in figures and "settled_cycles" not in figures
    assert figures["settling_cycles"] == 250


def test_a_model_that_never_settles_holds_the_run_to_its_whole_length(monkeypatch):
    seen = settling_bench(monkeypatch, step_offsets(250), step_offsets(250, tau=400.0, ring=2.0))
    figures, _ = bench.settling_figures({}, None, loop.Start(), 30e-6, 4e9, 100e-12)
    assert seen["earliest"] == bench.SETTLING_CYCLES and "model_settling_ns" not in figures and "settling_error_pct" not in figures


def test_pacer_windows_follow_the_reset_width():
    narrow, wide = bench.pacer_windows(85e-12), bench.pacer_windows(117e-12)
    # full strength to 65% of the tail past the centre, which is the width plus the reach
    assert bench.RISE_CENTER + 0.65 * narrow["rise_tail"] == pytest.approx(85e-12 + bench.RISE_REACH)
    assert wide["rise_tail"] - narrow["rise_tail"] == pytest.approx(32e-12 / 0.65)
    assert narrow["fall_lead"] == wide["fall_lead"] > 0


@pytest.mark.parametrize("width", [0.0, -90e-12, float("nan"), 1e-9])
def test_a_garbled_reset_width_fails(width):
    with pytest.raises(measure.MeasureError):
        bench.pacer_windows(width)


def test_an_unsettled_step_has_no_settling_time():
    start = loop.Start(cycles=100)
    settled = bench.step_figures(-12e-12 + 400e-12 * numpy.exp(-numpy.arange(100) / 8.0) * (numpy.arange(100) >= 4), start)
    assert settled["settling"] is not None and settled["settling"] > 0
    ringing = -12e-12 + 400e-12 * numpy.cos(numpy.arange(100) * 2.0) * (numpy.arange(100) >= 4)
    assert bench.step_figures(ringing, start)["settling"] is None


def test_gain_runs_take_the_last_cycle_of_each_run(monkeypatch, tmp_path):
    charges = {100e-12: (-9e-15, -6e-15), -100e-12: (3e-15, 2e-15)}

    def run_stepped(deck, folder, found, params, steps, **options):
        before, last = charges[params["offset"]]
        return f"charge_before = {before:.6e}\ncharge = {last:.6e}\n", steps[0]

    monkeypatch.setattr(loop, "run_stepped", run_stepped)
    monkeypatch.setattr(bench, "pump_start", lambda found, folder, start: tmp_path / "pump.ic")
    gain, zero = bench.gain_runs({}, tmp_path, loop.Start(seed=16), "gain")
    assert gain == pytest.approx((2e-15 + 6e-15) / 200e-12)
    assert zero == pytest.approx((2e-15 - 6e-15) / 2 / gain)

    # a run that printed no charge fails
    monkeypatch.setattr(loop, "run_stepped", lambda *args, **kwargs: ("charge_before = 1e-15\n", 3e-12))
    with pytest.raises(spice.SimulationError):
        bench.gain_runs({}, tmp_path, loop.Start(seed=16), "gain")


def test_a_stalled_run_is_retried_at_the_next_limit_with_its_log_kept(monkeypatch, tmp_path):
    limits = []

    paces = []

    def run(deck, folder, found, params, **options):
        limits.append(params["tmax"])
        paces.append(params.get("pace"))
        (folder / "loop_settling.log").write_text(f"run at {params['tmax']:g}\n")
        if params["tmax"] > 20e-12:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 2.04e-08")
        return "ngspice-45 done"

    monkeypatch.setattr(loop, "run", run)
    text, step = loop.run_stepped("loop_settling.sp", tmp_path, {}, {}, (40e-12, 20e-12, 3e-12))
    assert limits == [40e-12, 20e-12] and step == 20e-12
    assert (tmp_path / "loop_settling_0.log").read_text() == "run at 4e-11\n"
    assert (tmp_path / "loop_settling.log").read_text() == "run at 2e-11\n"

    # a setting may change other deck parameters with the step limit
    limits.clear()
    text, step = loop.run_stepped("loop_settling.sp", tmp_path, {}, {"pace": 22e-12}, ({"tmax": 40e-12}, {"tmax": 10e-12, "pace": 19e-12}))
    assert limits == [40e-12, 10e-12] and step == 10e-12 and paces[-2:] == [22e-12, 19e-12]

    # any other failure, or a stall at the last limit, is not retried
    def broken(deck, folder, found, params, **options):
        limits.append(params["tmax"])
        raise spice.SimulationError("exit code 1")

    limits.clear()
    monkeypatch.setattr(loop, "run", broken)
    with pytest.raises(spice.SimulationError, match="exit code 1"):
        loop.run_stepped("loop_settling.sp", tmp_path, {}, {}, (40e-12, 20e-12))
    assert limits == [40e-12]
    monkeypatch.setattr(loop, "run", run)
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
        loop.run_stepped("loop_settling.sp", tmp_path, {}, {}, (40e-12, 30e-12))


def ring_with_windows(stop, fast_hz=4.742e9, slow_hz=4.695e9, window=300e-12, points=40):
    """A ring clock that runs fast for window after every 4 ns mark from 0, as under the pacer, and its FB."""
    time = numpy.arange(0, stop, 1 / slow_hz / points)
    inside = numpy.mod(time, loop.PERIOD) < window
    rate = numpy.where(inside, fast_hz, slow_hz)
    phase = numpy.concatenate([[0.0], numpy.cumsum(rate[1:] * numpy.diff(time))])
    ring = numpy.sin(2 * math.pi * phase)
    feedback = 0.7 * (numpy.mod(phase / 19 + 0.75, 1) < 0.5)
    waves = {name: numpy.zeros_like(time) for name in bench.TRANSISTOR_NAMES}
    waves.update(outp=ring, outn=-ring, fb=feedback)
    average = (fast_hz * window + slow_hz * (loop.PERIOD - window)) / loop.PERIOD
    return time, waves, average


def test_the_free_run_reads_the_ring_over_one_whole_period(monkeypatch, tmp_path):
    time, waves, average = ring_with_windows(bench.FREE_RUN)
    monkeypatch.setattr(bench, "bias_point", lambda found, folder, start: 0.3)
    monkeypatch.setattr(bench, "pump_start", lambda found, folder, start: tmp_path / "pump.ic")
    monkeypatch.setattr(loop, "run_stepped", lambda *args, **kwargs: ("", 4.2e-12))
    monkeypatch.setattr(spice, "read_columns", lambda path, names: (time, waves))
    _, ring_hz, _, _, _ = bench.free_run({"vdd": 0.7}, tmp_path, loop.Start(vz=0.3))
    assert ring_hz == pytest.approx(average, rel=1e-4)

    # three quarters of a period would read the fast part as if it held for the whole cycle
    monkeypatch.setattr(bench, "FREE_WINDOW", 3e-9)
    _, biased, _, _, _ = bench.free_run({"vdd": 0.7}, tmp_path, loop.Start(vz=0.3))
    assert abs(biased / average - 1) > 2e-4


def test_pump_conditions_keep_the_pump_and_bias_nodes(tmp_path):
    nodes = tmp_path / "nodes.ic"
    nodes.write_text(".ic v(xcp.dummy) = 0.301\n.ic v(xbias.sense) = 0.21\n.ic v(iref) = 0.4\n.ic v(vctrl) = 0.3\n"
                     ".ic v(xpfd.up_q1) = 0.0\n")
    lines = loop.pump_conditions(nodes).splitlines()
    assert lines == [".ic v(xcp.dummy) = 0.301", ".ic v(xbias.sense) = 0.21", ".ic v(iref) = 0.4"]
    inside = loop.pump_conditions(nodes, "xtop.").splitlines()
    assert inside[0] == ".ic v(xtop.xcp.dummy) = 0.301" and inside[2] == ".ic v(xtop.iref) = 0.4"
    nodes.write_text(".ic v(vctrl) = 0.3\n")
    with pytest.raises(spice.SimulationError):
        loop.pump_conditions(nodes)


def test_the_mean_over_a_span_of_a_known_ramp_and_step():
    time = numpy.linspace(0, 4e-9, 401)
    ramp = 0.2 + 1e7 * time
    # the mean of a ramp is its middle value, also between samples
    assert bench.mean_over(time, ramp, 1.005e-9, 3.005e-9) == pytest.approx(0.2 + 1e7 * 2.005e-9, rel=1e-9)
    # a step at 3 ns weighs by the time on each side, not by the count of samples
    uneven = numpy.concatenate([numpy.linspace(0, 2.999e-9, 4), numpy.linspace(3.001e-9, 4e-9, 200)])
    level = numpy.where(uneven < 3e-9, 0.0, 1.0)
    assert bench.mean_over(uneven, level, 0.0, 4e-9) == pytest.approx(0.25, abs=0.001)


@pytest.mark.parametrize("begin, end", [(2e-9, 1e-9), (-1e-9, 1e-9), (1e-9, 5e-9)])
def test_a_mean_over_a_span_outside_the_run_fails(begin, end):
    time = numpy.linspace(0, 4e-9, 5)
    with pytest.raises(measure.MeasureError):
        bench.mean_over(time, numpy.ones(5), begin, end)


def test_free_runs_correct_from_the_mean_vctrl_and_start_the_cycles_there(monkeypatch, tmp_path):
    kvco = 4e9
    own = 5e9
    kick = 6e-3

    # the ring at its mean VCTRL, which sits a kick above the start as in the deck, on a slope steeper than
    # the fitted Kvco, which each run reads itself
    def ring(vctrl):
        return 4.75e9 - own * (vctrl - 0.2222)

    starts = []

    def free_run(found, folder, start, name="free", steps=bench.TRANSISTOR_STEPS):
        starts.append(start.vctrl)
        mean = start.vctrl + kick
        return numpy.array([1e-9, 5e-9]), ring(mean), 4.2e-12, mean, own

    monkeypatch.setattr(bench, "free_run", free_run)
    start = loop.Start(vctrl=0.2344, band=4, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.1, 4.7, 4.3])
    locked, runs, _, served = bench.lock_by_free_runs({"vdd": 0.7}, tmp_path, start, kvco)
    # the first run is off by more than the limit, so a second runs at the VCTRL corrected by the run's own
    # slope, where the ring settles at 4.75 GHz once the kick has gone, and the cycles start from that run's
    # own preset
    assert starts == [0.2344, pytest.approx(0.2222)]
    assert locked.vctrl == pytest.approx(0.2222) and locked.vz == locked.vctrl and locked.band == 4
    assert len(runs) == 2 and runs[1][1] == pytest.approx(0.2222 + kick) and served == 4.2e-12


def test_at_most_three_free_runs_in_a_band_and_the_cycles_start_at_the_curve_point(monkeypatch, tmp_path):
    starts = []

    # each run's mean VCTRL sits 6 mV above its preset, where the start's kick holds it, and the ring is on
    # target at 0.2282 V. With the right slope the second run's preset lands there and the search stops
    def kicked(slope):
        def free_run(found, folder, start, name="free", steps=bench.TRANSISTOR_STEPS):
            starts.append(start.vctrl)
            mean = start.vctrl + 0.006
            return numpy.array([1e-9, 5e-9]), 4.75e9 - 8e9 * (mean - 0.2282), 4.2e-12, mean, slope
        return free_run

    start = loop.Start(vctrl=0.2344, band=4, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.1, 4.7, 4.3])
    monkeypatch.setattr(bench, "free_run", kicked(8e9))
    locked, _, _, _ = bench.lock_by_free_runs({"vdd": 0.7}, tmp_path, start, 8e9)
    assert len(starts) == 2 and locked.vctrl == pytest.approx(0.2282, abs=1e-6)
    # with its own slope off by a quarter every run misses, and the cycles start from the third
    starts.clear()
    monkeypatch.setattr(bench, "free_run", kicked(6e9))
    locked, runs, _, _ = bench.lock_by_free_runs({"vdd": 0.7}, tmp_path, start, 6e9)
    assert len(starts) == 3 and locked.vctrl == starts[2] and len(runs) == 3
    assert abs(starts[2] - 0.2282) < abs(starts[1] - 0.2282) < abs(starts[0] - 0.2282)


def test_a_free_run_that_needed_the_short_step_starts_the_next_under_it(monkeypatch, tmp_path):
    asked = []

    def free_run(found, folder, start, name="free", steps=bench.TRANSISTOR_STEPS):
        asked.append(steps)
        return numpy.array([1e-9, 5e-9]), 4.75e9 - 8e9 * (start.vctrl - 0.2222), 2e-12, start.vctrl, 8e9

    monkeypatch.setattr(bench, "free_run", free_run)
    start = loop.Start(vctrl=0.2344, band=4, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.1, 4.7, 4.3])
    _, _, _, served = bench.lock_by_free_runs({"vdd": 0.7}, tmp_path, start, 8e9)
    assert asked == [(4.2e-12, 3e-12, 2e-12), (2e-12,)] and served == 2e-12


def test_a_run_under_a_shorter_step_counts_as_the_first_of_its_step(monkeypatch, tmp_path):
    asked = []

    # under 2 ps the ring runs 0.75% faster, so the second run, the first under 2 ps, misses, and a third
    # runs from it
    def free_run(found, folder, start, name="free", steps=bench.TRANSISTOR_STEPS):
        asked.append((name, steps))
        served = 4.2e-12 if len(asked) == 1 else 2e-12
        hz = (4.75e9 - 8e9 * (start.vctrl - 0.2222)) * (1 if served > 3e-12 else 1.0075)
        return numpy.array([1e-9, 5e-9]), hz, served, start.vctrl, 8e9

    monkeypatch.setattr(bench, "free_run", free_run)
    start = loop.Start(vctrl=0.2344, band=4, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.1, 4.7, 4.3])
    locked, runs, _, served = bench.lock_by_free_runs({"vdd": 0.7}, tmp_path, start, 8e9, first=3)
    assert asked == [("free3", (4.2e-12, 3e-12, 2e-12)), ("free4", (4.2e-12, 3e-12, 2e-12)), ("free5", (2e-12,))]
    assert len(runs) == 3 and served == 2e-12
    assert 1.0075 * (4.75e9 - 8e9 * (locked.vctrl - 0.2222)) == pytest.approx(4.75e9, rel=2e-4)


def test_cycles_that_stall_are_run_again_under_each_shorter_step_with_their_free_runs(monkeypatch, tmp_path):
    calls = []

    def free_runs(found, folder, start, kvco, limits=bench.TRANSISTOR_STEPS, first=0):
        calls.append(("free", limits, first, start.vctrl))
        return replace(start, vctrl=start.vctrl - 0.001), [(4, 0.25, 4.75e9, None)] * 2, numpy.array([1e-9, 5e-9]), limits[0]

    def cycles(locked, free_edges, served):
        calls.append(("cycles", served))
        if served > 2.5e-12:
            raise spice.SimulationError("loop_transistor.log: doAnalyses: TRAN:  Timestep too small; time = 5.25e-09")
        return "figures"

    monkeypatch.setattr(bench, "lock_by_free_runs", free_runs)
    start = loop.Start(vctrl=0.2344, band=4)
    locked, runs, served, result, seconds = bench.in_lock({}, tmp_path, start, 8e9, cycles)
    assert calls == [("free", bench.TRANSISTOR_STEPS, 0, 0.2344), ("cycles", 4.2e-12),
                     ("free", (3e-12, 2e-12), 2, pytest.approx(0.2334)), ("cycles", 3e-12),
                     ("free", (2e-12,), 4, pytest.approx(0.2324)), ("cycles", 2e-12)]
    assert result == "figures" and served == 2e-12 and len(runs) == 6 and set(seconds) == {"free_runs", "runs"}

    # another error, or a stall under the shortest step, fails
    def broken(locked, free_edges, served):
        raise spice.SimulationError("loop_transistor.log: unknown subckt")

    with pytest.raises(spice.SimulationError):
        bench.in_lock({}, tmp_path, start, 8e9, broken)


def test_a_ring_too_fast_for_its_band_moves_to_the_slower_band(monkeypatch, tmp_path):
    window = [0.15, 0.225, 0.3, 0.375, 0.45]
    fitted = {4: [5.2, 5.0, 4.8, 4.6, 4.4], 5: [4.9, 4.7, 4.5, 4.3, 4.1]}
    fast = 1.09
    runs = []

    # the seed's ring runs 9% above each band's fit, and its VCTRL is the start's
    def free_run(found, folder, start, name="free", steps=bench.TRANSISTOR_STEPS):
        runs.append((start.band, start.vctrl))
        hz = fast * numpy.interp(start.vctrl, window, fitted[start.band]) * 1e9
        return numpy.array([1e-9, 5e-9]), hz, 4.2e-12, start.vctrl, None

    monkeypatch.setattr(bench, "free_run", free_run)
    monkeypatch.setattr(bench, "band_curve", lambda found, folder, band, volts, ghz: fitted[band])
    start = loop.Start(vctrl=0.2875, band=4, vco_volts=window, vco_ghz=fitted[4])
    locked, done, _, _ = bench.lock_by_free_runs({"vdd": 0.7}, tmp_path, start, 2.67e9)
    # band 4 would need VCTRL beyond 0.45 V, so band 5, started where its fit gives 4.75 / 1.09 GHz
    assert runs[0] == (4, 0.2875) and runs[1][0] == 5
    assert runs[1][1] == pytest.approx(numpy.interp(-4.75 / fast, [-f for f in fitted[5]], window))
    assert locked.band == 5 and 0.15 <= locked.vctrl <= 0.45
    assert fast * numpy.interp(locked.vctrl, window, fitted[5]) == pytest.approx(4.75, rel=2e-3)


def test_a_seed_preset_at_a_target_beyond_the_band_takes_the_nearer_end():
    window, curve = [0.15, 0.3, 0.45], [5.0, 4.6, 4.2]
    assert bench.seed_preset(window, curve, 4.8) == pytest.approx(0.225)
    assert bench.seed_preset(window, curve, 5.5) == 0.15
    assert bench.seed_preset(window, curve, 3.9) == 0.45
    with pytest.raises(measure.MeasureError):
        bench.seed_preset(window, [4.2, 4.6, 5.0], 4.8)
    with pytest.raises(measure.MeasureError):
        bench.seed_preset(window, curve[:2], 4.8)


def test_the_first_reference_edge_leads_an_fb_edge_with_its_predecessor_before_the_release():
    period = loop.PERIOD
    # the divider's start leaves edges at 0.2, 0.7 and 2.3 ns, then runs every 4 ns
    edges = numpy.array([0.2e-9, 0.7e-9, 2.3e-9, 4.45e-9, 8.45e-9])
    first = bench.first_reference(edges, -7.7e-12)
    assert first == pytest.approx(4.45e-9 + 7.7e-12 - bench.LEAD)
    assert edges[2] < first - period / 2
    # an edge just after the release of that choice moves the choice to the next edge
    late = numpy.array([0.2e-9, 2.5e-9, 4.45e-9, 8.45e-9])
    assert bench.first_reference(late, 0.0) == pytest.approx(8.45e-9 - bench.LEAD)
    with pytest.raises(measure.MeasureError):
        bench.first_reference(numpy.array([0.2e-9, 2.5e-9, 4.45e-9]), 0.0)


def test_in_ci_the_bench_runs_the_settling_run_and_the_transistor_cycles(monkeypatch, tmp_path, capsys):
    start = loop.Start(band=4, icode=17, vctrl=0.2345, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.1, 4.7, 4.3])
    monkeypatch.delenv("ERRANT_LOOP_FULL", raising=False)
    monkeypatch.delenv("ERRANT_LOOP_CYCLES", raising=False)
    monkeypatch.delenv("ERRANT_LOOP_SETTLING", raising=False)
    monkeypatch.delenv("ERRANT_SUPPLY_STEP", raising=False)
    monkeypatch.delenv("ERRANT_WHOLE_LOOP", raising=False)
    monkeypatch.setattr(spice, "corner", lambda: {"dir": tmp_path, "vdd": 0.7, "corner": "tt"})
    monkeypatch.setattr(bench, "fitted_start", lambda found, folder: (start, 4.35e9))
    monkeypatch.delenv("ERRANT_SEED_CHECK", raising=False)
    short = numpy.zeros(len(bench.SEEDS))
    short[15] = -6.82e-12
    monkeypatch.setattr(bench, "seed_sweep", lambda found, folder, start: (short, {seed: 78.7e-12 for seed in bench.SEEDS}))
    monkeypatch.setattr(bench, "worst_by_gain", lambda seeds, short, measure_seed: (16, 43.65e-6, -7.7e-12, -0.88e-12, [29, 16]))
    runs = [(4, 0.2401, 4.70e9, 7.9e9), (4, 0.2341, 4.752e9, None)]
    seen = {}

    def free_runs(found, folder, fitted, kvco, limits=bench.TRANSISTOR_STEPS, first=0):
        seen["seed"] = fitted.seed
        return replace(fitted, vctrl=0.2283), runs, numpy.array([1e-9, 5e-9]), 4.2e-12

    def cycles(found, folder, locked, kvco, free_edges, served, gain, offset):
        seen["cycles"] = (locked.vctrl, gain, offset)
        return {"transistor_check": 1, "spur_dbc": (-44.0, 2), "power_mw": (3.13, 3)}, ["cycle 1: count 19"], {}, True, [19]

    widths = []

    def settling_figures(found, folder, start, pump_gain, kvco, reset_width):
        widths.append(reset_width)
        return {"lock_error_ps": (11.5, 3)}, {"offsets_settling": [1.0]}

    monkeypatch.setattr(bench, "lock_by_free_runs", free_runs)
    monkeypatch.setattr(bench, "cycle_figures", cycles)
    monkeypatch.setattr(bench, "settling_figures", settling_figures)
    bench.main()
    printed = capsys.readouterr()
    values = dict(line.split(" = ") for line in printed.out.splitlines() if " = " in line)
    assert values["worst_seed"] == "16" and values["seed_zero_charge_offset_ps"] == "-7.70"
    assert values["seed_short_offset_ps"] == "-6.82" and values["seed_reset_width_ps"] == "78.70"
    assert values["seed_pump_gain_ua"] == "43.65" and "cpu_s" in values
    assert values["transistor_check"] == "1" and values["spur_dbc"] == "-44.00" and values["power_mw"] == "3.130"
    assert values["free_runs"] == "2" and values["transistor_free_error_pct"] == "0.042"
    assert seen == {"seed": 16, "cycles": (0.2283, 43.65e-6, -7.7e-12)}
    assert "own slope 7.90 GHz/V" in printed.out and "no slope of its own" in printed.out
    assert values["lock_error_ps"] == "11.500" and widths == [78.7e-12] and "settling_and_cycles_cpu_s" in values


def test_the_seed_check_runs_every_seed_and_ranks_the_worst(monkeypatch, tmp_path, capsys):
    start = loop.Start(band=4, icode=17, vctrl=0.2345, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.1, 4.7, 4.3])
    monkeypatch.setenv("ERRANT_SEED_CHECK", "1")
    monkeypatch.setattr(spice, "corner", lambda: {"dir": tmp_path, "vdd": 0.7, "corner": "tt"})
    monkeypatch.setattr(bench, "fitted_start", lambda found, folder: (start, 4.35e9))
    short = numpy.linspace(-3e-12, 3e-12, len(bench.SEEDS))
    short[9] = 5e-12
    monkeypatch.setattr(bench, "seed_sweep", lambda found, folder, start: (short, {seed: 90e-12 for seed in bench.SEEDS}))
    asked = []

    def gain_runs(found, folder, start, name):
        asked.append(start.seed)
        # the gain runs read 2 ps above the short runs, and seed 30 worst
        return 40e-6, float(short[start.seed - 1]) + (6e-12 if start.seed == 30 else 2e-12)

    monkeypatch.setattr(bench, "gain_runs", gain_runs)
    bench.main()
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(asked[:30]) == list(bench.SEEDS)
    assert values["check_worst_seed"] == "30" and values["check_worst_offset_ps"] == "9.00"
    # seed 10 leads the short runs, then seed 1 (-3 ps) ties seed 30 (+3 ps) and goes first as the lower seed
    assert values["check_worst_short_rank"] == "3"
    # the bench's own choice stays at seed 10, which the check shows is 2 ps short of the worst
    assert values["check_chosen_seed"] == "10" and values["check_chosen_gain_seeds"] == "1"
    assert values["check_chosen_offset_ps"] == "7.00"
    assert values["check_difference_mean_ps"] == f"{(2 + 4 / 30):.2f}"
    assert "worst_seed" not in values and "cpu_s" in values
    assert (tmp_path / "seed_check.json").exists()


def test_the_loop_zero_offset_of_known_cycles():
    offsets = numpy.array([30e-12, 20e-12, 10e-12, 4e-12])
    charges = -GAIN * (offsets - (-2e-12))
    assert bench.loop_zero_offset(charges, offsets, GAIN) == pytest.approx(-2e-12)
    # a leak of 0.3 fC a cycle moves it by 0.3 fC over the gain, and the sign follows the charge
    assert bench.loop_zero_offset(charges - 0.3e-15, offsets, GAIN) == pytest.approx(-2e-12 - 0.3e-15 / GAIN)
    with pytest.raises(measure.MeasureError):
        bench.loop_zero_offset(charges[:2], offsets, GAIN)
    with pytest.raises(measure.MeasureError):
        bench.loop_zero_offset(charges, offsets, -GAIN)


RC_DECK = """rc step for the raw file runner
.param tstop=2u tmax=2n c=1p
.include preset.inc
V1 in 0 1
R1 in out 1k
C1 out 0 {c}
.ic v(out)=0.5
.options method=gear
.save v(in) v(out)
.tran 1n {tstop} 0 {tmax} uic
.end
"""


def raw_deck(folder, text=RC_DECK):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "netlist.spice"):
        (folder / name).write_text("* empty\n")
    deck = folder / "rc.sp"
    deck.write_text(text)
    return deck, {"header": folder / "header.spice", "netlist": folder / "netlist.spice"}


def test_a_deck_run_to_its_end_reads_back_from_its_raw_file(tmp_path):
    deck, found = raw_deck(tmp_path)
    text, time, vectors, stopped = loop.run_raw(deck, tmp_path / "run", found, {"c": 1e-10})
    assert not stopped and "No. of Data Rows" in text
    assert time[0] < 1e-9 and time[-1] == pytest.approx(2e-6) and set(vectors) == {"v(in)", "v(out)"}

    # uic holds the .ic, and R C = 100 ns sets the rise
    assert vectors["v(out)"][0] == pytest.approx(0.5, abs=1e-3)
    assert numpy.interp(100e-9, time, vectors["v(out)"]) == pytest.approx(1 - 0.5 / math.e, abs=2e-3)


def test_stop_kills_the_run_and_keeps_its_whole_records(tmp_path):
    deck, found = raw_deck(tmp_path)
    seen = []

    def stop(time, vectors):
        seen.append(time[-1])
        return time[-1] > 1e-6

    text, time, vectors, stopped = loop.run_raw(deck, tmp_path / "run", found, {"c": 1e-10, "tstop": 5e-3, "tmax": 1e-9}, stop=stop,
                                                poll=0.05)
    assert stopped and 1e-6 < time[-1] < 5e-3 and seen[-1] <= time[-1]
    assert numpy.all(numpy.diff(time) > 0) and vectors["v(out)"].size == time.size
    assert b"No. Points: 0" in (tmp_path / "run" / "rc.raw").read_bytes()[:400]


def test_a_stalled_run_raises_whether_or_not_it_is_watched(tmp_path):
    deck, found = raw_deck(tmp_path, RC_DECK.replace("V1 in 0 1", "V1 in 0 1\nB1 y 0 v=(time<1u ? 0 : (v(y)>0.5 ? 0 : 1))\nR2 y 0 1k"))
    for stop in (None, lambda time, vectors: False):
        with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
            loop.run_raw(deck, tmp_path / "run", found, {"c": 1e-10}, stop=stop, poll=0.05)


def raw_file(path, records, points=0, header=None):
    names = ["time", "v(a)"]
    lines = ["Title: known", "Date: none", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    text = header if header is not None else "\n".join(lines) + "\nBinary:\n"
    path.write_bytes(text.encode() + numpy.asarray(records, dtype="<f8").tobytes())
    return path


def test_a_raw_file_keeps_whole_records_and_drops_the_one_cut_short(tmp_path):
    path = raw_file(tmp_path / "a.raw", [0.0, 1.0, 1e-12, 2.0, 2e-12])
    time, vectors = loop.read_raw(path)
    assert time.tolist() == [0.0, 1e-12] and vectors["v(a)"].tolist() == [1.0, 2.0]
    with pytest.raises(loop.RawError, match="did not finish"):
        loop.read_raw(path, finished=True)

    # a finished header that promises more records than the file holds
    with pytest.raises(loop.RawError, match="whole records"):
        loop.read_raw(raw_file(tmp_path / "b.raw", [0.0, 1.0, 1e-12, 2.0, 2e-12], points=3), finished=True)
    time, _ = loop.read_raw(raw_file(tmp_path / "c.raw", [0.0, 1.0, 1e-12, 2.0], points=2), finished=True)
    assert time.size == 2


def test_a_raw_file_still_without_its_header_is_not_yet_read(tmp_path):
    path = tmp_path / "d.raw"
    path.write_text("Title: known\nNo. Variables: 2\n")
    assert loop.read_raw(path) is None
    with pytest.raises(loop.RawError):
        loop.read_raw(path, finished=True)
    with pytest.raises(loop.RawError):
        loop.read_raw(tmp_path / "missing.raw")


@pytest.mark.parametrize("change", [("Flags: real", "Flags: complex"), ("No. Variables: 2", "No. Variables: 3"),
                                    ("No. Variables: 2", "No. Variables: two"), ("\t0\ttime", "\t0\tv(b)"),
                                    ("\t1\tv(a)", "\t2\tv(a)")])
def test_a_garbled_raw_header_fails(tmp_path, change):
    good = raw_file(tmp_path / "e.raw", [0.0, 1.0]).read_bytes().decode(errors="replace").split("Binary:")[0]
    path = raw_file(tmp_path / "f.raw", [0.0, 1.0, 1e-12, 2.0], header=good.replace(*change) + "Binary:\n")
    with pytest.raises(loop.RawError):
        loop.read_raw(path)


def test_time_running_backwards_in_a_raw_file_fails(tmp_path):
    with pytest.raises(loop.RawError, match="time"):
        loop.read_raw(raw_file(tmp_path / "g.raw", [0.0, 1.0, 2e-12, 2.0, 1e-12, 3.0]))


def test_a_streamed_run_gives_the_raw_vectors_the_bench_names(monkeypatch, tmp_path):
    time = numpy.array([0.0, 1e-12, 2e-12])
    found_vectors = {"v(ref)": numpy.array([0.0, 0.35, 0.7]), "i(vsupply)": numpy.array([-1e-3, -2e-3, -3e-3])}
    seen = []

    def run_raw(deck, folder, found, params, stop=None, poll=5.0, **options):
        stopped = stop(time, found_vectors)
        return "log", time, found_vectors, stopped

    monkeypatch.setattr(loop, "run_raw", run_raw)
    result = bench.stream_run("loop_whole.sp", tmp_path, {}, {}, ["V(ref)", "i(vsupply)"], ["ref", "supply"],
                              lambda time, waves: seen.append(sorted(waves)) or True)
    assert result[2] is True and seen == [["ref", "supply"]]
    assert numpy.array_equal(result[1]["supply"], found_vectors["i(vsupply)"]) and numpy.array_equal(result[0], time)
    # a raw file without a vector the bench asks for must fail
    with pytest.raises(spice.SimulationError):
        bench.stream_run("loop_whole.sp", tmp_path, {}, {}, ["v(fb)"], ["fb"], lambda time, waves: False)


def edge_waves(offsets, first=4e-9, period=loop.PERIOD, edge=20e-12):
    """REF and FB with 20 ps edges, FB rising offsets[k] after REF edge k, sampled every 5 ps."""
    time = numpy.arange(0, first + (len(offsets) + 0.5) * period, 5e-12)

    def pulses(rises):
        level = numpy.zeros_like(time)
        for rise in rises:
            near = (time > rise - edge) & (time < rise + period / 2 + edge)
            level[near] = numpy.clip(numpy.minimum((time[near] - rise) / edge, (rise + period / 2 - time[near]) / edge) + 0.5, 0, 1)
        return 0.7 * level

    references = first + numpy.arange(len(offsets)) * period
    return time, {"ref": pulses(references), "fb": pulses(references + numpy.asarray(offsets))}


def test_the_settled_stop_waits_for_two_agreeing_windows_past_the_earliest_count():
    ringing = 20e-12 * numpy.exp(-numpy.arange(90) / 8) * numpy.cos(numpy.arange(90) * 2 * math.pi / 40)
    time, waves = edge_waves(ringing)
    stop = bench.settled_stop(0.7, 2e-9, earliest=70)
    assert stop(time, waves)
    assert not bench.settled_stop(0.7, 2e-9, earliest=95)(time, waves)
    # a tail still drifting 0.1 ps a cycle has not settled
    drifting_time, drifting = edge_waves(ringing + 0.1e-12 * numpy.arange(90))
    assert not stop(drifting_time, drifting)
    # a run with too few cycles so far does not stop, and a slip ends it
    short_time, short_waves = edge_waves(ringing[:40])
    assert not stop(short_time, short_waves)
    slipped = dict(waves, fb=numpy.where(time > 100e-9, 0.0, waves["fb"]))
    with pytest.raises(measure.SlipError):
        stop(time, slipped)


def whole_waves(offsets, first=4e-9, period=loop.PERIOD):
    """REF and FB with the given offsets, a 4.75 GHz output clock, a flat VCTRL and a 5 mA supply draw."""
    time, waves = edge_waves(offsets, first=first)
    waves["clkout"] = 0.7 * (numpy.mod(time * 4.75e9, 1) < 0.5)
    for name in ("vctrl", "vz"):
        waves[name] = numpy.full_like(time, 0.3)
    waves["supply"] = numpy.full_like(time, -5e-3)
    return time, waves


def whole_free_runs(found, folder, fitted, kvco, limits=bench.TRANSISTOR_STEPS, first=0):
    """Free runs that lock at once under the first step limit they are given."""
    return replace(fitted, vz=0.29), [(2, 0.296, 4.70e9 + first * 1e6, 7.7e9), (2, 0.296, 4.751e9, 7.9e9)], numpy.array([0.2e-9, 4.0e-9]), limits[0]


def test_the_whole_loop_ends_once_settled_and_reads_its_figures_there(monkeypatch, tmp_path):
    # the windows' means agree within 1 ps from count 74 on, past the earliest count of 70
    settled = 3e-12 + 25e-12 * numpy.exp(-numpy.arange(100) / 6)
    time, waves = whole_waves(settled)
    calls = []

    def runner(deck, folder, found, params, vectors, names, stop, **options):
        calls.append(params)
        if len(calls) == 1:
            raise spice.SimulationError("loop_whole.log: doAnalyses: TRAN:  Timestep too small; time = 2.5e-09")
        return time, waves, stop(time, waves)

    start = loop.Start(band=2, icode=11, vctrl=0.29, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.9, 4.8, 4.0], seed=25)
    monkeypatch.setattr(bench, "lock_by_free_runs", whole_free_runs)
    monkeypatch.setattr(bench, "first_reference", lambda free_edges, offset: 4e-9)
    monkeypatch.setattr(bench, "bias_point", lambda found, folder, start: 0.33)
    monkeypatch.setattr(bench, "pump_start", lambda found, folder, start: tmp_path / "pump.ic")
    figures, offsets = bench.whole_loop({"vdd": 0.7}, tmp_path, start, 6.86e9, earliest=70, runner=runner)
    # the stall is run again under 3 ps with its free runs, the seed's draws on
    assert [call["tmax"] for call in calls] == [4.2e-12, 3e-12] and figures["whole_free_runs"] == 4
    assert calls[1]["mismatch"] == 1 and calls[1]["ref_step"] == 400e-12 and figures["whole_step_ps"] == (3.0, 3)
    assert figures["whole_settled"] == 1 and figures["whole_settled_cycle"] == 74 and figures["whole_stopped_when_settled"] == 1
    assert figures["whole_static_offset_ps"][0] == pytest.approx(3.0, abs=0.05)
    assert figures["whole_lock_error_ps"][0] == pytest.approx(3.0, abs=0.05)
    assert figures["whole_power_mw"][0] == pytest.approx(3.5)
    assert len(offsets) == 100


def test_a_whole_loop_that_stalls_under_2_ps_fails(monkeypatch, tmp_path):
    def runner(deck, folder, found, params, vectors, names, stop, **options):
        raise spice.SimulationError("loop_whole.log: doAnalyses: TRAN:  Timestep too small; time = 2.5e-09")

    start = loop.Start(band=2, icode=11, vctrl=0.29, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.9, 4.8, 4.0], seed=25)
    monkeypatch.setattr(bench, "lock_by_free_runs", whole_free_runs)
    monkeypatch.setattr(bench, "first_reference", lambda free_edges, offset: 4e-9)
    monkeypatch.setattr(bench, "bias_point", lambda found, folder, start: 0.33)
    monkeypatch.setattr(bench, "pump_start", lambda found, folder, start: tmp_path / "pump.ic")
    with pytest.raises(spice.SimulationError):
        bench.whole_loop({"vdd": 0.7}, tmp_path, start, 6.86e9, earliest=70, runner=runner)


def test_an_unsettled_whole_loop_prints_no_lock_error(monkeypatch, tmp_path):
    drifting = 10e-12 + 0.3e-12 * numpy.arange(100)
    time, waves = whole_waves(drifting)
    start = loop.Start(band=2, icode=11, vctrl=0.29, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.9, 4.8, 4.0], seed=25)
    monkeypatch.setattr(bench, "lock_by_free_runs", whole_free_runs)
    monkeypatch.setattr(bench, "first_reference", lambda free_edges, offset: 4e-9)
    monkeypatch.setattr(bench, "bias_point", lambda found, folder, start: 0.33)
    monkeypatch.setattr(bench, "pump_start", lambda found, folder, start: tmp_path / "pump.ic")
    runner = lambda deck, folder, found, params, vectors, names, stop, **options: (time, waves, stop(time, waves))
    figures, _ = bench.whole_loop({"vdd": 0.7}, tmp_path, start, 6.86e9, earliest=70, runner=runner)
    assert figures["whole_settled"] == 0 and "whole_lock_error_ps" not in figures
    assert figures["whole_tail_slope_ps_per_cycle"][0] == pytest.approx(0.3, abs=0.01)


def test_the_whole_loop_runs_at_the_worst_seed_past_the_model_settling_time(monkeypatch, tmp_path, capsys):
    start = loop.Start(band=2, icode=11, vctrl=0.3131, vco_volts=[0.15, 0.3, 0.45], vco_ghz=[5.9, 4.8, 4.0])
    seen = {}
    monkeypatch.setattr(bench, "fitted_start", lambda found, folder: (start, 6.86e9))
    monkeypatch.setattr(bench, "seed_sweep", lambda found, folder, start: (numpy.zeros(len(bench.SEEDS)), {}))
    monkeypatch.setattr(bench, "worst_by_gain", lambda seeds, spread, measure_seed: (25, 29.61e-6, 4.4e-12, 4.04e-12, [25]))

    def model(found, folder, modelled, gain):
        seen["model"] = (modelled.cycles, gain)
        return numpy.zeros(250), 0.30

    def whole(found, folder, locked, kvco, earliest):
        seen["whole"] = (locked.seed, earliest)
        return {"whole_settled": 1}, numpy.array([1e-12, 2e-12])

    monkeypatch.setattr(bench, "model_offsets", model)
    monkeypatch.setattr(bench, "step_figures", lambda offsets, start: {"overshoot": 10.0, "settling": 100.1e-9})
    monkeypatch.setattr(bench, "whole_loop", whole)
    bench.whole_main({"corner": "tt"}, tmp_path)
    # 3.5 periods to the step and 25.025 periods of settling: the count past it is 30
    assert seen == {"model": (250, 29.61e-6), "whole": (25, 30)}
    printed = capsys.readouterr().out
    assert "worst_seed = 25" in printed and "whole_settled = 1" in printed and "cpu_s = " in printed
    assert (tmp_path / "whole_loop.json").exists()


LEAN_BIAS = """* other cells
.subckt errant_cp A B
Nkeep A B B B nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)}
.ends errant_cp
.subckt errant_bias EN FORCE IREF VBP VMID VCALLO VCALHI VDD VSS
Nenb_n enb EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nvt_sense0 vt_gate vt_source VSS VSS nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ reference
Rvt vt_source VSS {22k*rscale}
Nvbp_diode0 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ copy
Rvbp vbp_copy VBP {100k*rscale}
Cvbp VBP VDD {20p*cscale}
Cw_vt_gate vt_gate 0 {cwire}
Nout_0 IREF drive out1 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ output
.ends errant_bias
"""


def test_the_lean_bias_keeps_every_draw_in_order_and_the_reference_path(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAN_BIAS)
    lines = loop.lean_bias(netlist).splitlines()
    assert lines[0].startswith(".subckt errant_bias_lean EN FORCE IREF VBP")
    devices = [line.split()[0] for line in lines[1:] if line and not line.startswith(("*", "."))]
    assert devices == ["Nenb_n", "RNvt_sense0_draw", "RNvbp_diode0_draw", "Nout_0", "Rvbp_hold"]
    assert sum(line.count("agauss(") for line in lines) == 4
    assert not any("vt_" in line.split("$")[0].split()[1:] for line in lines if not line.startswith("R"))
    assert lines[-1] == ".ends errant_bias_lean"


def test_a_lean_bias_with_a_ring_path_node_left_or_no_bias_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAN_BIAS.replace("Nout_0 IREF drive", "Nout_0 IREF vt_gate"))
    with pytest.raises(spice.SimulationError):
        loop.lean_bias(netlist)
    netlist.write_text(LEAN_BIAS.split(".subckt errant_bias ")[0])
    with pytest.raises(spice.SimulationError):
        loop.lean_bias(netlist)


def test_the_settling_run_gives_fb_the_divider_duty():
    assert loop.settling_params(loop.Start(divide=19, vco_volts=[0.2, 0.4], vco_ghz=[5.0, 4.0]))["fb_duty"] == pytest.approx(1 / 19)
