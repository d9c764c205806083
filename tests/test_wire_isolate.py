import pytest

from sim import wire_isolate


def test_every_wire_load_doubled():
    text = "Cw_a a 0 {cwire}\nR1 a b {1k*rscale}\nCw_b b 0 {cwire}\n"
    assert wire_isolate.doubled(text) == "Cw_a a 0 {2*cwire}\nR1 a b {1k*rscale}\nCw_b b 0 {2*cwire}\n"


def test_a_file_without_wire_loads_fails():
    with pytest.raises(ValueError):
        wire_isolate.doubled("R1 a b 1k\n")
