import numpy
import pytest

from model import fits, loop
from sim import measure, ring, spice

UNIT = 2.5e-6


def test_bit_weights_recover_a_pump_with_one_wrong_bit():
    # bit 3 sized for 16 units in place of 8
    weights = numpy.array([32, 16, 16, 4, 2, 1]) * UNIT
    codes = [7, 8, 16, 32, 63]
    currents = [sum(weights[index] for index, bit in enumerate(loop.BITS) if (code >> bit) & 1) for code in codes]
    assert loop.bit_weights(codes, currents) == pytest.approx(weights, rel=1e-9)


def test_bit_weights_need_every_bit_apart():
    with pytest.raises(ValueError):
        loop.bit_weights([8, 16, 24, 32], [20e-6, 40e-6, 60e-6, 80e-6])
    with pytest.raises(ValueError):
        loop.bit_weights([7, 8, 16, 32], [17.5e-6, 20e-6, float("nan"), 80e-6])
    with pytest.raises(ValueError):
        loop.bit_weights([7, 8, 16], [17.5e-6, 20e-6, 40e-6, 80e-6])


def test_extreme_ratios_in_either_order():
    currents = {"up": [36e-6, 44e-6], "dn": [40e-6, 30e-6]}
    assert fits.extreme_ratios(currents, 40e-6) == pytest.approx((0.75, 1.1))
    swapped = {"up": [30e-6, 40e-6], "dn": [44e-6, 36e-6]}
    assert fits.extreme_ratios(swapped, 40e-6) == pytest.approx((0.75, 1.1))


def test_extreme_ratios_reject_garbled_currents():
    for currents in ({"up": [], "dn": [40e-6]}, {"up": [40e-6], "dn": [float("inf")]}, {"up": [40e-6], "dn": [-1e-6]}):
        with pytest.raises(measure.MeasureError):
            fits.extreme_ratios(currents, 40e-6)
    with pytest.raises(measure.MeasureError):
        fits.extreme_ratios({"up": [40e-6], "dn": [40e-6]}, 0.0)


def test_counting_step_gives_five_points_a_cycle():
    assert loop.counting_step(10e9) == pytest.approx(20e-12)
    assert loop.counting_step(2e9) == pytest.approx(30e-12)


def test_current_function_holds_every_bit():
    line = loop.current_function("up_current", [0.15, 0.3, 0.45], [[1e-6, 2e-6, 3e-6]] * 6)
    assert line.startswith(".func up_current(c5, c4, c3, c2, c1, c0, v)")
    assert all(f"c{bit}*pwl(v, 0.15, 1.000000e-06" in line for bit in range(6))


def offsets_with_a_kick(peak):
    times = loop.PERIOD * numpy.arange(100)
    offsets = numpy.full(100, 5e-12)
    offsets[50:] += peak * numpy.exp(-numpy.arange(50) / 10.0) * numpy.sin(numpy.arange(50) / 3.0 + 0.5)
    return times, offsets


def test_peak_offset_in_either_sign():
    for peak in (80e-12, -80e-12):
        times, offsets = offsets_with_a_kick(peak)
        expected = numpy.max(numpy.abs(offsets[50:] - 5e-12))
        assert loop.peak_offset(times, offsets, times[50] - 1e-12) == pytest.approx(expected)
        assert expected > 40e-12


def test_peak_offset_needs_edges_both_sides():
    times, offsets = offsets_with_a_kick(80e-12)
    with pytest.raises(measure.MeasureError):
        loop.peak_offset(times, offsets, times[-5])
    with pytest.raises(measure.MeasureError):
        loop.peak_offset(times[:10], offsets[:10], times[2])
    offsets[60] = float("nan")
    with pytest.raises(measure.MeasureError):
        loop.peak_offset(times, offsets, times[50] - 1e-12)


WINDOW = [0.15, 0.3, 0.45]


