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

from model import blocks, runs, sensor                    # noqa: E402
from model.readout import fitted                          # noqa: E402

NOMINAL_VDD = 1.80
TIMEOUT_S = 120
SWEEP_FILE = runs.SWEEP_FILE
BETWEEN_FILE = runs.BETWEEN_FILE

# ngspice gives up on a DC solution only through these messages: after a
# failed source stepping it takes a transient operating point, which
# leaves the bias loop where the ramp stopped.
UNCONVERGED = re.compile(r"transient op|source stepping failed|iteration limit|no convergence|"
                         r"did not converge|timestep too small", re.IGNORECASE)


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
    lines = [f"alter Vdd dc = {vdd}", f"alter Vdda dc = {vdd}", "op"]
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


def cards(front):
    lines = ['echo "card resistor"', f"showmod {resistor_path(front.r1[0], 'rbody')} : tc1 tc2"]
    for names in front.pnps.values():
        for name in names:
            lines += [f'echo "card {name}"', f"showmod {pnp_path(name)} : {' '.join(blocks.PNP_FIELDS)}"]
    for name in front.r1 + front.r2 + front.r3:
        for part in ("rbody", "rhead"):
            lines += [f"let r = @{resistor_path(name, part)}[resistance]", f'echo "{part}_{name} = $&r"']
    return lines


def sampling_state():
    """Switches of PHI1 with TRIM_EN low and NL, NR on VEL, VER: the state
    in which VEL and VER are loaded as at the end of every phase. One
    V_BE unit's plate rests at VSS behind an open switch on VEL, and the
    other's VSS switch is open with its plate on VEL."""
    lines = [f"alter {switch} dc = 1.8" for switch in ("Vdl", "Vbl", "Vtl", "Vug")]
    return lines + ["alter Vnlf dc = 0", "alter Vnrf dc = 0", "alter @Enl[gain] = 1", "alter @Enr[gain] = 1"]


def sweep_vectors(front):
    vectors = [f"v({node})" for node in blocks.SWEEP_NODES] + [f"i({port})" for port in blocks.SWEEP_PORTS]
    return vectors + [f"@{pnp_path(name)}[ie]" for names in front.pnps.values() for name in names]


def nodesets(vdd):
    """Starting values near the bias loop's operating state at 30 C.

    From a cold start, direct Newton needed 200 to 700 iterations an
    operating point, and the gmin and source stepping that took over when
    it failed cost up to 5000 and sometimes failed too. Near the loop's
    state it needs a few dozen. PGATE sits 1.07 to 1.14 V below the
    supply over the corners, and the deck's operating points are at
    1.80 V and the run's supply, so its value lies between the two.
    """
    supply = (NOMINAL_VDD + vdd) / 2
    values = {"PGATE": supply - 1.10, "VA": 0.66, "VB": 0.66, "VEL": 0.62, "VER": 0.66,
              "xbias.xamp.x": 0.54, "xbias.xamp.d": 0.54, "xbias.xamp.tail": 1.10, "xbias.xstart.t": 0.0}
    return ".nodeset " + " ".join(f"v({node})={number:.3f}" for node, number in values.items())


def deck(front, vdd, header, netlist):
    vectors = sweep_vectors(front)
    control = ["set num_threads=1",
               "* KLU halves the time of an iteration and gives the same solutions.",
               "* At reltol 1e-4 two converged solutions of VEL differed by 24 uV",
               "* at 125 C, at 1e-6 by under 1 uV at no cost in time. Where direct",
               "* Newton fails, gmin stepping over three decades took about 2000",
               "* iterations against 3000 to 13000 for the dynamic one.",
               "option temp=30 reltol=1e-6 itl1=1000 itl2=1000 gminsteps=3 klu"]
    control += operating_point("nom", NOMINAL_VDD, front)
    control += cards(front)
    control += operating_point("run", vdd, front)

    # the OTA is not read from here on, and its supply is off
    control += ["alter Vdda dc = 0"]
    control += blocks.capacitance_analyses()

    # A dc temp sweep took some 600 Newton iterations a point whatever the
    # step and fell back to stepping at one point in three, while an
    # operating point from the nodesets takes a few dozen, so the sweep is
    # one operating point a temperature.
    control += sampling_state()
    control += ["set appendwrite", "set wr_singlescale"]
    for temp in blocks.SWEEP_TEMPS_C:
        control += [f"option temp={temp:g}", "op", f"let temp = {temp:g}",
                    f"wrdata {SWEEP_FILE} temp {' '.join(vectors)}"]

    # points between the fit's, where the model interpolates, for the check
    for temp in blocks.BETWEEN_TEMPS_C:
        control += [f"option temp={temp:g}", "op", f"let temp = {temp:g}",
                    f"wrdata {BETWEEN_FILE} temp {' '.join(vectors)}"]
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

