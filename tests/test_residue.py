# ---------------------------------------------------------------------------
# test_residue.py  Fine reading on states made by the charge-balance loop
# ---------------------------------------------------------------------------

import pytest

from measure import residue
from model import charge_balance

VBE = 0.6252127
DVBE = 0.0421178
GAIN = 0.25
CYCLES = 256
PERIOD = 10e-6
READ = 9.45e-6


def model_states(word, reset=0.4e-3, cycles=CYCLES):
    """Held states of the model's own conversion, in volts across C_INT."""
    conversion = charge_balance.convert(VBE, DVBE, cycles, trim=word)
    sign = 1 if word > 0 else -1
    states = [reset]
    for bit, carry in zip(conversion.bits, conversion.carries):
        charge = -VBE + carry * sign * DVBE if bit else charge_balance.ALPHA * DVBE
        states.append(states[-1] + GAIN * charge)
    return conversion, states


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("word", [0, 100, -77, 3, -128])
def test_model_states_give_the_unquantized_mu(word):
    conversion, states = model_states(word)
    reading = residue.fine_reading(states, conversion.bits, word)
    assert reading.mu == pytest.approx(charge_balance.ideal_mu(VBE, DVBE, trim=word), abs=1e-12)
    assert reading.step_mu == pytest.approx(reading.mu, abs=1e-12)
    assert abs(conversion.mu - reading.mu) > 1e-5


def test_steps_and_residue_are_in_volts_across_c_int():
    conversion, states = model_states(100)
    reading = residue.fine_reading(states, conversion.bits, 100)
    assert reading.rise == pytest.approx(GAIN * 16 * DVBE, rel=1e-12)
    assert reading.fall == pytest.approx(GAIN * VBE, rel=1e-12)
    assert reading.trim_step == pytest.approx(GAIN * DVBE, rel=1e-12)
    assert reading.carries == sum(conversion.carries)
    assert reading.reset_state == pytest.approx(0.4e-3)
    assert reading.residue == pytest.approx(states[-1] - states[0])


@pytest.mark.parametrize("word", [100, -77, 255, -255])
def test_carries_follow_the_controllers_accumulator(word):
    conversion = charge_balance.convert(VBE, DVBE, CYCLES, trim=word)
    assert residue.carries(conversion.bits, word) == conversion.carries


def test_a_state_gain_moves_the_reading_the_way_the_model_moves():
    # A growing state adds charge in proportion to the state, which the
    # residue keeps and the step ratio averages.
    gain = 1e-3
    conversion = charge_balance.convert(VBE, DVBE, CYCLES, state_gain=gain)
    states = [0.0]
    for bit in conversion.bits:
        state = states[-1] * (1 + gain)
        states.append(state + GAIN * (-VBE if bit else charge_balance.ALPHA * DVBE))
    reading = residue.fine_reading(states, conversion.bits)
    ideal = charge_balance.ideal_mu(VBE, DVBE)
    assert reading.mu != pytest.approx(ideal, abs=1e-7)
    assert abs(reading.mu - ideal) < 1 / CYCLES


def test_a_state_one_cycle_late_is_a_count_away():
    conversion, states = model_states(0)
    late = [states[0]] + states[:-1]
    with pytest.raises(residue.ResidueError):
        residue.fine_reading(late, conversion.bits)


# ---------------------------------------------------------------------------
# Waveforms of the four nodes
# ---------------------------------------------------------------------------

def write_nodes(path, states, kick=0.015, swap=False):
    """INTP, INTN, SUMP, SUMN over the cycles that end with `states`.

    The state settles early in PHI2. Once INT opens, the bottom plates kick
    each floating plate together with its summing node, which leaves the
    charge alone but moves INTP - INTN.
    """
    common = 0.65
    lines = []
    for cycle, state in enumerate(states):
        start = (cycle + 1) * PERIOD
        before = states[cycle - 1] if cycle else state
        for offset, held, moved in ((0.0, before, kick), (5.0e-6, before, 0.0),
                                    (5.5e-6, state, 0.0), (9.5e-6, state, 0.0),
                                    (9.52e-6, state, kick)):
            sump = common + 1e-3 + moved
            sumn = common - 1e-3 - moved
            intp = sumn + held / 2
            intn = sump - held / 2
            nodes = (intn, intp, sump, sumn) if swap else (intp, intn, sump, sumn)
            time = f"{start + offset:.12e}"
            lines.append(" ".join(f"{time} {value:.12e}" for value in nodes))
    lines.append(" ".join(f"{(len(states) + 1) * PERIOD:.12e} {value:.12e}" for value in nodes))
    path.write_text("\n".join(lines) + "\n")


