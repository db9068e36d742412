#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Error model of one sample from its block simulations
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.wrdata import WaveformError, read            # noqa: E402
from model import blocks, runs, sensor                    # noqa: E402
from model.readout import fitted                          # noqa: E402

NOMINAL_VDD = 1.80
TIMEOUT_S = 120
SWEEP_FILE = "model_sweep.txt"

# Under the kit's HSPICE compatibility each temperature step of the sweep
# falls back to source stepping (0.4 s), so the check takes every 33 C.
CHECK_SWEEP = "-40 125 33"
CHECK_POINTS = 6


class BenchError(RuntimeError):
    pass


def environment(name):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return text


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def pnp_path(name):
    return f"q.xbias.xfe.{name}.qsky130_fd_pr__pnp_05v5_w3p40l3p40"


def resistor_path(name, part):
    return f"r.xbias.xfe.{name}.x0.{part}"


def operating_point(tag, vdd, front):
    lines = [f"alter Vdd dc = {vdd}", "op"]
    for names in front.pnps.values():
        for name in names:
            lines += [f"let ie = @{pnp_path(name)}[ie]", f'echo "{tag}_ie_{name} = $&ie"']
    for node in ("VEL", "VER", "VA", "VB"):
        lines += [f"let node = v({node})", f'echo "{tag}_{node.lower()} = $&node"']
    lines += ["let offset = v(OIP) - v(OIN)", f'echo "{tag}_ota_offset = $&offset"',
              "ac lin 1 1 1",
              "let gain = mag(v(OOP) - v(OON)) / mag(v(OIP) - v(OIN))",
              f'echo "{tag}_ota_gain = $&gain"']
    return lines


# Each capacitance is the current that a 1 V, 100 kHz source drives into
# the summing nodes, which sources hold at 0.65 V, with one set of switches
# closed. The trim units sit on VEL (P half) and VER (N half) under T_L.
CAP_STATES = [
    ("dvbe",       ["Vdl"],                       "in",  ["Vsp", "Vsn"]),
    ("vbe_p",      ["Vbl"],                       "in",  ["Vsp"]),
    ("vbe_n",      ["Vbs"],                       "in",  ["Vsn"]),
    ("trim",       ["Vtl"],                       "in",  ["Vsp", "Vsn"]),
    ("integrator", ["Vint"],                      "out", ["Vsp", "Vsn"]),
    ("all",        ["Vdl", "Vbl", "Vtl", "Vint"], "sum", ["Vsp", "Vsn"]),
]
DRIVES = {"in": ("Vnl", "Vnr"), "out": ("Vop", "Von"), "sum": ("Vsp", "Vsn")}
ALL_DRIVEN = ("Vnl", "Vnr", "Vop", "Von", "Vsp", "Vsn")


def capacitances():
    if tuple(name for name, *_ in CAP_STATES) != blocks.CAP_CURRENTS:
        raise BenchError("the deck's capacitance states differ from those the model reads")
    lines = []
    for name, switches, drive, sensed in CAP_STATES:
        for source in ALL_DRIVEN:
            lines.append(f"alter @{source}[acmag] = {1 if source in DRIVES[drive] else 0}")
        lines += [f"alter {switch} dc = 1.8" for switch in switches]
        current = " + ".join(f"mag(i({source}))" for source in sensed)
        lines += [f"ac lin 1 {blocks.CAP_FREQUENCY_HZ:g} {blocks.CAP_FREQUENCY_HZ:g}",
                  f"let current = {current}", f'echo "current_{name} = $&current"']
        lines += [f"alter {switch} dc = 0" for switch in switches]
    return lines


def cards(front):
    lines = ['echo "card resistor"', f"showmod {resistor_path(front.r1[0], 'rbody')} : tc1 tc2"]
    for names in front.pnps.values():
        for name in names:
            lines += [f'echo "card {name}"', f"showmod {pnp_path(name)} : {' '.join(blocks.PNP_FIELDS)}"]
    for name in front.r1 + front.r2 + front.r3:
        for part in ("rbody", "rhead"):
            lines += [f"let r = @{resistor_path(name, part)}[resistance]", f'echo "{part}_{name} = $&r"']
    return lines


