import math
import os
from pathlib import Path

import numpy
import pytest

from sim import measure, spice
from sim import ring_margin as margin

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = numpy.logspace(7, 11, 49)


def single_pole(gain, pole, stages, frequency=FREQUENCY):
    """Loop gain of identical single-pole stages closed through the crossing."""
    return -(gain / (1 + 1j * frequency / pole)) ** stages


def test_four_single_pole_stages_lag_45_degrees_each_at_the_pole():
    point, gain = margin.stage_point(FREQUENCY, single_pole(2.0, 3e9, 4))
    assert point == pytest.approx(3e9, rel=2e-3)
    assert gain == pytest.approx(2.0 ** 4 / 4, rel=1e-3)


def test_a_weak_ring_reads_below_one():
    point, gain = margin.stage_point(FREQUENCY, single_pole(1.2, 1.7e9, 4))
    assert point == pytest.approx(1.7e9, rel=2e-3)
    assert gain == pytest.approx(1.2 ** 4 / 4, rel=1e-3)


def test_three_stages_cubed_turn_135_degrees_at_the_pole():
    point, gain = margin.stage_point(FREQUENCY, single_pole(3.0, 5e8, 3), stages=3)
    assert point == pytest.approx(5e8, rel=2e-3)
    assert gain == pytest.approx(3.0 ** 3 / 2 ** 1.5, rel=1e-3)


def test_a_loop_without_the_crossing_has_the_wrong_sign():
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        margin.stage_point(FREQUENCY, -single_pole(2.0, 3e9, 4))


def test_a_loop_that_never_turns_180_degrees_raises():
    with pytest.raises(measure.MeasureError, match="does not reach"):
        margin.stage_point(FREQUENCY, single_pole(2.0, 3e9, 2))


def test_a_garbled_sweep_raises():
    loop = single_pole(2.0, 3e9, 4)
    loop[10] = numpy.nan
    with pytest.raises(measure.MeasureError):
        margin.stage_point(FREQUENCY, loop)
    with pytest.raises(measure.MeasureError):
        margin.stage_point(FREQUENCY[::-1], single_pole(2.0, 3e9, 4))
    with pytest.raises(measure.MeasureError):
        margin.stage_point(FREQUENCY[:5], single_pole(2.0, 3e9, 4))


REPLICA_SWEEP = numpy.logspace(2, 11, 181)


