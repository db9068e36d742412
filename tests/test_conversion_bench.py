# ---------------------------------------------------------------------------
# test_conversion_bench.py  Log reading and clocks of the conversion bench
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "conversion.py"
spec = importlib.util.spec_from_file_location("conversion", BENCH)
conversion = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conversion)


def test_value_is_read_from_its_own_line():
    log = "trim_step = -0.190473\ntrim_bit = 1\nfrontend_vel = 0.625213\n"
    assert conversion.read_value(log, "trim_step") == pytest.approx(-0.190473)
    assert conversion.read_value(log, "frontend_vel") == pytest.approx(0.625213)


def test_missing_or_garbled_value_fails():
    with pytest.raises(conversion.BenchError):
        conversion.read_value("trim_bit = 1\n", "trim_step")
    with pytest.raises(conversion.BenchError):
        conversion.read_value("trim_step = \n", "trim_step")


def test_delayed_phase_falls_later_than_its_phase():
    phase = conversion.pulse(*conversion.PHI2, 1.8)
    delayed = conversion.pulse(*conversion.PHI2, 1.8, conversion.DELAYED_FALL)
    assert phase.split()[1:5] == delayed.split()[1:5]
    assert float(delayed.split()[5]) - float(phase.split()[5]) == pytest.approx(20e-9)


def test_strobe_lies_between_phi2_and_next_phi1():
    phi2_end = sum(conversion.PHI2) + conversion.DELAYED_FALL
    strobe_start, strobe_width = conversion.STROBE
    assert phi2_end < strobe_start
    assert strobe_start + strobe_width < conversion.PERIOD
    assert strobe_start + strobe_width < conversion.RESET_FALL < conversion.PERIOD


def test_bits_are_sampled_inside_phi1():
    assert conversion.PHI1[0] < conversion.SAMPLE_OFFSET < sum(conversion.PHI1)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(conversion.BenchError):
        conversion.includes()


# ---------------------------------------------------------------------------
# Operating point and sample of each deck
# ---------------------------------------------------------------------------

SENSOR_LOG = """op_vel = 6.2521273022e-01
op_ver = 6.6733050693e-01
vel_phi1            =  6.252133e-01
end_vel_phi1 = 6.2521330000e-01
end_vel_phi2 = 6.2521250000e-01
end_ver_phi1 = 6.6733110000e-01
end_ver_phi2 = 6.6733080000e-01
"""


def test_operating_point_is_read_to_full_precision():
    point = conversion.read_point(SENSOR_LOG)
    assert point["vel"] == pytest.approx(0.62521273022, abs=1e-11)
    assert point["ver"] == pytest.approx(0.66733050693, abs=1e-11)


def test_operating_point_without_ver_fails():
    with pytest.raises(conversion.BenchError):
        conversion.read_point("op_vel = 6.2521273022e-01\n")


def test_settling_is_trapped_level_less_operating_point():
    errors = conversion.settling_errors(SENSOR_LOG, conversion.read_point(SENSOR_LOG))
    assert errors["vel_phi1_uv"] == pytest.approx(0.570, abs=1e-3)
    assert errors["vel_phi2_uv"] == pytest.approx(-0.230, abs=1e-3)
    assert errors["ver_phi1_uv"] == pytest.approx(0.593, abs=1e-3)
    assert errors["ver_phi2_uv"] == pytest.approx(0.293, abs=1e-3)


def test_settling_without_a_trapped_level_fails():
    log = SENSOR_LOG.replace("end_ver_phi2 = 6.6733080000e-01\n", "")
    with pytest.raises(conversion.BenchError):
        conversion.settling_errors(log, conversion.read_point(log))


def test_same_sample_passes_within_a_microvolt():
    transient = {"vel": 0.6252127, "ver": 0.6673305}
    trim = {"vel": 0.6252127 + 0.4e-6, "ver": 0.6673305 - 0.4e-6}
    conversion.check_same_sample(transient, trim, "trim off")
    conversion.check_same_sample(trim, transient, "trim off")


