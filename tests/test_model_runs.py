# ---------------------------------------------------------------------------
# test_model_runs.py  Model bench deck, run folders, check and records
# ---------------------------------------------------------------------------

import importlib.util
import json
import math
from pathlib import Path

import pytest

from model import blocks, check, records, runs

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = Path(__file__).resolve().parent / "cases"


def front():
    return blocks.frontend((CASES / "model_frontend.spice").read_text())


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_reads_every_unit_and_segment_of_its_sample():
    text = bench.deck(front(), 1.6, "/header.spice", "/cells.spice")
    assert text.count("showmod q.xbias.xfe.") == 16
    assert "showmod r.xbias.xfe.x108.x0.rbody : tc1 tc2" in text
    assert text.count("echo \"rbody_") == 17
    assert "alter Vdd dc = 1.8\n" in text and "alter Vdd dc = 1.6\n" in text
    # the run's supply comes last, so the sweep and the capacitances use it
    assert text.index("alter Vdd dc = 1.6") > text.index("alter Vdd dc = 1.8")
    assert text.index("option temp=-40") > text.index("alter Vdd dc = 1.6")
    # one operating point a temperature, each from the nodesets, with the
    # network in its sampling state and NL, NR on the followers
    assert text.count(f"wrdata {bench.SWEEP_FILE} temp ") == len(blocks.SWEEP_TEMPS_C)
    # the check's second sweep lies between the fit's temperatures
    assert text.count(f"wrdata {bench.BETWEEN_FILE} temp ") == len(blocks.BETWEEN_TEMPS_C)
    assert not set(blocks.BETWEEN_TEMPS_C) & set(blocks.SWEEP_TEMPS_C)
    assert all(any(low < temp < high for low, high in zip(blocks.SWEEP_TEMPS_C, blocks.SWEEP_TEMPS_C[1:]))
               for temp in blocks.BETWEEN_TEMPS_C)
    assert ".nodeset v(PGATE)=0.600 " in text
    assert text.index("alter @Enl[gain] = 1") < text.index("option temp=-40")
    assert "dc temp" not in text


def test_capacitance_states_close_one_group_each():
    lines = blocks.capacitance_analyses()
    dvbe = lines.index('echo "current_dvbe_a_p_real = $&current"')
    assert "alter Vdl dc = 1.8" in lines[:dvbe]
    assert "alter Vdl dc = 0" in lines[dvbe:dvbe + 10]
    # the group's second state has the other switch and the same drive
    assert "alter @Vnr[acphase] = 180" in lines[dvbe:]
    assert sum(1 for line in lines if line.startswith("ac lin")) == len(blocks.CAP_STATES)


OMEGA = 2 * math.pi * blocks.CAP_FREQUENCY_HZ


def capacitance_log(states):
    """Currents of capacitances C (F) at the summing nodes, jwC each."""
    return "\n".join(f"current_{state}_{node}_{part} = {value}"
                     for state, (p, n) in states.items()
                     for node, charge in (("p", p), ("n", n))
                     for part, value in (("real", 0.0), ("imag", OMEGA * charge)))


def test_capacitances_from_currents():
    unit, cross, vel = 250e-15, 0.8e-15, 3e-15
    states = {
        # VEL's own wiring to SUMP shows in both states and drops out
        "dvbe_a": (0.5 * 16 * unit - 0.5 * cross + 0.5 * vel, -0.5 * 16 * unit + 0.5 * cross),
        "dvbe_b": (-0.5 * 16 * unit + 0.5 * cross + 0.5 * vel, 0.5 * 16 * unit - 0.5 * cross),
        "vbe_a": (unit + vel, 0.0),
        "vbe_b": (cross + vel, unit),
        "trim_a": (0.5 * unit, -0.5 * unit),
        "trim_b": (-0.5 * unit, 0.5 * unit),
        "integrator": (0.5 * 8 * unit, -0.5 * 8 * unit),
        "all": (0.5 * 28 * unit, -0.5 * 28 * unit),
    }
    log = capacitance_log(states)
    result = blocks.with_capacitances(log)
    # the other half's plates, moving the other way, count against a group
    assert blocks.value(result, "cap_dvbe") == pytest.approx(OMEGA * (32 * unit - 2 * cross))
    assert blocks.value(result, "cap_vbe") == pytest.approx(OMEGA * (2 * unit - cross))
    assert blocks.value(result, "cap_trim") == pytest.approx(OMEGA * 2 * unit)
    assert blocks.value(result, "cap_integrator") == pytest.approx(OMEGA * 16 * unit)
    assert blocks.value(result, "cap_summing") == pytest.approx(OMEGA * 40 * unit)
    with pytest.raises(blocks.BlockError):
        blocks.with_capacitances(log.replace("current_trim_b_n_imag", "current_trimx_b_n_imag"))
    with pytest.raises(blocks.BlockError):
        blocks.with_capacitances(log.replace("current_vbe_a_p_imag = ", "current_vbe_a_p_imag = x"))
    assert blocks.capacitances(log)["dvbe"] == pytest.approx(32 * unit - 2 * cross)


