# ---------------------------------------------------------------------------
# readout.py  Reading T = A * mu + B with a fixed curvature correction
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy


@dataclass(frozen=True)
class Readout:
    """T = slope * mu + offset + curvature * (mu - mu_trim)**2

    The curvature term is zero at the trim temperature, so the trim sets
    the reading there alone.
    """
    slope: float
    offset: float
    curvature: float
    mu_trim: float

    def temperature_c(self, mu):
        return self.slope * mu + self.offset + self.curvature * (mu - self.mu_trim) ** 2


def fit(mus, temperatures, trim_temp_c=30.0):
    """Least-squares readout through (mu, T) pairs, mu rising with T."""
    mus = numpy.asarray(mus, dtype=float)
    temperatures = numpy.asarray(temperatures, dtype=float)
    if mus.shape != temperatures.shape or mus.size < 4:
        raise ValueError("a fit needs at least four (mu, T) pairs of equal count")
    if not numpy.all(numpy.diff(temperatures) > 0) or not numpy.all(numpy.diff(mus) > 0):
        raise ValueError("mu and T must both rise through the fit")

    mu_trim = float(numpy.interp(trim_temp_c, temperatures, mus))
    columns = numpy.column_stack([mus, numpy.ones_like(mus), (mus - mu_trim) ** 2])
    (slope, offset, curvature), *_ = numpy.linalg.lstsq(columns, temperatures, rcond=None)
    return Readout(float(slope), float(offset), float(curvature), mu_trim)


def fitted():
    """The readout held since the last fit (model/readout_constants.py)."""
    from model import readout_constants as constants
    return Readout(constants.SLOPE_C, constants.OFFSET_C, constants.CURVATURE_C, constants.MU_TRIM)
