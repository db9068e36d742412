# ---------------------------------------------------------------------------
# test_logic_bench.py  Controller bench, its vectors and its planted fault
# ---------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "trim_carry_late.patch"
COPIED = ["benches/logic.py", "benches/tool.py", "measure/__init__.py", "measure/logic_log.py",
          "rtl/st_controller.sv", "tb/st_controller_tb.sv", "tests/cases/controller_vectors.txt"]

spec = importlib.util.spec_from_file_location("make_vectors", ROOT / "tb" / "make_vectors.py")
make_vectors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_vectors)


def bench_copy(folder):
    for name in COPIED:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return folder


def run_bench(folder):
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=folder,
                            capture_output=True, text=True, timeout=600,
                            env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder / "run")})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: int(value) for name, value in figures.items()}


def test_committed_vectors_are_current():
    committed = (ROOT / "tests" / "cases" / "controller_vectors.txt").read_text()
    assert committed == make_vectors.vector_text()


def test_vectors_cover_the_trim_and_length_extremes():
    trims = {trim for _, _, _, trim in make_vectors.CASES}
    lengths = {cycles for _, _, cycles, _ in make_vectors.CASES}
    assert {0, 1, 127, -128, -1} <= trims
    assert {0, 1, 256, 2048, 8191} <= lengths


def test_vectors_carry_the_model_carries():
    lines = make_vectors.case_lines("model_sweep", "room", 256, -128)
    header, cycles = lines[0].split(), lines[1:]
    assert header[1:] == ["model_sweep", "256", "-128", str(sum(int(line[0]) for line in cycles))]
    # |trim| = 128 carries on every second bs = 1 cycle
    ones = [line for line in cycles if line[0] == "1"]
    assert [line[2] for line in ones[:4]] == ["0", "1", "0", "1"]
    assert all(line.endswith(" 1") for line in cycles)


def test_clean_controller_passes(tmp_path):
    returncode, figures = run_bench(bench_copy(tmp_path))
    assert returncode == 0
    assert figures["failures"] == 0
    assert figures["compared"] >= 100


def test_late_trim_carry_is_caught(tmp_path):
    folder = bench_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, check=True, capture_output=True)
    returncode, figures = run_bench(folder)
    assert returncode == 0
    assert figures["failures"] > 0


def test_missing_vectors_fail(tmp_path):
    folder = bench_copy(tmp_path)
    (folder / "tests" / "cases" / "controller_vectors.txt").unlink()
    returncode, figures = run_bench(folder)
    assert returncode != 0
    assert figures == {}
