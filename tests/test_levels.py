# ---------------------------------------------------------------------------
# test_levels.py  Bridge-level decoding of the controller's count
# ---------------------------------------------------------------------------

import pytest

from measure import levels

VDD = 1.8


def levels_of(word, width, high=1.79, low=0.01):
    return [high if word >> bit & 1 else low for bit in reversed(range(width))]


def test_known_count():
    assert levels.word_from_levels(levels_of(177, 13), VDD, 13) == 177
    assert levels.word_from_levels(levels_of(256, 13), VDD, 13) == 256


def test_most_significant_bit_comes_first():
    # 256 read least significant bit first would be 16
    reversed_levels = list(reversed(levels_of(256, 13)))
    assert levels.word_from_levels(reversed_levels, VDD, 13) == 16
    assert levels.word_from_levels([1.8] + [0.0] * 12, VDD, 13) == 4096
    assert levels.word_from_levels([0.0] * 12 + [1.8], VDD, 13) == 1


def test_thresholds_follow_the_supply():
    assert levels.logic_bit(1.4, 1.6) == 1
    with pytest.raises(levels.LevelError):
        levels.logic_bit(1.4, 1.98)


def test_level_between_thresholds_fails():
    with pytest.raises(levels.LevelError):
        levels.word_from_levels(levels_of(5, 4)[:3] + [0.9], VDD, 4)


def test_missing_or_garbled_level_fails():
    with pytest.raises(levels.LevelError):
        levels.word_from_levels(levels_of(5, 4)[:3], VDD, 4)
    with pytest.raises(levels.LevelError):
        levels.word_from_levels([1.8, float("nan"), 0.0, 0.0], VDD, 4)
    with pytest.raises(levels.LevelError):
        levels.word_from_levels([1.8, None, 0.0, 0.0], VDD, 4)
