import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ring, spice  # noqa: E402

VCTRLS = [0.15, 0.30, 0.45]


def linear(top, slope):
    return [top - slope * (vctrl - VCTRLS[0]) for vctrl in VCTRLS]


def test_margin_in_the_middle_and_at_the_edges():
    curve = [3.0, 2.5, 2.0]
    assert ring.margin(2.5, curve) == pytest.approx(50.0)
    assert ring.margin(2.9, curve) == pytest.approx(10.0)
    assert ring.margin(2.1, curve) == pytest.approx(10.0)
    assert ring.margin(3.2, curve) == pytest.approx(-20.0)


def test_band_margin_takes_the_best_band_then_the_worst_n():
    # 2.5 GHz sits 25% into band 0 and 50% into band 1, 4.75 GHz 25% from band 2's top
    table = {0: [3.0, 2.25, 1.0], 1: [3.0, 2.5, 2.0], 2: [5.0, 4.5, 4.0]}
    chosen = ring.best_bands(table, VCTRLS, divides=(10, 19))
    assert chosen[10] == (1, pytest.approx(50.0))
    assert chosen[19] == (2, pytest.approx(25.0))
    assert ring.band_margin(table, VCTRLS, divides=(10, 19)) == pytest.approx(25.0)

    # the same bands in the other order pick the same worst
    swapped = {0: table[2], 1: table[1], 2: table[0]}
    assert ring.band_margin(swapped, VCTRLS, divides=(10, 19)) == pytest.approx(25.0)
    assert ring.best_bands(swapped, VCTRLS, divides=(10, 19))[19][0] == 0


def test_band_margin_is_negative_when_an_n_has_no_band():
    table = {0: [3.0, 2.8, 2.6], 1: [2.4, 2.2, 2.0]}
    assert ring.band_margin(table, VCTRLS, divides=(10,)) == pytest.approx(-25.0)


def test_band_margin_worst_in_both_orders():
    # N = 10 sits 50% into band 0, N = 11 25% into band 1 and on band 0's top edge
    table = {0: [2.75, 2.5, 2.25], 1: [3.05, 2.85, 2.65]}
    assert ring.band_margin(table, VCTRLS, divides=(10, 11)) == pytest.approx(25.0)
    assert ring.band_margin(table, VCTRLS, divides=(11, 10)) == pytest.approx(25.0)
    chosen = ring.best_bands(table, VCTRLS, divides=(10, 11))
    assert chosen[10] == (0, pytest.approx(50.0))
    assert chosen[11] == (1, pytest.approx(25.0))


def test_kvco_of_a_straight_curve():
    curve = linear(5.0, 2.0)
    vctrl, slope = ring.lock_point(curve, VCTRLS, 4.6)
    assert vctrl == pytest.approx(0.35)
    assert slope == pytest.approx(-2.0)


def test_kvco_of_a_parabola_is_the_local_slope():
    # f = 6 - 10 (v - 0.15)^2 - (v - 0.15), local slope -(20 (v - 0.15) + 1)
    curve = [6 - 10 * (v - 0.15) ** 2 - (v - 0.15) for v in VCTRLS]
    target = 6 - 10 * 0.1**2 - 0.1
    vctrl, slope = ring.lock_point(curve, VCTRLS, target)
    assert vctrl == pytest.approx(0.25)
    assert slope == pytest.approx(-3.0)


def test_kvco_from_five_points_uses_the_nearer_neighbours():
    vctrls = [0.15, 0.225, 0.30, 0.375, 0.45]
    curve = [6 - 10 * (v - 0.15) ** 2 - (v - 0.15) for v in vctrls]
    target = 6 - 10 * 0.2**2 - 0.2
    vctrl, slope = ring.lock_point(curve, vctrls, target)
    assert vctrl == pytest.approx(0.35)
    assert slope == pytest.approx(-5.0)


def test_gains_report_magnitude_per_n_and_the_fine_curve():
    table = {0: linear(5.0, 2.0), 1: linear(2.75, 1.0)}
    found = ring.gains(table, VCTRLS, divides=(10, 19))
    assert found[19][0] == 0 and found[19][3] == pytest.approx(2.0)
    assert found[10][0] == 1 and found[10][3] == pytest.approx(1.0)

    vctrls = [0.15, 0.225, 0.30, 0.375, 0.45]
    fine = {0: [5.0 - 4.0 * (v - 0.15) for v in vctrls]}
    found = ring.gains(table, VCTRLS, (vctrls, fine), divides=(10, 19))
    assert found[19][3] == pytest.approx(4.0)
    assert found[10][3] == pytest.approx(1.0)


