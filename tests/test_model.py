# ---------------------------------------------------------------------------
# test_model.py  Error model against hand results
# ---------------------------------------------------------------------------

import math
from dataclasses import replace

import pytest

from model import blocks, pnp, readout, sensor
from model.bias import BiasLoop, Segment
from model.core import Core
from model.modulator import Integrator, Modulator, Network
from model.profile import Profile

C_S = 250e-15
KIT_UNIT = pnp.Unit(saturation=7.152e-18, beta=18.74, xti=5.0, leakage=7.68e-16, nf=1.0009, ne=1.64,
                    eg=1.125, xtb=1.692, var=4.3, ikf=3.8589e-4, tikf1=-0.002456, tnf1=5.972e-6, tnf2=-3e-8)
TC1, TC2 = 514e-6, 1.22e-6


# ---------------------------------------------------------------------------
# Synthetic sample
# ---------------------------------------------------------------------------

def ideal_network(alpha=16.0):
    return Network(dvbe=2 * alpha * C_S, vbe=2 * C_S, trim=2 * C_S,
                   summing=2 * (alpha + 2) * C_S, integrator=2 * 8 * C_S)


def ideal_modulator(alpha=16.0):
    return Modulator(ideal_network(alpha), Integrator(gain=1e12, offset=0.0))


class TextbookCore:
    """V_BE falling 2 mV/K to 1.2 V at 0 K and an exact V_T ln 5."""

    def voltages(self, temp_c):
        kelvin = temp_c + pnp.KELVIN
        return 1.2 - 0.002 * kelvin, pnp.thermal_voltage(temp_c) * math.log(5)


def units(count=4):
    return (KIT_UNIT,) * count


def segments(count, body, head=785.0):
    return (Segment(body, head, TC1, TC2),) * count


def kit_loop(offset=0.0):
    return BiasLoop(units(), units(), segments(4, 20.3e3), segments(1, 18.1e3), segments(12, 200e3),
                    ratio=5.0, offset=offset)


def kit_core(offset=0.0):
    return Core(kit_loop(offset), units(), units(), 1.0, 5.0)


def fitted_readout(sample):
    points = sensor.ideal_curve(sample)
    return readout.fit([mu for _, mu in points], [temp for temp, _ in points])


# ---------------------------------------------------------------------------
# Blocks of the equations
# ---------------------------------------------------------------------------

def test_resistor_body_follows_the_kit_law_and_head_does_not():
    segment = Segment(body=1000.0, head=100.0, tc1=TC1, tc2=TC2)
    assert segment.resistance(30.0) == pytest.approx(1100.0)
    assert segment.resistance(130.0) == pytest.approx(1000.0 * (1 + 0.0514 + 0.0122) + 100.0)
    assert segment.resistance(-70.0) == pytest.approx(1000.0 * (1 - 0.0514 + 0.0122) + 100.0)


def test_emitter_voltage_of_a_plain_junction():
    plain = replace(KIT_UNIT, leakage=0.0, var=1e12, ikf=1e12, nf=1.0, tnf1=0.0, tnf2=0.0)
    current = 2e-6
    collector = current * plain.beta / (1 + plain.beta)
    expected = pnp.thermal_voltage(30.0) * math.log(collector / plain.saturation + 1)
    assert pnp.emitter_voltage([plain], current, 30.0) == pytest.approx(expected, abs=1e-7)
    # four units carry the current at a quarter of the density
    four = pnp.emitter_voltage([plain] * 4, current, 30.0)
    assert expected - four == pytest.approx(pnp.thermal_voltage(30.0) * math.log(4), abs=1e-6)


def test_core_delta_vbe_with_matched_units():
    # the reverse Early voltage and the knee current put the kit's pair
    # about 1.2 % above V_T ln 5, as the core_dvbe row shows
    _, dvbe = kit_core().voltages(30.0)
    ratio = dvbe / (pnp.thermal_voltage(30.0) * math.log(5))
    assert 1.005 < ratio < 1.02


