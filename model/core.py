# ---------------------------------------------------------------------------
# core.py  Core pair QL, QR and their V_BE and Delta V_BE
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from model import pnp
from model.bias import BiasLoop


@dataclass(frozen=True)
class Core:
    """QL and QR fed from the core source stacks, ql_ratio and qr_ratio
    times Q1's emitter current (1 and 5 nominal)."""
    loop: BiasLoop
    ql: tuple
    qr: tuple
    ql_ratio: float
    qr_ratio: float

    def voltages(self, temp_c):
        """V_BE of QL (VEL) and Delta V_BE = VER - VEL."""
        unit = self.loop.unit_current(temp_c)
        vel = pnp.emitter_voltage(self.ql, self.ql_ratio * unit, temp_c)
        ver = pnp.emitter_voltage(self.qr, self.qr_ratio * unit, temp_c)
        return vel, ver - vel
