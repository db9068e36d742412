#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# resolution.py  Reading noise at 2048 cycles, estimated from .noise
# ---------------------------------------------------------------------------
"""Sampled noise of one 2048-cycle conversion, from the spectra of the
noise bench and the kT/C of the sampling capacitors.

ngspice has no periodic noise analysis, so the spectra are those of the
circuit held in one phase, and the result is an estimate. Each noise
source enters the integrator as a weighted sum of its values at the ends
of the phases, which lie 5 us apart. The variance of that sum is the
spectrum weighted by |W(f)|^2, the power spectrum of the weights.

Run by signoff after benches/noise.sp, with SIGNOFF_DIR and SIGNOFF_TEMP
set.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import wrdata                  # noqa: E402
from model import charge_balance            # noqa: E402

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15

CYCLES = 2048
PHASE_SPACING = 5e-6
UNIT_CAP = 250e-15
UNITS_PER_HALF = 18                         # 16 dV_BE, 1 V_BE, 1 trim
ALPHA = charge_balance.ALPHA

# |W(f)|^2 is resolved below SPLIT_PERIODS / PHASE_SPACING and taken at
# its mean above, where the spectra change little over one period of it.
FFT_POINTS = 2 ** 20
SPLIT_PERIODS = 5


class ResolutionError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

def read_spectrum(path):
    """Frequencies and power densities (V^2/Hz) of an onoise_spectrum file."""
    try:
        frequency, (density,) = wrdata.read(path, 1)
    except wrdata.WaveformError as error:
        raise ResolutionError(str(error)) from None
    frequency = np.array(frequency)
    density = np.array(density)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ResolutionError(f"{path}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise ResolutionError(f"{path}: negative noise density")
    return frequency, density ** 2


def read_point(path):
    """VEL and VER from the bench's wrdata of two operating-point scalars."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise ResolutionError(f"no operating point: {error}") from None
    if len(words) != 4:
        raise ResolutionError(f"{path}: expected 4 columns, got {len(words)}")
    try:
        vel, ver = float(words[1]), float(words[3])
    except ValueError:
        raise ResolutionError(f"{path}: not a number in {words!r}") from None
    if not 0 < vel < ver:
        raise ResolutionError(f"{path}: VEL {vel} and VER {ver} are not a front-end point")
    return vel, ver


DEVICE_LINE = re.compile(r"^onoise_total_r\.(\S+)\.(rbody|rhead)\s*=\s*(\S+)\s*$")


def poly_noise(path):
    """Integrated output noise (V rms) of each kit poly resistor, by instance."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResolutionError(f"no per-device noise: {error}") from None
    if "onoise_total" not in text:
        raise ResolutionError(f"{path}: no integrated noise in it")

    resistors = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise ResolutionError(f"{path}: not a number: {line.strip()!r}") from None
        resistors[match.group(1)] = resistors.get(match.group(1), 0.0) + value ** 2
    if not resistors:
        raise ResolutionError(f"{path}: no res_high_po body or head in the per-device noise")
    return {name: math.sqrt(power) for name, power in resistors.items()}


# R1, R2 and R3 are strings of equal segments, told apart by their length
# in the front-end's netlist, drawn or schematic.
SEGMENT_LENGTHS = {20.0: "R1", 18.0: "R2", 200.0: "R3"}
FRONTEND_PATH = "xbias.xfe."
RESISTOR_LINE = re.compile(r"^x(\S+)\s.*\bsky130_fd_pr__res_high_po\S*\s.*\bl=([0-9.eE+-]+)",
                           re.IGNORECASE)


def frontend_resistors(path):
    """Instance name (as in the noise output) to R1, R2 or R3."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResolutionError(f"no netlist: {error}") from None
    names, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "st_frontend"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            match = RESISTOR_LINE.match(line.strip())
            if match:
                length = float(match.group(2))
                if length not in SEGMENT_LENGTHS:
                    raise ResolutionError(f"{path}: res_high_po of length {length:g} is not in R1, R2 or R3")
                names[f"{FRONTEND_PATH}x{match.group(1).lower()}.x0"] = SEGMENT_LENGTHS[length]
    if set(names.values()) != set(SEGMENT_LENGTHS.values()):
        raise ResolutionError(f"{path}: st_frontend lacks one of R1, R2 and R3")
    return names


def group_resistors(noise, names):
    """Root sum of squares of each of R1, R2 and R3, and their noisy segments."""
    groups = {name: [0.0, 0] for name in SEGMENT_LENGTHS.values()}
    for instance, resistor in names.items():
        value = noise.get(instance)
        if value is None:
            raise ResolutionError(f"no noise entry for {resistor} segment {instance}")
        groups[resistor][0] += value ** 2
        groups[resistor][1] += value > 0
    return {name: (math.sqrt(power), noisy) for name, (power, noisy) in groups.items()}


# ---------------------------------------------------------------------------
# Sampled noise
# ---------------------------------------------------------------------------

def density_at(frequency, psd, points):
    """Log-log interpolation; zero outside the simulated band."""
    result = np.zeros_like(points)
    inside = (points >= frequency[0]) & (points <= frequency[-1])
    floor = np.finfo(float).tiny
    result[inside] = np.exp(np.interp(np.log(points[inside]), np.log(frequency),
                                      np.log(np.maximum(psd, floor))))
    return result


