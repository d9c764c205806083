import pytest

from benches import model as bench
from model import equations, trim_range

UNIT = 2.5e-6


def design(cold_code=None):
    """One straight band of -2 GHz/V through 3 GHz at 0.3 V, a pump of 2.5 uA a code unit and no seed spread."""
    vctrls = [0.15, 0.3, 0.45]
    weights = [[UNIT * 2 ** bit] * 3 for bit in (5, 4, 3, 2, 1, 0)]
    cold = {str(divide): [15, 16] for divide in range(10, 20)}
    if cold_code is not None:
        cold["12"] = [0, cold_code]
    return {"table": {"0": [3.3, 3.0, 2.7]}, "vctrls": vctrls, "vdd": 0.7, "taps": [0.27, 0.43, 0.59],
            "weights": {"up": weights, "dn": weights}, "ratios": [1.0, 1.0], "filter": [4e3, 25e-12, 1e-12],
            "replica_tau": 0.0, "cold": cold}


def test_trim_counts_are_floor_and_ceiling():
    assert equations.trim_counts(3.222e9) == (206, 207)
    assert equations.trim_counts(12 * 250e6) == (192,)
    assert equations.trim_pairs(3.222e9, 2.774e9) == [(206, 177), (206, 178), (207, 177), (207, 178)]
    with pytest.raises(ValueError):
        equations.trim_counts(-1.0)


def test_every_count_pair_takes_its_code():
    # N = 12: counts 206.2 and 177.5, so differences 28 to 30 give ICODE 25 and 24 at TRIM_K 946
    figures, disagreement = bench.loop_figures(design(), 946, cold=False)
    held = [row for row in figures if row[2] == 12]
    assert {row[6] for row in held} == {(206, 177), (206, 178), (207, 177), (207, 178)}
    highest = max(held, key=lambda row: row[0])
    lowest = min(held, key=lambda row: row[0])
    assert (highest[4], highest[6]) == (25, (206, 178))
    assert lowest[4] == 24
    assert highest[0] / lowest[0] == pytest.approx(25 / 24, rel=0.03)
    assert disagreement == 0
    assert {row[2] for row in figures} == {11, 12, 13}


def test_cold_start_code_is_taken_too():
    figures, disagreement = bench.loop_figures(design(30), 946)
    held = [row for row in figures if row[2] == 12]
    assert max(held, key=lambda row: row[0])[6] == "cold start"
    assert disagreement == 5


def test_margins_at_each_end():
    assert bench.margins(4.4e6, 9.9e6) == pytest.approx((10.0, 1.0))
    assert bench.margins(4.04e6, 9.0e6) == pytest.approx((1.0, 10.0))
    assert bench.margins(3.8e6, 10.5e6) == pytest.approx((-5.0, -5.0))


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(OSError):
        bench.margins(4.4e6, 9.9e6, tmp_path / "absent.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "bandwidth_low"\nmin = 4\n')
    with pytest.raises(KeyError):
        bench.margins(4.4e6, 9.9e6, garbled)


def test_centre_takes_the_most_even_margins():
    found = [(940, 4.1e6, 9.6e6, 57.0), (941, 4.2e6, 9.7e6, 57.0), (942, 4.3e6, 9.9e6, 57.0)]
    assert trim_range.centre(found, bench.LIMITS)[0] == 941
    assert trim_range.centre(found[::-1], bench.LIMITS)[0] == 941
    with pytest.raises(ValueError):
        trim_range.centre([], bench.LIMITS)
