import math

import pytest

from model import equations


def second_order(crossover_hz, zero_ratio):
    """A loop with R1 and C1 alone, no delay and no pole, whose crossover and margin are known by hand.

    With a = Icp Kvco R1 / N and wz = 1 / (R1 C1), |L(jw)| = a sqrt(1 + (wz/w)^2) / w and the margin is atan(w / wz)."""
    omega = 2 * math.pi * crossover_hz
    a = omega / math.sqrt(1 + zero_ratio ** -2)
    r1 = 4e3
    c1 = zero_ratio / (omega * r1)
    return equations.Loop(icp=a * 10 / (1e9 * r1), kvco=1e9, divide=10, r1=r1, c1=c1, c2=0.0, delay=0.0)


def test_second_order_crossover_and_margin():
    loop = second_order(6.3e6, 3.0)
    assert equations.crossover(loop) == pytest.approx(6.3e6, rel=1e-6)
    assert equations.phase_margin(loop) == pytest.approx(math.degrees(math.atan(3.0)), abs=1e-6)


def test_gain_scales_with_pump_current():
    loop = second_order(6.3e6, 3.0)
    doubled = equations.Loop(**{**loop.__dict__, "icp": 2 * loop.icp})
    assert equations.crossover(doubled) > 1.5 * equations.crossover(loop)


def test_sampling_delay_takes_its_phase():
    loop = second_order(6.3e6, 3.0)
    delayed = equations.Loop(**{**loop.__dict__, "delay": 2e-9})
    lost = equations.phase_margin(loop) - equations.phase_margin(delayed)
    assert lost == pytest.approx(360 * 6.3e6 * 2e-9, rel=1e-6)


def test_replica_pole_takes_its_phase():
    loop = second_order(6.3e6, 3.0)
    slowed = equations.Loop(**{**loop.__dict__, "replica_tau": 1 / (2 * math.pi * 100e6)})
    hertz = equations.crossover(slowed)
    lost = equations.phase_margin(loop, hertz) - equations.phase_margin(slowed, hertz)
    assert lost == pytest.approx(math.degrees(math.atan(hertz / 100e6)), rel=1e-6)


def test_ripple_capacitor_margin_peaks_between_zero_and_pole():
    # zero at 1.6 MHz and pole at 41 MHz: the margin peaks at their geometric mean
    loop = equations.Loop(icp=40e-6, kvco=2.5e9, divide=19, r1=4e3, c1=25e-12, c2=1e-12, delay=0.0)
    zero = 1 / (2 * math.pi * 4e3 * 25e-12)
    pole = 1 / (2 * math.pi * 4e3 * 25e-12 * 1e-12 / 26e-12)
    middle = math.sqrt(zero * pole)
    peak = equations.phase_margin(loop, middle)
    assert peak == pytest.approx(math.degrees(math.atan(middle / zero) - math.atan(middle / pole)), abs=1e-9)
    assert peak > equations.phase_margin(loop, middle / 2) and peak > equations.phase_margin(loop, middle * 2)


def test_bad_loop_values_fail():
    loop = second_order(6.3e6, 3.0)
    for name, value in (("icp", 0.0), ("kvco", -1e9), ("c1", float("nan"))):
        with pytest.raises(ValueError):
            equations.crossover(equations.Loop(**{**loop.__dict__, name: value}))


def test_trim_count_is_sixteen_n_at_lock():
    for divide in (10, 19):
        assert equations.trim_count(divide * 250e6) == 16 * divide


def test_trim_code_rounds_and_clamps():
    # K = 909 / 16 = 56.8125: 56.8125 * 19 / 50 = 21.59 rounds up, and 56.8125 * 19 / 52 = 20.76 too
    assert equations.trim_code(909, 19, 330, 280) == 22
    assert equations.trim_code(909, 19, 332, 280) == 21
    assert equations.trim_code(909, 10, 500, 100) == 8
    assert equations.trim_code(909, 19, 300, 290) == 63
    with pytest.raises(ValueError):
        equations.trim_code(909, 19, 280, 330)


def test_trim_constant_is_read_from_the_register_block(tmp_path):
    source = tmp_path / "apb.sv"
    source.write_text("    localparam logic [11:0] TRIM_K_RESET = 12'd909;\n")
    assert equations.trim_constant(source) == 909
    source.write_text("    localparam logic [11:0] TRIM_K = 12'd909;\n")
    with pytest.raises(ValueError):
        equations.trim_constant(source)


def test_filter_values_follow_the_corner(tmp_path):
    netlist = tmp_path / "filter.sp"
    netlist.write_text(".subckt f A B C\nR1 A B {4k*rscale}\nC1 B C {25p*cscale}\nC2 A C {1p*cscale}\n.ends\n")
    assert equations.filter_values(netlist, 1.15, 0.85) == pytest.approx((4.6e3, 21.25e-12, 0.85e-12))
    netlist.write_text(".subckt f A B C\nR1 A B {4k*rscale}\n.ends\n")
    with pytest.raises(ValueError):
        equations.filter_values(netlist, 1.0, 1.0)


def test_the_model_ring_vctrl_solves_its_quadratic_both_ways():
    from model import loop as model_loop

    vctrls = [0.15, 0.3, 0.45]
    curve = [5.124962e9, 4.454238e9, 3.987893e9]
    # the quadratic through the three points, written out, at the VCTRL found
    v = model_loop.ring_vctrl(vctrls, curve, 4.75e9)
    value = (curve[0] * (v - 0.3) * (v - 0.45) / ((0.15 - 0.3) * (0.15 - 0.45))
             + curve[1] * (v - 0.15) * (v - 0.45) / ((0.3 - 0.15) * (0.3 - 0.45))
             + curve[2] * (v - 0.15) * (v - 0.3) / ((0.45 - 0.15) * (0.45 - 0.3)))
    assert value == pytest.approx(4.75e9, rel=1e-9)
    assert v == pytest.approx(0.22815, abs=2e-5)
    # a slower target sits at a higher VCTRL, and the table points themselves come back
    assert model_loop.ring_vctrl(vctrls, curve, 4.2e9) > v
    assert model_loop.ring_vctrl(vctrls, curve, curve[1]) == pytest.approx(0.3, abs=1e-9)
    for outside in (5.2e9, 3.9e9):
        with pytest.raises(ValueError):
            model_loop.ring_vctrl(vctrls, curve, outside)


def test_a_stall_is_a_run_of_reports_of_one_time():
    from model import loop as model_loop

    moving = "".join(f" Reference value :  {4.7e-7 + index * 1e-12:.5e}" for index in range(1000))
    stuck = moving + " Reference value :  4.79821e-07" * 400
    assert not model_loop.stalled(moving, 400)
    assert model_loop.stalled(stuck, 400)
    # one report short of the limit is no stall, and a change of time starts the count again
    assert not model_loop.stalled(moving + " Reference value :  4.79821e-07" * 399, 400)
    broken = " Reference value :  4.79821e-07" * 300 + " Reference value :  4.79822e-07" + " Reference value :  4.79821e-07" * 300
    assert not model_loop.stalled(broken, 400)
    assert not model_loop.stalled("", 400)
    with pytest.raises(ValueError):
        model_loop.stalled(stuck, 1)
