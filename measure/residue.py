# ---------------------------------------------------------------------------
# residue.py  Fine reading from the charge held on C_INT
# ---------------------------------------------------------------------------
"""Resolve mu below one count from the integrator's residue.

C_INT's positive half lies between SUMP and INTN and its negative half
between SUMN and INTP, so the held charge in volts across C_INT is
(V(INTP) - V(SUMN)) - (V(INTN) - V(SUMP)), which rises in bs = 0 cycles and
falls in bs = 1 cycles, as the model's state does. After N cycles with N1
ones the state S holds N * a - N1 * (a + b) plus the trim charges, where a
is the bs = 0 step (alpha * dVBE) and b the bs = 1 step (VBE), so

    mu = N1 / N + (S + (w * N1 - C) * t) / (N * (a + b - w * t))

with the trim word w as a share of the accumulator's 256, C the signed
count of carries and t the trim unit's step. The term (w * N1 - C) * t is
the accumulator's own residue, which belongs to the model, so the reading
takes it out. a, b and t are the means of the held state's own steps.
"""

from dataclasses import dataclass

from measure import wrdata

TRIM_FULL_SCALE = 256
STEP_SPREAD = 0.02


class ResidueError(wrdata.WaveformError):
    pass


@dataclass(frozen=True)
class FineReading:
    mu: float
    step_mu: float
    rise: float
    fall: float
    trim_step: float
    reset_state: float
    residue: float
    carries: int


def held_states(times, intp, intn, sump, sumn, instants):
    """Charge held on C_INT at each instant, in volts across C_INT."""
    states = []
    for instant in instants:
        try:
            levels = [wrdata.interpolate(times, values, instant) for values in (intp, intn, sump, sumn)]
        except wrdata.WaveformError as error:
            raise ResidueError(str(error)) from None
        plus, minus, summing_plus, summing_minus = levels
        states.append((plus - summing_minus) - (minus - summing_plus))
    return states


def read_states(path, instants):
    """Held states from a wrdata file of INTP, INTN, SUMP and SUMN, in that order."""
    try:
        times, (intp, intn, sump, sumn) = wrdata.read(path, 4)
    except wrdata.WaveformError as error:
        raise ResidueError(str(error)) from None
    return held_states(times, intp, intn, sump, sumn, instants)


def carries(bits, word, full_scale=TRIM_FULL_SCALE):
    """Cycles in which the controller's trim accumulator carries."""
    if abs(word) >= full_scale:
        raise ResidueError(f"trim word {word} is out of range")
    accumulator = 0
    flags = []
    for bit in bits:
        carry = 0
        if bit:
            accumulator += abs(word)
            if accumulator >= full_scale:
                accumulator -= full_scale
                carry = 1
        flags.append(carry)
    return flags


def mean_step(steps, name):
    if not steps:
        raise ResidueError(f"no {name} cycle to measure its step")
    mean = sum(steps) / len(steps)
    worst = max(abs(step - mean) for step in steps)
    if worst > STEP_SPREAD * abs(mean):
        raise ResidueError(f"{name} steps spread by {worst * 1e3:.3f} mV about "
                           f"{mean * 1e3:.3f} mV, not a held state")
    return mean


def fine_reading(states, bits, word=0, full_scale=TRIM_FULL_SCALE):
    """Fine mu from the state held after the reset and after each converted cycle.

    states[0] is the state at the end of the reset cycle and states[k] the
    state at the end of converted cycle k, whose bit is bits[k - 1].
    """
    if len(states) != len(bits) + 1:
        raise ResidueError(f"{len(states)} held states for {len(bits)} cycles, "
                           f"expected {len(bits) + 1}")
    if any(bit not in (0, 1) for bit in bits):
        raise ResidueError("bits must be 0 or 1")
    flags = carries(bits, word, full_scale)
    steps = [after - before for before, after in zip(states, states[1:])]

    # The first converted cycle starts from the released reset, whose switch
    # charge lands in its step, so it stays out of the step means.
    kinds = list(zip(bits, flags, steps))[1:]
    rise = mean_step([step for bit, _, step in kinds if bit == 0], "bs = 0")
    fall = -mean_step([step for bit, carry, step in kinds if bit == 1 and not carry],
                      "bs = 1 without a carry")
    if rise <= 0 or fall <= 0:
        raise ResidueError(f"the held state moves by {rise * 1e3:+.3f} mV in bs = 0 cycles and "
                           f"{-fall * 1e3:+.3f} mV in bs = 1 cycles, a swapped sign or node")

    sign = 1 if word >= 0 else -1
    trim_step = 0.0
    if word:
        with_carry = mean_step([step for bit, carry, step in kinds if bit == 1 and carry],
                               "bs = 1 with a carry")
        trim_step = sign * (with_carry + fall)
        if trim_step <= 0:
            raise ResidueError(f"a carry moves the bs = 1 step by {sign * trim_step * 1e3:+.3f} mV, "
                               f"against the sign of the trim word {word}")

    cycles = len(bits)
    ones = sum(bits)
    share = word / full_scale
    signed_carries = sign * sum(flags)
    full_step = rise + fall - share * trim_step
    residue = states[-1] - states[0]
    mu = ones / cycles + (residue + (share * ones - signed_carries) * trim_step) / (cycles * full_step)
    return FineReading(mu=mu, step_mu=rise / full_step, rise=rise, fall=fall, trim_step=trim_step,
                       reset_state=states[0], residue=residue, carries=sum(flags))