* NL and NR sit at fixed voltages for the operating points, where a
* follower of VEL and VER costs most of them a gmin stepping. The sweep
* turns the followers on, so the current that the network draws from its
* input ports is taken at the front-end's own voltages.
Vnlf  NLF  0 dc 0.62
Vnrf  NRF  0 dc 0.66
Enl   NLE  NLF VEL 0 0
Enr   NRE  NRF VER 0 0
Vnl   NL   NLE dc 0 ac 0
Vnr   NR   NRE dc 0 ac 0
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
Vdda  VDDA 0 {vdd}
xota  VDDA 0 OIP OIN OOP OON CMC PGATE st_ota
xcmfb VDDA 0 OOP OON CMX VDDA 0 PGATE st_cmfb
Rcmx  CMX 0 1g
Bcmc  CMC 0 V = v(xcmfb.vb) + (v(OOP) + v(OON)) / 2 - v(xcmfb.vcm)
Vtp   OIP OON dc 0 ac 0.5
Vtn   OIN OOP dc 0 ac -0.5

{nodesets(vdd)}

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
    # the sweep's rows are appended, so a rerun starts without them
    (folder / SWEEP_FILE).unlink(missing_ok=True)
    (folder / BETWEEN_FILE).unlink(missing_ok=True)
    try:
        subprocess.run(["ngspice", "-b", "-o", str(log_path), str(path)], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                       timeout=TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} timed out after {TIMEOUT_S} s") from None
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    check_log(log, log_path)
    return log


def check_log(log, where):
    """A log with an error, or with an operating point that ngspice gave up
    on as a DC solution, fails the run."""
    if not log or re.search(r"^\s*(Error|ERROR)\b|fatal error|simulation(\(s\))? aborted|Timestep too small|"
                            r"no such vector|singular matrix", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"the block simulation failed; see {where}")
    unconverged = UNCONVERGED.search(log)
    if unconverged:
        raise BenchError(f"an operating point did not converge ({unconverged.group(0)}); see {where}")


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def check(run_sensor, readout, sweep):
    """Worst model less simulation over the sweep: V_BE and Delta V_BE in mV,
    and both taken through the readout to a reading in C.

    The sweep's front-end is unloaded, so the model drops the network's load.
    """
    core = run_sensor.core.unloaded()
    modulator = run_sensor.modulator
    vbe_worst = dvbe_worst = reading_worst = 0.0
    for index, temp in enumerate(sweep.temps):
        sim_vbe = sweep.nodes["vel"][index]
        sim_dvbe = sweep.nodes["ver"][index] - sim_vbe
        model_vbe, model_dvbe = core.voltages(temp)
        reading = (readout.temperature_c(modulator.ideal_mu(model_vbe, model_dvbe))
                   - readout.temperature_c(modulator.ideal_mu(sim_vbe, sim_dvbe)))
        vbe_worst = max(vbe_worst, 1e3 * (model_vbe - sim_vbe), key=abs)
        dvbe_worst = max(dvbe_worst, 1e3 * (model_dvbe - sim_dvbe), key=abs)
        reading_worst = max(reading_worst, reading, key=abs)
    return vbe_worst, dvbe_worst, reading_worst


def worse_sign(outcomes):
    """The outcome, one for each sign of the residue, whose worst error
    lies furthest from zero; the first where both lie equally far."""
    if not outcomes:
        raise ValueError("no outcome to compare")
    return max(outcomes, key=lambda outcome: abs(outcome["error_c"]))


def outcome(log, front, sweep, readout, seed, residue):
    """Trim and error curve of the sample with one signed residue."""
    sample = blocks.sample(log, front, sweep, residue)
    rng = numpy.random.default_rng(seed)
    nominal, run = sample.sensors["nom"], sample.sensors["run"]
    trim = sensor.find_trim(nominal, readout, rng)
    errors = sensor.error_curve(run, readout, trim, rng=rng)
    return {"sample": sample, "trim": trim, "errors": errors,
            "error_c": sensor.worst([error for _, error in errors])}


def main():
    started = time.process_time()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    front = blocks.frontend(Path(netlist).read_text())
    log = blocks.with_capacitances(run_ngspice(folder, deck(front, vdd, header, netlist)))
    sweep = blocks.read_sweep(folder / SWEEP_FILE, front)
    between = blocks.read_sweep(folder / BETWEEN_FILE, front, blocks.BETWEEN_TEMPS_C)
    readout = fitted()

    # The residue's sign is not known for the sample, so both are run and
    # the worse is kept.
    chosen = worse_sign([outcome(log, front, sweep, readout, seed, sign * blocks.CDS_RESIDUE_V)
                         for sign in (1, -1)])
    sample, trim, errors = chosen["sample"], chosen["trim"], chosen["errors"]
    run = sample.sensors["run"]
    vbe_check, dvbe_check, check_fit = check(run, readout, sweep)
    vbe_between, dvbe_between, check_between = check(run, readout, between)

    print(f"model at {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V, seed {seed}")
    print(f"error_c = {chosen['error_c']:.3f}")
    print(f"trim_word = {trim}")
    print(f"vbe_check_mv = {sensor.worst([vbe_check, vbe_between]):.4f}")
    print(f"dvbe_check_mv = {sensor.worst([dvbe_check, dvbe_between]):.4f}")
    print(f"check_c = {sensor.worst([check_fit, check_between]):.4f}")
    print(f"check_fit_c = {check_fit:.4f}")
    print(f"check_between_c = {check_between:.4f}")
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
