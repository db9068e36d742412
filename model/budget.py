# ---------------------------------------------------------------------------
# budget.py  Error after trim from one source at a time
# ---------------------------------------------------------------------------

import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import fields, replace

from model import blocks, runs, sensor
from model.modulator import Network
from model.pnp import Unit
from model.readout import fitted

INFINITE_GAIN = 1e12
WORKERS = 3

# name, what the record calls it
SOURCES = (
    ("ql_qr_units", "QL/QR I_S and xti mismatch"),
    ("q1_q2_units", "Q1/Q2 I_S and xti mismatch"),
    ("core_ratio", "core current ratios QL/Q1, QR/Q1"),
    ("bias_ratio", "bias ratio Q2/Q1"),
    ("opamp_offset", "bias op-amp offset"),
    ("cap_ratio", "capacitor ratio and trim unit"),
    ("cds_residue", "OTA offset left by CDS"),
    ("finite_gain", "finite OTA gain"),
    ("load", "network load on VEL and VER"),
)


# ---------------------------------------------------------------------------
# Sample with every source at its ideal value
# ---------------------------------------------------------------------------

def mean_unit(units):
    """A unit whose every model field is the mean of the given units'."""
    return Unit(**{field.name: statistics.fmean(getattr(unit, field.name) for unit in units)
                   for field in fields(Unit)})


def ideal(sample_sensor):
    """The sensor with every source of SOURCES at its ideal value: one
    mean unit for all sixteen PNPs, ratios of exactly 1, 5 and 5, no
    offset, alpha of 16 and a trim unit equal to the V_BE unit, infinite
    gain, no residue and no load. Resistors and the kit's own laws stay."""
    core = sample_sensor.core
    loop = core.loop
    common = mean_unit(loop.q1 + loop.q2 + core.ql + core.qr)
    ideal_loop = replace(loop, q1=(common,) * len(loop.q1), q2=(common,) * len(loop.q2), ratio=5.0, offset=0.0)
    ideal_core = replace(core, loop=ideal_loop, ql=(common,) * len(core.ql), qr=(common,) * len(core.qr),
                         ql_ratio=1.0, qr_ratio=5.0, load_l=0.0, load_r=0.0)
    network = sample_sensor.modulator.network
    ideal_network = Network(dvbe=16 * network.vbe, vbe=network.vbe, trim=network.vbe,
                            summing=network.summing, integrator=network.integrator)
    integrator = replace(sample_sensor.modulator.integrator, gain=INFINITE_GAIN, residue=0.0)
    return sensor.Sensor(ideal_core, replace(sample_sensor.modulator, network=ideal_network, integrator=integrator))


def with_source(base, sample_sensor, name):
    """The ideal sensor base with the sample's own value of one source."""
    core, loop = base.core, base.core.loop
    own_core, own_loop = sample_sensor.core, sample_sensor.core.loop
    modulator, own_modulator = base.modulator, sample_sensor.modulator
    if name == "ql_qr_units":
        return replace(base, core=replace(core, ql=own_core.ql, qr=own_core.qr))
    if name == "q1_q2_units":
        return replace(base, core=replace(core, loop=replace(loop, q1=own_loop.q1, q2=own_loop.q2)))
    if name == "core_ratio":
        return replace(base, core=replace(core, ql_ratio=own_core.ql_ratio, qr_ratio=own_core.qr_ratio))
    if name == "bias_ratio":
        return replace(base, core=replace(core, loop=replace(loop, ratio=own_loop.ratio)))
    if name == "opamp_offset":
        return replace(base, core=replace(core, loop=replace(loop, offset=own_loop.offset)))
    if name == "cap_ratio":
        return replace(base, modulator=replace(modulator, network=own_modulator.network))
    if name == "cds_residue":
        integrator = replace(modulator.integrator, residue=own_modulator.integrator.residue)
        return replace(base, modulator=replace(modulator, integrator=integrator))
    if name == "finite_gain":
        integrator = replace(modulator.integrator, gain=own_modulator.integrator.gain)
        return replace(base, modulator=replace(modulator, integrator=integrator))
    if name == "load":
        return replace(base, core=replace(core, load_l=own_core.load_l, load_r=own_core.load_r))
    raise KeyError(f"no source {name}")


