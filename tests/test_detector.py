import math

import numpy
import pytest

from sim import detector, measure, spice

VDD = 0.7


def pulse(time, rise, fall, edge=10e-12):
    return VDD * (numpy.clip((time - rise) / edge + 0.5, 0, 1) - numpy.clip((time - fall) / edge + 0.5, 0, 1))


def waves(up_rise, dn_rise, fall):
    time = numpy.linspace(0, 2e-9, 20001)
    return time, pulse(time, up_rise, fall), pulse(time, dn_rise, fall)


def test_reset_width_known_answer():
    time, up, dn = waves(1.00e-9, 1.02e-9, 1.10e-9)
    assert detector.reset_width(time, up, dn, VDD, 0.5e-9, 1.5e-9) == pytest.approx(80e-12, abs=0.2e-12)


def test_reset_width_takes_the_later_rise_in_either_order():
    time, up, dn = waves(1.02e-9, 1.00e-9, 1.10e-9)
    assert detector.reset_width(time, up, dn, VDD, 0.5e-9, 1.5e-9) == pytest.approx(80e-12, abs=0.2e-12)
    time, up, dn = waves(1.00e-9, 1.05e-9, 1.10e-9)
    assert detector.reset_width(time, up, dn, VDD, 0.5e-9, 1.5e-9) == pytest.approx(50e-12, abs=0.2e-12)


def test_no_overlap_fails():
    time = numpy.linspace(0, 2e-9, 20001)
    up, dn = pulse(time, 1.0e-9, 1.1e-9), pulse(time, 1.2e-9, 1.3e-9)
    with pytest.raises(measure.MeasureError):
        detector.reset_width(time, up, dn, VDD, 0.5e-9, 1.5e-9)


def test_two_pulses_in_the_span_fail():
    time = numpy.linspace(0, 2e-9, 20001)
    up = pulse(time, 0.6e-9, 0.7e-9) + pulse(time, 1.0e-9, 1.1e-9)
    with pytest.raises(measure.MeasureError):
        detector.reset_width(time, up, up, VDD, 0.5e-9, 1.5e-9)