def two_pole(gain, first, second, frequency=REPLICA_SWEEP):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain, first, second):
    """Unity-gain frequency and phase margin of two_pole, from the quadratic in the squared frequency."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("gain, first, second", [(1000.0, 1e3, 1e6), (300.0, 2e4, 1e7), (5000.0, 1e3, 2e6)])
def test_replica_phase_margin_of_two_poles(gain, first, second):
    unity, wanted = two_pole_margin(gain, first, second)
    degrees, found = margin.phase_margin(REPLICA_SWEEP, two_pole(gain, first, second))
    assert found == pytest.approx(unity, rel=0.02)
    assert degrees == pytest.approx(wanted, abs=1.0)


def test_replica_phase_margin_falls_as_the_second_pole_nears():
    wide, _ = margin.phase_margin(REPLICA_SWEEP, two_pole(1000.0, 1e3, 4e6))
    near, _ = margin.phase_margin(REPLICA_SWEEP, two_pole(1000.0, 1e3, 5e5))
    assert wide > 70 > 40 > near


def test_replica_loop_of_the_wrong_sign_raises():
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        margin.phase_margin(REPLICA_SWEEP, -two_pole(1000.0, 1e3, 1e6))


def test_replica_loop_that_stays_above_or_below_one_raises():
    with pytest.raises(measure.MeasureError, match="does not fall"):
        margin.phase_margin(REPLICA_SWEEP[:60], two_pole(1000.0, 1e3, 1e6, REPLICA_SWEEP[:60]))
    with pytest.raises(measure.MeasureError, match="below one"):
        margin.phase_margin(REPLICA_SWEEP, two_pole(0.5, 1e3, 1e6))


def test_garbled_replica_sweep_raises():
    loop = two_pole(1000.0, 1e3, 1e6)
    loop[50] = numpy.inf
    with pytest.raises(measure.MeasureError):
        margin.phase_margin(REPLICA_SWEEP, loop)
    with pytest.raises(measure.MeasureError):
        margin.phase_margin(REPLICA_SWEEP[::-1], two_pole(1000.0, 1e3, 1e6))


def test_common_mode_peak_is_the_largest_magnitude():
    flat = 0.3 / (1 + 1j * FREQUENCY / 2e9)
    assert margin.peak(FREQUENCY, flat) == (pytest.approx(0.3, rel=1e-4), FREQUENCY[0])
    resonant = 0.2 / (1 - (FREQUENCY / 1e9) ** 2 + 0.1j * FREQUENCY / 1e9)
    value, where = margin.peak(FREQUENCY, resonant)
    assert value == pytest.approx(2.0, rel=0.02)
    assert where == pytest.approx(1e9, rel=0.07)


@pytest.mark.parametrize("largest, name, wanted", [(False, "loop_gain", 2), (True, "cm_gain", 1)])
def test_worst_case_in_both_orders(largest, name, wanted):
    cases = [{"band": 1, "loop_gain": 3.5, "cm_gain": 0.4}, {"band": 2, "loop_gain": 0.9, "cm_gain": 0.1}]
    assert margin.worst(cases, name, largest)["band"] == wanted
    assert margin.worst(cases[::-1], name, largest)["band"] == wanted


def test_worst_case_needs_every_value():
    with pytest.raises(measure.MeasureError):
        margin.worst([{"loop_gain": 1.0}, {"band": 3}], "loop_gain")
    with pytest.raises(measure.MeasureError):
        margin.worst([{"loop_gain": math.nan}], "loop_gain")
    with pytest.raises(measure.MeasureError):
        margin.worst([], "loop_gain")


def test_spread_of_the_seeds():
    low, high, sigma = margin.spread([0.30, 0.28, 0.32])
    assert (low, high) == (0.28, 0.32)
    assert sigma == pytest.approx(0.02)
    with pytest.raises(measure.MeasureError):
        margin.spread([0.3])


def test_band_from_its_bits():
    assert margin.band_of([1, 0, 1, 0]) == 10
    assert margin.band_of([0, 0, 0, 1]) == 1
    with pytest.raises(measure.MeasureError):
        margin.band_of([2, 0, 0, 0])


HEADER = " frequency       differential0    differential0    common0          common0\n"
NAMES = ["differential0", "common0"]


def test_sweeps_read_back(tmp_path):
    path = tmp_path / "ring_ac.txt"
    rows = " 1e6 -4 0.1 0.2 0\n 1e7 -3.9 0.5 0.19 -0.01\n"
    path.write_text(HEADER + rows + HEADER + rows)
    sweeps = margin.read_sweeps(path, NAMES, 2)
    frequency, vectors = sweeps[1]
    assert list(frequency) == [1e6, 1e7]
    assert vectors["differential0"][1] == complex(-3.9, 0.5)
    assert vectors["common0"][0] == complex(0.2, 0)


@pytest.mark.parametrize("text", [
    "",
    HEADER + " 1e6 -4 0.1 0.2 0\n",
    HEADER + " 1e6 -4 0.1 0.2 0\n 1e7 -3.9 nan 0.19 -0.01\n",
    HEADER + " 1e6 -4 0.1 0.2 0\n 1e7 -3.9 0.5 0.19\n",
    HEADER + " 1e6 -4 0.1 0.2 0\n 1e7 -3.9 0.5 0.19 x\n",
    " 1e6 -4 0.1 0.2 0\n",
    HEADER.replace("common", "other") + " 1e6 -4 0.1 0.2 0\n 1e7 -3.9 0.5 0.19 -0.01\n",
])
def test_a_missing_or_garbled_sweep_raises(tmp_path, text):
    path = tmp_path / "ring_ac.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        margin.read_sweeps(path, NAMES, 1)


def test_a_sweep_file_never_written_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        margin.read_sweeps(tmp_path / "ring_ac.txt", NAMES, 1)


def test_echoed_lines():
    text = "op_point 0.3 0 0.31\nnoise\nop_point 0.3 0.45 0.305\n"
    assert margin.echoed(text, "op_point", 3) == [[0.3, 0.0, 0.31], [0.3, 0.45, 0.305]]
    with pytest.raises(spice.SimulationError):
        margin.echoed("op_point 0.3 0 nan\n", "op_point", 3)
    with pytest.raises(spice.SimulationError):
        margin.echoed("op_point 0.3 0\n", "op_point", 3)
    with pytest.raises(spice.SimulationError):
        margin.echoed("op_point 0.3 0 0.3x\n", "op_point", 3)


REPLICA = """* a cell before
.subckt errant_replica_bias VCTRL EN VBN VBP VDD VSS
Ntail RTAIL VBN VSS VSS nmos_lvt l=20n nfin=48
Namp VBN VBP ATAIL VDD pmos_slvt l=20n
+ nfin=32
Ndiode VBN VBN VSS VSS nmos_lvt l=20n nfin=1
Cw_rtail RTAIL 0 {cwire}
.ends errant_replica_bias
"""


def test_the_replica_opens_at_its_tail_gates():
    text = margin.open_replica(REPLICA)
    lines = text.splitlines()
    assert lines[0] == ".subckt errant_replica_bias_open VCTRL EN VBN VBP VDD VSS VBN_SENSE"
    assert "Ntail RTAIL VBN_SENSE VSS VSS nmos_lvt l=20n nfin=48" in lines
    assert "Namp VBN VBP ATAIL VDD pmos_slvt l=20n nfin=32" in lines
    assert "Ndiode VBN VBN VSS VSS nmos_lvt l=20n nfin=1" in lines
    assert lines[-1] == ".ends errant_replica_bias_open"


def test_the_committed_replica_opens_at_one_gate():
    text = margin.open_replica((ROOT / "blocks" / "errant_replica_bias.sp").read_text())
    assert text.count("VBN_SENSE") == 2


@pytest.mark.parametrize("text", [
    REPLICA.replace("errant_replica_bias", "nokit_cell"),
    REPLICA.replace("RTAIL VBN VSS", "RTAIL VBP VSS"),
    REPLICA.replace("Cw_rtail RTAIL 0 {cwire}", "Xstack VBN RTAIL nokit_stack"),
    REPLICA.replace(".ends errant_replica_bias\n", ""),
])
def test_a_replica_that_cannot_open_raises(text):
    with pytest.raises(spice.SimulationError):
        margin.open_replica(text)


def test_nodeset_from_written_nodes():
    text = "* Intermediate Transient Solution\n.ic v(vdd) = 0.7\n.ic v(xstage1.tail) = 1.2e-01\n"
    assert margin.nodeset(text, ["VDD"]) == ".nodeset v(xstage1.tail) = 1.2e-01\n"
    with pytest.raises(spice.SimulationError):
        margin.nodeset("* nothing\n")


def fake_ngspice(folder, monkeypatch, lines, results=None):
    """An ngspice stand-in on the PATH that prints lines and, given results, writes them to results.txt."""
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    script = ["#!/bin/sh", *(f"echo '{line}'" for line in lines)]
    if results is not None:
        script.append(f"printf '{results}' > results.txt")
    program.write_text("\n".join(script) + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(spice, "start_file", lambda: "")
    header = folder / "header.spice"
    header.write_text(".option seed=1\n.param vdd=0.7\n")
    netlist = folder / "cells.spice"
    netlist.write_text("")
    return {"header": header, "netlist": netlist}


FINISHED = ["** ngspice-45 : Circuit level simulation program", "ngspice-45 done"]


def test_a_run_reads_its_results(tmp_path, monkeypatch):
    found = fake_ngspice(tmp_path, monkeypatch, FINISHED, "vbp_nominal 0.3\\n")
    text = margin.run(ROOT / "benches" / "ring_margin_bias.sp", tmp_path / "run", found, {"bias_mismatch": 0})
    assert margin.echoed(text, "vbp_nominal", 1) == [[0.3]]


@pytest.mark.parametrize("lines, results", [
    (FINISHED, None),
    (["** ngspice-45 : Circuit level simulation program", "Error: no such vector v(vbp)", "ngspice-45 done"], "vbp_nominal 0.3\\n"),
    (["** ngspice-45 : Circuit level simulation program"], "vbp_nominal 0.3\\n"),
])
def test_a_failed_or_silent_run_raises(tmp_path, monkeypatch, lines, results):
    found = fake_ngspice(tmp_path, monkeypatch, lines, results)
    with pytest.raises(spice.SimulationError):
        margin.run(ROOT / "benches" / "ring_margin_bias.sp", tmp_path / "run", found, {"bias_mismatch": 0})
