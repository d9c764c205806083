import math

import pytest

from sim import measure, pump, spice

CASES = spice.ROOT / "tests" / "cases"


def test_code_levels_are_inverted_msb_first():
    assert pump.code_levels(16, 0.7) == [0.7, 0.0, 0.7, 0.7, 0.7, 0.7]
    assert pump.code_levels(40, 0.7) == [0.0, 0.7, 0.0, 0.7, 0.7, 0.7]
    assert pump.code_levels(1, 0.7) == [0.7, 0.7, 0.7, 0.7, 0.7, 0.0]


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_code_outside_six_bits_fails(code):
    with pytest.raises(ValueError):
        pump.code_levels(code, 0.7)


def test_currents_read_from_a_recorded_log():
    found = pump.read_currents((CASES / "pump_currents.log").read_text(), 2)
    assert found["up"] == [pytest.approx(37.55128e-6), pytest.approx(100.1e-6)]
    assert found["dn"] == [pytest.approx(37.56103e-6), pytest.approx(98.7e-6)]


def test_idle_points_read_from_a_recorded_log():
    found = pump.read_idle((CASES / "pump_idle.log").read_text(), 2)
    assert found["bias"] == [pytest.approx(0.3257742), pytest.approx(0.2923376)]
    assert found["dummy"][1] == pytest.approx(-2e-3)
    with pytest.raises(spice.SimulationError):
        pump.read_idle((CASES / "pump_currents.log").read_text(), 2)


def test_a_missing_point_fails():
    with pytest.raises(spice.SimulationError):
        pump.read_currents((CASES / "pump_currents.log").read_text(), 3)


def test_a_garbled_or_failed_log_fails():
    text = (CASES / "pump_currents.log").read_text()
    with pytest.raises(spice.SimulationError):
        pump.read_currents(text.replace("up_1 = 1.001000e-04", "up_1 = nan"), 2)
    with pytest.raises(spice.SimulationError):
        pump.read_currents(text + " meas op up_2 when x=1 failed!\n", 2)


def test_an_up_that_sources_fails():
    text = (CASES / "pump_currents.log").read_text().replace("up_1 = 1.001000e-04", "up_1 = -1.001000e-04")
    with pytest.raises(spice.SimulationError):
        pump.read_currents(text, 2)


def test_idle_control_leaves_the_loop_free():
    lines = pump.control(0.7, [(16, 0.3)], 1).splitlines()
    assert lines[0] == ".param mismatch=1"
    assert "alter rhold = 1e12" in lines and "alter rhold = 1" not in lines
    assert lines.index("op") < lines.index("let bias_0 = v(xcp.pbias)")
    assert "alter vicode4_source dc = 0.0" in lines
    assert not any("up_0" in line for line in lines)


def test_held_control_holds_the_bias_then_turns_up_on():
    lines = pump.control(0.7, [(16, 0.3), (40, 0.45)], 1, held=[0.31, 0.29]).splitlines()
    hold = lines.index("alter vhold dc = 0.31")
    up = lines.index("let up_0 = -i(vcontrol)")
    assert hold < lines.index("alter rhold = 1") < lines.index("alter vup_source dc = 0") < lines.index("op") < up
    assert "let dn_0 = i(vdummy_hold)" in lines
    assert "alter vdummy_hold dc = 0.3" in lines
    assert lines.index("alter vhold dc = 0.29") > up
    with pytest.raises(ValueError):
        pump.control(0.7, [(16, 0.3)], 1, held=[0.31, 0.29])


def test_a_nodeset_brings_source_stepping():
    assert ".option gminsteps=0" not in pump.control(0.7, [(16, 0.3)], 1)
    lines = pump.control(0.7, [(16, 0.3)], 1, nodeset="nodeset.inc").splitlines()
    assert ".option gminsteps=0" in lines
    assert ".include nodeset.inc" in lines
    assert ".option gminsteps=0" not in pump.control(0.7, [(16, 0.3)], 1, nodeset="nodeset.inc", cold=True)
    nominal = pump.control(0.7, [(16, 0.3)], 0, nodeset="nodeset.inc").splitlines()
    assert ".option gminsteps=0" in nominal and ".include nodeset.inc" in nominal


def test_seed_replaces_the_header_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.option seed=1 \n.temp 25\n")
    text = pump.seeded_header({"header": header}, 17)
    assert text.count(".option seed") == 1
    assert ".option seed=17" in text


def test_a_header_without_a_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    with pytest.raises(spice.SimulationError):
        pump.seeded_header({"header": header}, 3)


def test_spread_known_answer():
    up = [1.0, 1.1, 0.9, 1.0]
    dn = [1.0, 1.0, 1.0, 1.0]
    up_sigma, dn_sigma, up_dn_sigma = pump.spread(up, dn)
    assert up_sigma == pytest.approx(math.sqrt(0.02 / 3) * 100)
    assert dn_sigma == 0
    relative = [0, 0.1 / 1.05, -0.1 / 0.95, 0]
    mean = sum(relative) / 4
    assert up_dn_sigma == pytest.approx(math.sqrt(sum((r - mean) ** 2 for r in relative) / 3) * 100)


def test_spread_is_symmetric_in_up_and_dn():
    up, dn = [1.0, 1.2, 0.8], [1.0, 1.0, 1.1]
    first = pump.spread(up, dn)
    second = pump.spread(dn, up)
    assert first[0] == pytest.approx(second[1])
    assert first[2] == pytest.approx(second[2])


@pytest.mark.parametrize("up, dn", [([1.0], [1.0]), ([1.0, 1.0], [1.0]), ([1.0, -1.0], [1.0, 1.0]), ([1.0, math.nan], [1.0, 1.0])])
def test_spread_of_bad_input_fails(up, dn):
    with pytest.raises(measure.MeasureError):
        pump.spread(up, dn)