# ---------------------------------------------------------------------------
# Error curves
# ---------------------------------------------------------------------------

def unquantized(nominal, supplied, readout):
    """Error after the real-valued trim over temperature, without
    quantization or noise."""
    trim = sensor.ideal_trim(nominal, readout)
    return [sensor.ideal_reading(supplied, readout, temp, trim) - temp for temp in sensor.TEMPERATURES_C]


def contributions(nominal, supplied, readout, quantized=None):
    """Error curve of each source alone, less that of the ideal sensor.

    'all' takes every source at once, and 'quantization' is the quantized
    curve of the run (2048 cycles, the integer word and noise), where
    given, less the unquantized curve with every source.
    """
    base_nominal, base_supplied = ideal(nominal), ideal(supplied)
    baseline = unquantized(base_nominal, base_supplied, readout)
    curves = {"baseline": baseline}
    for name, _ in SOURCES:
        curve = unquantized(with_source(base_nominal, nominal, name), with_source(base_supplied, supplied, name),
                            readout)
        curves[name] = [error - base for error, base in zip(curve, baseline)]
    full = unquantized(nominal, supplied, readout)
    curves["all"] = [error - base for error, base in zip(full, baseline)]
    if quantized is not None:
        if len(quantized) != len(full):
            raise ValueError(f"quantized curve has {len(quantized)} points, not {len(full)}")
        curves["quantization"] = [error - base for error, base in zip(quantized, full)]
    return curves


def run_contributions(run):
    readout = fitted()
    sample = run.sample()
    temps = [temp for temp, _ in run.curves["errors"]]
    if temps != list(sensor.TEMPERATURES_C):
        raise runs.RunError(f"{run.folder}: its error curve is not taken at the model's temperatures")
    quantized = [error for _, error in run.curves["errors"]]
    return contributions(sample.sensors["nom"], sample.sensors["run"], readout, quantized)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def summary(curves):
    """Worst error with its sign over every sample and temperature, and the
    largest 3 sigma over the samples at one temperature."""
    if len(curves) < 2:
        raise ValueError("a spread needs at least two samples")
    worst = sensor.worst([error for curve in curves for error in curve])
    three_sigma = max(3 * statistics.stdev(column) for column in zip(*curves))
    return worst, three_sigma


LABELS = (("baseline", "no source (ideal sample, error of its own)"),) + SOURCES + (
    ("all", "every source above at once"),
    ("quantization", "quantization and integer trim, 2048 cycles"),
)


def report(folder, workers=WORKERS):
    found = [run for run in runs.load(folder) if run.seed > 0]
    if not found:
        raise runs.RunError(f"no mismatch samples under {folder}")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_contributions, found))

    lines = ["Error after the 30 C trim over -40 to 125 C, in C, of each source alone: the model",
             "with every other source at its ideal value, less the ideal model's own error, without",
             "quantization and with the real-valued trim. 'worst' is the largest error of any sample",
             "at any temperature, '3 sigma' the largest over temperature of three times the sigma",
             "over the samples at one temperature."]
    corners = sorted({run.corner for run in found})
    for corner in corners:
        chosen = [result for run, result in zip(found, results) if run.corner == corner]
        supplies = sorted({run.vdd for run in found if run.corner == corner})
        lines += ["", f"{corner}, {len(chosen)} runs at {' and '.join(f'{vdd:.2f}' for vdd in supplies)} V",
                  f"  {'source':<46}{'worst':>9}{'3 sigma':>10}"]
        for name, label in LABELS:
            worst, three_sigma = summary([result[name] for result in chosen])
            lines.append(f"  {label:<46}{worst:>+9.3f}{three_sigma:>10.3f}")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.budget RUN_FOLDER")
    try:
        print("\n".join(report(sys.argv[1])))
    except (runs.RunError, blocks.BlockError, KeyError, ValueError, ArithmeticError) as error:
        sys.exit(f"model budget: {error}")