def test_gains_skip_an_n_without_a_band():
    table = {0: linear(2.7, 2.0)}
    found = ring.gains(table, VCTRLS, divides=(10, 19))
    assert found[10][1] > 0 and math.isfinite(found[10][3])
    assert found[19][1] < 0 and math.isnan(found[19][3])


def test_window_follows_the_supply():
    assert ring.window(0.7) == pytest.approx([0.15, 0.3, 0.45])
    assert ring.window(0.665)[-1] == pytest.approx(0.415)
    assert len(ring.window(0.735, 5)) == 5


@pytest.mark.parametrize(
    "table, vctrls",
    [
        ({}, VCTRLS),
        ({0: [3.0, 2.5]}, VCTRLS),
        ({0: [3.0, float("nan"), 2.0]}, VCTRLS),
        ({0: [3.0, -2.5, 2.0]}, VCTRLS),
        ({0: [2.0, 2.5, 3.0]}, VCTRLS),
        ({0: [3.0, 2.5, 2.0]}, [0.45, 0.30, 0.15]),
        ({0: [3.0]}, [0.15]),
        ({0: ["3,0", 2.5, 2.0]}, VCTRLS),
    ],
)
def test_missing_or_garbled_tables_raise(table, vctrls):
    with pytest.raises((ValueError, TypeError)):
        ring.band_margin(table, vctrls)


def test_lock_point_outside_the_band_raises():
    with pytest.raises(ValueError):
        ring.lock_point([3.0, 2.5, 2.0], VCTRLS, 3.5)


def test_plateaus_follow_their_bounds():
    params, ends = ring.plateau_params([0.15, 0.3, 0.45], [(8.0, 6.0), (7.0, 5.0), (6.0, 4.0)])
    assert params["plateaus"] == 3
    assert params["tstep"] == pytest.approx(1 / (ring.STEPS_PER_PERIOD * 8e9))
    assert ring.plateau_params([0.3], [(1.0, 0.8)])[0]["tstep"] == pytest.approx(ring.served["tstep"])
    assert params["d0"] == pytest.approx(ring.START + 1.5 / 6e9)
    assert ends[0] == pytest.approx(params["d0"] + ring.WINDOW / 6e9)
    assert params["t1"] == pytest.approx(ends[0]) and params["d1"] == pytest.approx(ends[0] + ring.SETTLE)
    assert ends[2] - params["d2"] == pytest.approx(ring.WINDOW / 4e9)
    assert params["tstop"] == pytest.approx(ends[-1])

    # unused plateaus hold the last value after the stop time, in rising order
    assert params["v3"] == params["v4"] == 0.45
    times = [params[f"t{index}"] for index in range(1, ring.PLATEAUS)]
    assert times == sorted(times) and times[-1] > params["tstop"]


def test_plateaus_reject_a_bad_list():
    with pytest.raises(ValueError):
        ring.plateau_params([], [])
    with pytest.raises(ValueError):
        ring.plateau_params([0.1] * 6, [(8.0, 6.0)] * 6)
    with pytest.raises(ValueError):
        ring.plateau_params([0.15, 0.3], [(8.0, 6.0)])


def plateau_values(frequencies, swing=0.5, finish=1e-9):
    values = {}
    for index, frequency in enumerate(frequencies):
        values.update({f"freq{index}": frequency, f"swing{index}": swing, f"finish{index}": finish,
                       f"current{index}": -1e-3 * (index + 1)})
    return values


def test_plateau_results_in_order():
    frequencies, currents = ring.plateau_results(plateau_values([7.0, 6.0]), [0.15, 0.3], [2e-9, 3e-9], 0.7)
    assert frequencies == [7.0, 6.0]
    assert currents == pytest.approx([1e-3, 2e-3])


@pytest.mark.parametrize(
    "values",
    [
        plateau_values([7.0]),
        plateau_values([7.0, 6.0], swing=0.1),
        plateau_values([7.0, 6.0], finish=5e-9),
        plateau_values([7.0, -6.0]),
        {key: value for key, value in plateau_values([7.0, 6.0]).items() if key != "finish1"},
    ],
)
def test_plateau_results_reject_a_stopped_or_overrun_ring(values):
    with pytest.raises(ring.spice.SimulationError):
        ring.plateau_results(values, [0.15, 0.3], [2e-9, 3e-9], 0.7)


def test_pushing_is_the_magnitude_per_mv():
    assert ring.pushing(4.75, 4.78, 10.0) == pytest.approx(3.0)
    assert ring.pushing(4.78, 4.75, 10.0) == pytest.approx(3.0)
    assert ring.pushing(4.75, 4.77, 5.0) == pytest.approx(4.0)
    for bad in ((4.75, float("nan"), 10.0), (0.0, 4.75, 10.0), (4.75, 4.78, 0.0)):
        with pytest.raises(ValueError):
            ring.pushing(*bad)