def test_largest_takes_the_magnitude_in_either_order():
    assert pump.largest([1e-3, -5e-3, 4e-3]) == 1
    assert pump.largest([4e-3, -5e-3, 1e-3]) == 1
    assert pump.largest([-2e-3, 6e-3]) == 1
    assert pump.largest([6e-3, -2e-3]) == 0
    assert pump.largest([3e-3, -3e-3]) == 0


@pytest.mark.parametrize("values", [[], [1e-3, math.nan], [math.inf]])
def test_largest_of_bad_input_fails(values):
    with pytest.raises(measure.MeasureError):
        pump.largest(values)


def test_extreme_seeds_span_both_signs():
    seeds = [1, 2, 3, 4, 5]
    offsets = [2e-3, -15e-3, 12e-3, -14e-3, 1e-3]
    assert pump.extreme_seeds(seeds, offsets, 2) == [2, 3]
    assert pump.extreme_seeds(seeds, offsets, 3) == [2, 3, 4]
    assert pump.extreme_seeds(seeds[::-1], offsets[::-1], 2) == [2, 3]
    flipped = [-value for value in offsets]
    assert pump.extreme_seeds(seeds, flipped, 2) == [2, 3]


def test_extreme_seeds_of_one_sign_go_by_magnitude():
    assert pump.extreme_seeds([7, 8, 9], [1e-3, 9e-3, 4e-3], 2) == [8, 9]


@pytest.mark.parametrize("seeds, offsets", [([1, 2], [1e-3]), ([1], [1e-3]), ([1, 2], [1e-3, math.nan])])
def test_extreme_seeds_of_bad_input_fail(seeds, offsets):
    with pytest.raises(measure.MeasureError):
        pump.extreme_seeds(seeds, offsets, 2)


def test_sensitivity_known_answer_and_sign():
    dummies = [0.0, -10e-3, 10e-3]
    offsets = [-1e-12, -6e-12, 4e-12]
    assert pump.sensitivity(dummies, offsets) == pytest.approx(0.5e-9)
    assert pump.sensitivity(dummies[::-1], offsets[::-1]) == pytest.approx(0.5e-9)
    assert pump.sensitivity(dummies, [-value for value in offsets]) == pytest.approx(-0.5e-9)
    assert pump.sensitivity([0.0, 20e-3], [0.0, 4e-12]) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("dummies, offsets", [([1e-3], [1e-12]), ([1e-3, 1e-3], [1e-12, 2e-12]),
                                              ([1e-3, 2e-3], [1e-12]), ([1e-3, math.nan], [1e-12, 2e-12])])
def test_sensitivity_of_bad_input_fails(dummies, offsets):
    with pytest.raises(measure.MeasureError):
        pump.sensitivity(dummies, offsets)


def test_node_voltages_read_ic_and_nodeset_lines(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text(".ic v(vctrl) = 0.3175\n.nodeset v(xcp.comp)=0.21066\n* other\n")
    assert pump.node_voltages(path) == {"vctrl": pytest.approx(0.3175), "xcp.comp": pytest.approx(0.21066)}


@pytest.mark.parametrize("text", ["", "* nothing\n", ".ic v(vctrl) = nan\n", ".ic v(vctrl) = 0.3x\n"])
def test_node_voltages_of_a_garbled_file_fail(tmp_path, text):
    path = tmp_path / "nodes.ic"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        pump.node_voltages(path)
    with pytest.raises(spice.SimulationError):
        pump.node_voltages(tmp_path / "missing.ic")


def test_shifted_nodeset_moves_the_idle_point_by_the_like_run(tmp_path):
    (tmp_path / "idle.ic").write_text(".ic v(a) = 0.30\n.ic v(comp) = 0.22\n")
    (tmp_path / "like_idle.ic").write_text(".ic v(a) = 0.31\n.ic v(comp) = 0.22\n.ic v(hold) = 0.3\n")
    (tmp_path / "like_held.ic").write_text(".ic v(a) = 0.32\n.ic v(comp) = 0.07\n.ic v(hold) = 0.29\n")
    target = pump.shifted_nodeset(tmp_path / "idle.ic", tmp_path / "like_idle.ic", tmp_path / "like_held.ic", tmp_path / "set.inc")
    found = pump.node_voltages(target)
    assert found["a"] == pytest.approx(0.31)
    assert found["comp"] == pytest.approx(0.07)
    # a node missing from the seed's own idle point keeps the like run's held value
    assert found["hold"] == pytest.approx(0.29)
    assert target.read_text().startswith(".nodeset v(a)=")


def test_held_chains_run_outwards_by_sign():
    negative, positive = pump.held_chains([1, 2, 3, 4, 5], [-3e-3, 1e-3, -1e-3, 0.0, 5e-3])
    assert negative == [3, 1]
    assert positive == [4, 2, 5]


@pytest.mark.parametrize("seeds, dummies", [([1, 2], [1e-3]), ([], []), ([1], [math.nan])])
def test_held_chains_of_bad_input_fail(seeds, dummies):
    with pytest.raises(measure.MeasureError):
        pump.held_chains(seeds, dummies)


def test_every_point_writes_its_node_voltages_when_asked():
    lines = pump.control(0.7, [(16, 0.3), (40, 0.45)], 0, nodes_each="table_{index}.ic").splitlines()
    assert lines.index("wrnodev table_0.ic") < lines.index("alter vcontrol dc = 0.45") < lines.index("wrnodev table_1.ic")
    assert not any(line.startswith("wrnodev") for line in pump.control(0.7, [(16, 0.3)], 0).splitlines())
