# ---------------------------------------------------------------------------
# pnp.py  Substrate PNP law of the kit's Gummel-Poon card
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


@dataclass(frozen=True)
class Unit:
    """One pnp_05v5_W3p40L3p40 unit with its own mismatch draw."""
    saturation: float          # is at tnom
    beta: float                # bf at tnom
    xti: float
    leakage: float             # ise at tnom
    nf: float
    ne: float
    eg: float
    xtb: float
    var: float
    ikf: float
    tikf1: float = 0.0
    tnf1: float = 0.0
    tnf2: float = 0.0
    tnom: float = 30.0

    def currents(self, vbe, temp_c):
        """Collector and base current at emitter-base voltage vbe."""
        vt = thermal_voltage(temp_c)
        ratio = (temp_c + KELVIN) / (self.tnom + KELVIN)
        factlog = (ratio - 1) * self.eg / vt + self.xti * math.log(ratio)
        bfactor = ratio ** self.xtb
        delta = temp_c - self.tnom
        nf = self.nf * (1 + self.tnf1 * delta + self.tnf2 * delta * delta)

        forward = self.saturation * math.exp(factlog) * math.expm1(vbe / (nf * vt))
        leak = self.leakage * math.exp(factlog / self.ne) / bfactor * math.expm1(vbe / (self.ne * vt))

        # base charge from the reverse Early voltage and the knee current,
        # which at 0.5 uA still lowers I_C by 0.16 % (40 uV of V_EB)
        q1 = 1 / (1 - vbe / self.var)
        q2 = forward / (self.ikf * (1 + self.tikf1 * delta))
        charge = q1 * (1 + math.sqrt(1 + 4 * q2)) / 2
        collector = forward / charge
        base = forward / (self.beta * bfactor) + leak
        return collector, base


def emitter_voltage(units, emitter_current, temp_c):
    """V_EB of parallel units sharing emitter_current, by Newton on log I_E."""
    if emitter_current <= 0:
        raise ValueError(f"emitter current {emitter_current} must be positive")
    vt = thermal_voltage(temp_c)
    total_is = sum(unit.saturation for unit in units)
    vbe = vt * math.log(emitter_current / total_is)

    for _ in range(60):
        current = sum(sum(unit.currents(vbe, temp_c)) for unit in units)
        step = vt * math.log(emitter_current / current)
        vbe += step
        if abs(step) < 1e-10:
            return vbe
    raise ArithmeticError(f"V_EB did not converge at {temp_c} C, {emitter_current} A")


def split(units, emitter_current, temp_c):
    """Total collector and base current of parallel units."""
    vbe = emitter_voltage(units, emitter_current, temp_c)
    collector = base = 0.0
    for unit in units:
        c, b = unit.currents(vbe, temp_c)
        collector += c
        base += b
    return vbe, collector, base