def synthetic_ring(calls, spread=(1.14, 0.9)):
    """band_frequencies of a ring whose bands are 12% apart, and a record of the points asked for."""
    shape = dict(zip(WINDOW, (spread[0], 1.0, spread[1])))

    def band_frequencies(band, vctrls, folder=None, found=None, bounds=None, name=None):
        calls.append((band, list(vctrls)))
        return [7.4 * 0.88 ** band * shape[vctrl] for vctrl in vctrls]
    return band_frequencies


def test_model_table_measures_only_the_bands_that_can_hold_an_n(monkeypatch):
    calls = []
    monkeypatch.setattr(ring, "band_frequencies", synthetic_ring(calls))
    table, full = ring.model_table(WINDOW, "unused", {"vdd": 0.7})
    middles = {band: 7.4 * 0.88 ** band for band in range(ring.BANDS)}
    clear = [band for band, middle in middles.items() if middle > 4.75 * 1.25 or middle < 2.5 / 1.25]
    assert set(full) == set(range(ring.BANDS)) - set(clear)
    assert {0, 1, 14, 15} <= set(clear)
    for band in range(ring.BANDS):
        assert table[band] == pytest.approx([middles[band] * 1.14, middles[band], middles[band] * 0.9], rel=1e-9)
    measured = {band for band, vctrls in calls if vctrls != [0.3]}
    assert measured == set(full)


def test_model_table_measures_every_band_when_a_curve_spans_too_far(monkeypatch):
    calls = []
    monkeypatch.setattr(ring, "band_frequencies", synthetic_ring(calls, spread=(1.3, 0.9)))
    table, full = ring.model_table(WINDOW, "unused", {"vdd": 0.7})
    assert full == list(range(ring.BANDS))
    assert table[0] == pytest.approx([7.4 * 1.3, 7.4, 7.4 * 0.9])


def test_model_table_needs_three_points():
    with pytest.raises(ValueError):
        ring.model_table(WINDOW[:2], "unused", {"vdd": 0.7})


def test_lock_losses_counts_falls_inside_the_window():
    from model import loop
    time = numpy.linspace(0, 30e-6, 30001)
    level = numpy.zeros_like(time)
    level[time > 3e-6] = 1
    level[(time > 10e-6) & (time < 10.5e-6)] = 0
    level[(time > 15e-6) & (time < 15.2e-6)] = 0
    level[(time > 25e-6) & (time < 25.2e-6)] = 0
    losses, first = loop.lock_losses(level, time, 20e-6)
    assert losses == 2
    assert abs(first - 3e-6) < 2e-9
    assert loop.lock_losses(level, time, 5e-6)[0] == 0


def test_lock_losses_fails_without_lock_or_window():
    from model import loop
    time = numpy.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        loop.lock_losses(numpy.zeros_like(time), time, 1e-6)
    level = (time > 3e-6).astype(float)
    with pytest.raises(measure.MeasureError):
        loop.lock_losses(level, time, 20e-6)


def test_pump_scaled_and_code_current():
    fit = {"vctrls": [0.15, 0.3, 0.45],
           "up_weights": [[32e-6 * 2.5] * 3, [16 * 2.5e-6] * 3, [8 * 2.5e-6] * 3, [4 * 2.5e-6] * 3, [2 * 2.5e-6] * 3, [2.5e-6] * 3],
           "dn_weights": [[32e-6 * 2.5] * 3, [16 * 2.5e-6] * 3, [8 * 2.5e-6] * 3, [4 * 2.5e-6] * 3, [2 * 2.5e-6] * 3, [2.5e-6] * 3]}
    assert loop.code_current(fit, 16, 0.3) == pytest.approx(40e-6)
    assert loop.code_current(fit, 17, 0.2) == pytest.approx(42.5e-6)
    scaled = loop.pump_scaled(fit, 0.5)
    assert loop.code_current(scaled, 16, 0.3) == pytest.approx(20e-6)
    assert loop.code_current(fit, 16, 0.3) == pytest.approx(40e-6)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            loop.pump_scaled(fit, bad)


