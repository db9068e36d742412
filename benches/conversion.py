#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# conversion.py  256-cycle conversion against the charge-balance model
# ---------------------------------------------------------------------------
"""Command bench: the 256-cycle transient of st_sensor, sequenced and
counted by st_controller through d_cosim, against the model, which takes
VEL and VER from the transient's own operating point. The residue held on
C_INT gives the transistors' reading below one count beside the model's
unquantized one.

Runs from the project root under signoff, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import bitstream                  # noqa: E402
from measure import levels                     # noqa: E402
from measure import residue                    # noqa: E402
from measure import trim_step                  # noqa: E402
from model import blocks                       # noqa: E402
from model import charge_balance               # noqa: E402
from model import readout                      # noqa: E402
from model.modulator import Integrator, Modulator, Network   # noqa: E402

CYCLES = 256
PERIOD = 10e-6
SAMPLE_OFFSET = 2e-6
TRIM_GAIN = 2 * 0.25 / 2.0                      # 2 * C_S / C_INT, differential
SAME_SAMPLE_V = 1e-6                            # VEL, VER between decks of one sample
HEARTBEAT_S = 30
PARENTS = ["spice/st_bias.spice", "spice/st_modulator.spice", "spice/st_sensor.spice"]

# ---------------------------------------------------------------------------
# Clocks, seconds within a cycle
# ---------------------------------------------------------------------------

EDGE = 2e-9
PHI1 = (0.0, 4.5e-6)
PHI2 = (5.0e-6, 4.5e-6)
DELAYED_FALL = 20e-9
STROBE = (9.6e-6, 0.2e-6)
RESET_FALL = 9.9e-6


# ---------------------------------------------------------------------------
# Controller in the transient
# ---------------------------------------------------------------------------

# d_cosim holds its outputs low until the Verilog first drives them, and
# Icarus sets every input to 0 before its processes wait, so the controller
# is reset by a falling RST_N after the operating point. START is then taken
# at the clock of cycle 0, cycle 1 is the reset cycle, and cycles 2 to 257
# are converted.
CONTROLLER = ROOT / "rtl" / "st_controller.sv"
CLOCK_RISE = 9.9e-6
CLOCK_HIGH = 5e-6
RESET_LOW = (0.1e-6, 0.9e-6)
START_HIGH = (2e-6, 10e-6)
LEAD_CYCLES = 2
COUNT_BITS = 13
TRIM_BITS = 8

# A bridge with separate low and high thresholds passes an unknown state on
# every edge, and Icarus takes both 0 to x and x to 1 as rising edges, which
# clocked the controller twice a cycle. One threshold at half the supply
# avoids it.
LOGIC_THRESHOLD = 0.5

# trim word of each corner, the rest convert with 0
TRIM_WORDS = {"ff": 100}


# ---------------------------------------------------------------------------
# Solver tolerance
# ---------------------------------------------------------------------------

# At reltol 1e-3 the integrator took a 270 mV step at the start of PHI2 in
# a single time step, and at -40 C a few cycles lost their charge balance,
# which put the count up to 8 above the model's. At 1e-4 these events are
# gone, and 257 cycles take about twice as long. The short trim-step runs
# take 1e-5, at about 10 s more each.
RELTOL = 1e-4
TRIM_RELTOL = 1e-5

# ngspice's truncation-error test scales with reltol * trtol. The deck
# keeps trtol 7 and the 100 ns step limit. At trtol 70 with a 1 us limit the
# transient takes half the time points, but the comparator's SR latch can
# settle into its other state within one long time step early in PHI2 at
# ss, -40 C, while every input of the latch holds still: the former latch
# did so in 5 to 11 cycles of a run, and the strobe-gated latch in one cycle
# of one run at ss. SIGNOFF_TRTOL and SIGNOFF_STEP_LIMIT set both for the
# timing record.
TRTOL = 7
STEP_LIMIT = 100e-9


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def includes():
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS]
    return "\n".join(lines)


def setting(name, default, low, high):
    text = os.environ.get(name, str(default))
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not low < value < high:
        raise BenchError(f"{name} {value} is out of range")
    return value


def reltol():
    return setting("SIGNOFF_RELTOL", RELTOL, 0, 0.1)


def step_control():
    """trtol and the step limit of the counted transient."""
    return setting("SIGNOFF_TRTOL", TRTOL, 0, 1000), setting("SIGNOFF_STEP_LIMIT", STEP_LIMIT, 1e-9, PERIOD)


def run_ngspice(deck_path, log_path, timeout):
    process = subprocess.Popen(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                               stderr=subprocess.STDOUT)
    elapsed = 0
    while True:
        try:
            process.wait(timeout=HEARTBEAT_S)
            break
        except subprocess.TimeoutExpired:
            elapsed += HEARTBEAT_S
            if elapsed >= timeout:
                process.kill()
                process.wait()
                raise BenchError(f"{deck_path.name} timed out after {timeout} s") from None
            print(f"{deck_path.name} running, {elapsed} s", file=sys.stderr, flush=True)
    log = log_path.read_text(errors="replace")
    if re.search(r"^\s*(Error|ERROR)\b|fatal error|simulation aborted|Timestep too small", log, re.MULTILINE):
        raise BenchError(f"{deck_path.name} failed; see {log_path}")
    return log


def read_value(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"no value for {name} in the log")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"{name} is not a number: {match.group(1)!r}") from None


def read_point(log):
    return {name: read_value(log, f"op_{name}") for name in ("vel", "ver")}


def check_same_sample(reference, other, name):
    """Fail where a deck's operating point shows another mismatch sample."""
    for node in ("vel", "ver"):
        if abs(other[node] - reference[node]) > SAME_SAMPLE_V:
            raise BenchError(f"{name}: {node.upper()} {other[node]:.6f} V against "
                             f"{reference[node]:.6f} V in the transient, another sample")