def test_garbled_waveform_fails():
    time, up, dn = waves(1.00e-9, 1.02e-9, 1.10e-9)
    up[100] = math.nan
    with pytest.raises(measure.MeasureError):
        detector.reset_width(time, up, dn, VDD, 0.5e-9, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        detector.reset_width(time[:-1], up[:-1], dn, VDD, 0.5e-9, 1.5e-9)


def test_net_charge_known_answer_and_sign():
    time = numpy.linspace(0, 2e-9, 20001)
    current = 40e-6 * ((time >= 1.0e-9) & (time < 1.1e-9))
    assert detector.net_charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(4e-15, rel=2e-3)
    assert detector.net_charge(time, -current, 0.5e-9, 1.5e-9) == pytest.approx(-4e-15, rel=2e-3)
    assert detector.net_charge(time, current, 1.2e-9, 1.5e-9) == 0


def test_net_charge_outside_the_run_fails():
    time = numpy.linspace(0, 2e-9, 201)
    with pytest.raises(measure.MeasureError):
        detector.net_charge(time, numpy.zeros_like(time), 1e-9, 3e-9)


def test_static_offset_known_answer():
    assert detector.static_offset(-0.4e-15, 40e-6) == pytest.approx(-10e-12)
    assert detector.static_offset(0.4e-15, 40e-6) == pytest.approx(10e-12)


@pytest.mark.parametrize("charge, icp", [(1e-15, 0.0), (1e-15, -40e-6), (math.nan, 40e-6)])
def test_static_offset_of_bad_input_fails(charge, icp):
    with pytest.raises(measure.MeasureError):
        detector.static_offset(charge, icp)


def test_initial_conditions_keep_the_pump_and_bias_nodes(tmp_path):
    nodes = tmp_path / "nodes.ic"
    nodes.write_text("* header\n.ic v(vdd) = 0.7\n.ic v(xcp.pbias) = 0.303\n.ic v(xbias.vref) = 0.21\n.ic v(xup2.input) = 0.7\n")
    target = detector.initial_conditions(nodes, tmp_path / "initial.inc")
    assert target.read_text().splitlines() == [".ic v(xcp.pbias) = 0.303", ".ic v(xbias.vref) = 0.21"]


def test_initial_conditions_without_pump_nodes_fail(tmp_path):
    nodes = tmp_path / "nodes.ic"
    nodes.write_text(".ic v(vdd) = 0.7\n")
    with pytest.raises(spice.SimulationError):
        detector.initial_conditions(nodes, tmp_path / "initial.inc")


def test_control_shunts_only_a_cold_run():
    warm = detector.control(0, 16, 0.3, 4e-12, "lock.txt").splitlines()
    cold = detector.control(0, 16, 0.3, 4e-12, "lock.txt", cold=True).splitlines()
    assert ".option rshunt=1e10" in cold and ".option rshunt=1e10" not in warm
    stop = float(next(line for line in warm if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(detector.FIRST + (detector.CYCLES - 0.2) * detector.PERIOD)


def test_control_writes_the_dummy_node_and_steps_sources_only_when_asked():
    plain = detector.control(1, 16, 0.3, 4e-12, "lock.txt").splitlines()
    stepped = detector.control(1, 16, 0.3, 4e-12, "lock.txt", stepping=True).splitlines()
    assert "wrdata lock.txt v(up2) v(dn2) i(vcontrol) v(xcp.dummy)" in plain
    assert detector.NAMES == ["up", "dn", "current", "dummy"]
    assert ".option gminsteps=0" in stepped and ".option gminsteps=0" not in plain


def test_seed_control_runs_one_edge_from_the_operating_point():
    lines = detector.seed_control(1, 11, 0.31, "seed3.txt", nodeset="nominal_nodeset.inc").splitlines()
    run = next(line for line in lines if line.startswith("tran")).split()
    assert float(run[2]) == pytest.approx(detector.SEED_FIRST + detector.SEED_AFTER) and float(run[4]) == pytest.approx(4e-12)
    assert "uic" not in run and ".include nominal_nodeset.inc" in lines
    cold = detector.seed_control(1, 11, 0.31, "seed3.txt", cold=True, step=2e-12).splitlines()
    assert float(next(line for line in cold if line.startswith("tran")).split()[4]) == pytest.approx(2e-12)
    assert ".param mismatch=1 icode=11 vctrl_v=0.31 period=2e-09 first=2e-10" in lines
    operating = detector.seed_control(0, 11, 0.31, None, nodes_out="nominal.ic", cold=True).splitlines()
    assert "op" in operating and "wrnodev nominal.ic" in operating and ".option rshunt=1e10" in operating
    assert not any(line.startswith("tran") for line in operating)


def seed_waves(charge_amps=40e-6, charge_width=10e-12, early=0.0):
    time = numpy.linspace(0, detector.SEED_FIRST + detector.SEED_AFTER, 13001)
    first = detector.SEED_FIRST
    up, dn = pulse(time, first + 50e-12, first + 150e-12), pulse(time, first + 60e-12, first + 150e-12)
    current = charge_amps * ((time >= first + 150e-12) & (time < first + 150e-12 + charge_width))
    # a kick before the window opens is not counted
    current = current + early * ((time >= 20e-12) & (time < 30e-12))
    return time, {"up": up, "dn": dn, "current": current, "dummy": numpy.zeros_like(time)}


def test_seed_figures_known_answer():
    time, waves = seed_waves()
    figures = detector.seed_figures(time, waves, VDD)
    assert figures["charge"] == pytest.approx(0.4e-15, rel=2e-3)
    assert figures["width"] == pytest.approx(90e-12, abs=0.2e-12)
    time, waves = seed_waves(charge_amps=-40e-6, early=100e-6)
    assert detector.seed_figures(time, waves, VDD)["charge"] == pytest.approx(-0.4e-15, rel=2e-3)


def test_seed_figures_of_a_run_that_ended_early_fail():
    time, waves = seed_waves()
    kept = time < detector.SEED_FIRST + 0.3e-9
    with pytest.raises(measure.MeasureError):
        detector.seed_figures(time[kept], {name: wave[kept] for name, wave in waves.items()}, VDD)
    waves["up"] = numpy.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        detector.seed_figures(time, waves, VDD)


def fake_corner(tmp_path, temp=25.0):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"header": str(header), "netlist": str(netlist), "vdd": VDD, "temp": temp}


def test_seed_runs_start_every_seed_from_the_nominal_operating_point(monkeypatch, tmp_path):
    found = fake_corner(tmp_path)
    monkeypatch.setattr(spice, "start_file", lambda: "set num_threads=1\n")
    runs = []

    def run(deck, folder, name):
        control = (folder / f"{name}.inc").read_text()
        step = " 2.000e-12" in control
        runs.append((name, "nominal_nodeset.inc" in control, ".option gminsteps=0" in control, step))
        if name == "nominal":
            (folder / "nominal.ic").write_text("* op\n.ic v(xcp.dummy) = 0.31\n")
            return "done"
        # seed 2 stalls from the nodeset at either step and is run again with source stepping
        if name == "seed2" and "nominal_nodeset.inc" in control:
            raise spice.SimulationError("seed2.sp: doAnalyses: TRAN:  Timestep too small")
        time, waves = seed_waves(charge_amps=40e-6 * int(name[4:]))
        table = numpy.column_stack([time] + [waves[key] for key in detector.NAMES])
        numpy.savetxt(folder / f"{name}.txt", table, header=" ".join(["time"] + detector.NAMES), comments="")
        return "done"

    monkeypatch.setattr(spice, "run", run)
    figures = detector.seed_runs(found, tmp_path / "runs", [1, 2], 11, 0.31)
    assert runs == [("nominal", False, True, False), ("seed1", True, False, False), ("seed2", True, False, False),
                    ("seed2", True, False, True), ("seed2", False, True, True)]
    assert figures["charge"] == pytest.approx([0.4e-15, 0.8e-15], rel=2e-3)
    assert (tmp_path / "runs" / "nominal_nodeset.inc").read_text() == ".nodeset v(xcp.dummy) = 0.31\n"
    assert ".option seed=2" in (tmp_path / "runs" / "seed2_header.spice").read_text()


def test_seed_runs_fail_when_every_start_fails(monkeypatch, tmp_path):
    found = fake_corner(tmp_path, temp=-40.0)
    monkeypatch.setattr(spice, "start_file", lambda: "set num_threads=1\n")
    names = []

    def run(deck, folder, name):
        names.append(name)
        if name == "nominal":
            (folder / "nominal.ic").write_text(".ic v(xcp.dummy) = 0.31\n")
            return "done"
        raise spice.SimulationError(f"{name}.sp: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        detector.seed_runs(found, tmp_path / "runs", [4], 11, 0.31)
    # cold: the nodeset, then gmin stepping without it, never source stepping alone, and only the 2 ps step
    assert names == ["nominal", "seed4", "seed4"]
    assert " 2.000e-12" in (tmp_path / "runs" / "seed4.inc").read_text()


def test_seed_runs_without_a_written_operating_point_fail(monkeypatch, tmp_path):
    found = fake_corner(tmp_path)
    monkeypatch.setattr(spice, "start_file", lambda: "set num_threads=1\n")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "done")
    with pytest.raises(spice.SimulationError):
        detector.seed_runs(found, tmp_path / "runs", [1], 11, 0.31)
