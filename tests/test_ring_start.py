import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ring_start, spice  # noqa: E402

VDD = 0.7
GHZ = 2.0
TIME = numpy.arange(0.0, 3e-9, 2e-12)


def ring(amplitude=0.35, decay=None, frequency=GHZ):
    envelope = amplitude if decay is None else amplitude * numpy.exp(-TIME / decay)
    return envelope * numpy.sin(2 * math.pi * frequency * 1e9 * TIME)


def clock(diff, low=0.0, high=VDD):
    """The buffer's output: a square wave between low and high that follows the ring's sign, 20 ps edges."""
    square = numpy.tanh(diff / 0.01)
    return low + (high - low) * (1 + square) / 2


def test_a_clean_square_wave_passes():
    diff = ring()
    assert ring_start.fault(TIME, clock(diff), diff, VDD) is None


def test_a_decaying_oscillation_fails():
    diff = ring(decay=2e-9)
    found = ring_start.fault(TIME, clock(diff), diff, VDD)
    assert found is not None and "fading" in found


def test_a_slow_decay_within_the_fade_limit_passes():
    # 2% over the one period between the judged cycles' starts, under the 5% limit
    diff = ring(decay=-0.5e-9 / math.log(0.98))
    assert ring_start.fault(TIME, clock(diff), diff, VDD) is None


def test_a_clock_stuck_at_a_rail_fails():
    diff = numpy.zeros_like(TIME)
    for level in (0.0, VDD):
        found = ring_start.fault(TIME, numpy.full_like(TIME, level), diff, VDD)
        assert found is not None and "0 rising" in found


def test_a_clock_that_reaches_60_percent_of_the_rails_fails():
    diff = ring()
    found = ring_start.fault(TIME, clock(diff, 0.2 * VDD, 0.8 * VDD), diff, VDD)
    assert found is not None and "CLKOUT swings" in found


def test_the_rail_limit_is_ten_percent_on_either_side():
    diff = ring()
    assert ring_start.fault(TIME, clock(diff, 0.09 * VDD, VDD), diff, VDD) is None
    assert ring_start.fault(TIME, clock(diff, 0.0, 0.91 * VDD), diff, VDD) is None
    assert ring_start.fault(TIME, clock(diff, 0.15 * VDD, VDD), diff, VDD) is not None
    assert ring_start.fault(TIME, clock(diff, 0.0, 0.85 * VDD), diff, VDD) is not None


def test_a_single_edge_fails():
    diff = numpy.where(TIME > 1e-9, 0.3, -0.3)
    found = ring_start.fault(TIME, clock(diff), diff, VDD)
    assert found is not None and "1 rising" in found


def test_a_small_ring_swing_fails_behind_a_full_clock():
    diff = ring(amplitude=0.05)
    found = ring_start.fault(TIME, clock(diff), diff, VDD)
    assert found is not None and "ring swing" in found


def ring_with_last_periods(first, second):
    last = 1.7e-9 + first + second
    edges = numpy.concatenate([numpy.arange(-0.3e-9, 1.8e-9, 0.5e-9), [1.7e-9 + first, last, last + 0.5e-9]])
    phase = numpy.interp(TIME, edges, numpy.arange(edges.size))
    return 0.35 * numpy.sin(2 * math.pi * phase)


def test_uneven_periods_fail_in_either_order():
    # the last two periods differ by 10%, the longer first and then the shorter first
    for first, second in ((0.55e-9, 0.5e-9), (0.5e-9, 0.55e-9)):
        diff = ring_with_last_periods(first, second)
        found = ring_start.fault(TIME, clock(diff), diff, VDD)
        assert found is not None and "periods" in found


def test_periods_within_the_spread_pass():
    for first, second in ((0.5e-9, 0.5e-9), (0.52e-9, 0.5e-9)):
        diff = ring_with_last_periods(first, second)
        assert ring_start.fault(TIME, clock(diff), diff, VDD) is None


def test_garbled_waveforms_are_refused():
    diff = ring()
    with pytest.raises(ValueError):
        ring_start.fault(TIME[::-1], clock(diff), diff, VDD)
    with pytest.raises(ValueError):
        ring_start.fault(TIME, clock(diff)[:-1], diff, VDD)
    with pytest.raises(ValueError):
        ring_start.fault(TIME, clock(diff), numpy.full_like(TIME, numpy.nan), VDD)


def test_a_missing_wrdata_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        ring_start.read_case(tmp_path / "start.txt")