# ---------------------------------------------------------------------------
# Starting point of the sensor's operating point
# ---------------------------------------------------------------------------

# A deck of st_bias alone shares the sensor's mismatch draw only while
# st_sensor reads xbias first, so its voltages serve as nodesets and never
# feed the model.
def frontend_point(folder, vdd, temp):
    deck = folder / "frontend.sp"
    deck.write_text(f"""* front-end voltages at the run's corner, nodesets of the sensor
{includes()}
.temp {temp}
Vdd VDD 0 {vdd}
xbias VDD 0 PGATE VA VB VEL VER st_bias
.control
set num_threads=1
tran 0.5u 400u
meas tran vel  avg v(VEL)  from=350u to=400u
meas tran ver  avg v(VER)  from=350u to=400u
meas tran pgate avg v(PGATE) from=350u to=400u
meas tran va   avg v(VA)   from=350u to=400u
meas tran vb   avg v(VB)   from=350u to=400u
echo "frontend_vel = $&vel"
echo "frontend_ver = $&ver"
echo "frontend_pgate = $&pgate"
echo "frontend_va = $&va"
echo "frontend_vb = $&vb"
.endc
.end
""")
    log = run_ngspice(deck, folder / "frontend.log", timeout=600)
    return {name: read_value(log, f"frontend_{name}") for name in ("vel", "ver", "pgate", "va", "vb")}


# ---------------------------------------------------------------------------
# Whole-sensor transient
# ---------------------------------------------------------------------------

def pulse(start, width, vdd, fall_extra=0.0):
    return f"PULSE(0 {vdd} {start:.4e} {EDGE:.1e} {EDGE:.1e} {width + fall_extra:.4e} {PERIOD:.4e})"


def bench_controls(vdd, trim_enable, trim_negative):
    return f"""* INT_RST, TRIM_EN and TRIM_NEG from the bench through 1 kOhm
Vrst   rst_s   0 PWL(0 {vdd} {RESET_FALL:.4e} {vdd} {RESET_FALL + EDGE:.4e} 0)
Vten   ten_s   0 {vdd * trim_enable}
Vtneg  tneg_s  0 {vdd * trim_negative}
Rrst   rst_s   INT_RST  1k
Rten   ten_s   TRIM_EN  1k
Rtneg  tneg_s  TRIM_NEG 1k"""


def word_nodes(word, width):
    """Tie nodes of a word, the most significant bit first."""
    return " ".join("LOGIC_HIGH" if word >> bit & 1 else "0" for bit in reversed(range(width)))


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in reversed(range(width)))


