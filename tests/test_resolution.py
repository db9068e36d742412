# ---------------------------------------------------------------------------
# test_resolution.py  Sampled-noise arithmetic of the resolution estimate
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import resolution

FREQUENCY = np.logspace(0, 9, 181)


def white(level):
    return np.full_like(FREQUENCY, level)


# ---------------------------------------------------------------------------
# Weighted sums of samples
# ---------------------------------------------------------------------------

def test_white_noise_adds_per_sample():
    # independent samples: variance = density * bandwidth * sum of w^2
    weights = np.array([1.0, -2.0, 3.0] * 100)
    variance = resolution.sampled_variance(FREQUENCY, white(1e-12), weights)
    expected = 1e-12 * (1e9 - 1) * np.sum(weights ** 2)
    assert variance == pytest.approx(expected, rel=1e-3)


def test_doubling_the_density_doubles_the_variance():
    weights = np.ones(64)
    single = resolution.sampled_variance(FREQUENCY, white(1e-12), weights)
    double = resolution.sampled_variance(FREQUENCY, white(2e-12), weights)
    assert double == pytest.approx(2 * single, rel=1e-9)


def slow_band():
    # about 2 to 4 Hz only, far below 1 / (4096 * 5 us)
    return np.where((FREQUENCY > 1.99) & (FREQUENCY < 3.99), 1e-10, 0.0)


def test_slow_noise_adds_coherently_in_a_sum():
    weights = np.ones(4096)
    band = FREQUENCY[(FREQUENCY > 1.99) & (FREQUENCY < 3.99)]
    variance = resolution.sampled_variance(FREQUENCY, slow_band(), weights)
    assert variance == pytest.approx(1e-10 * (band[-1] - band[0]) * 4096 ** 2, rel=0.1)


def test_slow_noise_cancels_in_a_difference():
    weights = resolution.ota_weights(2048)
    summed = resolution.sampled_variance(FREQUENCY, slow_band(), np.abs(weights))
    differenced = resolution.sampled_variance(FREQUENCY, slow_band(), weights)
    assert differenced < 1e-6 * summed


def test_frontend_weights_follow_the_bits():
    delta, vbe = resolution.frontend_weights([0, 1])
    assert list(delta) == [8, 8, 8, -8]
    assert list(vbe) == [0.5, -0.5, 0.5, 0.5]
    swapped_delta, swapped_vbe = resolution.frontend_weights([1, 0])
    assert list(swapped_delta) == [8, -8, 8, 8]
    assert list(swapped_vbe) == [0.5, 0.5, 0.5, -0.5]


def test_ota_weights_are_phi2_less_phi1():
    assert list(resolution.ota_weights(2)) == [-9, 9, -9, 9]


# ---------------------------------------------------------------------------
# kT/C and the reading
# ---------------------------------------------------------------------------

def test_ktc_known_answer():
    # 18 units, 2048 cycles, 250 fF at 27 C
    expected = 2048 * 18 * 1.380649e-23 * 300.15 / 250e-15
    assert resolution.ktc_variance(2048, 27) == pytest.approx(expected, rel=1e-12)
    assert resolution.ktc_variance(2048, 27, unit_cap=125e-15) == pytest.approx(2 * expected)
    with pytest.raises(resolution.ResolutionError):
        resolution.ktc_variance(2048, -300)


def test_one_count_of_charge_is_one_count_of_reading():
    vbe, dvbe = 0.625, 0.042
    one_count = (16 * dvbe + vbe) ** 2
    assert resolution.sigma_celsius(one_count, vbe, dvbe) == pytest.approx(608 / 2048)
    assert resolution.sigma_celsius(4 * one_count, vbe, dvbe) == pytest.approx(2 * 608 / 2048)


# ---------------------------------------------------------------------------
# Bench files
# ---------------------------------------------------------------------------

def write_spectrum(path, densities):
    path.write_text("".join(f"{f:.10e} {d:.10e}\n" for f, d in zip(FREQUENCY, densities)))


