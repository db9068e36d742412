# ---------------------------------------------------------------------------
# modulator.py  Sampled charges, finite OTA gain, CDS residue and kT/C noise
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from model import charge_balance
from model.pnp import BOLTZMANN, KELVIN


@dataclass(frozen=True)
class Network:
    """Capacitances of one half, both halves summed, in farads.

    dvbe, vbe and trim are the sampling groups, summing all that the
    summing node carries besides C_INT, integrator the C_INT pair.
    """
    dvbe: float
    vbe: float
    trim: float
    summing: float
    integrator: float

    @property
    def alpha(self):
        return self.dvbe / self.vbe

    @property
    def trim_weight(self):
        return self.trim / self.vbe


@dataclass(frozen=True)
class Integrator:
    """OTA of gain `gain` and input offset `offset`, in CDS.

    residue is what CDS leaves each cycle, referred to the Delta V_BE
    input as the drift of a zero-input integration is. Every sampling
    plate stays on the summing node in both phases, so the residue's
    charge lands in every cycle, whatever bs. The held state loses
    summing / (gain * C_INT) of itself each cycle to the virtual-ground
    error.
    """
    gain: float
    offset: float
    residue: float = 0.0


@dataclass(frozen=True)
class Modulator:
    network: Network
    integrator: Integrator

    @property
    def state_gain(self):
        ratio = self.network.summing / (self.integrator.gain * self.network.integrator)
        return 1 / (1 + ratio) - 1

    @property
    def offset_charge(self):
        """Residue charge each cycle, in V_BE-unit volts."""
        return self.network.alpha * self.integrator.residue

    def noise_sigma(self, temp_c):
        """kT/C of the groups connected in a bs = 0 and a bs = 1 cycle.

        Each half samples its group in both phases, and the difference of
        the halves carries twice the signal, so the variance in V_BE-unit
        volts is kT * C / C_B**2 for the connected capacitance C.
        """
        kt = BOLTZMANN * (temp_c + KELVIN)
        zero = math.sqrt(kt * self.network.dvbe / 2) / (self.network.vbe / 2)
        one = math.sqrt(kt * (self.network.vbe + self.network.trim) / 2) / (self.network.vbe / 2)
        return zero, one

    def convert(self, vbe, dvbe, cycles, temp_c, trim=0, rng=None):
        noise = None
        if rng is not None:
            # the bs of each cycle is not known ahead, so each cycle takes the
            # larger, bs = 0 spread
            sigma = max(self.noise_sigma(temp_c))
            noise = rng.normal(0.0, sigma, cycles)
        return charge_balance.convert(vbe, dvbe, cycles, alpha=self.network.alpha, trim=trim,
                                      state_gain=self.state_gain, offset=self.offset_charge,
                                      noise=noise, trim_weight=self.network.trim_weight)

    def ideal_mu(self, vbe, dvbe):
        """mu without quantization or noise, with the residue q in every
        cycle as convert adds it: N0 * (A + q) - N1 * (vbe - q) = 0 gives
        (A + q) / (A + vbe). The state gain g takes g times the held state
        each cycle, and the state of a first-order loop spreads evenly from
        q - vbe to A + q, so mu moves by g times that mean over A + vbe."""
        charge = self.network.alpha * dvbe
        residue = self.offset_charge
        mean_state = (charge - vbe) / 2 + residue
        return (charge + residue + self.state_gain * mean_state) / (charge + vbe)
