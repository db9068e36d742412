# ---------------------------------------------------------------------------
# test_charge_balance.py  Charge-balance loop against hand results
# ---------------------------------------------------------------------------

import pytest

from model import charge_balance as cb


def test_first_cycle_is_zero_after_reset():
    result = cb.convert(vbe=0.6, dvbe=0.045, cycles=8)
    assert result.bits[0] == 0


def test_hand_worked_sequence():
    # alpha * dvbe = 0.5 and vbe = 0.75: states 0.5, -0.25, 0.25, -0.5, 0.0, 0.5
    result = cb.convert(vbe=0.75, dvbe=0.03125, cycles=6)
    assert result.bits == [0, 1, 0, 1, 0, 0]
    assert result.ones == 2


def test_count_tracks_ideal_ratio():
    vbe, dvbe = 0.62, 0.043
    result = cb.convert(vbe, dvbe, cycles=2048)
    assert abs(result.ones - 2048 * cb.ideal_mu(vbe, dvbe)) <= 1


def test_larger_dvbe_gives_more_ones():
    cold = cb.convert(vbe=0.75, dvbe=0.034, cycles=256).ones
    hot = cb.convert(vbe=0.45, dvbe=0.054, cycles=256).ones
    assert hot > cold + 50


def test_trim_sign_and_size():
    vbe, dvbe = 0.62, 0.043
    plain = cb.convert(vbe, dvbe, cycles=8191).ones
    raised = cb.convert(vbe, dvbe, cycles=8191, trim=128).ones
    lowered = cb.convert(vbe, dvbe, cycles=8191, trim=-128).ones
    assert raised == pytest.approx(8191 * cb.ideal_mu(vbe, dvbe, trim=128), abs=1)
    assert lowered == pytest.approx(8191 * cb.ideal_mu(vbe, dvbe, trim=-128), abs=1)
    assert raised - plain > 60
    assert plain - lowered > 60


def test_reading_is_linear_in_mu():
    assert cb.temperature_c(0.5) == pytest.approx(16.0)
    assert cb.temperature_c(0.6) - cb.temperature_c(0.5) == pytest.approx(60.8)


@pytest.mark.parametrize("vbe, dvbe, cycles", [(0.0, 0.04, 8), (0.6, -0.01, 8), (0.6, 0.04, 0)])
def test_bad_inputs_fail(vbe, dvbe, cycles):
    with pytest.raises(ValueError):
        cb.convert(vbe, dvbe, cycles)


def test_state_gain_on_hand_worked_sequence():
    # alpha * dvbe = 1.6 and vbe = 1.0: without gain the states are 1.6, 0.6,
    # -0.4, 1.2, and a growth of 0.5 a cycle gives 1.6, 1.4, 1.1, 0.65
    plain = cb.convert(vbe=1.0, dvbe=0.1, cycles=4)
    grown = cb.convert(vbe=1.0, dvbe=0.1, cycles=4, state_gain=0.5)
    assert plain.bits == [0, 1, 1, 0]
    assert grown.bits == [0, 1, 1, 1]


def test_state_gain_sign_moves_the_count_both_ways():
    # at 125 C (mu near 2/3) a growth raises the 2048-cycle count and a leak
    # lowers it, averaged over a small sweep of vbe to smooth the quantization
    vbe, dvbe = 0.44, 0.0552
    counts = [sum(cb.convert(vbe * (1 + 2e-3 * step / 40), dvbe, 2048, state_gain=gain).ones
                  for step in range(41)) / 41 for gain in (-1.7e-3, 0.0, 1.7e-3)]
    assert counts[2] > counts[1] + 0.3
    assert counts[0] < counts[1] - 0.5