def test_spectrum_is_squared(tmp_path):
    write_spectrum(tmp_path / "s.txt", np.full_like(FREQUENCY, 3e-8))
    frequency, psd = resolution.read_spectrum(tmp_path / "s.txt")
    assert psd[0] == pytest.approx(9e-16)
    assert len(frequency) == len(FREQUENCY)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(resolution.ResolutionError):
        resolution.read_spectrum(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("1 2e-8\n10 nan\n")
    with pytest.raises(resolution.ResolutionError):
        resolution.read_spectrum(tmp_path / "bad.txt")
    (tmp_path / "down.txt").write_text("10 2e-8\n1 2e-8\n")
    with pytest.raises(resolution.ResolutionError):
        resolution.read_spectrum(tmp_path / "down.txt")


def test_point_is_read_and_checked(tmp_path):
    (tmp_path / "p.txt").write_text(" 1.0e+00  6.25e-01  1.0e+00  6.67e-01 \n")
    assert resolution.read_point(tmp_path / "p.txt") == (0.625, 0.667)
    (tmp_path / "q.txt").write_text(" 1.0e+00  6.67e-01  1.0e+00  6.25e-01 \n")
    with pytest.raises(resolution.ResolutionError):
        resolution.read_point(tmp_path / "q.txt")
    (tmp_path / "r.txt").write_text(" 1.0e+00  6.25e-01\n")
    with pytest.raises(resolution.ResolutionError):
        resolution.read_point(tmp_path / "r.txt")


NETLIST = """.subckt st_frontend VDD VSS PGATE VA VB VEL VER
X35 e1 n1 VSS sky130_fd_pr__res_high_po_0p35 l=20
X6 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
X102 b2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=18
X75 VB n2 VSS sky130_fd_pr__res_high_po_0p35 l=200
.ends st_frontend
.subckt st_cmfb VDD VSS OUTP OUTN CMC PHI1 PHI2 PGATE
XR1 VB VCM sky130_fd_pr__res_high_po_0p35 L=90
.ends st_cmfb
"""

DEVICES = """onoise_total = 7.0e-05
onoise_total_r.xbias.xfe.x35.x0.rbody = 3.0e-07
onoise_total_r.xbias.xfe.x35.x0.rhead = 4.0e-07
onoise_total_r.xbias.xfe.x6.x0.rbody = 0.0e+00
onoise_total_r.xbias.xfe.x6.x0.rhead = 0.0e+00
onoise_total_r.xbias.xfe.x102.x0.rbody = 8.0e-07
onoise_total_r.xbias.xfe.x75.x0.rbody = 1.0e-07
onoise_total_r.xbias.xfe.x75.x0.rbody_thermal = 1.0e-07
"""


def test_poly_noise_by_resistor(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "devices.txt").write_text(DEVICES)
    noise = resolution.poly_noise(tmp_path / "devices.txt")
    assert noise["xbias.xfe.x35.x0"] == pytest.approx(5e-7)
    groups = resolution.group_resistors(noise, resolution.frontend_resistors(tmp_path / "cells.spice"))
    assert groups["R1"] == (pytest.approx(5e-7), 1)
    assert groups["R2"] == (pytest.approx(8e-7), 1)
    assert groups["R3"] == (pytest.approx(1e-7), 1)


def test_silent_resistors_are_counted_as_silent(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "devices.txt").write_text(DEVICES.replace("8.0e-07", "0.0e+00"))
    noise = resolution.poly_noise(tmp_path / "devices.txt")
    groups = resolution.group_resistors(noise, resolution.frontend_resistors(tmp_path / "cells.spice"))
    assert groups["R2"] == (0.0, 0)


def test_poly_check_without_entries_fails(tmp_path):
    (tmp_path / "devices.txt").write_text("onoise_total = 7.0e-05\n")
    with pytest.raises(resolution.ResolutionError):
        resolution.poly_noise(tmp_path / "devices.txt")
    (tmp_path / "garbled.txt").write_text("onoise_total = 7\nonoise_total_r.xbias.xfe.x1.x0.rbody = x\n")
    with pytest.raises(resolution.ResolutionError):
        resolution.poly_noise(tmp_path / "garbled.txt")


def test_netlist_without_r2_or_with_an_unknown_length_fails(tmp_path):
    (tmp_path / "a.spice").write_text(NETLIST.replace("l=18", "l=20"))
    with pytest.raises(resolution.ResolutionError):
        resolution.frontend_resistors(tmp_path / "a.spice")
    (tmp_path / "b.spice").write_text(NETLIST.replace("l=18", "l=17"))
    with pytest.raises(resolution.ResolutionError):
        resolution.frontend_resistors(tmp_path / "b.spice")


def test_missing_segment_noise_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    names = resolution.frontend_resistors(tmp_path / "cells.spice")
    with pytest.raises(resolution.ResolutionError):
        resolution.group_resistors({"xbias.xfe.x35.x0": 1e-7}, names)
