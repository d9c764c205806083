"""B-source lines of the committed decks: a brace expression after a minus, a product, a division or a power stands alone.

ngspice gives a B-source line the brace's text with each parameter name replaced and no brackets round the
whole, so time-{a+b} reads time-a+b and 2*{a+b} reads 2*a+b. A brace after one of those operators must hold a
single name or number,
or be bracketed in the line itself."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.inc"), *ROOT.glob("model/*.sp")])
RISKY = re.compile(r"[-*/^]\s*\{([^{}]*)\}")


def unbracketed(line):
    """The brace expressions in a B-source line that follow -, *, / or ^ and hold an operator of their own."""
    if not re.match(r"(?i)^\s*b\S*\s", line):
        return []
    return [inner for inner in RISKY.findall(line) if re.search(r"[-+*/]", inner.strip().lstrip("-+"))]


def test_the_checker_sees_the_gain_deck_slip_and_passes_its_repair():
    assert unbracketed("Bfbphase FBPHASE 0 v=(time-{first_edge+offset})/{period}") == ["first_edge+offset"]
    assert unbracketed("Bfbphase FBPHASE 0 v=(time-{fb_first})/{period}") == []
    assert unbracketed("Bfbphase FBPHASE 0 v=(time-({first_edge+offset}))/{period}") == []
    assert unbracketed("Bx a 0 v=v(b)/{2*r}") == ["2*r"]
    assert unbracketed("Bx a 0 v=2*{r+s}") == ["r+s"]
    assert unbracketed("Bx a 0 v=2*{r}+{s+t}") == []
    assert unbracketed("* a comment time-{a+b}") == []


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_no_compound_brace_after_a_minus_a_product_or_a_division(deck):
    found = [(number, line.strip()) for number, line in enumerate(deck.read_text().splitlines(), 1) if unbracketed(line)]
    assert not found, f"{deck.name}: {found}"
