import importlib.util
import math
from pathlib import Path

import numpy
import pytest

from sim import measure, ring, spice

spec = importlib.util.spec_from_file_location("duty_bench", Path(__file__).resolve().parent.parent / "benches" / "duty.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1 / 4.75e9


def ring_wave(period=PERIOD, stop=1e-9, step=1e-12, offset=0.0, amplitude=0.3, high_fraction=0.5):
    """A differential ring output with rising zero crossings at k periods and a given high fraction."""
    time = numpy.arange(0, stop, step)
    phase = numpy.mod(time / period, 1.0)
    high = high_fraction
    value = numpy.where(phase < high, numpy.sin(math.pi * phase / high), -numpy.sin(math.pi * (phase - high) / (1 - high)))
    return time, amplitude * value + offset


@pytest.mark.parametrize("period", [PERIOD, 2 * PERIOD])
def test_last_period_of_a_known_wave(period):
    time, value = ring_wave(period=period, stop=5 * period + 0.3 * period)
    assert measure.last_period(time, value, 0.0) == pytest.approx(period, rel=1e-3)


def test_last_period_takes_the_later_pair_of_edges():
    time, value = ring_wave(high_fraction=0.3, stop=2.45 * PERIOD)
    # the falling pair (0.3 and 1.3 periods) ends before the rising pair (1 and 2 periods)
    assert measure.last_period(time, value, 0.0) == pytest.approx(PERIOD, rel=1e-3)
    cut = time < 1.9 * PERIOD
    assert measure.last_period(time[cut], value[cut], 0.0) == pytest.approx(PERIOD, rel=1e-3)


@pytest.mark.parametrize("time, value", [
    (numpy.linspace(0, 1e-9, 50), numpy.full(50, 0.2)),
    (numpy.linspace(0, 1e-9, 3), numpy.array([-0.1, 0.1, -0.1])),
    ([], []),
    ([0.0, 1e-10, 2e-10], [0.1, math.nan, -0.1]),
])
def test_last_period_needs_a_whole_period(time, value):
    with pytest.raises(measure.MeasureError):
        measure.last_period(time, value, 0.0)


def test_last_period_means_of_a_known_wave():
    time, diff = ring_wave(stop=3.2 * PERIOD)
    means = bench.last_period_means(time, diff, {"held": numpy.full(time.size, 0.42), "ramp": time / PERIOD})
    assert means["held"] == pytest.approx(0.42)
    # the last whole period runs from 2 to 3 periods, so the ramp's mean is 2.5, not the window's
    assert means["ramp"] == pytest.approx(2.5, abs=0.01)
    with pytest.raises(measure.MeasureError):
        bench.last_period_means(time[:150], diff[:150], {"held": numpy.zeros(150)})


def write(path, text):
    path.write_text(text)
    return path


def test_read_saved_merges_repeated_time_columns(tmp_path):
    text = "time clkout outp time xring.xvco.p1\n0 0.1 0.2 0 0.3\n1e-12 0.4 0.5 1e-12 0.6\n"
    time, columns = bench.read_saved(write(tmp_path / "duty.txt", text))
    assert list(time) == [0, 1e-12]
    assert sorted(columns) == ["clkout", "outp", "xring.xvco.p1"]
    assert list(columns["xring.xvco.p1"]) == [0.3, 0.6]


@pytest.mark.parametrize("text", [
    "time clkout time outp\n0 0.1 0 0.2\n1e-12 0.4 2e-12 0.5\n",
    "time clkout clkout\n0 0.1 0.2\n1e-12 0.4 0.5\n",
    "time clkout\n0 0.1\n",
    "time clkout outp\n0 0.1\n1e-12 0.4\n",
    "clkout time\n0 0.1\n1e-12 0.4\n",
    "time clkout\n0 0.1\n1e-12 garbled\n",
])
def test_read_saved_refuses_garbled_files(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        bench.read_saved(write(tmp_path / "duty.txt", text))


def test_read_saved_needs_the_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.read_saved(tmp_path / "missing.txt")


def test_read_state_reads_every_node():
    text = "* Intermediate Transient Solution\n.ic v(vdd) = 0.7\n.ic v(xring.xvco.p1) = -0.0125\n"
    assert bench.read_state(text) == {"vdd": 0.7, "xring.xvco.p1": -0.0125}
    with pytest.raises(spice.SimulationError):
        bench.read_state("* no nodes\n")


def state_of_ring(band):
    """A state with every switch node at zero, the stage outputs at known values and the band drivers at band."""
    state = {"vdd": 0.7, "xring.vctrl": 0.3, "en": 0.69, "force": 0.01, "xen.source": 0.0, "xen.xdriver.input": 0.002,
             "xforce.source": 0.7, "xforce.xdriver.input": 0.698}
    for bit, prefix in bench.BAND_BITS.items():
        level = band >> bit & 1
        state[f"xring.band{bit}"] = 0.68 if level else 0.02
        state[prefix + "source"] = 0.0 if level else 0.7
        state[prefix + "xdriver.input"] = 0.001 if level else 0.699
    for stage, outputs in bench.STAGE_OUTPUTS.items():
        for side, output in zip("pn", outputs):
            state[output] = 0.5 + (0.1 if side == "p" else -0.1) + stage / 100
            for bit in range(4):
                state[f"xring.xvco.xstage{stage}.sw{bit}_{side}"] = 0.0
    means = {output: 0.5 for outputs in bench.STAGE_OUTPUTS.values() for output in outputs}
    return state, means


def parse(lines, kind=".ic"):
    return {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines if line.split()[0] == kind}


def test_carried_state_opens_only_the_switches_that_the_new_band_opens():
    state, means = state_of_ring(0b0101)
    lines = bench.carried_state(state, means, 0b0101, 0b0011)
    carried = parse(lines)
    for stage, (positive, negative) in bench.STAGE_OUTPUTS.items():
        assert carried[f"xring.xvco.xstage{stage}.sw2_p"] == pytest.approx(0.1 + stage / 100)
        assert carried[f"xring.xvco.xstage{stage}.sw2_n"] == pytest.approx(-0.1 + stage / 100)
        for bit in (0, 1, 3):
            assert carried[f"xring.xvco.xstage{stage}.sw{bit}_p"] == 0.0
        assert carried[positive] == state[positive]
    # nodes that sources hold are left to them, and get a guess at the new band only
    assert not {"vdd", "xring.vctrl", "xring.band2", "xring.xband.xlow.x0.source"} & set(carried)
    guessed = parse(lines, ".nodeset")
    assert not {"vdd", "xring.vctrl"} & set(guessed)
    assert len(guessed) + len(carried) + 2 == len(state)
    assert [guessed[f"xring.band{bit}"] for bit in (3, 2, 1, 0)] == [0.02, 0.01, 0.69, 0.68]
    assert guessed["xring.xband.xlow.x1.xdriver.input"] == state["xen.xdriver.input"]
    assert guessed["xring.xband.xhigh.x0.xdriver.input"] == state["xforce.xdriver.input"]
    assert guessed["xring.xband.xlow.x0.xdriver.input"] == 0.001


def test_carried_state_at_the_same_band_is_the_state():
    state, means = state_of_ring(6)
    lines = bench.carried_state(state, means, 6, 6)
    assert parse(lines) == pytest.approx({node: value for node, value in state.items() if not bench.SOURCE_NODES.match(node)})
    assert parse(lines, ".nodeset") == pytest.approx(
        {node: value for node, value in state.items() if bench.SOURCE_NODES.match(node) and node not in ("vdd", "xring.vctrl")})


def test_carried_state_needs_the_switch_nodes():
    state, means = state_of_ring(0b0010)
    del state["xring.xvco.xstage3.sw1_n"]
    with pytest.raises(spice.SimulationError):
        bench.carried_state(state, means, 0b0010, 0b0000)


@pytest.mark.parametrize("missing", ["xen.xdriver.input", "en", "xring.band1"])
def test_driver_guess_needs_the_level_drivers(missing):
    state, _ = state_of_ring(0b0100)
    del state[missing]
    with pytest.raises(spice.SimulationError):
        bench.driver_guess(state, 0b0110)
    # a bit that does not flip needs no level driver, but every band node must be there
    if missing != "xring.band1":
        assert bench.driver_guess(state, 0b0100) == {}


def test_cold_state_holds_the_second_stages_and_guesses_the_rest():
    state, _ = state_of_ring(0b0100)
    state.update({"xring.xclkout.mid_p": 0.31, "xring.xclkout.gate_p": 0.32})
    lines = bench.cold_state(state, 0b0101)
    assert parse(lines) == {"xring.xclkout.mid_p": 0.31}
    guessed = parse(lines, ".nodeset")
    assert guessed["xring.xclkout.gate_p"] == 0.32
    assert guessed["xring.band0"] == 0.69 and guessed["xring.band2"] == 0.68
    assert not {"vdd", "xring.vctrl"} & set(guessed)


def clock_wave(rise, fall, period=PERIOD, stop=3e-9, step=0.2e-12, vdd=0.7):
    """A trapezoid clock with rail-to-rail edges of the given 0-100% times."""
    time = numpy.arange(0, stop, step)
    phase = numpy.mod(time, period)
    high = period / 2
    value = numpy.clip(numpy.minimum(phase / rise, (high + fall - phase) / fall), 0.0, 1.0)
    return time, vdd * value


@pytest.mark.parametrize("rise, fall", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_edge_times_of_a_known_clock(rise, fall):
    time, clock = clock_wave(rise, fall)
    measured = bench.edge_times(time, clock, 0.7)
    assert measured == pytest.approx((0.6 * rise, 0.6 * fall), rel=0.02)


@pytest.mark.parametrize("cut", [numpy.full(100, 0.35), "rise only", "short"])
def test_edge_times_needs_whole_edges(cut):
    time, clock = clock_wave(10e-12, 20e-12)
    if isinstance(cut, str):
        keep = time < (0.6 * PERIOD if cut == "short" else 0.2 * PERIOD)
        if cut == "short":
            keep &= time > 0.3 * PERIOD
        time, clock = time[keep], clock[keep]
    else:
        time, clock = time[:100], cut
    with pytest.raises(measure.MeasureError):
        bench.edge_times(time, clock, 0.7)


def test_check_swing_passes_a_running_ring_and_stops_a_dying_one():
    time, diff = ring_wave(stop=2e-9)
    bench.check_swing(time, diff, 0.7, bench.RING_FADE)
    fading = diff * numpy.exp(-time / 5e-9)
    bench.check_swing(time, fading, 0.7, 1.0)
    with pytest.raises(bench.Stopped):
        bench.check_swing(time, fading, 0.7, bench.RING_FADE)
    with pytest.raises(bench.Stopped):
        bench.check_swing(time, 0.2 * diff, 0.7, 1.0)
    with pytest.raises(measure.MeasureError):
        bench.check_swing(time[:3], diff[:3], 0.7, 1.0)


def test_extend_table_scales_the_measured_shapes():
    vctrls = [0.15, 0.3, 0.45]
    table = {3: [6.0, 5.0, 4.0], 4: [5.4, 4.5, 3.6]}
    curves = bench.extend_table(table, {1: 5.0, 2: 4.4})
    assert sorted(curves) == list(range(ring.BANDS))
    assert curves[2] == pytest.approx([6.6, 5.5, 4.4])
    assert curves[1] == pytest.approx([5.0 * 6.6 / 4.4, 5.0 * 5.5 / 4.4, 5.0])
    # band 0 has no measured point, so it is one step of bands 1 to 2 faster than band 1
    assert curves[0][-1] == pytest.approx(5.0 * 5.0 / 4.4)
    assert curves[5] == pytest.approx([5.4 * 0.9, 4.5 * 0.9, 3.6 * 0.9])
    ring.check_table(curves, vctrls)


def test_extend_table_refuses_a_gap():
    with pytest.raises(ValueError):
        bench.extend_table({3: [6.0, 5.0, 4.0], 5: [5.4, 4.5, 3.6]}, {})
    with pytest.raises(ValueError):
        bench.extend_table({}, {})


def test_seed_count_takes_the_environment(monkeypatch):
    monkeypatch.setenv("ERRANT_DUTY_SEEDS", "200")
    assert bench.seed_count() == 200
    for text in ("1", "-3", "thirty", ""):
        monkeypatch.setenv("ERRANT_DUTY_SEEDS", text)
        with pytest.raises(ValueError):
            bench.seed_count()


def test_offset_cells_add_the_offset_to_one_device():
    netlist = (Path(__file__).resolve().parent.parent / "blocks" / "errant_buffer.sp").read_text()
    cells = bench.offset_cells(netlist)
    assert cells.count("offset_vt+") == 1
    assert "Nsense_p_n stage_p gate_p VSS VSS nmos_lvt l=20n nfin=2 delvtrand={offset_vt+" in cells
    assert ".subckt duty_ring_offset" in cells and "errant_buffer_offset\n" in cells
    assert "Xclkdiv OUTP OUTN CKDIV VDD 0 errant_buffer\n" in cells
    with pytest.raises(spice.SimulationError):
        bench.offset_cells(netlist.replace("Nsense_p_n", "Nsense_q_n"))


def falling_bands():
    """Bands whose band 2 holds 4.75 GHz inside the window, each band 8% slower than the one before."""
    bands = object.__new__(bench.Bands)
    bands.vctrls = [0.15, 0.3, 0.45]
    bands.curves = {band: [value * 0.92 ** (band - 2) for value in (6.0, 5.0, 4.2)] for band in range(ring.BANDS)}
    bands.band = 2
    bands.vctrl = ring.lock_point(bands.curves[2], bands.vctrls, bench.TARGET_GHZ)[0]
    return bands


class RecordingCase:
    """A case whose ring runs exactly at the target with 50% duty, and which keeps the points it was run at."""

    def __init__(self):
        self.points = []

    def run(self, point):
        self.points.append(point)
        if point.probe:
            return bench.Reading(bench.TARGET_GHZ)
        return bench.Reading(bench.TARGET_GHZ, 50.0, True)


def test_duty_at_target_takes_a_probe_already_run():
    bands = falling_bands()
    probe = bench.Point(bands.band, bands.vctrl, probe=True)
    case = RecordingCase()
    result = bench.duty_at_target({}, None, bands, None, "systematic", 0, case=case,
                                  probed=(probe, bench.Reading(bench.TARGET_GHZ)))
    assert result[0] == 50.0 and result[4] is True
    assert [point.probe for point in case.points] == [False]
    # the probe ran at the nominal curve's frequency, so the one run is at the first aimed point
    band, vctrl = bands.aim(1.0)[0]
    assert case.points[0] == bench.Point(band, pytest.approx(vctrl))


@pytest.mark.parametrize("probed", [None, "elsewhere"])
def test_duty_at_target_probes_without_a_matching_probe(probed):
    bands = falling_bands()
    if probed:
        probed = (bench.Point(bands.band + 1, bands.vctrl, probe=True), bench.Reading(1.0))
    case = RecordingCase()
    result = bench.duty_at_target({}, None, bands, None, "systematic", 0, case=case, probed=probed)
    assert result[0] == 50.0
    assert case.points[0] == bench.Point(bands.band, bands.vctrl, probe=True)
    assert [point.probe for point in case.points] == [True, False]
