# ---------------------------------------------------------------------------
# test_model_runs.py  Model bench deck, run folders, check and records
# ---------------------------------------------------------------------------

import importlib.util
import json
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
    assert text.index("dc temp") > text.index("alter Vdd dc = 1.6")


def test_capacitance_states_close_one_group_each():
    lines = bench.capacitances()
    dvbe = lines.index('echo "current_dvbe = $&current"')
    assert "alter Vdl dc = 1.8" in lines[:dvbe]
    assert "alter Vdl dc = 0" in lines[dvbe:dvbe + 2]
    assert sum(1 for line in lines if line.startswith("ac lin")) == len(blocks.CAP_CURRENTS)


def test_capacitances_from_currents():
    log = "\n".join(f"current_{name} = {value}" for name, value in
                    zip(blocks.CAP_CURRENTS, (5.0e-6, 1.6e-7, 1.5e-7, 3.1e-7, 2.5e-6, 8.2e-6)))
    result = blocks.with_capacitances(log)
    assert blocks.value(result, "cap_vbe") == pytest.approx(3.1e-7)
    assert blocks.value(result, "cap_summing") == pytest.approx(5.7e-6)
    with pytest.raises(blocks.BlockError):
        blocks.with_capacitances(log.replace("current_trim", "current_trimx"))


def test_sweep_missing_or_short_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.sweep(tmp_path)
    rows = [f"{temp} 0.6 {temp} 0.04 {temp} 0.0" for temp in (-40, -7, 26, 59, 92)]
    (tmp_path / bench.SWEEP_FILE).write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError):
        bench.sweep(tmp_path)
    (tmp_path / bench.SWEEP_FILE).write_text("\n".join(rows + ["125 0.5 125 0.05 125 x"]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.sweep(tmp_path)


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