@pytest.mark.parametrize("node", ["vel", "ver"])
def test_another_sample_fails_in_both_orders(node):
    transient = {"vel": 0.6252127, "ver": 0.6673305}
    trim = dict(transient)
    trim[node] += 30e-6
    with pytest.raises(conversion.BenchError, match=node.upper()):
        conversion.check_same_sample(transient, trim, "trim plus")
    with pytest.raises(conversion.BenchError, match=node.upper()):
        conversion.check_same_sample(trim, transient, "trim plus")


# ---------------------------------------------------------------------------
# Solver tolerance
# ---------------------------------------------------------------------------

def test_tolerance_defaults_to_the_ci_value(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RELTOL", raising=False)
    assert conversion.reltol() == 1e-4


def test_tolerance_is_taken_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RELTOL", "0.001")
    assert conversion.reltol() == 1e-3


@pytest.mark.parametrize("text", ["1e-4x", "", "0", "-1e-4", "0.5"])
def test_garbled_tolerance_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RELTOL", text)
    with pytest.raises(conversion.BenchError):
        conversion.reltol()


# ---------------------------------------------------------------------------
# Where the deck reads VEL and VER
# ---------------------------------------------------------------------------

def test_trapped_levels_are_read_where_the_last_phases_end():
    lines = conversion.settling_measures().splitlines()
    instants = {line.split()[2]: line.split("at=")[1] for line in lines if line.startswith("meas")}
    assert float(instants["vel_phi1"]) == pytest.approx(2574.5e-6)
    assert float(instants["vel_phi2"]) == pytest.approx(2579.5e-6)
    assert instants["ver_phi1"] == instants["vel_phi1"]
    assert instants["ver_phi2"] == instants["vel_phi2"]


def test_operating_point_is_the_transients_first_point(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    guess = dict(vel=0.62, ver=0.66, pgate=1.0, va=0.7, vb=0.7)
    deck = conversion.sensor_deck(1.8, 27, guess, 1e-4, 2e-5, conversion.bench_controls(1.8, 0, 0),
                                  "v(BS)", "")
    lines = [line.strip() for line in deck.splitlines()]
    assert "op" not in lines
    assert lines.index("tran 100n 2.0000e-05") < lines.index("let op_vel = v(xsensor.VEL)[0]")
    assert lines.index("let op_ver = v(xsensor.VER)[0]") < lines.index("print op_vel op_ver")
    assert "save v(BS) v(xsensor.VEL) v(xsensor.VER)" in lines
    assert "option reltol=1.0e-04 xmu=0.4 klu" in lines


# ---------------------------------------------------------------------------
# Controller in the transient
# ---------------------------------------------------------------------------

def controller_log(count, done=1.8, vdd=1.8):
    lines = [f"count{bit}_level = {vdd * (count >> bit & 1):.6e}" for bit in range(13)]
    return "\n".join(lines + [f"done_level = {done:.6e}"]) + "\n"


def test_controller_count_is_read_from_its_levels():
    assert conversion.read_controller(controller_log(177), 1.8) == 177
    assert conversion.read_controller(controller_log(4097), 1.8) == 4097


def test_controller_without_done_fails():
    with pytest.raises(conversion.BenchError, match="done"):
        conversion.read_controller(controller_log(177, done=0.0), 1.8)
    with pytest.raises(conversion.BenchError):
        conversion.read_controller(controller_log(177).replace("done_level", "done"), 1.8)


def test_controller_with_a_missing_or_unsettled_bit_fails():
    log = controller_log(177)
    with pytest.raises(conversion.BenchError):
        conversion.read_controller(log.replace("count7_level", "count7"), 1.8)
    with pytest.raises(conversion.BenchError):
        conversion.read_controller(log.replace("count0_level = 1.800000e+00",
                                               "count0_level = 9.000000e-01"), 1.8)


def test_words_are_tied_most_significant_bit_first():
    assert conversion.word_nodes(256, 13).split() == ["0"] * 4 + ["LOGIC_HIGH"] + ["0"] * 8
    assert conversion.word_nodes(-100 & 0xFF, 8) == \
        "LOGIC_HIGH 0 0 LOGIC_HIGH LOGIC_HIGH LOGIC_HIGH 0 0"
    assert conversion.bus("count", 3) == "count2 count1 count0"


def test_controller_deck_programs_256_cycles_and_the_word(tmp_path):
    deck = conversion.controller_controls(1.8, tmp_path / "st_controller", 100)
    joined = deck.replace("\n+", "")
    assert conversion.word_nodes(256, 13) + " " + conversion.word_nodes(100, 8) + " BS]" in joined
    assert 'sim_args=["' + str(tmp_path / "st_controller") + '"]' in deck
    assert "in_low=0.9000 in_high=0.9000" in deck
    assert "Rrst   rst_s   INT_RST  1k" in deck


def test_digital_nodes_never_share_a_name_with_analog_ones(tmp_path):
    # ngspice folds case, so int_rst and INT_RST would be one node
    deck = conversion.controller_controls(1.8, tmp_path / "st_controller", 100).replace("\n+", "")
    bridges = [line for line in deck.splitlines() if line.startswith(("actl_in", "actl_out"))]
    analog, digital = set(), set()
    for line in bridges:
        first, second = [group.split("]")[0].split() for group in line.split("[")[1:3]]
        inputs, outputs = (first, second) if line.startswith("actl_in") else (second, first)
        analog |= {node.lower() for node in inputs}
        digital |= {node.lower() for node in outputs}
    assert len(digital) == 25 + 17
    assert not analog & digital


def test_clock_rises_between_strobe_and_phi1():
    assert sum(conversion.STROBE) < conversion.CLOCK_RISE < conversion.PERIOD
    assert sum(conversion.RESET_LOW) < conversion.START_HIGH[0]
    assert conversion.START_HIGH[0] < conversion.CLOCK_RISE < sum(conversion.START_HIGH)
    assert sum(conversion.START_HIGH) < conversion.CLOCK_RISE + conversion.PERIOD


def test_bitstream_must_match_the_controller():
    bits = [0, 1] * 128
    conversion.check_bitstream(128, bits)
    with pytest.raises(conversion.BenchError):
        conversion.check_bitstream(129, bits)
    with pytest.raises(conversion.BenchError):
        conversion.check_bitstream(127, bits)
    with pytest.raises(conversion.BenchError):
        conversion.check_bitstream(128, bits[:-1])


def test_trim_word_belongs_to_its_corner():
    assert conversion.trim_word("ff") == 100
    assert conversion.trim_word("tt") == 0
    assert conversion.trim_word("ss_low_rc") == 0


# ---------------------------------------------------------------------------
# Trim-step runs
# ---------------------------------------------------------------------------

POINT = {"vel": 0.6252127, "ver": 0.6673305}
STEPS = {"off": -0.169215, "plus": -0.160687, "minus": -0.181216}


def fake_steps(calls, points):
    def bs1_step(folder, vdd, temp, guess, tolerance, name, enable, negative):
        calls.append((name, tolerance))
        return STEPS[name], points.get(name, POINT)
    return bs1_step


def test_trim_steps_run_at_the_tight_tolerance(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(conversion, "bs1_step", fake_steps(calls, {}))
    conversion.trim_check(None, 1.8, 27, None, 1e-3, POINT)
    assert [name for name, _ in calls] == ["off", "plus", "minus"]
    assert all(tolerance == conversion.TRIM_RELTOL for _, tolerance in calls)
    printed = capsys.readouterr().out
    assert "trim_plus_ratio = 0.810" in printed
    assert "trim_minus_ratio = -1.140" in printed


def test_trim_run_on_another_sample_fails(monkeypatch):
    shifted = {"vel": POINT["vel"], "ver": POINT["ver"] + 50e-6}
    monkeypatch.setattr(conversion, "bs1_step", fake_steps([], {"plus": shifted}))
    with pytest.raises(conversion.BenchError, match="trim plus"):
        conversion.trim_check(None, 1.8, 27, None, 1e-3, POINT)


# ---------------------------------------------------------------------------
# Step control and ngspice's account of the transient
# ---------------------------------------------------------------------------

def test_step_control_defaults_to_the_ci_values(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRTOL", raising=False)
    monkeypatch.delenv("SIGNOFF_STEP_LIMIT", raising=False)
    assert conversion.step_control() == (7, 100e-9)


def test_step_control_is_taken_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRTOL", "70")
    monkeypatch.setenv("SIGNOFF_STEP_LIMIT", "1e-06")
    assert conversion.step_control() == (70, 1e-6)


@pytest.mark.parametrize("name, text", [("SIGNOFF_TRTOL", "7x"), ("SIGNOFF_TRTOL", "0"),
                                        ("SIGNOFF_STEP_LIMIT", "1e-3"), ("SIGNOFF_STEP_LIMIT", "")])
def test_garbled_step_control_fails(monkeypatch, name, text):
    monkeypatch.setenv(name, text)
    with pytest.raises(conversion.BenchError):
        conversion.step_control()


def test_counted_and_trim_decks_carry_their_own_step_control(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    guess = dict(vel=0.62, ver=0.66, pgate=1.0, va=0.7, vb=0.7)
    counted = conversion.sensor_deck(1.8, 27, guess, 1e-4, 2.58e-3, "", "v(BS)", "", 70.0, 1e-6)
    trim = conversion.sensor_deck(1.8, 27, guess, 1e-5, 3e-5, "", "v(BS)", "")
    assert "set xtrtol=70" in counted.splitlines()
    assert "tran 100n 2.5800e-03 0 1.0000e-06" in counted.splitlines()
    assert "set xtrtol=7" in trim.splitlines()
    assert "tran 100n 3.0000e-05" in trim.splitlines()


USAGE_LOG = """Total elapsed time (seconds) = 101.091 
Total iterations = 37211
Transient iterations = 37177
Transient timepoints = 9719
Accepted timepoints = 8546
Rejected timepoints = 1161
Total analysis time (seconds) = 98.2132
Transient load time = 69.2467
Transient iterations for the last time point = 0
"""


def test_usage_is_read_from_rusage():
    usage = conversion.read_usage(USAGE_LOG)
    assert usage == {"transient_cpu_s": pytest.approx(98.2132), "transient_load_s": pytest.approx(69.2467),
                     "transient_points": 8546, "transient_rejected": 1161, "transient_iterations": 37177}


def test_usage_without_a_figure_fails():
    with pytest.raises(conversion.BenchError, match="Rejected"):
        conversion.read_usage(USAGE_LOG.replace("Rejected timepoints = 1161\n", ""))
    with pytest.raises(conversion.BenchError, match="analysis time"):
        conversion.read_usage(USAGE_LOG.replace("= 98.2132", "= n/a"))


# ---------------------------------------------------------------------------
# Fine reading
# ---------------------------------------------------------------------------

def test_held_charge_is_read_from_the_reset_cycle_to_the_last(monkeypatch):
    instants = conversion.held_instants()
    assert len(instants) == conversion.CYCLES + 1
    assert instants[0] == pytest.approx(19.45e-6)
    assert instants[1] == pytest.approx(29.45e-6)
    assert instants[-1] == pytest.approx(2579.45e-6)
    assert instants[-1] < (conversion.CYCLES + conversion.LEAD_CYCLES) * conversion.PERIOD
    assert conversion.HELD_NODES == ["xsensor.xmod.INTP", "xsensor.xmod.INTN",
                                     "xsensor.xmod.SUMP", "xsensor.xmod.SUMN"]


C_UNIT = 250e-15


def ideal_parameters(residue=0.0, gain=1e12, alpha=16.0):
    network = conversion.Network(dvbe=2 * alpha * C_UNIT, vbe=2 * C_UNIT, trim=2 * C_UNIT,
                                 summing=36 * C_UNIT, integrator=16 * C_UNIT)
    return conversion.SampleParameters({"vel": 0.6, "ver": 0.64}, network,
                                       conversion.Integrator(gain, 0.0, residue), 0.0)


@pytest.mark.parametrize("residue", [-10e-6, +10e-6])
def test_fine_reading_is_held_to_the_models_residue_and_shows_the_ideal_beside(residue, capsys):
    # A residue of r referred to Delta V_BE adds 4 r to the held state in
    # every cycle. The error model that carries it reads what the
    # transistors read, and the ideal balance is off by about 7300 r.
    vbe, dvbe = 0.6252127, 0.0421178
    parameters = ideal_parameters(residue)
    model = conversion.model_reading(parameters, vbe, dvbe, 0)[1].convert(vbe, dvbe, conversion.CYCLES, 27.0)
    states = [0.0]
    for bit in model.bits:
        states.append(states[-1] + conversion.TRIM_GAIN * ((-vbe if bit else 16 * dvbe) + 16 * residue))
    error = conversion.fine_reading(model.bits, states, 0, vbe, dvbe, parameters)
    assert error == pytest.approx(0, abs=1e-6)
    printed = capsys.readouterr().out
    ideal_error = float(re.search(r"^ideal_fine_error_c = (\S+)$", printed, re.MULTILINE).group(1))
    assert ideal_error == pytest.approx(608.7 * 16 * residue / (16 * dvbe + vbe), rel=0.02)
    assert f"model_cds_residual_uv = {residue * 1e6:+.2f}" in printed


def test_ota_gain_is_the_ratio_of_the_two_runs_differences():
    log = "\n".join(f"{part}_{name}_{side} = {value}" for (part, name, side), value in {
        ("real", "vin", "sum"): 9.66e-5 + 2e-9, ("imag", "vin", "sum"): 0.0,
        ("real", "vout", "sum"): -9.66e-5 + 1e-5, ("imag", "vout", "sum"): 0.0,
        ("real", "vin", "out"): 9.66e-5, ("imag", "vin", "out"): 0.0,
        ("real", "vout", "out"): -9.66e-5, ("imag", "vout", "out"): 0.0}.items())
    assert conversion.ota_gain(log) == pytest.approx(5000, rel=1e-6)
    with pytest.raises(conversion.BenchError):
        conversion.ota_gain(log.replace("real_vin_out", "real_vin_outer"))


def extracted_network(units=16, extra=""):
    """A network in the extracted form: devices numbered afresh, a swapped
    unit, a dummy and a reservoir, and wiring on and off the summing nodes."""
    plates = []
    for top, dvbe, vbe, trim, integrator in (("SUMP", "dp", "bp", "tp", "INTN"), ("SUMN", "dn", "bn", "tn", "INTP")):
        plates += [(top, dvbe)] * units + [(top, vbe), (top, trim)] + [(top, integrator)] * 8
    plates += [("VEL", "VSS"), ("VSS", "VSS"), ("dp", "SUMP")]
    lines = [".subckt st_sc_network VEL VER VSS SUMP SUMN OUTP OUTN INTP INTN D_L D_R B_L B_S T_L T_R UG INT RST INTB"]
    lines += [f"X{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03" for k, (top, bottom) in enumerate(plates)]
    lines += ["X99 dp D_L VEL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15",
              "Cw0 SUMP VSS 7.3e-14", "Cw1 SUMP SUMN 6.8e-14", "Cw2 dp VSS 1.2e-14", "Cw3 SUMN INTP", "+ 9.5e-14",
              extra, ".ends"]
    return ".subckt st_frontend VDD VSS\nCw0 VDD VSS 1e-15\n.ends\n" + "\n".join(lines) + "\n"


def test_network_units_are_found_by_their_plates():
    groups = conversion.network_instances(extracted_network())
    assert groups["dvbe"] == [f"x{k}" for k in range(16)] + [f"x{k}" for k in range(26, 42)]
    assert groups["vbe"] == ["x16", "x42"]
    assert groups["trim"] == ["x17", "x43"]
    # the swapped unit x54 is in no group
    assert groups["integrator"] == [f"x{k}" for k in range(18, 26)] + [f"x{k}" for k in range(44, 52)]


def test_network_with_a_unit_missing_or_no_network_fails():
    with pytest.raises(conversion.BenchError):
        conversion.network_instances(extracted_network(units=15))
    with pytest.raises(conversion.BenchError):
        conversion.network_instances(extracted_network(extra="X98 SUMP BP sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03"))
    with pytest.raises(conversion.BenchError):
        conversion.network_instances(extracted_network().replace("st_sc_network", "st_network"))


OMEGA = 2 * math.pi * conversion.blocks.CAP_FREQUENCY_HZ


def network_log(groups, unit, wiring):
    """The network deck's log: its own units at `unit`, and each group
    moving with `wiring` (F) more than its units."""
    count = {group: len(names) for group, names in groups.items()}
    moved = {group: count[group] * unit + wiring[group] for group in ("dvbe", "vbe", "trim", "integrator")}
    summing = (count["dvbe"] + count["vbe"] + count["trim"]) * unit + wiring["summing"]
    states = {f"{group}_a": (moved[group] / 4, -moved[group] / 4) for group in ("dvbe", "vbe", "trim")}
    states.update({f"{group}_b": (-moved[group] / 4, moved[group] / 4) for group in ("dvbe", "vbe", "trim")})
    states["integrator"] = (moved["integrator"] / 4, -moved["integrator"] / 4)
    states["all"] = ((summing + moved["integrator"]) / 4, -(summing + moved["integrator"]) / 4)
    lines = [f"cap_{name} = {unit!r}" for names in groups.values() for name in names]
    lines += [f"current_{state}_{node}_{part} = {value!r}"
              for state, (p, n) in states.items()
              for node, charge in (("p", p), ("n", n))
              for part, value in (("real", 0.0), ("imag", OMEGA * charge))]
    return "\n".join(lines)


def test_wiring_is_the_moved_capacitance_less_the_units():
    groups = conversion.network_instances(extracted_network())
    wiring = {"dvbe": 360e-15, "vbe": 22e-15, "trim": 21e-15, "integrator": 190e-15, "summing": 950e-15}
    found = conversion.network_wiring(network_log(groups, 251e-15, wiring), groups)
    for group, value in wiring.items():
        assert found[group] == pytest.approx(value, rel=1e-9)
    with pytest.raises(conversion.BenchError):
        conversion.network_wiring(network_log(groups, 251e-15, wiring).replace("current_all_p_imag", "current_al_p_imag"), groups)
    with pytest.raises(conversion.BenchError):
        conversion.network_wiring(network_log(groups, 251e-15, wiring).replace("cap_x3 = ", "cap_x3 = q"), groups)


def test_sample_is_read_from_its_capacitors_wiring_gain_and_drift():
    groups = conversion.network_instances(extracted_network())
    values = {f"cap_{name}": C_UNIT * (1.001 if group == "dvbe" else 1.0)
              for group, names in groups.items() for name in names}
    values.update({"op_vel": 0.62, "op_ver": 0.66, "ota_offset": -2e-3, "held_drift": -32e-6,
                   "real_vin_sum": 2e-9, "imag_vin_sum": 0.0, "real_vout_sum": 1e-5, "imag_vout_sum": 0.0,
                   "real_vin_out": 0.0, "imag_vin_out": 0.0, "real_vout_out": 0.0, "imag_vout_out": 0.0})
    log = "\n".join(f"{name} = {value!r}" for name, value in values.items())
    wiring = {"dvbe": 32 * 0.01 * C_UNIT, "vbe": 0.0, "trim": 0.0, "integrator": 0.0, "summing": 40e-15}
    sample = conversion.read_sample(log, groups, wiring)
    # the wiring adds 1 % to each dV_BE unit
    assert sample.network.alpha == pytest.approx(16 * 1.011)
    assert sample.network.trim_weight == pytest.approx(1.0)
    assert sample.network.summing == pytest.approx((32 * 1.001 + 4) * C_UNIT + 40e-15)
    assert sample.network.integrator == pytest.approx(16 * C_UNIT)
    # a bs = 0 cycle moves the held state by 2 * 16.176 / 8 times Delta V_BE
    assert sample.integrator.residue == pytest.approx(-32e-6 / (2 * 16 * 1.011 / 8))
    assert sample.integrator.gain == pytest.approx(5000)
    with pytest.raises(conversion.BenchError):
        conversion.read_sample(log.replace("held_drift", "held_drifts"), groups, wiring)
    with pytest.raises(conversion.BenchError):
        conversion.read_sample(log.replace("cap_x42 = ", "cap_x42 = x"), groups, wiring)


def test_network_deck_moves_each_group_with_every_port_on_a_source(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    groups = conversion.network_instances(extracted_network())
    deck = conversion.network_deck(27, {"vel": 0.62, "ver": 0.66}, groups).splitlines()
    for source in ("Vdl D_L", "Vdr D_R", "Vbl B_L", "Vbs B_S", "Vtl T_L", "Vtr T_R", "Vint INT", "Vintb INTB"):
        assert f"{source} 0 0" in deck
    assert "let cap_x42 = @c.xnet.x42.c1[capacitance]" in deck
    assert sum(line.startswith("ac lin") for line in deck) == len(conversion.blocks.CAP_STATES)


def test_sample_deck_draws_as_the_transient_does(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    guess = {"vel": 0.62, "ver": 0.66, "pgate": 0.69, "va": 0.66, "vb": 0.66}
    groups = conversion.network_instances(extracted_network())
    sample = conversion.sample_deck(1.8, 27, guess, 1e-4, groups).splitlines()
    transient = conversion.sensor_deck(1.8, 27, guess, 1e-4, 1e-5, "", "", "").splitlines()
    devices = [line for line in sample if line[:1].lower() in "xcrlqmdvbie" and not line.startswith("*")]
    sensor = transient.index(next(line for line in transient if line.startswith("xsensor")))
    # every line ahead of st_sensor but the title is the transient's, and
    # st_sensor is the deck's first device
    assert sample[1:sensor + 1] == transient[1:sensor + 1]
    assert devices[1].startswith("xsensor") and devices[0].startswith("Vdd")
    assert "let cap_x42 = @c.xsensor.xmod.xnet.x42.c1[capacitance]" in sample


def test_fine_reading_of_the_models_own_states_is_the_models(capsys):
    vbe, dvbe, word = 0.6252127, 0.0421178, 100
    model = conversion.charge_balance.convert(vbe, dvbe, conversion.CYCLES, trim=word)
    states = [0.0]
    for bit, carry in zip(model.bits, model.carries):
        states.append(states[-1] + conversion.TRIM_GAIN * (-vbe + carry * dvbe if bit else 16 * dvbe))
    error = conversion.fine_reading(model.bits, states, word, vbe, dvbe, ideal_parameters())
    assert error == pytest.approx(0, abs=1e-9)
    printed = capsys.readouterr().out
    assert "fine_error_c = +0.0000" in printed
    assert "fine_carries = " + str(sum(model.carries)) in printed


def test_fine_reading_sees_a_charge_lost_every_cycle():
    vbe, dvbe = 0.6252127, 0.0421178
    model = conversion.charge_balance.convert(vbe, dvbe, conversion.CYCLES)
    states = [0.0]
    for bit in model.bits:
        states.append(states[-1] + conversion.TRIM_GAIN * (-vbe if bit else 16 * dvbe) - 40e-6)
    error = conversion.fine_reading(model.bits, states, 0, vbe, dvbe, ideal_parameters())
    # 40 uV a cycle against a full step of about 0.324 V moves mu by about -1.2e-4
    assert error == pytest.approx(-40e-6 / 0.3244 * 608.7, rel=0.05)