def write_sweep(path, temps=None, offset=0.0, unit=0.45e-6):
    """A sweep of the case front-end with QL and QR at 1 and 5 units and
    Q2 at 5 less the bleed of V_B over 1.9 MOhm."""
    front_end = front()
    temps = temps if temps is not None else blocks.SWEEP_TEMPS_C
    rows = []
    for temp in temps:
        values = {"vel": 0.62 - 0.002 * (temp - 30), "ver": 0.66 - 0.0019 * (temp - 30), "vb": 0.66,
                  "va": 0.66 + offset, "vnl": -1e-9, "vnr": 2e-10}
        shares = {"q1": unit, "q2": 5 * unit - 0.66 / 1.9e6, "ql": unit, "qr": 5 * unit}
        for role, names in front_end.pnps.items():
            values.update({name: shares[role] / len(names) for name in names})
        rows.append(f"1.6 {temp} " + " ".join(repr(values[name]) for name in blocks.sweep_names(front_end)))
    path.write_text("\n".join(rows) + "\n")
    return front_end


def test_sweep_missing_short_or_garbled_fails(tmp_path):
    path = tmp_path / bench.SWEEP_FILE
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path, front())
    write_sweep(path, temps=blocks.SWEEP_TEMPS_C[:-1])
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path, front())
    write_sweep(path, temps=blocks.SWEEP_TEMPS_C[::-1])
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path, front())
    write_sweep(path)
    path.write_text(path.read_text().replace(" 125.0 ", " 125.0 x", 1))
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path, front())


def test_sweep_out_of_balance_or_without_current_fails(tmp_path):
    path = tmp_path / bench.SWEEP_FILE
    write_sweep(path, offset=0.022)
    with pytest.raises(blocks.BlockError, match="out of balance"):
        blocks.read_sweep(path, front())
    write_sweep(path, offset=-0.022)
    with pytest.raises(blocks.BlockError, match="out of balance"):
        blocks.read_sweep(path, front())
    write_sweep(path, unit=0.05e-6)
    with pytest.raises(blocks.BlockError, match="did not start"):
        blocks.read_sweep(path, front())


def test_sweep_profiles_of_ratios_offset_and_loads(tmp_path):
    path = tmp_path / bench.SWEEP_FILE
    front_end = write_sweep(path, offset=0.3e-3)
    sweep = blocks.read_sweep(path, front_end)
    r3 = (blocks.Segment(1.9e6, 0.0, 0.0, 0.0),)
    found = blocks.profiles(sweep, front_end, r3)
    assert found["ratio"].at(-40) == pytest.approx(5.0)
    assert found["qr_ratio"].at(60) == pytest.approx(5.0)
    assert found["ql_ratio"].at(125) == pytest.approx(1.0)
    assert found["offset"].at(0) == pytest.approx(0.3e-3)
    # current drawn from VEL is minus the current into the source's + node
    assert found["load_l"].at(125) == pytest.approx(1e-9)
    assert found["load_r"].at(125) == pytest.approx(-2e-10)


@pytest.mark.parametrize("text", [
    "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    "Note: Transient op finished successfully\n",
    "Note: Transient op started\n",
    "doAnalyses: iteration limit reached\ndc simulation(s) aborted\n",
    "",
])
def test_log_with_a_transient_operating_point_fails(text):
    with pytest.raises(bench.BenchError):
        bench.check_log("Circuit: model\n" * bool(text) + text, "here")


