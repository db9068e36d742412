# ---------------------------------------------------------------------------
# core.py  Core pair QL, QR and their V_BE and Delta V_BE
# ---------------------------------------------------------------------------

from dataclasses import dataclass, replace

from model import pnp
from model.bias import BiasLoop
from model.profile import at


@dataclass(frozen=True)
class Core:
    """QL and QR fed from the core source stacks, ql_ratio and qr_ratio
    times Q1's emitter current (1 and 5 nominal), less the currents
    load_l and load_r that the sampling network draws from VEL and VER.
    Each ratio and load is a number or a Profile."""
    loop: BiasLoop
    ql: tuple
    qr: tuple
    ql_ratio: object
    qr_ratio: object
    load_l: object = 0.0
    load_r: object = 0.0

    def voltages(self, temp_c):
        """V_BE of QL (VEL) and Delta V_BE = VER - VEL."""
        unit = self.loop.unit_current(temp_c)
        vel = pnp.emitter_voltage(self.ql, at(self.ql_ratio, temp_c) * unit - at(self.load_l, temp_c), temp_c)
        ver = pnp.emitter_voltage(self.qr, at(self.qr_ratio, temp_c) * unit - at(self.load_r, temp_c), temp_c)
        return vel, ver - vel

    def unloaded(self):
        return replace(self, load_l=0.0, load_r=0.0)
