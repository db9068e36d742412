# ---------------------------------------------------------------------------
# test_model_budget.py  Error budget of one source at a time
# ---------------------------------------------------------------------------

from dataclasses import replace

import pytest

from model import budget, sensor
from model.modulator import Integrator, Modulator, Network
from model.profile import Profile
from test_model import KIT_UNIT, fitted_readout, ideal_network, kit_core


def ideal_sensor(core=None, modulator=None):
    return sensor.Sensor(core or kit_core(), modulator or Modulator(ideal_network(), Integrator(1e12, 0.0)))


def test_mean_unit_averages_each_field():
    other = replace(KIT_UNIT, saturation=3 * KIT_UNIT.saturation, xti=4.0)
    mean = budget.mean_unit((KIT_UNIT, other))
    assert mean.saturation == pytest.approx(2 * KIT_UNIT.saturation)
    assert mean.xti == pytest.approx(4.5)
    assert mean.beta == pytest.approx(KIT_UNIT.beta)


def test_offset_alone_is_the_whole_error_and_keeps_its_sign():
    clean = ideal_sensor()
    fixed = fitted_readout(clean)
    shifted = ideal_sensor(kit_core(offset=2e-3))
    curves = budget.contributions(shifted, shifted, fixed)
    temps = list(sensor.TEMPERATURES_C)
    assert curves["opamp_offset"] == pytest.approx(curves["all"], abs=1e-9)
    # V_A = V_B + V_OS raises V_BE, which reads high at 125 C and low at -40 C
    assert curves["opamp_offset"][temps.index(125)] > 0.05
    assert curves["opamp_offset"][temps.index(-40)] < -0.03
    for name, _ in budget.SOURCES:
        if name != "opamp_offset":
            assert max(map(abs, curves[name])) < 1e-6, name
    assert max(map(abs, curves["baseline"])) < 0.1


def test_each_source_moves_only_its_own_line():
    clean = ideal_sensor()
    fixed = fitted_readout(clean)
    network = replace(ideal_network(), dvbe=ideal_network().dvbe * 1.004)
    core = replace(kit_core(), qr_ratio=Profile((-40.0, 125.0), (5.0, 5.01)),
                   load_l=Profile((-40.0, 125.0), (1e-12, 2e-9), geometric=True))
    sample = ideal_sensor(core, Modulator(network, Integrator(5000.0, 0.0, residue=-14e-6)))
    curves = budget.contributions(sample, sample, fixed)
    for name in ("cap_ratio", "core_ratio", "load", "cds_residue", "finite_gain"):
        assert max(map(abs, curves[name])) > 0.005, name
    for name in ("ql_qr_units", "q1_q2_units", "bias_ratio", "opamp_offset"):
        assert max(map(abs, curves[name])) < 1e-6, name
    # a load on VEL at 125 C lowers V_BE there and reads high
    assert curves["load"][-1] > 0


def test_quantization_line_is_the_quantized_curve_less_the_full_one():
    clean = ideal_sensor()
    fixed = fitted_readout(clean)
    full = budget.unquantized(clean, clean, fixed)
    curves = budget.contributions(clean, clean, fixed, [error + 0.1 for error in full])
    assert curves["quantization"] == pytest.approx([0.1] * len(full))
    with pytest.raises(ValueError):
        budget.contributions(clean, clean, fixed, full[:-1])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_signed_worst_and_the_largest_spread(order):
    curves = [[0.0, 1.0, 0.2], [0.0, -1.5, 0.1], [0.0, 0.5, 0.0]][::order]
    worst, three_sigma = budget.summary(curves)
    assert worst == -1.5
    assert three_sigma == pytest.approx(3 * 1.322875656)
    with pytest.raises(ValueError):
        budget.summary(curves[:1])


def test_budget_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(Exception) as caught:
        budget.report(tmp_path)
    assert "no model runs" in str(caught.value)