def test_replica_response_of_a_first_order_step():
    times = numpy.arange(0, 1.5e-9, 1e-12)
    tau = 120e-12
    vbn = numpy.where(times < 0.3e-9, 0.40, 0.40 + 0.02 * (1 - numpy.exp(-(times - 0.3e-9) / tau)))
    found, overshoot = ring.replica_response(times, vbn, 0.3e-9, 1.5e-9)
    assert found == pytest.approx(tau, rel=0.02)
    assert overshoot == pytest.approx(0.0, abs=0.1)

    # a falling VBN gives the same time constant
    found, _ = ring.replica_response(times, 0.8 - vbn, 0.3e-9, 1.5e-9)
    assert found == pytest.approx(tau, rel=0.02)


def test_replica_response_without_a_step_raises():
    times = numpy.arange(0, 1.5e-9, 1e-12)
    with pytest.raises(ring.spice.SimulationError):
        ring.replica_response(times, numpy.full(times.shape, 0.4), 0.3e-9, 1.5e-9)


def test_predicted_bounds_repeat_the_last_step():
    table = {0: [8.0, 7.0], 1: [7.2, 6.3]}
    bounds = ring.predicted_bounds(table, [0, 1])
    assert bounds[0][0] == pytest.approx(6.48 * 1.04)
    assert bounds[0][1] == pytest.approx(6.48 / 1.05)
    assert bounds[1][1] == pytest.approx(6.3 * 0.9 / 1.05)
    assert ring.predicted_bounds(table, [0])[0] == pytest.approx((8.16, 8.0 / 1.15))


def synthetic_ring(top, step=0.92, slope=0.9):
    """Band b at VCTRL v runs at top * step**b * (1 - slope (v - 0.15)), every band slower than the one before."""
    def frequencies(band, vctrls, folder=None, found=None, bounds=None, name=None):
        return [top * step**band * (1 - slope * (vctrl - 0.15)) for vctrl in vctrls]
    return frequencies


@pytest.mark.parametrize("top", [5.3, 7.5, 10.5])
def test_search_gives_the_margin_of_the_full_table(monkeypatch, top):
    ring_model = synthetic_ring(top)
    monkeypatch.setattr(ring, "band_frequencies", ring_model)
    table, too_fast = ring.search_table(VCTRLS, found={"vdd": 0.7})
    full = {band: ring_model(band, VCTRLS) for band in range(ring.BANDS)}
    assert ring.band_margin(table, VCTRLS) == pytest.approx(ring.band_margin(full, VCTRLS))
    assert ring.best_bands(table, VCTRLS) == ring.best_bands(full, VCTRLS)

    # the bands left out hold no N, and every band measured in full is a real one
    assert len(table) < ring.BANDS
    for band in range(ring.BANDS):
        if band not in table:
            assert min(full[band]) > 4.75 or max(full[band]) < 2.5
    for band, bottom in too_fast.items():
        assert bottom == pytest.approx(min(full[band])) and bottom > 4.75


def test_search_runs_a_slowest_point_beyond_its_bounds_again_under_wider_ones(monkeypatch):
    # band 0 spans more than 1.6 over the window, as at ff, -40 C and passives at 1.15
    ring_model = synthetic_ring(7.2, slope=1.4)
    calls = []

    def bounded(band, vctrls, folder=None, found=None, bounds=None, name=None):
        values = ring_model(band, vctrls)
        calls.append(name)
        if bounds and any(value < slow for value, (_, slow) in zip(values, bounds)):
            raise spice.SimulationError(f"band {band}: ran past its plateau")
        return values

    monkeypatch.setattr(ring, "band_frequencies", bounded)
    table, _ = ring.search_table(VCTRLS, found={"vdd": 0.7})
    assert "band00_slowest" in calls and "band00_slowest_wide" in calls
    full = {band: ring_model(band, VCTRLS) for band in range(ring.BANDS)}
    assert ring.band_margin(table, VCTRLS) == pytest.approx(ring.band_margin(full, VCTRLS))


def test_search_measures_every_band_when_an_n_has_none(monkeypatch):
    # a bank too slow for N = 19: the figure is negative and comes from every band
    ring_model = synthetic_ring(4.5)
    monkeypatch.setattr(ring, "band_frequencies", ring_model)
    table, too_fast = ring.search_table(VCTRLS, found={"vdd": 0.7})
    assert sorted(table) == list(range(ring.BANDS)) and not too_fast
    assert ring.band_margin(table, VCTRLS) < 0