def shaped_ring(calls, spans, top=7.4):
    """band_frequencies of a ring whose bands are 12% apart, each with its own low and high point over the
    middle, and a record of the points asked for."""
    def band_frequencies(band, vctrls, folder=None, found=None, bounds=None, name=None):
        calls.append((band, list(vctrls)))
        low, high = spans(band)
        shape = dict(zip(WINDOW, (low, 1.0, high)))
        return [top * 0.88 ** band * shape[vctrl] for vctrl in vctrls]
    return band_frequencies


def true_curve(band, spans, top=7.4):
    low, high = spans(band)
    return [top * 0.88 ** band * low, top * 0.88 ** band, top * 0.88 ** band * high]


def holders(spans, top=7.4):
    targets = [divide * ring.REFERENCE_GHZ for divide in ring.DIVIDES]
    return {band for band in range(ring.BANDS)
            if any(min(true_curve(band, spans, top)) <= target <= max(true_curve(band, spans, top)) for target in targets)}


def test_ring_table_measures_in_full_only_the_bands_that_hold_an_n(monkeypatch):
    for spread in ((1.14, 0.9), (1.32, 1 / 1.3)):
        calls = []
        spans = lambda band, spread=spread: spread
        monkeypatch.setattr(ring, "band_frequencies", shaped_ring(calls, spans))
        table, full = fits.ring_table(WINDOW, "unused", {"vdd": 0.7})
        assert holders(spans) <= set(full)
        assert {0, 1, 13, 14, 15}.isdisjoint(full)
        for band in range(ring.BANDS):
            assert table[band] == pytest.approx(true_curve(band, spans), rel=1e-9)
        assert {band for band, vctrls in calls if vctrls != [0.3]} == set(full)
        assert len(calls) == ring.BANDS + sum(1 for band, vctrls in calls if vctrls == [0.15, 0.45])


def test_ring_table_holds_ff_bands_in_full_where_the_old_table_measured_all(monkeypatch):
    calls = []
    spans = lambda band: (1.32, 1 / 1.3)
    monkeypatch.setattr(ring, "band_frequencies", shaped_ring(calls, spans))
    assert ring.model_table(WINDOW, "unused", {"vdd": 0.7})[1] == list(range(ring.BANDS))
    calls.clear()
    _, full = fits.ring_table(WINDOW, "unused", {"vdd": 0.7})
    assert holders(spans) == set(range(2, 11))
    # a band within the prediction's slack of a target is measured in full too
    assert holders(spans) <= set(full) <= holders(spans) | {1, 11}
    assert len(calls) == ring.BANDS


def test_ring_table_measures_an_early_band_again_when_a_later_span_is_wider(monkeypatch):
    # band 1 is cleared against the first guess, then the bands measured later span 1.35 below the middle
    calls = []
    spans = lambda band: (1.2, 1 / 1.1) if band == 2 else (1.2, 1 / 1.35)
    monkeypatch.setattr(ring, "band_frequencies", shaped_ring(calls, spans))
    table, full = fits.ring_table(WINDOW, "unused", {"vdd": 0.7})
    assert (1, [0.15, 0.45]) in calls
    assert 1 in full and 0 not in full
    assert table[1] == pytest.approx(true_curve(1, spans), rel=1e-9)


def test_ring_table_fails_without_a_band_that_holds_an_n(monkeypatch):
    monkeypatch.setattr(ring, "band_frequencies", shaped_ring([], lambda band: (1.14, 0.9), top=70.0))
    with pytest.raises(spice.SimulationError):
        fits.ring_table(WINDOW, "unused", {"vdd": 0.7})
    with pytest.raises(ValueError):
        fits.ring_table(WINDOW[:2], "unused", {"vdd": 0.7})


def test_ring_table_rejects_a_curve_that_rises(monkeypatch):
    monkeypatch.setattr(ring, "band_frequencies", shaped_ring([], lambda band: (0.9, 1.14)))
    with pytest.raises((ValueError, spice.SimulationError)):
        fits.ring_table(WINDOW, "unused", {"vdd": 0.7})


