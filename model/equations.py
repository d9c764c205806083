"""Open-loop gain of the third-order type-II loop, crossover, phase margin and the gain trim."""

import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

REFERENCE_HZ = 250e6
TRIM_DIVIDE = 8
TRIM_CYCLES = 128
CODE_LOW, CODE_HIGH = 8, 63
SUFFIX = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Loop:
    icp: float
    kvco: float
    divide: int
    r1: float
    c1: float
    c2: float
    delay: float = 0.5 / REFERENCE_HZ
    replica_tau: float = 0.0

    def gain(self, hertz):
        """Open-loop gain at a frequency in Hz: pump, filter impedance, ring, 1/N, T/2 delay and replica pole."""
        s = 2j * math.pi * hertz
        impedance = (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)))
        return (self.icp * self.kvco * impedance / (self.divide * s)
                * cmath.exp(-s * self.delay) / (1 + s * self.replica_tau))


def check(loop):
    for name in ("icp", "kvco", "r1", "c1"):
        value = getattr(loop, name)
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, not {value}")
    if loop.divide < 1 or loop.c2 < 0 or loop.delay < 0 or loop.replica_tau < 0:
        raise ValueError("divide must be at least 1, and c2, delay and replica_tau not negative")


def crossover(loop, low=1e3, high=1e10):
    """Frequency in Hz where the open-loop gain falls through 1. Its magnitude falls monotonically."""
    check(loop)
    if abs(loop.gain(low)) < 1 or abs(loop.gain(high)) > 1:
        raise ValueError("the crossover lies outside the search range")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop.gain(middle)) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def phase_margin(loop, hertz=None):
    """Phase margin in degrees at the crossover, counted from the -180 degrees of the two integrators."""
    hertz = hertz or crossover(loop)
    omega = 2 * math.pi * hertz
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    radians = (math.atan(omega * loop.r1 * loop.c1) - math.atan(omega * loop.r1 * series)
               - omega * loop.delay - math.atan(omega * loop.replica_tau))
    return math.degrees(radians)


def trim_count(hertz):
    """FB edges counted with the divider at 8 over 128 reference cycles."""
    if not (math.isfinite(hertz) and hertz >= 0):
        raise ValueError("the ring frequency must be finite and not negative")
    return math.floor(hertz * TRIM_CYCLES / (TRIM_DIVIDE * REFERENCE_HZ))


def trim_counts(hertz):
    """The two counts a trim window can read, its floor and its ceiling, as the window's start falls on FB."""
    count = trim_count(hertz)
    exact = hertz * TRIM_CYCLES / (TRIM_DIVIDE * REFERENCE_HZ)
    return (count,) if exact == count else (count, count + 1)


def trim_pairs(low_hertz, high_hertz):
    """Every pair of counts at VCALLO and VCALHI that the trim can read."""
    return [(low, high) for low in trim_counts(low_hertz) for high in trim_counts(high_hertz)]


def trim_code(sixteenths, divide, count_low, count_high):
    """ICODE = round(K N / difference) with K in sixteenths and one fractional bit before rounding, clamped to 8..63."""
    difference = count_low - count_high
    if difference <= 0:
        raise ValueError("the count at VCALLO must exceed the count at VCALHI")
    halves = (int(sixteenths) * int(divide)) // (8 * difference)
    return min(CODE_HIGH, max(CODE_LOW, (halves + 1) // 2))


def trim_constant(path):
    """The reset value of TRIM_K, in sixteenths, from the register block's source."""
    found = re.findall(r"TRIM_K_RESET\s*=\s*\d*'d(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: no single TRIM_K_RESET value")
    return int(found[0])


def filter_values(path, rscale, cscale):
    """R1, C1 and C2 of the filter netlist at the corner's passive scales."""
    found = {}
    for name, number, suffix, scale in re.findall(r"(?im)^([RC][12])\s+\S+\s+\S+\s+\{([0-9.]+)(meg|[kmunpf]?)\*(rscale|cscale)\}",
                                                  Path(path).read_text()):
        found[name.upper()] = float(number) * SUFFIX[suffix.lower()] * (rscale if scale.lower() == "rscale" else cscale)
    if set(found) != {"R1", "C1", "C2"}:
        raise ValueError(f"{path}: R1, C1 and C2 not all found")
    return found["R1"], found["C1"], found["C2"]