def test_a_garbled_wrdata_file_raises(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text(" time v(clkout) diff\n 0.0 0.1 0.2\n 1e-12 0.1 ngspice\n")
    with pytest.raises(spice.SimulationError):
        ring_start.read_case(path)
    path.write_text(" time v(clkout)\n 0.0 0.1\n 1e-12 0.1\n")
    with pytest.raises(spice.SimulationError):
        ring_start.read_case(path)


def test_a_wrdata_file_reads_back(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text(" time v(clkout) diff\n 0.0 0.1 0.2\n 1e-12 0.3 -0.4\n")
    times, clocks, diffs = ring_start.read_case(path)
    assert list(times) == [0.0, 1e-12]
    assert list(clocks) == [0.1, 0.3]
    assert list(diffs) == [0.2, -0.4]


def test_a_seed_counts_once_with_its_failing_case_first_or_last():
    cases = ["slow low", "slow top", "fast low", "fast top"]
    faults = {(seed, case): None for seed in (1, 2, 3) for case in cases}
    faults[1, cases[0]] = "ring swing down to 0.010 V"
    faults[3, cases[-1]] = "1 rising CLKOUT edges, fewer than 3"
    faults[3, cases[1]] = "periods from 400.0 to 500.0 ps"
    assert ring_start.stopped_seeds(faults) == [1, 3]
    assert ring_start.stopped_seeds(dict(reversed(list(faults.items())))) == [1, 3]
    assert ring_start.stopped_seeds({key: None for key in faults}) == []


def test_ring_frequency_of_a_known_sine():
    assert ring_start.ring_frequency(TIME, ring()) == pytest.approx(GHZ, rel=1e-3)
    assert ring_start.ring_frequency(TIME, ring(frequency=2 * GHZ)) == pytest.approx(2 * GHZ, rel=1e-3)


FREQUENCIES = {band: 1 / (0.14 + 0.03 * band) for band in range(16)}


def test_band_choice_takes_the_nearer_of_the_two_either_side():
    # 4.75 GHz lies between band 2 (5.0) and band 3 (4.35), nearer band 2
    measured = {band: FREQUENCIES[band] for band in (0, 2, 3, 15)}
    assert ring_start.band_choice(measured, 4.75) == 2
    assert ring_start.band_choice(measured, 4.45) == 3
    assert ring_start.band_choice({0: 7.1, 1: 6.0}, 6.1) == 1
    assert ring_start.band_choice({0: 7.1, 1: 6.0}, 7.0) == 0


def test_band_choice_waits_for_a_bracket_and_takes_the_ends():
    assert ring_start.band_choice({0: FREQUENCIES[0], 15: FREQUENCIES[15]}, 4.75) is None
    assert ring_start.band_choice({0: 3.0, 15: 1.0}, 4.75) == 0
    assert ring_start.band_choice({0: 9.0, 15: 6.0}, 4.75) == 15


def test_next_bands_find_the_band_of_a_straight_period_line():
    for target in (2.5, 4.75):
        measured = {}
        for _ in range(6):
            wanted = ring_start.next_bands(measured, target)
            if not wanted:
                break
            measured.update({band: FREQUENCIES[band] for band in wanted})
        expected = min(FREQUENCIES, key=lambda band: abs(FREQUENCIES[band] - target))
        assert ring_start.band_choice(measured, target) == expected
        assert len(measured) <= 4


STOP = TIME[-1]


def runs_of(waveforms):
    """A stand-in for the deck: the waveforms of the early run and of the full run, and the calls made."""
    calls = []

    def run(early):
        calls.append(early)
        return waveforms[early]

    return run, calls


def test_a_ring_held_stopped_to_the_stop_time_counts_once_run():
    # VBN held low: no edge at CLKOUT and no ring swing up to the stop time
    still = (TIME, numpy.full_like(TIME, VDD), numpy.zeros_like(TIME))
    run, calls = runs_of({True: still})
    found = ring_start.start_fault(run, VDD, STOP)
    assert found is not None and "0 rising" in found
    assert calls == [True]
    assert ring_start.stopped_seeds({(1, "slow low"): found, (2, "slow low"): None}) == [1]


def test_a_run_cut_short_at_a_steady_pair_passes_without_a_rerun():
    diff = ring()
    short = TIME < 1.2e-9
    run, calls = runs_of({True: (TIME[short], clock(diff)[short], diff[short])})
    assert ring_start.start_fault(run, VDD, STOP) is None
    assert calls == [True]


def test_a_run_cut_short_with_a_fault_is_judged_on_the_full_run():
    short = TIME < 1.2e-9
    faded = ring(decay=2e-9)
    steady = ring()
    for full, fails in ((faded, True), (steady, False)):
        run, calls = runs_of({True: (TIME[short], clock(faded)[short], faded[short]),
                              False: (TIME, clock(full), full)})
        found = ring_start.start_fault(run, VDD, STOP)
        assert (found is not None) == fails
        assert calls == [True, False]
