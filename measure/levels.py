# ---------------------------------------------------------------------------
# levels.py  Logic words from sampled bridge levels
# ---------------------------------------------------------------------------
"""Decode the levels of a word's bits, most significant bit first, as the
d_cosim vector of a Verilog port lists them."""

import math

LOW = 0.2
HIGH = 0.8


class LevelError(ValueError):
    pass


def logic_bit(level, vdd, name="bit"):
    """1 above 80% of vdd, 0 below 20%; anything between fails."""
    if not isinstance(level, (int, float)) or math.isnan(level):
        raise LevelError(f"{name}: no level ({level!r})")
    if level > HIGH * vdd:
        return 1
    if level < LOW * vdd:
        return 0
    raise LevelError(f"{name}: {level:.3f} V is neither 0 nor 1 at {vdd:g} V")


def word_from_levels(levels, vdd, width):
    """Unsigned word from `width` levels, the most significant bit first."""
    if len(levels) != width:
        raise LevelError(f"{len(levels)} levels for a {width}-bit word")
    word = 0
    for index, level in enumerate(levels):
        word = 2 * word + logic_bit(level, vdd, f"bit {width - 1 - index}")
    return word
