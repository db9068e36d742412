# ---------------------------------------------------------------------------
# charge_balance.py  First-order incremental charge-balance loop
# ---------------------------------------------------------------------------
"""Bit-true model of the incremental modulator from one reset.

In a cycle with bs = 0 the integrator gains alpha * dvbe, in a cycle with
bs = 1 it loses vbe (both in units of C_S / C_INT). The comparator is
cleared by the reset, so the first converted cycle has bs = 0, and the bit
decided after cycle k is used in cycle k + 1.
"""

from dataclasses import dataclass

ALPHA = 16
SLOPE_C = 608.0
OFFSET_C = -288.0
TRIM_FULL_SCALE = 256


@dataclass
class Conversion:
    bits: list
    ones: int
    cycles: int
    carries: list

    @property
    def mu(self):
        return self.ones / self.cycles


def convert(vbe, dvbe, cycles, alpha=ALPHA, trim=0, threshold=0.0, state_gain=0.0,
            offset=0.0, noise=None, trim_weight=1.0):
    """Run one conversion of `cycles` cycles and return its bitstream.

    trim is the signed trim word: each bs = 1 cycle adds |trim| to a
    first-order accumulator, and a carry adds sign(trim) * dvbe to that
    cycle's charge, so the effective vbe is vbe - (trim / 256) * dvbe.
    state_gain is the integrator's own growth per cycle (negative for a
    leak), applied to the held state before the cycle adds its charge.
    offset is a charge added in every cycle, noise a sequence of one
    charge per cycle, and trim_weight the trim unit over the V_BE unit.
    """
    if cycles < 1:
        raise ValueError("a conversion needs at least one cycle")
    if vbe <= 0 or dvbe <= 0:
        raise ValueError(f"front-end voltages must be positive (vbe {vbe}, dvbe {dvbe})")
    if abs(trim) >= TRIM_FULL_SCALE:
        raise ValueError(f"trim word {trim} is out of range")

    state = 0.0
    trim_accumulator = 0
    bit = 0
    bits = []
    carries = []

    if noise is not None and len(noise) < cycles:
        raise ValueError(f"{len(noise)} noise charges for {cycles} cycles")

    for cycle in range(cycles):
        bits.append(bit)
        state *= 1 + state_gain
        state += offset
        if noise is not None:
            state += noise[cycle]
        carry = 0

        if bit:
            state -= vbe
            trim_accumulator += abs(trim)
            if trim_accumulator >= TRIM_FULL_SCALE:
                trim_accumulator -= TRIM_FULL_SCALE
                carry = 1
                state += trim_weight * dvbe if trim > 0 else -trim_weight * dvbe
        else:
            state += alpha * dvbe

        carries.append(carry)

        bit = 1 if state > threshold else 0

    return Conversion(bits=bits, ones=sum(bits), cycles=cycles, carries=carries)


def ideal_mu(vbe, dvbe, alpha=ALPHA, trim=0):
    effective_vbe = vbe - trim / TRIM_FULL_SCALE * dvbe
    return alpha * dvbe / (alpha * dvbe + effective_vbe)


def temperature_c(mu, slope=SLOPE_C, offset=OFFSET_C):
    return slope * mu + offset