def test_log_with_gmin_stepping_that_completed_passes():
    bench.check_log("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
                    "Note: Starting source stepping\nNote: Source stepping completed\n", "here")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment("SIGNOFF_HEADER")


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def write_run(folder, name, corner, vdd, seed, error, **figures):
    path = folder / "spec" / "model" / name
    path.mkdir(parents=True)
    values = {"error_c": error, "trim_word": 3, "spice_cpu_s": 9.0, "model_cpu_s": 1.0, **figures}
    values.update({source: figures.get(source, 1.0) for source in records.SOURCES})
    (path / runs.COMMAND_LOG).write_text("model at somewhere\n" + "".join(f"{k} = {v}\n" for k, v in values.items()))
    (path / runs.CURVES_FILE).write_text(json.dumps({"corner": corner, "vdd": vdd, "seed": seed,
                                                     "errors": [[-40, error], [125, 0.0]]}))


def test_figures_need_error_and_numbers():
    assert runs.figures("error_c = -0.4\ntrim_word = 3\n", "here")["error_c"] == -0.4
    with pytest.raises(runs.RunError):
        runs.figures("trim_word = 3\n", "here")
    with pytest.raises(runs.RunError):
        runs.figures("error_c = -0.4x\n", "here")


def test_run_without_its_curves_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", "tt", 1.6, 1, 0.3)
    (tmp_path / "spec/model/tt_sample_1" / runs.CURVES_FILE).unlink()
    with pytest.raises(runs.RunError):
        runs.load(tmp_path)


def test_check_reads_the_accuracy_limits():
    assert check.limits() == (-2.0, 2.0)
    with pytest.raises(KeyError):
        check.limits(row="nokit_row")


@pytest.mark.parametrize("errors, code", [((0.4, -1.9), 0), ((-2.3, 0.4), 1), ((0.4, 2.1), 1)])
def test_check_fails_any_run_outside(tmp_path, capsys, errors, code):
    for seed, error in enumerate(errors, start=1):
        write_run(tmp_path, f"tt_{seed}", "tt", 1.6, seed, error)
    assert check.main(tmp_path) == code
    assert (check.SAYS in capsys.readouterr().out) == bool(code)


def test_sources_sigma_and_worst_in_either_order(tmp_path):
    write_run(tmp_path, "tt_sample_1", "tt", 1.6, 1, 0.5, cap_ratio=15.99)
    write_run(tmp_path, "tt_sample_2", "tt", 1.6, 2, -0.7, cap_ratio=16.01)
    write_run(tmp_path, "ss_sample_1", "ss", 1.6, 1, -0.7, cap_ratio=16.0)
    write_run(tmp_path, "ss_sample_2", "ss", 1.6, 2, 0.5, cap_ratio=16.0)
    text = "\n".join(records.sources(tmp_path))
    assert text.count("error_c worst -0.700 C") == 2
    line = next(line for line in text.splitlines() if "cap_ratio" in line and "0.01414" in line)
    assert "15.99" in line and "16.01" in line
    assert "Failures:\n  none" in text


def test_sources_record_their_failures(tmp_path):
    write_run(tmp_path, "ff_sample_1", "ff", 1.98, 1, 2.4)
    write_run(tmp_path, "ff_sample_2", "ff", 1.98, 2, 0.1)
    text = "\n".join(records.sources(tmp_path))
    assert "ff 1.98 V sample 1: error_c +2.400 C outside -2.0 to 2.0 C" in text


# ---------------------------------------------------------------------------
# Model against the sweep, in C
# ---------------------------------------------------------------------------

class StraightCore:
    def voltages(self, temp_c):
        kelvin = temp_c + 273.15
        return 1.2 - 0.002 * kelvin, 8.617e-5 * kelvin * 1.6094

    def unloaded(self):
        return self