def instants(count, read=READ):
    return [(cycle + 1) * PERIOD + read for cycle in range(count)]


def test_states_are_read_as_the_charge_on_c_int(tmp_path):
    conversion, states = model_states(0)
    path = tmp_path / "held.txt"
    write_nodes(path, states)
    read = residue.read_states(path, instants(len(states)))
    assert read == pytest.approx(states, abs=1e-12)
    reading = residue.fine_reading(read, conversion.bits)
    assert reading.mu == pytest.approx(charge_balance.ideal_mu(VBE, DVBE), abs=1e-12)


def test_states_read_after_int_opens_keep_the_charge(tmp_path):
    _, states = model_states(0)
    path = tmp_path / "held.txt"
    write_nodes(path, states)
    assert residue.read_states(path, instants(len(states), 9.6e-6)) == pytest.approx(states, abs=1e-12)


def test_states_read_at_the_start_of_phi2_are_a_cycle_late(tmp_path):
    conversion, states = model_states(0)
    path = tmp_path / "held.txt"
    write_nodes(path, states)
    early = residue.read_states(path, instants(len(states), 5.0e-6))
    assert early[1:] == pytest.approx(states[:-1], abs=1e-12)


def test_swapped_plates_fail(tmp_path):
    conversion, states = model_states(0)
    path = tmp_path / "held.txt"
    write_nodes(path, states, swap=True)
    read = residue.read_states(path, instants(len(states)))
    with pytest.raises(residue.ResidueError, match="sign"):
        residue.fine_reading(read, conversion.bits)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(residue.ResidueError):
        residue.read_states(tmp_path / "held.txt", instants(3))


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("0 0.6 0 0.6 0 0.6 0 0.6\n1e-5 0.6 1e-5 0.6 1e-5 nan 1e-5 0.6\n")
    with pytest.raises(residue.ResidueError):
        residue.read_states(path, [5e-6])
    path.write_text("0 0.6 0 0.6 0 0.6\n1e-5 0.6 1e-5 0.6 1e-5 0.6\n")
    with pytest.raises(residue.ResidueError):
        residue.read_states(path, [5e-6])


def test_waveform_that_ends_early_fails(tmp_path):
    _, states = model_states(0)
    path = tmp_path / "held.txt"
    write_nodes(path, states[:100])
    with pytest.raises(residue.ResidueError):
        residue.read_states(path, instants(len(states)))


# ---------------------------------------------------------------------------
# Inputs that can't give a reading
# ---------------------------------------------------------------------------

def test_wrong_number_of_states_fails():
    conversion, states = model_states(0)
    with pytest.raises(residue.ResidueError, match="held states"):
        residue.fine_reading(states[:-1], conversion.bits)


def test_scattered_steps_fail():
    conversion, states = model_states(0)
    states[100] += 0.02
    with pytest.raises(residue.ResidueError, match="spread"):
        residue.fine_reading(states, conversion.bits)


def test_trim_word_without_a_carry_fails():
    conversion, states = model_states(1, cycles=40)
    with pytest.raises(residue.ResidueError, match="carry"):
        residue.fine_reading(states, conversion.bits, 1)


def test_carry_against_the_words_sign_fails():
    conversion, states = model_states(100)
    with pytest.raises(residue.ResidueError, match="sign of the trim word"):
        residue.fine_reading(states, conversion.bits, -100)


def test_bits_that_are_not_bits_fail():
    conversion, states = model_states(0)
    bits = list(conversion.bits)
    bits[3] = 2
    with pytest.raises(residue.ResidueError):
        residue.fine_reading(states, bits)
