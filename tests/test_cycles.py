# ---------------------------------------------------------------------------
# test_cycles.py  Idle-cycle state gain and sampling kick
# ---------------------------------------------------------------------------

import math

import pytest

from measure import cycles, wrdata

STEP = 0.05e-6
CYCLE = cycles.CYCLE


# ---------------------------------------------------------------------------
# State gain
# ---------------------------------------------------------------------------

def held_states(gain, offset, starts, total=13):
    """State per cycle: charge cycles jump to the given levels, idle cycles grow."""
    levels, state = [], 0.0
    for index in range(total):
        if index in starts:
            state = starts[index]
        else:
            state = state * (1 + gain) + offset
        levels.append(state)
    return levels


def staircase(levels):
    """Waveform that holds each cycle's state from 5 us into the cycle."""
    times = [index * STEP for index in range(int(len(levels) * CYCLE / STEP) + 1)]
    values = []
    for time in times:
        index = min(int(time / CYCLE), len(levels) - 1)
        previous = levels[index - 1] if index else 0.0
        values.append(levels[index] if time - index * CYCLE >= 5e-6 else previous)
    return times, values


PLAN = {0: 0.0, 1: 0.17, 2: 0.34, 6: 0.18, 7: 0.02, 8: -0.14, 9: -0.29}
RUNS = ((3, 5), (10, 12))


@pytest.mark.parametrize("gain", [1.7e-3, -0.8e-3, 2e-4])
def test_gain_is_recovered_with_an_offset(gain):
    times, values = staircase(held_states(gain, 30e-6, PLAN))
    assert cycles.state_gain(times, values, RUNS) == pytest.approx(gain, rel=1e-3)


def test_offset_alone_gives_no_gain():
    times, values = staircase(held_states(0.0, -50e-6, PLAN))
    assert abs(cycles.state_gain(times, values, RUNS)) < 1e-9


def test_gain_is_read_after_each_phase_two():
    # a state read one cycle early would mix the charge cycles into the fit
    levels = held_states(1e-3, 0.0, PLAN)
    times, values = staircase(levels)
    early = [(first - 1, last - 1) for first, last in RUNS]
    assert cycles.state_gain(times, values, RUNS) == pytest.approx(1e-3, rel=1e-3)
    assert abs(cycles.state_gain(times, values, early) - 1e-3) > 1e-2


def test_states_too_close_fail():
    plan = {**PLAN, 6: 0.33, 7: 0.32, 8: 0.31, 9: 0.30}
    times, values = staircase(held_states(1e-3, 0.0, plan))
    with pytest.raises(wrdata.WaveformError):
        cycles.state_gain(times, values, RUNS)


def test_run_outside_the_waveform_fails():
    times, values = staircase(held_states(1e-3, 0.0, PLAN))
    with pytest.raises(wrdata.WaveformError):
        cycles.state_gain(times, values, ((3, 5), (10, 14)))


# ---------------------------------------------------------------------------
# Sampling kick
# ---------------------------------------------------------------------------

def recovering(dips, quiet=0.625, tau=0.3e-6):
    """Node that drops by dips[n] at the start of phase n and recovers."""
    starts = [index * 5e-6 for index in range(len(dips))]
    times = [index * 2e-9 for index in range(int(len(dips) * 5e-6 / 2e-9) + 1)]
    values = []
    for time in times:
        phase = min(int(time / 5e-6), len(dips) - 1)
        elapsed = time - starts[phase]
        values.append(quiet - dips[phase] * math.exp(-elapsed / tau))
    return times, values, starts


def test_dip_and_error_of_known_recovery():
    tau = 0.6e-6
    times, values, starts = recovering([0.3], tau=tau)
    dip, error = cycles.kick(times, values, starts)
    reference = 0.625 - 0.3 * math.exp(-cycles.PHASE_LENGTH / tau)
    assert dip == pytest.approx(reference - 0.325, rel=1e-6)
    expected = -0.3 * (math.exp(-4e-6 / tau) - math.exp(-cycles.PHASE_LENGTH / tau))
    assert error == pytest.approx(expected, rel=1e-3)
    assert error < 0


@pytest.mark.parametrize("dips", [[0.05, 0.4, 0.1], [0.4, 0.1, 0.05], [0.1, 0.05, 0.4]])
def test_worst_phase_is_picked_in_any_order(dips):
    times, values, starts = recovering(dips, tau=0.5e-6)
    dip, error = cycles.kick(times, values, starts)
    assert dip == pytest.approx(0.4, rel=1e-3)
    assert error == pytest.approx(-0.4 * (math.exp(-8) - math.exp(-8.98)), rel=1e-3)


def test_rise_counts_as_error_with_its_sign():
    times, values, starts = recovering([-0.2], tau=0.6e-6)
    dip, error = cycles.kick(times, values, starts)
    assert error > 0
    assert dip == pytest.approx(0.0, abs=1e-6)


def test_no_phases_fail():
    times, values, _ = recovering([0.1])
    with pytest.raises(wrdata.WaveformError):
        cycles.kick(times, values, [])


def test_phase_beyond_the_waveform_fails():
    times, values, starts = recovering([0.1])
    with pytest.raises(wrdata.WaveformError):
        cycles.kick(times, values, [starts[0] + 5e-6])