def band_power(frequency, psd, start):
    """Integral of psd above start, trapezoids on the log grid."""
    keep = frequency > start
    grid = np.concatenate(([start], frequency[keep])) if start > frequency[0] else frequency
    values = density_at(frequency, psd, grid)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def sampled_variance(frequency, psd, weights, spacing=PHASE_SPACING,
                     points=FFT_POINTS, periods=SPLIT_PERIODS):
    """Variance of sum_j w_j x(j * spacing) for noise x of one-sided psd."""
    weights = np.asarray(weights, dtype=float)
    if len(weights) > points:
        raise ResolutionError(f"{len(weights)} weights exceed {points} FFT points")
    rate = 1 / spacing
    step = rate / points

    window = np.abs(np.fft.fft(weights, points)) ** 2
    grid = np.arange(points * periods) * step
    low = float(np.sum(density_at(frequency, psd, grid) * np.tile(window, periods)) * step)
    high = float(np.sum(weights ** 2)) * band_power(frequency, psd, periods * rate)
    return low + high


def frontend_weights(bits):
    """dV_BE weights (ALPHA/2 at each phase end) and V_BE weights (1/2).

    The dV_BE units add their two samples in a bs = 0 cycle and subtract
    them in a bs = 1 cycle, where they stay on one node. The V_BE unit
    does the opposite.
    """
    delta, vbe = [], []
    for bit in bits:
        delta += [ALPHA / 2, -ALPHA / 2 if bit else ALPHA / 2]
        vbe += [0.5, 0.5 if bit else -0.5]
    return np.array(delta), np.array(vbe)


def ota_weights(cycles, units=UNITS_PER_HALF):
    """CDS: the summing-node noise at the end of PHI2 less that of PHI1."""
    return np.tile([-units / 2, units / 2], cycles)


def ktc_variance(cycles, temp_c, unit_cap=UNIT_CAP, units=UNITS_PER_HALF):
    """Every unit of both halves samples kT/C at the end of both phases.

    In units of one C_S per half, the differential charge of a cycle has
    the variance 2 * units * 2 * kT * C_S / (2 * C_S)^2.
    """
    kelvin = temp_c + CELSIUS_ZERO
    if kelvin <= 0:
        raise ResolutionError(f"temperature {temp_c} C is below absolute zero")
    return cycles * units * BOLTZMANN * kelvin / unit_cap


def sigma_celsius(variance, vbe, dvbe, cycles=CYCLES, alpha=ALPHA,
                  slope=charge_balance.SLOPE_C):
    """Reading sigma from the variance of the summed charge error.

    A charge error E (in volts on one C_S) moves the count of ones by
    E / (alpha * dvbe + vbe).
    """
    counts = math.sqrt(variance) / (alpha * dvbe + vbe)
    return slope * counts / cycles


# ---------------------------------------------------------------------------
# Bench post-processing
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        sys.exit("resolution.py: SIGNOFF_DIR and SIGNOFF_TEMP must be set; run it through signoff")
    folder = Path(folder)

    try:
        vel, ver = read_point(folder / "point.txt")
        vbe, dvbe = vel, ver - vel
        bits = charge_balance.convert(vbe, dvbe, CYCLES).bits
        delta_weights, vbe_weights = frontend_weights(bits)

        frequency, delta_psd = read_spectrum(folder / "delta.txt")
        vel_frequency, vel_psd = read_spectrum(folder / "vel.txt")
        frontend = (sampled_variance(frequency, delta_psd, delta_weights)
                    + sampled_variance(vel_frequency, vel_psd, vbe_weights))

        summing = [read_spectrum(folder / f"summing_phi{phase}.txt") for phase in (1, 2)]
        if not np.array_equal(summing[0][0], summing[1][0]):
            raise ResolutionError("the two phases' spectra differ in frequency")
        summing_psd = (summing[0][1] + summing[1][1]) / 2
        ota = sampled_variance(summing[0][0], summing_psd, ota_weights(CYCLES))

        ktc = ktc_variance(CYCLES, float(temp))
        resistors = poly_noise(folder / "delta_devices.txt")
        groups = group_resistors(resistors, frontend_resistors(folder / "cells.spice"))
    except (ResolutionError, ValueError) as error:
        sys.exit(f"resolution.py: {error}")

    print("Estimate from .noise of the circuit held in PHI1 and PHI2; "
          "ngspice has no periodic noise analysis.")
    print(f"vbe_mv = {vbe * 1e3:.3f}")
    print(f"dvbe_mv = {dvbe * 1e3:.4f}")
    print(f"delta_noise_uv = {math.sqrt(band_power(frequency, delta_psd, 0)) * 1e6:.2f}")
    print(f"summing_noise_uv = {math.sqrt(band_power(summing[0][0], summing_psd, 0)) * 1e6:.2f}")

    poly_total = math.sqrt(sum(value ** 2 for value in resistors.values()))
    print(f"poly_noise_uv = {poly_total * 1e6:.3f}")
    for name, (value, noisy) in groups.items():
        print(f"{name.lower()}_noise_uv = {value * 1e6:.3f}")
        print(f"{name.lower()}_noisy_segments = {noisy}")

    sigmas = {"frontend": frontend, "ota": ota, "ktc": ktc}
    for name, variance in sigmas.items():
        print(f"sigma_{name}_c = {sigma_celsius(variance, vbe, dvbe):.4f}")
    print(f"resolution_c = {sigma_celsius(sum(sigmas.values()), vbe, dvbe):.4f}")


if __name__ == "__main__":
    main()
