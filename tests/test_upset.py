import math

import numpy
import pytest

from sim import measure, upset

VDD = 0.7
PERIOD = upset.PERIOD
FIRST = 0.5e-9
CYCLES = 5


def record(extra=(), step=1e-12):
    """Current into VCTRL for CYCLES cycles: UP sinks and DN sources 40 uA for 100 ps after each edge, DN a
    picosecond longer, and extra holds (time, charge) pairs added as 10 ps blocks."""
    time = numpy.arange(0, FIRST + CYCLES * PERIOD, step)
    current = numpy.zeros_like(time)
    for cycle in range(CYCLES):
        edge = FIRST + cycle * PERIOD
        current -= 40e-6 * ((time >= edge) & (time < edge + 100e-12))
        current += 40e-6 * ((time >= edge) & (time < edge + 101e-12))
    for at, charge in extra:
        current += charge / 10e-12 * ((time >= at) & (time < at + 10e-12))
    return time, current


def edges():
    return FIRST + PERIOD * numpy.arange(CYCLES)


def test_cycle_charges_known_answer():
    time, current = record()
    charges = upset.cycle_charges(time, current, edges())
    assert charges == pytest.approx(numpy.full(CYCLES, 40e-6 * 1e-12), rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_hit_charge_known_answer_in_both_polarities(sign):
    time, current = record()
    hit_time, hit_current = record([(FIRST + PERIOD + 50e-12, sign * 0.8e-15), (FIRST + 2 * PERIOD + 30e-12, sign * 0.04e-15)])
    moved = upset.hit_charges(upset.cycle_charges(hit_time, hit_current, edges()), upset.cycle_charges(time, current, edges()), 1)
    assert moved[0] == pytest.approx(sign * 0.8e-15, rel=0.02)
    assert moved[1] == pytest.approx(sign * 0.04e-15, rel=0.02)
    # 0.84 fC of 40 uA is 21 ps
    assert upset.upset_ps(moved) == pytest.approx(sign * 21e-12, rel=0.02)


def test_charge_a_cycle_late_falls_in_the_next_cycle():
    time, current = record()
    late_time, late_current = record([(FIRST + PERIOD + 0.95 * PERIOD, 0.8e-15)])
    moved = upset.hit_charges(upset.cycle_charges(late_time, late_current, edges()), upset.cycle_charges(time, current, edges()), 1)
    assert moved[0] == pytest.approx(0, abs=1e-19)
    assert moved[1] == pytest.approx(0.8e-15, rel=0.02)


def test_runs_that_differ_before_the_hit_fail():
    time, current = record()
    early_time, early_current = record([(FIRST + 50e-12, 0.8e-15)])
    with pytest.raises(measure.MeasureError):
        upset.hit_charges(upset.cycle_charges(early_time, early_current, edges()), upset.cycle_charges(time, current, edges()), 1)


def test_unrecovered_pump_fails():
    moved = numpy.array([0.8e-15, 0.2e-15, 0.1e-15])
    with pytest.raises(measure.MeasureError):
        upset.upset_ps(moved)
    with pytest.raises(measure.MeasureError):
        upset.upset_ps(-moved)
    assert upset.upset_ps(numpy.array([0.8e-15, 0.2e-15, 0.001e-15])) == pytest.approx(1.001e-15 / 40e-6)
    # a small hit may end on 0.2 ps of the pump, the floor of the settled check
    assert upset.upset_ps(numpy.array([0.05e-15, 0.007e-15])) == pytest.approx(0.057e-15 / 40e-6)
    with pytest.raises(measure.MeasureError):
        upset.upset_ps(numpy.array([0.05e-15, 0.009e-15]))


def test_missing_or_garbled_charges_fail():
    with pytest.raises(measure.MeasureError):
        upset.upset_ps([0.8e-15])
    with pytest.raises(measure.MeasureError):
        upset.upset_ps([0.8e-15, math.nan])
    with pytest.raises(measure.MeasureError):
        upset.upset_ps([0.8e-15, 0], icp=0)
    with pytest.raises(measure.MeasureError):
        upset.hit_charges([1e-15, 2e-15], [1e-15, 2e-15, 3e-15], 1)
    with pytest.raises(measure.MeasureError):
        upset.hit_charges([1e-15, math.nan], [1e-15, 2e-15], 1)
    with pytest.raises(measure.MeasureError):
        upset.hit_charges([1e-15, 2e-15], [1e-15, 2e-15], 1)


def test_ref_edges_counts_the_cycles():
    time = numpy.linspace(0, FIRST + CYCLES * PERIOD, 200001)
    ref = VDD * (((time - FIRST) % PERIOD) < PERIOD / 2) * (time >= FIRST)
    assert upset.ref_edges(time, ref, VDD, CYCLES) == pytest.approx(edges(), abs=PERIOD / 1e4)
    with pytest.raises(measure.MeasureError):
        upset.ref_edges(time, ref, VDD, CYCLES + 1)
    with pytest.raises(measure.MeasureError):
        upset.ref_edges(time, numpy.zeros_like(time), VDD, CYCLES)


def test_hit_line_carries_the_charge_against_the_state():
    high = upset.hit_line("xpfd.up_vote_b2", 1e-9, True)
    low = upset.hit_line("xpfd.up_vote_b2", 1e-9, False)
    assert high.split()[1:3] == ["xpfd.up_vote_b2", "0"]
    assert low.split()[1:3] == ["0", "xpfd.up_vote_b2"]
    peak = float(high.split("exp(")[1].split()[1])
    time = numpy.linspace(0, 400e-12, 400001)
    current = peak * (numpy.exp(-time / upset.FALL) - numpy.exp(-time / upset.RISE))
    assert numpy.trapezoid(current, time) == pytest.approx(10e-15, rel=0.01)
    with pytest.raises(ValueError):
        upset.hit_line("xpfd.up_vote_b2", 1e-9, True, charge=-1e-15)
    with pytest.raises(ValueError):
        upset.hit_line("xpfd.up_vote_b2", math.nan, True)


def test_level_at_reads_the_state():
    time = numpy.linspace(0, 1e-9, 1001)
    wave = VDD * (time > 0.5e-9)
    assert upset.level_at(time, wave, 0.7e-9, VDD)
    assert not upset.level_at(time, wave, 0.3e-9, VDD)
    with pytest.raises(measure.MeasureError):
        upset.level_at(time, wave, 2e-9, VDD)


def test_a_hit_in_the_first_cycle_needs_a_cycle_after_it():
    moved = upset.hit_charges([2e-15, 1e-15, 1e-15], [1e-15, 1e-15, 1e-15], 0)
    assert moved == pytest.approx([1e-15, 0, 0])
    with pytest.raises(measure.MeasureError):
        upset.hit_charges([2e-15, 1e-15], [1e-15, 1e-15], 1)


def test_node_edge_takes_the_first_switch_either_way():
    time = numpy.linspace(0, 1e-9, 10001)
    falling = VDD * (time < 0.3e-9) + VDD * (time > 0.7e-9)
    assert upset.node_edge(time, falling, VDD, 0.1e-9, 0.9e-9) == pytest.approx(0.3e-9, abs=0.2e-12)
    assert upset.node_edge(time, VDD - falling, VDD, 0.1e-9, 0.9e-9) == pytest.approx(0.3e-9, abs=0.2e-12)
    assert upset.node_edge(time, falling, VDD, 0.4e-9, 0.9e-9) == pytest.approx(0.7e-9, abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        upset.node_edge(time, numpy.full_like(time, VDD), VDD, 0.1e-9, 0.9e-9)
