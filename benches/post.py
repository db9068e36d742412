#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post.py  Figures from the data that a bench deck wrote
# ---------------------------------------------------------------------------
"""Run by signoff after a deck, with SIGNOFF_DIR set to the run's folder.

Usage: python3 benches/post.py BENCH
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import crossings, cycles, loop_gain, settling, vbe_error, wrdata   # noqa: E402

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

RAMP_END = 10e-6
HOLD_RELEASE = 20e-6
FINAL_FROM = 400e-6
LEAST_CURRENT = 0.1e-6


def startup(folder):
    times, (ramp, hold) = wrdata.read(folder / "startup.txt", 2)
    for name, current, start in (("ramp", ramp, RAMP_END), ("hold", hold, HOLD_RELEASE)):
        settle, final = settling.settle_time(times, current, start, FINAL_FROM)
        if abs(final) < LEAST_CURRENT:
            raise wrdata.WaveformError(f"{name}: unit current {final:.3g} A, the loop never started")
        print(f"iunit_{name}_ua = {final * 1e6:.4f}")
        print(f"settle_us = {settle * 1e6:.2f}")


# ---------------------------------------------------------------------------
# V_BE against the PTAT reference
# ---------------------------------------------------------------------------

def vbe_ptat(folder):
    temperatures, (core, reference) = wrdata.read(folder / "vbe.txt", 2)
    errors = vbe_error.error_mv(temperatures, core, reference)
    print(f"error_mv = {max(errors):.4f}")
    print(f"error_mv = {min(errors):.4f}")


# ---------------------------------------------------------------------------
# Bias loop gain
# ---------------------------------------------------------------------------

def bias_loop(folder):
    frequencies, (voltage_ratio, current_ratio) = wrdata.read(folder / "loop.txt", 2, complex_values=True)
    margin, crossover = loop_gain.phase_margin(frequencies, loop_gain.combine(voltage_ratio, current_ratio))
    print(f"crossover_hz = {crossover:.4g}")
    print(f"phase_margin_deg = {margin:.2f}")


# ---------------------------------------------------------------------------
# Integrator loops, PHI1 and PHI2
# ---------------------------------------------------------------------------

def ota_loop(folder):
    for mode in ("dm", "cm"):
        for phase in (1, 2):
            frequencies, (voltage_ratio, current_ratio) = wrdata.read(folder / f"{mode}{phase}", 2,
                                                                       complex_values=True)
            loop = loop_gain.combine(voltage_ratio, current_ratio)
            margin, crossover = loop_gain.phase_margin(frequencies, loop)
            print(f"phi{phase}_{mode}_unity_mhz = {crossover / 1e6:.3f}")
            print(f"{mode}_phase_margin_deg = {margin:.2f}")


# ---------------------------------------------------------------------------
# Loop break
# ---------------------------------------------------------------------------

WINDOW = (20e-9, 1.5e-6)
RELEASE_PULL = 1e-9


def loop_break(folder):
    _, (currents, differences, pulls) = wrdata.read(folder / "break.txt", 3, downward=True)
    order = sorted(range(len(currents)), key=lambda index: currents[index])
    currents = [currents[index] for index in order]
    differences = [differences[index] for index in order]
    pulls = [pulls[index] for index in order]

    found = crossings.crossings(currents, differences, *WINDOW)
    release = crossings.release_level(currents, pulls, RELEASE_PULL)
    if release is None:
        raise wrdata.WaveformError("the start-up never releases in the sweep")
    for current in found:
        print(f"crossing_na = {current * 1e9:.2f}")
    print(f"crossing_count = {len(found)}")
    print(f"crossings_above_release = {sum(1 for current in found if current > release)}")
    print(f"release_na = {release * 1e9:.2f}")


# ---------------------------------------------------------------------------
# Idle-cycle state gain and sampling kick
# ---------------------------------------------------------------------------

IDLE_RUNS = ((3, 5), (10, 12))
KICK_CYCLES = range(1, 13)
PHASE_STARTS = {"phi1": 0.0, "phi2": 5e-6}


def integrator_cycles(folder):
    times, (state, vel, ver) = wrdata.read(folder / "cycles.txt", 3)
    gain = cycles.state_gain(times, state, IDLE_RUNS)
    print(f"state_gain_ppm = {gain * 1e6:.1f}")
    for name, values in (("vel", vel), ("ver", ver)):
        for phase, offset in PHASE_STARTS.items():
            starts = [index * cycles.CYCLE + offset for index in KICK_CYCLES]
            dip, error = cycles.kick(times, values, starts)
            print(f"{name}_dip_{phase}_mv = {dip * 1e3:.2f}")
            print(f"{name}_error_{phase}_uv = {error * 1e6:.3f}")

    starts = [index * cycles.CYCLE + PHASE_STARTS["phi2"] for index in KICK_CYCLES]
    _, error = cycles.kick(times, state, starts)
    print(f"state_error_phi2_uv = {error * 1e6:.3f}")


BENCHES = {"startup": startup, "vbe_ptat": vbe_ptat, "bias_loop": bias_loop, "ota_loop": ota_loop,
           "loop_break": loop_break, "integrator_cycles": integrator_cycles}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post.py: SIGNOFF_DIR is not set; run it through signoff")
    try:
        BENCHES[sys.argv[1]](Path(folder))
    except wrdata.WaveformError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
