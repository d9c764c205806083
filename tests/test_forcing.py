import importlib.util
from pathlib import Path

import numpy
import pytest

from sim import measure

spec = importlib.util.spec_from_file_location("forcing_bench", Path(__file__).resolve().parent.parent / "benches" / "forcing.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TARGETS = {bench.MIDDLE: 0.30, bench.LOW: 0.19, bench.HIGH: 0.41}


def settling(tau, windows=None, targets=TARGETS, points=20000):
    """VCTRL that moves exponentially with time constant tau to each window's target from the window's settle start."""
    windows = windows or bench.schedule()
    stop = windows[-1][3]
    time = numpy.linspace(0, stop, points)
    value = numpy.zeros_like(time)
    level, moved = 0.0, 0.0
    changes = [(0.0, targets[bench.MIDDLE])]
    for name, vsel, start, _ in windows:
        if name.startswith("trim"):
            changes.append((start - bench.TRIM_SETTLE * bench.REF_PERIOD, targets[vsel]))
    for index, (begin, target) in enumerate(changes):
        end = changes[index + 1][0] if index + 1 < len(changes) else stop + 1
        inside = (time >= begin) & (time < end)
        level = value[time < begin][-1] if begin > 0 else 0.0
        value[inside] = target + (level - target) * numpy.exp(-(time[inside] - begin) / tau)
    return time, value


def test_schedule_follows_the_sequencer():
    windows = bench.schedule()
    assert [name for name, *_ in windows] == ["band0", "band1", "band2", "band3", "trim_low", "trim_high"]
    assert windows[0][2] == pytest.approx(166e-9)
    assert windows[4][2] == pytest.approx(1302e-9)
    assert windows[5][2] == pytest.approx(1878e-9)
    assert windows[5][3] - windows[5][2] == pytest.approx(512e-9)


def test_start_error_of_a_known_time_constant():
    # from vcallo to vcalhi with 64 ns of wait: 0.22 V times exp(-64/15)
    time, value = settling(15e-9)
    errors = bench.start_errors(time, value, bench.schedule(), TARGETS)
    assert errors["trim_high"] == pytest.approx(-0.22 * numpy.exp(-64 / 15), rel=0.02)
    assert errors["trim_low"] == pytest.approx(0.11 * numpy.exp(-64 / 15), rel=0.02)
    assert bench.worst(errors)[0] == "trim_high"


def test_a_slower_path_has_the_larger_error():
    fast = bench.worst(bench.start_errors(*settling(10e-9), bench.schedule(), TARGETS))[1]
    slow = bench.worst(bench.start_errors(*settling(20e-9), bench.schedule(), TARGETS))[1]
    assert abs(slow) > 10 * abs(fast)


@pytest.mark.parametrize("errors, expected", [({"a": 0.001, "b": -0.003}, "b"), ({"a": -0.003, "b": 0.001}, "a")])
def test_worst_takes_the_largest_magnitude_in_either_order(errors, expected):
    assert bench.worst(errors)[0] == expected


def test_trim_ratio_is_one_when_settled_and_falls_when_slow():
    assert bench.trim_ratio(*settling(5e-9), bench.schedule(), TARGETS) == pytest.approx(1.0, abs=0.01)
    slow = bench.trim_ratio(*settling(200e-9), bench.schedule(), TARGETS)
    assert 0.3 < slow < 0.8


def test_swapped_trim_targets_read_negative():
    swapped = {bench.MIDDLE: 0.30, bench.LOW: 0.41, bench.HIGH: 0.19}
    time, value = settling(5e-9, targets=swapped)
    assert bench.trim_ratio(time, value, bench.schedule(), TARGETS) < 0


def test_missing_target_fails():
    time, value = settling(5e-9)
    with pytest.raises(measure.MeasureError):
        bench.start_errors(time, value, bench.schedule(), {bench.MIDDLE: 0.3, bench.LOW: 0.19})


def test_run_shorter_than_the_schedule_fails():
    time, value = settling(5e-9)
    short = time < 1.5e-6
    with pytest.raises(measure.MeasureError):
        bench.start_errors(time[short], value[short], bench.schedule(), TARGETS)


def test_garbled_waveform_fails():
    time, value = settling(5e-9)
    value[100] = numpy.nan
    with pytest.raises(measure.MeasureError):
        bench.start_errors(time, value, bench.schedule(), TARGETS)


def test_held_ring_opens_the_crossed_stage():
    lines = [line.split() for line in bench.held_ring().splitlines() if line[:1] in "xX"]
    assert not any(fields[1:3] == ["OUTN", "OUTP"] for fields in lines)
    assert sum(fields[1:3] == ["VDD", "VSS"] for fields in lines) == 1


def test_filter_leak_adds_the_magnitudes_of_both_nodes():
    rows = [(0.15, -1e-9, 2e-9), (0.3, 20e-9, 40e-9), (0.45, 5e-9, -5e-9)]
    vhold, amps = bench.filter_leak(rows)
    assert vhold == 0.3
    assert amps == pytest.approx(60e-9)
    assert bench.filter_leak([(0.2, -3e-9, -4e-9)])[1] == pytest.approx(7e-9)


@pytest.mark.parametrize("rows, expected", [([(0.2, 1e-9, 1e-9), (0.4, -3e-9, 0.0)], 0.4),
                                            ([(0.4, -3e-9, 0.0), (0.2, 1e-9, 1e-9)], 0.4)])
def test_filter_leak_takes_the_worst_point_in_either_order(rows, expected):
    assert bench.filter_leak(rows)[0] == expected


@pytest.mark.parametrize("rows", [[], [(0.2, 1e-9)], [(0.2, float("nan"), 1e-9)], [(0.2, "garbled", 1e-9)]])
def test_filter_leak_of_missing_or_garbled_rows_fails(rows):
    with pytest.raises((measure.MeasureError, ValueError)):
        bench.filter_leak(rows)


def test_filter_leak_deck_holds_both_nodes_at_vhold(tmp_path):
    found = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 0.7}
    deck = bench.filter_leak_deck(found, 0.2984)
    assert deck.startswith("forcing path, filter leakage")
    assert ".param vhold=0.2984" in deck
    assert "Vhold_vctrl VCTRL 0 {vhold}" in deck and "Vhold_vz VZ 0 {vhold}" in deck
    assert deck.index(".subckt errant_vco_held") < deck.index("Xvco ")


def test_filter_leak_deck_without_the_switch_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "forcing_leak.sp"
    garbled.write_text("title only\n")
    monkeypatch.setattr(bench, "LEAK_DECK", garbled)
    with pytest.raises(bench.spice.SimulationError):
        bench.filter_leak_deck({"header": "h", "netlist": "n", "vdd": 0.7}, 0.3)
