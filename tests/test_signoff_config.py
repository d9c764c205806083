import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def configurations():
    return sorted(path.name for path in (ROOT / "signoff").glob("*.toml")
                  if not path.name.endswith((".limits.toml", ".project.toml")))


def test_one_configuration_at_the_doubled_wire_load():
    assert configurations() == ["errant.toml"]
    assert load("errant.toml")["include"] == ["signoff/errant.limits.toml", "signoff/errant.project.toml"]
    limits = load("errant.limits.toml")
    assert [corner["name"] for corner in limits["corner"]] == ["tt", "ss", "ff"]
    for corner in limits["corner"]:
        assert corner["params"]["cwire"] == 3.0e-16


def test_the_makefile_signs_off_every_configuration():
    text = (ROOT / "Makefile").read_text()
    assert "CONFIG := signoff/errant.toml" in text
    assert "for config in $(CONFIGS)" in text


def test_pending_keys_name_the_one_configuration():
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.lstrip().startswith("#") else ""
        if ":" in key:
            assert key.startswith("errant:"), key