def test_bleed_lowers_p_eff_below_five():
    p_eff = kit_loop().p_eff(30.0)
    assert 4.2 < p_eff < 4.7
    assert kit_loop().p_eff(125.0) > kit_loop().p_eff(-40.0)


def test_state_gain_and_offset_charge_of_the_integrator():
    modulator = Modulator(ideal_network(), Integrator(gain=4500.0, offset=2e-3, residue=-5e-6))
    ratio = 18 / (4500.0 * 8)
    assert modulator.state_gain == pytest.approx(1 / (1 + ratio) - 1)
    # the residue adds like Delta V_BE in every cycle, with its sign
    assert modulator.offset_charge == pytest.approx(-16 * 5e-6)
    residue = -16 * 5e-6
    mean_state = (16 * 0.04 - 0.6) / 2 + residue
    expected = (16 * 0.04 + residue + modulator.state_gain * mean_state) / (16 * 0.04 + 0.6)
    assert modulator.ideal_mu(0.6, 0.04) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("residue", [-14e-6, +14e-6])
def test_unquantized_mu_and_the_loop_carry_the_residue_by_one_law(residue):
    # The bit-true loop adds the residue in every cycle. The unquantized mu
    # must follow it, and the law with the residue in the bs = 0 charge
    # alone, (A + q) / (A + q + V), must not.
    modulator = Modulator(ideal_network(), Integrator(gain=1e12, offset=0.0, residue=residue))
    clean = ideal_modulator()
    for vbe, dvbe in ((0.77, 0.0326), (0.42, 0.0547)):
        cycles = 200000
        loop = modulator.convert(vbe, dvbe, cycles, 30.0).mu - clean.convert(vbe, dvbe, cycles, 30.0).mu
        moved = modulator.ideal_mu(vbe, dvbe) - clean.ideal_mu(vbe, dvbe)
        assert moved == pytest.approx(16 * residue / (16 * dvbe + vbe), rel=1e-3)
        assert loop == pytest.approx(moved, abs=2e-5)
        charge = 16 * dvbe + 16 * residue
        other_law = charge / (charge + vbe) - clean.ideal_mu(vbe, dvbe)
        assert abs(other_law - moved) > 2e-5


def test_worst_error_keeps_its_sign_in_either_order():
    assert sensor.worst([0.5, -0.7]) == -0.7
    assert sensor.worst([-0.7, 0.5]) == -0.7
    assert sensor.worst([0.7, -0.5]) == 0.7
    with pytest.raises(ValueError):
        sensor.worst([])


# ---------------------------------------------------------------------------
# Readout
# ---------------------------------------------------------------------------

def test_fit_recovers_a_known_readout():
    known = readout.Readout(slope=600.0, offset=-280.0, curvature=-15.0, mu_trim=0.52)
    mus = [0.40 + 0.01 * step for step in range(30)]
    temps = [known.temperature_c(mu) for mu in mus]
    result = readout.fit(mus, temps, trim_temp_c=known.temperature_c(0.52))
    assert result.slope == pytest.approx(600.0, abs=1e-6)
    assert result.offset == pytest.approx(-280.0, abs=1e-6)
    assert result.curvature == pytest.approx(-15.0, abs=1e-6)


def test_fit_refuses_falling_or_short_data():
    with pytest.raises(ValueError):
        readout.fit([0.5, 0.4, 0.3, 0.2], [0.0, 10.0, 20.0, 30.0])
    with pytest.raises(ValueError):
        readout.fit([0.4, 0.5], [0.0, 10.0])


# ---------------------------------------------------------------------------
# Known answers of the whole model
# ---------------------------------------------------------------------------

def test_ideal_front_end_reads_right_after_trim_within_quantization():
    sample = sensor.Sensor(TextbookCore(), ideal_modulator())
    fixed = fitted_readout(sample)
    trim = sensor.find_trim(sample, fixed)
    assert abs(trim) <= 1
    errors = [error for _, error in sensor.error_curve(sample, fixed, trim)]
    count = fixed.slope / sensor.CYCLES
    assert abs(sensor.worst(errors)) < 1.2 * count