def controller_controls(vdd, program, word):
    threshold = LOGIC_THRESHOLD * vdd
    reset_fall, reset_width = RESET_LOW
    start_rise, start_width = START_HIGH
    # ngspice node names ignore case, so the digital side has its own prefix
    inputs = (f"ctl_clk ctl_rst_n ctl_start {bus('ctl_cycles', COUNT_BITS)} "
              f"{bus('ctl_trim', TRIM_BITS)} ctl_bs")
    outputs = f"ctl_int_rst ctl_trim_en ctl_trim_neg {bus('ctl_count', COUNT_BITS)} ctl_done"
    return f"""* st_controller through d_cosim, its clock, reset and start through 1 kOhm
.model controller d_cosim simulation="ivlng" sim_args=["{program}"]
.model to_logic adc_bridge in_low={threshold:.4f} in_high={threshold:.4f} rise_delay={EDGE:.1e} fall_delay={EDGE:.1e}
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={EDGE:.1e} t_fall={EDGE:.1e}

Vclk   clk_s   0 PULSE(0 {vdd} {CLOCK_RISE:.4e} {EDGE:.1e} {EDGE:.1e} {CLOCK_HIGH:.4e} {PERIOD:.4e})
Vrstn  rstn_s  0 PWL(0 {vdd} {reset_fall:.4e} {vdd} {reset_fall + EDGE:.4e} 0
+ {reset_fall + reset_width:.4e} 0 {reset_fall + reset_width + EDGE:.4e} {vdd})
Vstart start_s 0 PWL(0 0 {start_rise:.4e} 0 {start_rise + EDGE:.4e} {vdd}
+ {start_rise + start_width:.4e} {vdd} {start_rise + start_width + EDGE:.4e} 0)
Vhigh  LOGIC_HIGH 0 {vdd}
Rclk   clk_s   CLK      1k
Rrstn  rstn_s  RST_N    1k
Rstart start_s START    1k

actl_in [CLK RST_N START {word_nodes(CYCLES, COUNT_BITS)}
+ {word_nodes(word & 0xFF, TRIM_BITS)} BS] [{inputs}] to_logic
actl [{inputs}] [{outputs}] controller
actl_out [{outputs}]
+ [rst_s ten_s tneg_s {bus('COUNT', COUNT_BITS)} DONE] to_level
Rrst   rst_s   INT_RST  1k
Rten   ten_s   TRIM_EN  1k
Rtneg  tneg_s  TRIM_NEG 1k"""


# ngspice draws a mismatch sample in the order in which a deck reads its
# devices, so every deck of the sensor opens with these lines.
def sensor_head(vdd, temp):
    return f"""{includes()}
.temp {temp}
Vdd VDD 0 {vdd}
xsensor VDD 0 PHI1 PHI2 PHI1D PHI2D STROBE INT_RST TRIM_EN TRIM_NEG BS st_sensor"""


def clock_sources(vdd, phi1_node, phi1d_node, strobe):
    """Phase and strobe sources through 1 kOhm. The PHI1 pair's sources
    drive phi1_node and phi1d_node, so a deck may hold them apart from
    phi1_s and phi1d_s."""
    return f"""Vphi1  {phi1_node}  0 {pulse(*PHI1, vdd)}
Vphi2  phi2_s  0 {pulse(*PHI2, vdd)}
Vphi1d {phi1d_node} 0 {pulse(*PHI1, vdd, DELAYED_FALL)}
Vphi2d phi2d_s 0 {pulse(*PHI2, vdd, DELAYED_FALL)}
Vstrb  strb_s  0 {strobe}
Rphi1  phi1_s  PHI1     1k
Rphi2  phi2_s  PHI2     1k
Rphi1d phi1d_s PHI1D    1k
Rphi2d phi2d_s PHI2D    1k
Rstrb  strb_s  STROBE   1k"""


def sensor_deck(vdd, temp, guess, tolerance, stop, controls, saves, measures,
                trtol=TRTOL, step_limit=None):
    limit = f" 0 {step_limit:.4e}" if step_limit else ""
    return f"""* conversion of st_sensor
{sensor_head(vdd, temp)}

* clocks through 1 kOhm
{clock_sources(vdd, "phi1_s", "phi1d_s", pulse(*STROBE, vdd))}

{controls}

* next stage on BS: a kit cell input, as the controller's register
xload BS 0 0 VDD VDD BS_LOAD sky130_fd_sc_hd__inv_1

.nodeset v(xsensor.PGATE)={guess['pgate']:.4f} v(xsensor.VA)={guess['va']:.4f}
+ v(xsensor.VB)={guess['vb']:.4f} v(xsensor.VEL)={guess['vel']:.4f} v(xsensor.VER)={guess['ver']:.4f}

.control
set num_threads=1
* Any XSPICE device lowers trtol from 7 to 1 for the whole circuit, which
* tightens the time step of every analog node. xtrtol sets it here.
set xtrtol={trtol:g}
* xmu 0.4 damps trapezoidal ringing, which flipped the comparator's SR
* latch within one large time step at ss.
option reltol={tolerance:.1e} xmu=0.4 klu

save {saves} v(xsensor.VEL) v(xsensor.VER)
tran 100n {stop:.4e}{limit}

* The model takes VEL and VER from the transient's own operating point,
* where every phase is low. The sampling capacitors draw no DC
* current, so these are the levels to which VEL and VER settle before each
* phase ends. A separate op is not used: where it fails to converge ngspice
* still prints its last iterate.
set numdgt=10
let op_vel = v(xsensor.VEL)[0]
let op_ver = v(xsensor.VER)[0]
print op_vel op_ver
{measures}
rusage all
.endc
.end
"""


# ---------------------------------------------------------------------------
# Charge held on C_INT
# ---------------------------------------------------------------------------

