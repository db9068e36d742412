# ---------------------------------------------------------------------------
# bias.py  Beta-compensated PTAT bias loop with the R3 bleed
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from model import pnp
from model.profile import at

TNOM_C = 30.0
UNIT_FLOOR_A = 0.15e-6
UNIT_CEILING_A = 5e-6


@dataclass(frozen=True)
class Segment:
    """One res_high_po segment: body with the kit's TC, head without."""
    body: float
    head: float
    tc1: float
    tc2: float

    def resistance(self, temp_c):
        delta = temp_c - TNOM_C
        return self.body * (1 + self.tc1 * delta + self.tc2 * delta * delta) + self.head


def chain(segments, temp_c):
    return sum(segment.resistance(temp_c) for segment in segments)


@dataclass(frozen=True)
class BiasLoop:
    """The op-amp holds V_A = V_B + offset.

    V_A = V_EB(Q1, I) + I * R1
    V_B = V_EB(Q2, I2) + I_B(Q2) * R2,   I2 = ratio * I - V_B / R3

    ratio is the Q2 source stack's current over Q1's (5 nominal), offset the
    V_A - V_B that the op-amp leaves, each a number or a Profile.
    """
    q1: tuple
    q2: tuple
    r1: tuple
    r2: tuple
    r3: tuple
    ratio: float
    offset: float

    def node_b(self, unit_current, temp_c):
        """V_B and Q2's emitter current for a given unit current."""
        r2 = chain(self.r2, temp_c)
        r3 = chain(self.r3, temp_c)
        supply = at(self.ratio, temp_c) * unit_current
        emitter = supply
        vb = 0.0
        for _ in range(40):
            veb, _, base = pnp.split(self.q2, emitter, temp_c)
            vb = veb + base * r2
            updated = supply - vb / r3
            if abs(updated - emitter) < 1e-7 * supply:
                return vb, updated
            emitter = updated
        raise ArithmeticError(f"V_B did not converge at {temp_c} C")

    def imbalance(self, unit_current, temp_c):
        va = pnp.emitter_voltage(self.q1, unit_current, temp_c) + unit_current * chain(self.r1, temp_c)
        vb, _ = self.node_b(unit_current, temp_c)
        return va - vb - at(self.offset, temp_c)

    def unit_current(self, temp_c):
        """Q1's emitter current at the loop's upper crossing, by bisection on log I."""
        low, high = UNIT_FLOOR_A, UNIT_CEILING_A
        f_low = self.imbalance(low, temp_c)
        f_high = self.imbalance(high, temp_c)
        if f_low * f_high > 0:
            raise ArithmeticError(f"no loop crossing between {low} and {high} A at {temp_c} C")
        for _ in range(48):
            middle = (low * high) ** 0.5
            f_middle = self.imbalance(middle, temp_c)
            if (f_middle > 0) == (f_high > 0):
                high, f_high = middle, f_middle
            else:
                low, f_low = middle, f_middle
            if high / low < 1 + 1e-9:
                break
        return (low * high) ** 0.5

    def p_eff(self, temp_c):
        current = self.unit_current(temp_c)
        _, emitter = self.node_b(current, temp_c)
        return emitter / current