def test_opamp_offset_gives_the_predicted_error_and_sign():
    clean = sensor.Sensor(kit_core(), ideal_modulator())
    fixed = fitted_readout(clean)
    offset = 2e-3
    shifted = sensor.Sensor(kit_core(offset), ideal_modulator())

    # V_A = V_B + V_OS raises the unit current, and V_BE by V_OS / ln p_eff
    # to first order
    p_eff = kit_loop().p_eff(30.0)
    rise = shifted.core.voltages(30.0)[0] - clean.core.voltages(30.0)[0]
    assert rise == pytest.approx(offset / math.log(p_eff), rel=0.1)

    # mu = Q / (Q + V) with Q = 16 dV_BE, so to first order the reading
    # moves by A * (V dQ - Q dV) / (Q + V)**2, where dV is the V_BE rise
    # less the trim's extra PTAT step
    clean_trim = sensor.ideal_trim(clean, fixed)
    shifted_trim = sensor.ideal_trim(shifted, fixed)
    assert shifted_trim > clean_trim

    def predicted(temp_c):
        vbe, dvbe = clean.core.voltages(temp_c)
        moved_vbe, moved_dvbe = shifted.core.voltages(temp_c)
        charge = 16 * dvbe
        d_charge = 16 * (moved_dvbe - dvbe)
        d_vbe = moved_vbe - vbe - (shifted_trim - clean_trim) / 256 * dvbe
        return fixed.slope * (vbe * d_charge - charge * d_vbe) / (charge + vbe) ** 2

    clean_errors = dict(sensor.ideal_error_curve(clean, fixed, clean_trim))
    errors = dict(sensor.ideal_error_curve(shifted, fixed, shifted_trim))
    for temp in (-40, 125):
        moved = errors[temp] - clean_errors[temp]
        assert moved == pytest.approx(predicted(temp), rel=0.1)
    assert errors[125] - clean_errors[125] > 0.05
    assert errors[-40] - clean_errors[-40] < -0.03


def test_doubled_alpha_is_caught_by_the_error():
    clean = sensor.Sensor(TextbookCore(), ideal_modulator())
    fixed = fitted_readout(clean)
    doubled = sensor.Sensor(TextbookCore(), ideal_modulator(alpha=32.0))
    trim = sensor.find_trim(doubled, fixed)
    errors = [error for _, error in sensor.error_curve(doubled, fixed, trim)]
    assert abs(sensor.worst(errors)) > 2.0


def test_swapped_delta_vbe_fails_the_conversion():
    swapped = Core(kit_loop(), units(), units(), 5.0, 1.0)
    vbe, dvbe = swapped.voltages(30.0)
    assert dvbe < 0
    with pytest.raises(ValueError):
        ideal_modulator().convert(vbe, dvbe, 64, 30.0)


# ---------------------------------------------------------------------------
# Block-simulation results
# ---------------------------------------------------------------------------

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def test_front_end_roles_are_read_from_the_netlist():
    front = blocks.frontend((CASES / "model_frontend.spice").read_text())
    assert front.pnps["ql"] == ["x31", "x80", "x97", "x100"]
    assert front.pnps["q1"] == ["x14", "x104", "x105", "x112"]
    assert front.r1 == ["x108", "x53", "x98", "x35"]
    assert front.r2 == ["x102"]
    assert len(front.r3) == 12


def test_front_end_with_a_missing_unit_fails():
    text = (CASES / "model_frontend.spice").read_text().replace("X100 VSS VSS VEL", "X100 VSS VSS VSS")
    with pytest.raises(blocks.BlockError):
        blocks.frontend(text)


def test_missing_or_garbled_value_fails():
    log = "run_vel = 0.619\nrun_ver = nan\nrun_va = 0.6x\n"
    assert blocks.value(log, "run_vel") == pytest.approx(0.619)
    for name in ("run_ver", "run_va", "run_vb"):
        with pytest.raises(blocks.BlockError):
            blocks.value(log, name)


