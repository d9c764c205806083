import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_sign_off_at_the_doubled_wire_load():
    assert load("errant.wire2.toml")["include"] == ["signoff/errant.wire2.limits.toml", "signoff/errant.project.toml"]
    assert load("errant.toml")["include"] == ["signoff/errant.limits.toml", "signoff/errant.project.toml"]
    doubled, single = load("errant.wire2.limits.toml"), load("errant.limits.toml")
    assert [corner["name"] for corner in doubled["corner"]] == ["tt", "ss", "ff"]
    for wide, narrow in zip(doubled["corner"], single["corner"]):
        assert wide["params"]["cwire"] == 3.0e-16
        assert narrow["params"]["cwire"] == 1.5e-16
        assert {**wide["params"], "cwire": None} == {**narrow["params"], "cwire": None}
    assert [row["name"] for row in doubled["spec"]] == [row["name"] for row in single["spec"]]


def test_the_makefile_signs_off_at_the_doubled_load():
    assert "CONFIG := signoff/errant.wire2.toml" in (ROOT / "Makefile").read_text()