def test_check_takes_the_differences_through_the_readout():
    from model import modulator, readout, sensor
    network = modulator.Network(dvbe=32 * 250e-15, vbe=2 * 250e-15, trim=2 * 250e-15,
                                summing=36 * 250e-15, integrator=16 * 250e-15)
    run = sensor.Sensor(StraightCore(), modulator.Modulator(network, modulator.Integrator(1e12, 0.0)))
    fixed = readout.Readout(600.0, -290.0, 0.0, 0.5)
    temps = (-40.0, 125.0)
    core = StraightCore()
    vel = [core.voltages(temp)[0] for temp in temps]
    ver = [vel[0] + core.voltages(-40.0)[1], vel[1] + core.voltages(125.0)[1] - 10e-6]
    sweep = blocks.Sweep(temps, {"vel": vel, "ver": ver, "va": [0, 0], "vb": [0, 0]}, {}, {})
    vbe_mv, dvbe_mv, reading = bench.check(run, fixed, sweep)
    assert vbe_mv == pytest.approx(0.0, abs=1e-9)
    assert dvbe_mv == pytest.approx(0.010, rel=1e-3)
    # mu = 16 dV / (16 dV + V), so d mu / d dV = 16 V / (16 dV + V)**2
    vbe, dvbe = core.voltages(125.0)
    expected = 600.0 * 16 * vbe * 10e-6 / (16 * dvbe + vbe) ** 2
    assert reading == pytest.approx(expected, rel=0.01)
    # the sign follows the model less the transistors
    ver[1] += 20e-6
    assert bench.check(run, fixed, sweep)[2] == pytest.approx(-expected, rel=0.01)


def test_check_record_lists_runs_without_result_and_outside_the_row(tmp_path):
    write_run(tmp_path, "ss_vdd_1.6_sample_1", "ss", 1.6, 1, 0.3, check_c=0.02)
    write_run(tmp_path, "ss_vdd_1.6_sample_2", "ss", 1.6, 2, 0.3, check_c=-0.13)
    failed = tmp_path / "spec/model/ss_vdd_1.98_sample_22"
    failed.mkdir()
    (failed / runs.COMMAND_LOG).write_text("model: an operating point did not converge (Transient op)\n")
    lines, bad = records.checks(tmp_path)
    text = "\n".join(lines)
    assert bad
    assert "ss_vdd_1.98_sample_22: no result: model: an operating point did not converge" in text
    assert "ss 1.60 V sample 2: check_c -0.1300 C outside -0.1 to 0.1 C" in text
    assert "check_c worst -0.1300 C" in text
    assert check.limits(check.CONFIG, check.CHECK_ROW) == (-0.1, 0.1)


def test_check_record_of_clean_runs_has_no_failure(tmp_path):
    write_run(tmp_path, "ss_vdd_1.6_sample_1", "ss", 1.6, 1, 0.3, check_c=0.05)
    write_run(tmp_path, "ss_vdd_1.6_sample_2", "ss", 1.6, 2, 0.3, check_c=-0.02)
    lines, bad = records.checks(tmp_path)
    assert not bad and "check_c worst +0.0500 C" in "\n".join(lines)


def test_check_record_gives_the_worst_between_the_fit_points_in_either_order(tmp_path):
    write_run(tmp_path, "ss_vdd_1.6_sample_1", "ss", 1.6, 1, 0.3, check_c=0.05, check_between_c=0.03)
    write_run(tmp_path, "ss_vdd_1.6_sample_2", "ss", 1.6, 2, 0.3, check_c=0.05, check_between_c=-0.04)
    write_run(tmp_path, "ff_vdd_1.6_sample_1", "ff", 1.6, 1, 0.3, check_c=0.05, check_between_c=-0.04)
    write_run(tmp_path, "ff_vdd_1.6_sample_2", "ff", 1.6, 2, 0.3, check_c=0.05, check_between_c=0.03)
    text = "\n".join(records.checks(tmp_path)[0])
    assert text.count("between the fit's temperatures -0.0400 C") == 2


@pytest.mark.parametrize("first, second", [(-0.30, +0.50), (+0.50, -0.30), (-0.50, +0.30)])
def test_worse_residue_sign_is_kept_in_either_order(first, second):
    outcomes = [{"error_c": first, "sign": 1}, {"error_c": second, "sign": -1}]
    kept = bench.worse_sign(outcomes)
    assert kept["error_c"] == max(first, second, key=abs)
    assert bench.worse_sign(outcomes[::-1])["error_c"] == kept["error_c"]
    with pytest.raises(ValueError):
        bench.worse_sign([])


def test_run_without_its_residue_cannot_rebuild_its_sample(tmp_path):
    write_run(tmp_path, "tt_sample_1", "tt", 1.6, 1, 0.3)
    run = runs.load(tmp_path)[0]
    del run.figures["cds_residual_uv"]
    with pytest.raises(runs.RunError, match="residue"):
        run.sample()
