# ---------------------------------------------------------------------------
# records.py  Summaries of a set of model runs for doc/records
# ---------------------------------------------------------------------------

import statistics
import sys
from collections import defaultdict
from pathlib import Path

import numpy

from model import check, runs, sensor
from model.readout import fitted

SOURCES = ("vbe_30_mv", "dvbe_30_mv", "unit_current_ua", "bias_ratio_ppm", "core_ratio_ppm",
           "mirror_ratio_ppm", "opamp_offset_mv", "core_ratio_drift_ppm", "opamp_offset_drift_mv",
           "load_vel_125_na", "load_ver_125_na", "cap_ratio", "trim_ratio", "ota_gain_db",
           "ota_offset_mv", "cds_residual_uv", "state_gain_ppm", "vbe_check_mv", "dvbe_check_mv", "check_c",
           "check_fit_c", "check_between_c")
LONG_CYCLES = sensor.TRIM_CYCLES


def groups(found):
    grouped = defaultdict(list)
    for run in found:
        grouped[(run.corner, run.vdd)].append(run)
    return dict(sorted(grouped.items()))


def spread(values):
    if len(values) < 2:
        return float("nan")
    return statistics.stdev(values)


def sources(folder):
    """Worst error, trim words and the sigma of each source, by corner and supply."""
    found = runs.load(folder)
    low, high = check.limits()
    lines = []
    failures = []
    for (corner, vdd), members in groups(found).items():
        samples = [run for run in members if run.seed > 0]
        errors = [run.figures["error_c"] for run in samples]
        words = [run.figures["trim_word"] for run in samples]
        lines += ["", f"{corner}, {vdd:.2f} V, {len(samples)} samples"]
        if not samples:
            raise runs.RunError(f"{corner} {vdd} V has no mismatch samples")
        lines.append(f"  error_c worst {sensor.worst(errors):+.3f} C, from {min(errors):+.3f} to {max(errors):+.3f} C")
        lines.append(f"  trim words {min(words):+.0f} to {max(words):+.0f}")
        failures += [f"  {run.label}: error_c {run.figures['error_c']:+.3f} C outside {low} to {high} C"
                     for run in samples if not low <= run.figures["error_c"] <= high]
        lines.append(f"  {'figure':<18}{'mean':>12}{'sigma':>12}{'least':>12}{'greatest':>12}")
        for name in SOURCES:
            values = [run.figures[name] for run in samples]
            lines.append(f"  {name:<18}{statistics.fmean(values):>12.5g}{spread(values):>12.4g}"
                         f"{min(values):>12.5g}{max(values):>12.5g}")
    times = [run.figures["spice_cpu_s"] + run.figures["model_cpu_s"] for run in found]
    lines += ["", f"CPU time of one run (ngspice and model, one thread each), {len(times)} runs: "
                  f"mean {statistics.fmean(times):.1f} s, greatest {max(times):.1f} s"]
    lines += ["", "Failures:"] + (failures or ["  none"])
    return lines


def long_runs(folder):
    """The trim reading's own error, and the error after trim over 8191 cycles."""
    readout = fitted()
    lines = ["Trim word, the real-valued trim that the unquantized reading at 30 C asks,",
             "the 8191-cycle trim reading less 30 C, the unquantized reading with the",
             "word less 30 C (the trim's own error), and the worst error after trim",
             "over -40 to 125 C at 2048 and 8191 cycles.",
             "", f"{'run':<28}{'trim':>6}{'ideal':>8}{'reading':>10}{'trimmed':>10}{'2048':>9}{'8191':>9}"]
    low, high = check.limits()
    failures = []
    for run in runs.load(folder):
        if run.seed == 0:
            continue
        sample = run.sample()
        rng = numpy.random.default_rng(run.seed + 1000)
        word = int(run.figures["trim_word"])
        nominal, supplied = sample.sensors["nom"], sample.sensors["run"]
        reading = nominal.reading(sensor.TRIM_TEMP_C, readout, sensor.TRIM_CYCLES, word, rng)
        ideal = sensor.ideal_trim(nominal, readout)
        curve = sensor.error_curve(supplied, readout, word, cycles=LONG_CYCLES, rng=rng)
        long_worst = sensor.worst([error for _, error in curve])
        trimmed = sensor.ideal_reading(nominal, readout, sensor.TRIM_TEMP_C, word) - sensor.TRIM_TEMP_C
        lines.append(f"{run.label:<28}{word:>6d}{ideal:>8.2f}{reading - sensor.TRIM_TEMP_C:>+10.3f}"
                     f"{trimmed:>+10.3f}{run.figures['error_c']:>+9.3f}{long_worst:>+9.3f}")
        if not low <= long_worst <= high:
            failures.append(f"  {run.label}: 8191-cycle error {long_worst:+.3f} C outside {low} to {high} C")
    return lines + ["", "Failures:"] + (failures or ["  none"])