# The state is read 50 ns before PHI2 falls, while INT still closes C_INT
# around the OTA. Once PHI2D falls, the opening bottom-plate switches kick
# the floating C_INT plates by 15 to 18 mV at ff, by an amount that depends
# on which trim switches open, and a reading there put each trim ratio
# about 0.25 low. The fine reading takes the held charge at the same
# instant, in the reset cycle and in every converted cycle.
STATE_READ = sum(PHI2) - 50e-9
HELD_NODES = ["xsensor.xmod.INTP", "xsensor.xmod.INTN", "xsensor.xmod.SUMP", "xsensor.xmod.SUMN"]


def held_instants():
    return [(LEAD_CYCLES - 1 + cycle) * PERIOD + STATE_READ for cycle in range(CYCLES + 1)]


SETTLING = [(node, phase) for node in ("vel", "ver") for phase in ("phi1", "phi2")]
LAST_CYCLE = CYCLES + LEAD_CYCLES - 1


def settling_measures():
    """VEL and VER where the last converted cycle's charge is trapped."""
    lines = []
    for node, phase in SETTLING:
        start, width = PHI1 if phase == "phi1" else PHI2
        instant = LAST_CYCLE * PERIOD + start + width
        lines += [f"meas tran {node}_{phase} find v(xsensor.{node.upper()}) at={instant:.4e}",
                  f"let end_{node}_{phase} = {node}_{phase}",
                  f"print end_{node}_{phase}"]
    return "\n".join(lines)


def settling_errors(log, point):
    """Microvolts from the operating point to the last cycle's trapped levels."""
    return {f"{node}_{phase}_uv": (read_value(log, f"end_{node}_{phase}") - point[node]) * 1e6
            for node, phase in SETTLING}


def controller_measures(stop):
    """Levels of the controller's count and done once the conversion is over."""
    instant = stop - 25 * EDGE
    lines = []
    for name in [f"count{bit}" for bit in range(COUNT_BITS)] + ["done"]:
        lines += [f"meas tran {name}_level find v({name.upper()}) at={instant:.6e}",
                  f'echo "{name}_level = $&{name}_level"']
    return "\n".join(lines)


def read_controller(log, vdd):
    """The controller's count, read from its bridged outputs after done."""
    try:
        if levels.logic_bit(read_value(log, "done_level"), vdd, "done") != 1:
            raise BenchError("the controller did not raise done")
        return levels.word_from_levels(
            [read_value(log, f"count{bit}_level") for bit in reversed(range(COUNT_BITS))],
            vdd, COUNT_BITS)
    except levels.LevelError as error:
        raise BenchError(f"controller output: {error}") from None


def compile_controller(folder):
    program = folder / "st_controller"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(CONTROLLER)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed on {CONTROLLER.name}: {result.stderr.strip()}")
    return program


USAGE = {"transient_cpu_s": "Total analysis time (seconds)",
         "transient_load_s": "Transient load time",
         "transient_points": "Accepted timepoints",
         "transient_rejected": "Rejected timepoints",
         "transient_iterations": "Transient iterations"}


def read_usage(log):
    """ngspice's own account of the transient, from rusage all."""
    usage = {}
    for name, label in USAGE.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*([0-9.]+)\s*$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"no '{label}' in the transient's log")
        usage[name] = float(match.group(1))
    return usage


def sensor_transient(folder, vdd, temp, guess, tolerance, word, trtol, step_limit):
    stop = (CYCLES + LEAD_CYCLES) * PERIOD
    held = " ".join(f"v({node})" for node in HELD_NODES)
    program = compile_controller(folder)
    measures = f"""meas tran supply avg i(Vdd) from={LEAD_CYCLES * PERIOD:.4e} to={stop:.4e}
let supply_ua = -supply * 1e6
echo "transient_supply_ua = $&supply_ua"
{settling_measures()}
{controller_measures(stop)}
wrdata {folder / 'bs.txt'} v(BS)
wrdata {folder / 'held.txt'} {held}"""
    saves = " ".join(["v(BS) i(Vdd) v(DONE)"] + [f"v(COUNT{bit})" for bit in range(COUNT_BITS)] + [held])
    deck = folder / "sensor.sp"
    deck.write_text(sensor_deck(vdd, temp, guess, tolerance, stop,
                                controller_controls(vdd, program, word), saves, measures,
                                trtol, step_limit))
    log = run_ngspice(deck, folder / "sensor.log", timeout=3600 * max(1, round(RELTOL / tolerance)))
    point = read_point(log)
    supply = read_value(log, "transient_supply_ua")
    settling = settling_errors(log, point)
    controller_count = read_controller(log, vdd)
    usage = read_usage(log)
    times, values = bitstream.read_wrdata(folder / "bs.txt")
    bits = bitstream.sample_bits(times, values, CYCLES, PERIOD,
                                 (LEAD_CYCLES - 1) * PERIOD + SAMPLE_OFFSET, vdd)
    states = residue.read_states(folder / "held.txt", held_instants())
    return controller_count, bits, states, point, supply, settling, usage