def test_model_card_with_a_missing_field_fails():
    card = "card x22\n         is           7.14342e-18\n         bf               18.7246\n"
    assert blocks.model_card(card, "x22", ("is", "bf"))["bf"] == pytest.approx(18.7246)
    with pytest.raises(blocks.BlockError):
        blocks.model_card(card, "x22", ("is", "bf", "xti"))
    with pytest.raises(blocks.BlockError):
        blocks.model_card(card, "x30", ("is",))


# ---------------------------------------------------------------------------
# Profiles against temperature, network load
# ---------------------------------------------------------------------------

def test_profile_interpolates_and_holds_beyond_its_ends():
    ramp = Profile((-40.0, 30.0, 125.0), (1.0, 2.0, 4.0))
    assert ramp.at(-5.0) == pytest.approx(1.5)
    assert ramp.at(77.5) == pytest.approx(3.0)
    assert ramp.at(-60.0) == 1.0 and ramp.at(150.0) == 4.0
    pinned = ramp.with_point(0.0, 10.0).shifted(-1.0)
    assert pinned.temps == (-40.0, 0.0, 30.0, 125.0)
    assert pinned.at(0.0) == pytest.approx(9.0) and pinned.at(125.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        Profile((30.0, -40.0), (1.0, 2.0))
    with pytest.raises(ValueError):
        Profile((30.0,), (1.0,))


def test_ratio_profile_moves_delta_vbe_only_where_it_differs():
    flat = kit_core()
    # QR 0.1 % high at 125 C alone adds V_T * ln 1.001 there, nothing at -40 C
    rising = replace(flat, qr_ratio=Profile((-40.0, 30.0, 125.0), (5.0, 5.0, 5.005)))
    assert rising.voltages(-40.0)[1] == pytest.approx(flat.voltages(-40.0)[1], abs=1e-9)
    moved = rising.voltages(125.0)[1] - flat.voltages(125.0)[1]
    assert moved == pytest.approx(pnp.thermal_voltage(125.0) * math.log(1.001), rel=0.02)


def test_network_load_lowers_vel_through_the_emitter_resistance():
    clean = kit_core()
    loaded = replace(clean, load_l=2e-9)
    unit = clean.loop.unit_current(125.0)
    drop = clean.voltages(125.0)[0] - loaded.voltages(125.0)[0]
    assert drop == pytest.approx(pnp.thermal_voltage(125.0) * 2e-9 / unit, rel=0.05)
    # Delta V_BE = VER - VEL rises by the same amount
    assert loaded.voltages(125.0)[1] - clean.voltages(125.0)[1] == pytest.approx(drop, rel=1e-3)
    assert loaded.unloaded().voltages(125.0) == clean.voltages(125.0)


def test_unquantized_mu_carries_the_state_gain_of_a_long_conversion():
    from model import charge_balance
    leaky = Modulator(ideal_network(), Integrator(gain=1e12, offset=0.0))
    leaky = replace(leaky, integrator=replace(leaky.integrator, gain=18 / (8 * 1e-3)))
    assert leaky.state_gain == pytest.approx(-1e-3, rel=0.01)
    for vbe, dvbe in ((0.77, 0.0326), (0.42, 0.0547)):
        long = charge_balance.convert(vbe, dvbe, 100000, state_gain=leaky.state_gain).mu
        clean = charge_balance.convert(vbe, dvbe, 100000).mu
        moved = leaky.ideal_mu(vbe, dvbe) - ideal_modulator().ideal_mu(vbe, dvbe)
        # opposite signs at the two ends, and within 2e-5 of mu of the bit-true loop
        assert moved == pytest.approx(long - clean, abs=2e-5)
        assert abs(moved) > 5e-5


def test_geometric_profile_follows_an_exponential_between_points():
    leak = Profile((100.0, 125.0), (1e-9, 4e-9), geometric=True)
    assert leak.at(112.5) == pytest.approx(2e-9)
    assert Profile((100.0, 125.0), (1e-9, 4e-9)).at(112.5) == pytest.approx(2.5e-9)
    # across a change of sign it is linear
    assert Profile((0.0, 10.0), (-1e-12, 3e-12), geometric=True).at(5.0) == pytest.approx(1e-12)