def deck(front, vdd, header, netlist):
    control = ["set num_threads=1",
               "* direct Newton never converges here, and the failed dynamic gmin",
               "* stepping that follows costs a second an op; source stepping takes half",
               "option temp=30 gminsteps=0"]
    control += operating_point("nom", NOMINAL_VDD, front)
    control += cards(front)
    control += operating_point("run", vdd, front)
    control += capacitances()
    control += [f"dc temp {CHECK_SWEEP}",
                "let dvbe = v(VER) - v(VEL)",
                "let offset = v(VA) - v(VB)",
                f"wrdata {SWEEP_FILE} v(VEL) dvbe offset"]
    body = "\n".join(control)
    return f"""* model: block simulations of one sample
.include {header}
.include {netlist}
.include {ROOT / 'spice/st_bias.spice'}

* ---------------------------------------------------------------------------
* Bias loop and front-end
* ---------------------------------------------------------------------------

Vdd   VDD 0 {vdd}
xbias VDD 0 PGATE VA VB VEL VER st_bias

* ---------------------------------------------------------------------------
* Sampling network, every port driven
* ---------------------------------------------------------------------------

Vnl   NL   0 dc 0.62 ac 0
Vnr   NR   0 dc 0.66 ac 0
Vop   NOP  0 dc 0.65 ac 0
Von   NON  0 dc 0.65 ac 0
Vsp   SUMP 0 dc 0.65 ac 0
Vsn   SUMN 0 dc 0.65 ac 0
xnet  NL NR 0 SUMP SUMN NOP NON INTP INTN
+     D_L D_R B_L B_S T_L T_R UG INT RST INTB st_sc_network
Vdl   D_L  0 0
Vdr   D_R  0 0
Vbl   B_L  0 0
Vbs   B_S  0 0
Vtl   T_L  0 0
Vtr   T_R  0 0
Vug   UG   0 0
Vint  INT  0 0
Vrst  RST  0 0
Vintb INTB 0 0

* ---------------------------------------------------------------------------
* OTA in unity gain, as in PHI1
* ---------------------------------------------------------------------------

* An operating point cannot hold the switched CMFB's charge, so CMC takes
* the value at which that charge settles, VB + out_cm - VCM of the CMFB.
xota  VDD 0 OIP OIN OOP OON CMC PGATE st_ota
xcmfb VDD 0 OOP OON CMX VDD 0 PGATE st_cmfb
Rcmx  CMX 0 1g
Bcmc  CMC 0 V = v(xcmfb.vb) + (v(OOP) + v(OON)) / 2 - v(xcmfb.vcm)
Vtp   OIP OON dc 0 ac 0.5
Vtn   OIN OOP dc 0 ac -0.5

.control
{body}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def run_ngspice(folder, text):
    path = folder / "model_blocks.sp"
    log_path = folder / "model_blocks.log"
    path.write_text(text)
    try:
        subprocess.run(["ngspice", "-b", "-o", str(log_path), str(path)], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                       timeout=TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} timed out after {TIMEOUT_S} s") from None
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if not log or re.search(r"^\s*(Error|ERROR)\b|fatal error|simulation aborted|Timestep too small|"
                            r"no such vector|singular matrix", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{path.name} failed; see {log_path}")
    return log


def sweep(folder):
    try:
        temps, (vel, dvbe, offset) = read(folder / SWEEP_FILE, 3)
    except WaveformError as error:
        raise BenchError(f"temperature sweep: {error}") from None
    if len(temps) != CHECK_POINTS or temps[0] > -40 or temps[-1] < 125:
        raise BenchError(f"temperature sweep has {len(temps)} points from {temps[0]} to {temps[-1]} C")
    return temps, vel, dvbe, offset


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def check(run_sensor, temps, vel, dvbe):
    """Worst model less simulation over the sweep, V_BE and Delta V_BE, in mV."""
    vbe_worst = dvbe_worst = 0.0
    for temp, sim_vbe, sim_dvbe in zip(temps, vel, dvbe):
        model_vbe, model_dvbe = run_sensor.core.voltages(temp)
        vbe_worst = max(vbe_worst, 1e3 * (model_vbe - sim_vbe), key=abs)
        dvbe_worst = max(dvbe_worst, 1e3 * (model_dvbe - sim_dvbe), key=abs)
    return vbe_worst, dvbe_worst


def main():
    started = time.process_time()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    front = blocks.frontend(Path(netlist).read_text())
    log = run_ngspice(folder, deck(front, vdd, header, netlist))

    sample = blocks.sample(blocks.with_capacitances(log), front)
    temps, vel, dvbe, _ = sweep(folder)
    readout = fitted()
    rng = numpy.random.default_rng(seed)

    nominal, run = sample.sensors["nom"], sample.sensors["run"]
    trim = sensor.find_trim(nominal, readout, rng)
    errors = sensor.error_curve(run, readout, trim, rng=rng)
    error_c = sensor.worst([error for _, error in errors])
    vbe_check, dvbe_check = check(run, temps, vel, dvbe)

    print(f"model at {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V, seed {seed}")
    print(f"error_c = {error_c:.3f}")
    print(f"trim_word = {trim}")
    print(f"vbe_check_mv = {vbe_check:.4f}")
    print(f"dvbe_check_mv = {dvbe_check:.4f}")
    for name, number in sample.sources.items():
        print(f"{name} = {number:.6g}")
    children = os.times()
    print(f"spice_cpu_s = {children.children_user + children.children_system:.2f}")
    print(f"model_cpu_s = {time.process_time() - started:.2f}")

    curves = {
        "corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "seed": seed, "trim": trim,
        "errors": errors, "ideal_mu": sensor.ideal_curve(sample.sensors["nom"]),
        "sources": sample.sources,
    }
    (folder / runs.CURVES_FILE).write_text(json.dumps(curves, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, ArithmeticError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