# ---------------------------------------------------------------------------
# Trim-unit step
# ---------------------------------------------------------------------------

def bs1_step(folder, vdd, temp, guess, tolerance, name, trim_enable, trim_negative):
    """Integrator step of cycle 2, which follows a bs = 0 cycle and so has bs = 1."""
    hold = STATE_READ
    measures = f"""let state = v(xsensor.xmod.INTP) - v(xsensor.xmod.INTN)
meas tran before find state at={PERIOD + hold:.4e}
meas tran after  find state at={2 * PERIOD + hold:.4e}
meas tran bit    find v(BS) at={2 * PERIOD + SAMPLE_OFFSET:.4e}
let step = after - before
let bit_level = bit / {vdd}
echo "trim_step = $&step"
echo \"trim_bit = $&bit_level\""""
    deck = folder / f"trim_{name}.sp"
    deck.write_text(sensor_deck(vdd, temp, guess, tolerance, 3 * PERIOD,
                                bench_controls(vdd, trim_enable, trim_negative),
                                "v(BS) v(xsensor.xmod.INTP) v(xsensor.xmod.INTN)", measures))
    log = run_ngspice(deck, folder / f"trim_{name}.log", timeout=600)
    if read_value(log, "trim_bit") < 0.8:
        raise BenchError(f"trim {name}: cycle 2 did not run with bs = 1")
    return read_value(log, "trim_step"), read_point(log)


def trim_check(folder, vdd, temp, guess, tolerance, point):
    tolerance = min(tolerance, TRIM_RELTOL)
    steps = {}
    for name, enable, negative in (("off", 0, 0), ("plus", 1, 0), ("minus", 1, 1)):
        steps[name], trim_point = bs1_step(folder, vdd, temp, guess, tolerance, name, enable, negative)
        check_same_sample(point, trim_point, f"trim {name}")
    dvbe = point["ver"] - point["vel"]
    ratio_plus, ratio_minus = trim_step.trim_ratios(steps["off"], steps["plus"], steps["minus"],
                                                    dvbe, TRIM_GAIN)
    print(f"trim_plus_ratio = {ratio_plus:.3f}")
    print(f"trim_minus_ratio = {ratio_minus:.3f}")


# ---------------------------------------------------------------------------
# Error-model parameters of the transient's own sample
# ---------------------------------------------------------------------------

# ngspice draws the mismatch in the order in which a deck reads its
# devices, so this deck begins exactly as the transient's does, with
# st_sensor first, and what it adds comes after. Its operating point must
# give the transient's VEL and VER.
NETWORK = "xsensor.xmod.xnet"
NETWORK_CELL = "st_sc_network"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# The units of each group are found by the nets of their plates, top
# first, because an extracted network numbers its devices afresh.
MIM_PLATES = {
    "dvbe":       [("SUMP", "DP"), ("SUMN", "DN")],
    "vbe":        [("SUMP", "BP"), ("SUMN", "BN")],
    "trim":       [("SUMP", "TP"), ("SUMN", "TN")],
    "integrator": [("SUMP", "INTN"), ("SUMN", "INTP")],
}
MIM_UNITS = {"dvbe": 32, "vbe": 2, "trim": 2, "integrator": 16}