def checks(folder):
    """The model against its deck's transistors, every run, and the runs
    that left no result, such as those whose operating point failed."""
    low, high = check.limits(check.CONFIG, check.CHECK_ROW)
    folders = sorted(path for path in Path(folder).glob("spec/model/*") if path.is_dir())
    if not folders:
        raise runs.RunError(f"no model runs under {folder}")
    failures, found = [], []
    for path in folders:
        if not (path / runs.CURVES_FILE).exists():
            log = (path / runs.COMMAND_LOG).read_text(errors="replace") if (path / runs.COMMAND_LOG).exists() else ""
            last = [line for line in log.splitlines() if line.strip()][-1:] or ["no command log"]
            failures.append(f"  {path.name}: no result: {last[0].strip()}")
            continue
        found += [run for run in runs.load_one(path)]
    lines = [f"Model less transistors over both sweeps: V_BE and Delta V_BE in mV, and both through the",
             f"readout in C (row {check.CHECK_ROW}, {low} to {high} C), with the reading at the fit's own",
             "temperatures and at the temperatures between them apart, and the CPU time of the run.",
             "", f"{'run':<28}{'V_BE mV':>10}{'dV_BE mV':>10}{'reading C':>11}{'fit C':>9}{'between C':>11}{'time s':>8}"]
    for run in found:
        figures = run.figures
        seconds = figures["spice_cpu_s"] + figures["model_cpu_s"]
        lines.append(f"{run.label:<28}{figures['vbe_check_mv']:>+10.4f}{figures['dvbe_check_mv']:>+10.4f}"
                     f"{figures['check_c']:>+11.4f}{figures['check_fit_c']:>+9.4f}"
                     f"{figures['check_between_c']:>+11.4f}{seconds:>8.1f}")
        if not low <= figures["check_c"] <= high:
            failures.append(f"  {run.label}: check_c {figures['check_c']:+.4f} C outside {low} to {high} C")
    for (corner, vdd), members in groups(found).items():
        worst = sensor.worst([run.figures["check_c"] for run in members])
        times = [run.figures["spice_cpu_s"] + run.figures["model_cpu_s"] for run in members]
        between = sensor.worst([run.figures["check_between_c"] for run in members])
        lines += ["", f"{corner}, {vdd:.2f} V, {len(members)} runs: check_c worst {worst:+.4f} C "
                      f"(between the fit's temperatures {between:+.4f} C), "
                      f"V_BE worst {sensor.worst([run.figures['vbe_check_mv'] for run in members]):+.4f} mV, "
                      f"Delta V_BE worst {sensor.worst([run.figures['dvbe_check_mv'] for run in members]):+.4f} mV, "
                      f"time mean {statistics.fmean(times):.1f} s, greatest {max(times):.1f} s"]
    lines += ["", "Failures:"] + (failures or ["  none"])
    return lines, bool(failures)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("sources", "long", "checks"):
        sys.exit("usage: python3 -m model.records sources|long|checks RUN_FOLDER")
    failed = False
    try:
        if sys.argv[1] == "checks":
            report, failed = checks(sys.argv[2])
        else:
            report = sources(sys.argv[2]) if sys.argv[1] == "sources" else long_runs(sys.argv[2])
    except (runs.RunError, KeyError, ValueError, ArithmeticError, OSError) as error:
        sys.exit(f"model records: {error}")
    print("\n".join(report))
    sys.exit(1 if failed else 0)