def test_spans_and_clear_in_both_directions():
    assert fits.spans({}) == (ring.CLEAR_FACTOR, ring.CLEAR_FACTOR)
    up, down = fits.spans({3: [6.0, 5.0, 4.0], 4: [5.0, 4.0, 3.5]})
    assert up == pytest.approx(1.25 * fits.SPAN_MARGIN)
    assert down == pytest.approx(1.25 * fits.SPAN_MARGIN)
    assert fits.clear(6.3, 2.5, 4.75, 1.3, 1.3) and not fits.clear(6.1, 2.5, 4.75, 1.3, 1.3)
    assert fits.clear(1.9, 2.5, 4.75, 1.3, 1.3) and not fits.clear(1.95, 2.5, 4.75, 1.3, 1.3)


def twelve_percent_table(top=7.4):
    return {band: [top * 0.88 ** band * 1.14, top * 0.88 ** band, top * 0.88 ** band * 0.9] for band in range(ring.BANDS)}


def test_searched_bands_follow_the_binary_search():
    middles = {band: curve[1] for band, curve in twelve_percent_table().items()}
    # 4.75 GHz lies between band 3 (5.04) and band 4 (4.44): 8 slow, 4 slow, 2 fast, 3 fast, ends on 3
    assert loop.searched_bands(middles, 4.75, tie=0.0) == {8, 4, 2, 3}
    # 2.5 GHz lies between band 8 (2.66) and band 9 (2.34): 8 fast, 12 slow, 10 slow, 9 slow, ends on 8
    assert loop.searched_bands(middles, 2.5, tie=0.0) == {8, 12, 10, 9}


def test_searched_bands_go_both_ways_near_a_tie():
    middles = {band: curve[1] for band, curve in twelve_percent_table().items()}
    exact = loop.searched_bands(middles, middles[4] * 1.001, tie=0.0)
    both = loop.searched_bands(middles, middles[4] * 1.001, tie=0.01)
    assert exact < both
    assert {6, 5} <= both - exact


def test_fastest_run_takes_the_searched_bands_and_their_neighbours():
    table = twelve_percent_table()
    fastest, band = loop.fastest_run(table, WINDOW, range(10, 20), 0.25)
    # 4.75 GHz counts band 2 on its way to band 3, and band 1 next to it is the fastest
    assert band == 1
    assert fastest == pytest.approx(table[1][0])
    slow = twelve_percent_table(top=3.0)
    assert loop.fastest_run(slow, WINDOW, range(10, 20), 0.25)[1] == 0


def test_fastest_run_takes_the_reset_band_below_the_window():
    table = {band: [2.0 + 0.01 * (15 - band), 1.9 + 0.01 * (15 - band), 1.8 + 0.01 * (15 - band)] for band in range(ring.BANDS)}
    table[8] = [9.0, 5.0, 4.0]
    fastest, band = loop.fastest_run(table, WINDOW, range(10, 20), 0.25)
    assert band == 8
    assert fastest > 9.0


def test_fastest_run_takes_the_faster_neighbour_only_where_a_trim_can_retry():
    table = twelve_percent_table()
    # at VCALLO = VMID band 3 runs 5.04 GHz, over 4.75 GHz by more than a tenth of the counts' difference
    fastest, band = loop.fastest_run(table, WINDOW, range(10, 20), 0.25, [0.3, 0.45])
    assert band == 2
    assert fastest == pytest.approx(table[2][0])
    # 5.5 GHz ends on band 2, whose VCALLO count lies near the target, so a trim can retry in band 1
    assert loop.fastest_run(table, WINDOW, [22], 0.25, [0.3, 0.45])[1] == 1
    assert loop.fastest_run(table, WINDOW, [19, 22], 0.25, [0.3, 0.45])[1] == 1
    assert loop.fastest_run(table, WINDOW, [19], 0.25, [0.3, 0.45])[1] == 2