def network_instances(netlist):
    """The network's MIM units by group, from its subcircuit in the netlist."""
    match = re.search(rf"^\.subckt\s+{NETWORK_CELL}\b.*?^\.ends", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {NETWORK_CELL} in the netlist")
    body = re.sub(r"\n\+", " ", match.group(0))
    plates = {pair: group for group, pairs in MIM_PLATES.items() for pair in pairs}
    groups = {group: [] for group in MIM_PLATES}
    for line in body.splitlines()[1:-1]:
        words = line.split()
        if words and words[0][0] in "xX" and MIM in words:
            nets = tuple(word.upper() for word in words[1:3])
            if nets in plates:
                groups[plates[nets]].append(words[0].lower())
    for group, names in groups.items():
        if len(names) != MIM_UNITS[group]:
            raise BenchError(f"{len(names)} {group} units in {NETWORK_CELL}, not {MIM_UNITS[group]}")
    return groups


def mim_lines(path, groups):
    """Control lines that print each MIM unit's capacitance."""
    names = [name for group in groups.values() for name in group]
    lines = [f"let cap_{name} = @c.{path}.{name}.c1[capacitance]" for name in names]
    lines += [f"print {' '.join(f'cap_{name}' for name in names[index:index + 8])}"
              for index in range(0, len(names), 8)]
    return "\n".join(lines)


def mim_sums(log, groups):
    return {group: sum(read_value(log, f"cap_{name}") for name in names) for group, names in groups.items()}


# The wiring is read from the network alone, as the model's deck reads the
# network: each group's capacitance as it moves in operation, less the MIM
# units of the same deck. The wiring draws no mismatch, so it adds to every
# sample's own units.
def network_deck(temp, point, groups):
    """The network alone with every port on a source, for its wiring."""
    controls = "\n".join(f"V{name.lower().replace('_', '')} {name} 0 0"
                         for name in ("D_L", "D_R", "B_L", "B_S", "T_L", "T_R", "UG", "INT", "RST", "INTB"))
    return f"""* wiring of the sampling network, each group moved as in operation
{includes()}
.temp {temp}
Vnl   NL   0 dc {point['vel']:.6f} ac 0
Vnr   NR   0 dc {point['ver']:.6f} ac 0
Vop   NOP  0 dc 0.65 ac 0
Von   NON  0 dc 0.65 ac 0
Vsp   SUMP 0 dc 0.65 ac 0
Vsn   SUMN 0 dc 0.65 ac 0
xnet  NL NR 0 SUMP SUMN NOP NON INTP INTN
+     D_L D_R B_L B_S T_L T_R UG INT RST INTB {NETWORK_CELL}
{controls}

.control
set num_threads=1
op
{mim_lines("xnet", groups)}
{chr(10).join(blocks.capacitance_analyses())}
.endc
.end
"""


def network_wiring(log, groups):
    """Each group's wiring, and the summing nodes' besides the units."""
    try:
        moved = blocks.capacitances(log)
    except blocks.BlockError as error:
        raise BenchError(str(error)) from None
    units = mim_sums(log, groups)
    wiring = {group: moved[group] - units[group] for group in groups}
    wiring["summing"] = moved["summing"] - units["dvbe"] - units["vbe"] - units["trim"]
    return wiring


PROBE_CURRENT = 1e-9
SHORT_OPEN = 1e15
SHORT_CLOSED = 1e-3

# The residue is the drift of the held state over bs = 0 cycles with VER
# shorted to VEL and the strobe held low, so the comparator keeps bs = 0
# from its reset. It is read from the end of cycle 2 to the end of cycle 5.
RESIDUE_CYCLES = (2, 5)


def sample_deck(vdd, temp, guess, tolerance, groups):
    """Capacitors, OTA gain and offset, and the CDS residue of the sample."""
    capacitors = mim_lines(NETWORK, groups)
    probes = []
    for side, (on, off) in (("sum", (("Isump", "Isumn"), ("Ioutn", "Ioutp"))),
                            ("out", (("Ioutn", "Ioutp"), ("Isump", "Isumn")))):
        probes += [f"alter @{name}[acmag] = {PROBE_CURRENT:g}" for name in on]
        probes += [f"alter @{name}[acmag] = 0" for name in off]
        probes += ["ac lin 1 1 1",
                   "let vin = v(xsensor.xmod.SUMP) - v(xsensor.xmod.SUMN)",
                   "let vout = v(xsensor.xmod.OUTP) - v(xsensor.xmod.OUTN)"]
        probes += [f"let {part}_{name}_{side} = {part}({name})" for name in ("vin", "vout") for part in ("real", "imag")]
        probes += [f"print real_vin_{side} imag_vin_{side} real_vout_{side} imag_vout_{side}"]
    gain_probes = "\n".join(probes)
    first, last = RESIDUE_CYCLES
    held = "let held = (v(xsensor.xmod.INTP) - v(xsensor.xmod.SUMN)) - (v(xsensor.xmod.INTN) - v(xsensor.xmod.SUMP))"
    return f"""* error-model parameters of the sample of st_sensor
{sensor_head(vdd, temp)}

* clocks through 1 kOhm, PHI1 and PHI1D held high for the OTA's operating point
{clock_sources(vdd, "phi1_p", "phi1d_p", "0")}
Vhold1  phi1_s  phi1_p  0
Vhold1d phi1d_s phi1d_p 0

{bench_controls(vdd, 0, 0)}

* probes on both sides of the UG switches for the OTA gain, and VER onto
* VEL for the residue
Isump 0 xsensor.xmod.SUMP dc 0 ac {PROBE_CURRENT:g}
Isumn 0 xsensor.xmod.SUMN dc 0 ac {PROBE_CURRENT:g} 180
Ioutn 0 xsensor.xmod.OUTN dc 0 ac 0
Ioutp 0 xsensor.xmod.OUTP dc 0 ac 0 180
Rshort  xsensor.VER xsensor.VEL {SHORT_OPEN:g}

* An operating point cannot hold the switched CMFB's charge, so for the
* gain CMC is tied to the value at which that charge settles, as in the
* model's own deck.
Bcmc    cmc_set 0 V = v(xsensor.xmod.xcmfb.vb) + (v(xsensor.xmod.OUTP) + v(xsensor.xmod.OUTN)) / 2 - v(xsensor.xmod.xcmfb.vcm)
Rcmc    cmc_set xsensor.xmod.CMC {SHORT_OPEN:g}

.nodeset v(xsensor.PGATE)={guess['pgate']:.4f} v(xsensor.VA)={guess['va']:.4f}
+ v(xsensor.VB)={guess['vb']:.4f} v(xsensor.VEL)={guess['vel']:.4f} v(xsensor.VER)={guess['ver']:.4f}

.control
set num_threads=1
option reltol={tolerance:.1e} klu
set numdgt=10
op
let op_vel = v(xsensor.VEL)
let op_ver = v(xsensor.VER)
print op_vel op_ver
{capacitors}

* The OTA's offset and gain in unity gain, as the model takes them. A
* current into the summing nodes crosses the closed UG switches, and the
* same current put straight into the outputs does not, so the difference
* of the two ac runs moves the inputs and outputs by the OTA's gain alone.
alter Vhold1 dc = {vdd}
alter Vhold1d dc = {vdd}
alter Rcmc = {SHORT_CLOSED:g}
op
let ota_offset = v(xsensor.xmod.SUMP) - v(xsensor.xmod.SUMN)
let output_cm = (v(xsensor.xmod.OUTP) + v(xsensor.xmod.OUTN)) / 2
print ota_offset output_cm
{gain_probes}
alter Vhold1 dc = 0
alter Vhold1d dc = 0
alter Rcmc = {SHORT_OPEN:g}

alter Rshort = {SHORT_CLOSED:g}
save v(xsensor.xmod.INTP) v(xsensor.xmod.INTN) v(xsensor.xmod.SUMP) v(xsensor.xmod.SUMN)
tran 100n {(last + 1) * PERIOD:.4e}
{held}
meas tran held_first find held at={first * PERIOD + STATE_READ:.4e}
meas tran held_last find held at={last * PERIOD + STATE_READ:.4e}
let held_drift = (held_last - held_first) / {last - first}
print held_drift
.endc
.end
"""


def ota_gain(log):
    """Output over input of the difference of the two ac runs."""
    def phasor(name, side):
        return complex(read_value(log, f"real_{name}_{side}"), read_value(log, f"imag_{name}_{side}"))
    moved_in = phasor("vin", "sum") - phasor("vin", "out")
    moved_out = phasor("vout", "sum") - phasor("vout", "out")
    if moved_in == 0:
        raise BenchError("the gain probes did not move the OTA's inputs")
    return abs(moved_out / moved_in)


@dataclass(frozen=True)
class SampleParameters:
    point: dict
    network: Network
    integrator: Integrator
    drift: float


def read_sample(log, groups, wiring):
    """Network, OTA and residue of the sample from its deck's log, with
    the wiring of the network alone."""
    units = mim_sums(log, groups)
    if min(units.values()) <= 0:
        raise BenchError(f"a capacitor group of the sample has no capacitance: {units}")
    groups = {group: units[group] + wiring[group] for group in units}
    summing = units["dvbe"] + units["vbe"] + units["trim"] + wiring["summing"]
    network = Network(groups["dvbe"], groups["vbe"], groups["trim"], summing, groups["integrator"])
    gain = ota_gain(log)
    if gain <= 1:
        raise BenchError(f"OTA gain {gain} of the sample")
    drift = read_value(log, "held_drift")
    # a bs = 0 cycle moves the held state by 2 * dvbe / C_INT times Delta V_BE
    residue = drift / (2 * network.dvbe / network.integrator)
    integrator = Integrator(gain, read_value(log, "ota_offset"), residue)
    return SampleParameters(read_point(log), network, integrator, drift)


def sample_parameters(folder, vdd, temp, guess, tolerance):
    """The sample's parameters; the caller holds its VEL and VER to the transient's."""
    groups = network_instances(Path(environment("SIGNOFF_NETLIST")).read_text())
    deck = folder / "network.sp"
    deck.write_text(network_deck(temp, guess, groups))
    wiring = network_wiring(run_ngspice(deck, folder / "network.log", timeout=600), groups)
    deck = folder / "sample.sp"
    deck.write_text(sample_deck(vdd, temp, guess, tolerance, groups))
    return read_sample(run_ngspice(deck, folder / "sample.log", timeout=600), groups, wiring)


def model_reading(parameters, vbe, dvbe, word):
    """The error model's unquantized mu for the sample's own network,
    OTA and residue, at VEL, VER and the trim word of the transient."""
    modulator = Modulator(parameters.network, parameters.integrator)
    effective = vbe - word / charge_balance.TRIM_FULL_SCALE * parameters.network.trim_weight * dvbe
    return modulator.ideal_mu(effective, dvbe), modulator


def fine_reading(bits, states, word, vbe, dvbe, parameters):
    """Transistors' reading below one count beside the error model's
    unquantized one for the same sample, and the ideal charge balance's."""
    fine = residue.fine_reading(states, bits, word)
    scale = readout.fitted()
    transistors = scale.temperature_c(fine.mu)
    mu, modulator = model_reading(parameters, vbe, dvbe, word)
    model = scale.temperature_c(mu)
    ideal = scale.temperature_c(charge_balance.ideal_mu(vbe, dvbe, trim=word))
    print(f"fine_mu = {fine.mu:.7f}")
    print(f"fine_c = {transistors:.4f}")
    print(f"model_fine_c = {model:.4f}")
    print(f"ideal_fine_c = {ideal:.4f}")
    print(f"fine_error_c = {transistors - model:+.4f}")
    print(f"ideal_fine_error_c = {transistors - ideal:+.4f}")
    print(f"fine_step_error_c = {scale.temperature_c(fine.step_mu) - model:+.4f}")
    print(f"model_alpha = {parameters.network.alpha:.5f}")
    print(f"model_trim_weight = {parameters.network.trim_weight:.5f}")
    print(f"model_ota_gain_db = {20 * math.log10(parameters.integrator.gain):.2f}")
    print(f"model_ota_offset_mv = {parameters.integrator.offset * 1e3:.3f}")
    print(f"model_state_gain_ppm = {modulator.state_gain * 1e6:.1f}")
    print(f"model_cds_residual_uv = {parameters.integrator.residue * 1e6:+.2f}")
    print(f"fine_rise_mv = {fine.rise * 1e3:.4f}")
    print(f"fine_fall_mv = {fine.fall * 1e3:.4f}")
    print(f"fine_trim_step_mv = {fine.trim_step * 1e3:.4f}")
    print(f"fine_carries = {fine.carries}")
    print(f"fine_residue_mv = {fine.residue * 1e3:.4f}")
    print(f"fine_reset_mv = {fine.reset_state * 1e3:.4f}")
    return transistors - model


def check_bitstream(count, bits):
    """The controller's count must equal the ones that BS shows."""
    if len(bits) != CYCLES:
        raise BenchError(f"{len(bits)} bits sampled from BS, not {CYCLES}")
    if sum(bits) != count:
        raise BenchError(f"the controller counted {count} ones, BS shows {sum(bits)}")


def trim_word(corner):
    word = TRIM_WORDS.get(corner, 0)
    if not -128 <= word <= 127:
        raise BenchError(f"trim word {word} does not fit {TRIM_BITS} bits")
    return word


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    word = trim_word(corner)

    tolerance = reltol()
    trtol, step_limit = step_control()
    print(f"conversion at {corner}, {temp:g} C, {vdd:g} V, trim word {word}, "
          f"reltol {tolerance:.0e}, trtol {trtol:g}, step limit {step_limit * 1e9:g} ns",
          file=sys.stderr, flush=True)

    guess = frontend_point(folder, vdd, temp)
    parameters = sample_parameters(folder, vdd, temp, guess, tolerance)
    print("front-end nodesets and the sample's model parameters found; 258-cycle transient started",
          file=sys.stderr, flush=True)
    count, bits, states, point, supply, settling, usage = sensor_transient(
        folder, vdd, temp, guess, tolerance, word, trtol, step_limit)
    check_bitstream(count, bits)

    vbe = point["vel"]
    dvbe = point["ver"] - point["vel"]
    model = charge_balance.convert(vbe, dvbe, CYCLES, trim=word)
    untrimmed = charge_balance.convert(vbe, dvbe, CYCLES)
    print(f"vbe_mv = {vbe * 1e3:.3f}")
    print(f"dvbe_mv = {dvbe * 1e3:.4f}")
    print(f"trim_word = {word}")
    print(f"model_count = {model.ones}")
    print(f"model_count_untrimmed = {untrimmed.ones}")

    print(f"count = {count}")
    print(f"count_error = {count - model.ones}")
    print(f"reading_c = {charge_balance.temperature_c(count / CYCLES):.2f}")
    check_same_sample(point, parameters.point, "model parameters")
    fine_reading(bits, states, word, vbe, dvbe, parameters)
    print(f"supply_ua = {supply:.3f}")
    for name, value in settling.items():
        print(f"{name} = {value:.1f}")
    print(f"transient_reltol = {tolerance:.1e}")
    print(f"transient_trtol = {trtol:g}")
    print(f"transient_step_limit_ns = {step_limit * 1e9:g}")
    for name, value in usage.items():
        print(f"{name} = {value:.1f}" if name.endswith("_s") else f"{name} = {value:.0f}")

    trim_check(folder, vdd, temp, guess, tolerance, point)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bitstream.BitstreamError, residue.ResidueError,
            trim_step.TrimStepError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
