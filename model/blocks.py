# ---------------------------------------------------------------------------
# blocks.py  Block-simulation results into model parameters
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from model import pnp
from model.bias import BiasLoop, Segment, chain
from model.core import Core
from model.modulator import Integrator, Modulator, Network
from model.profile import Profile
from model.sensor import Sensor

PNP_MODEL = "sky130_fd_pr__pnp_05v5_w3p40l3p40"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po_0p35"
EMITTERS = {"ql": "vel", "qr": "ver", "q2": "vb"}
UNITS_PER_DEVICE = 4
CAP_FREQUENCY_HZ = 100e3
PNP_FIELDS = ("is", "bf", "xti", "ise", "nf", "ne", "eg", "xtb", "var", "ikf", "tikf1", "tnf1", "tnf2")
RESISTOR_FIELDS = ("tc1", "tc2")
SUPPLIES = ("nom", "run")
MIN_UNIT_CURRENT_A = 0.2e-6
SWEEP_NODES = ("vel", "ver", "va", "vb")
SWEEP_PORTS = ("vnl", "vnr")
SWEEP_TEMPS_C = (-40.0, -20.0, 0.0, 30.0, 50.0, 75.0, 100.0, 125.0)
SWEEP_FIRST_C = SWEEP_TEMPS_C[0]
SWEEP_LAST_C = SWEEP_TEMPS_C[-1]
TRIM_TEMP_C = 30.0

# No DC analysis sees what CDS leaves of the OTA offset, and a transient
# of the integrator would triple the run, so every sample carries the
# largest of the transistor-level samples at tt with the sign that makes
# its own error worse (make cds-offset, signed drift of a zero-input
# integration referred to Delta V_BE: -8.3 to +12.8 uV a cycle over ten
# samples on the schematic modulator, and -21.1 to +8.0 uV over the ten of
# the extracted modulator). The residue does not follow the OTA offset,
# so no law from the offset stands in.
CDS_RESIDUE_V = 21.1e-6
BETWEEN_TEMPS_C = (-30.0, -10.0, 15.0, 40.0, 62.5, 87.5, 112.5)

# The op-amp's offset has a sigma of 0.6 mV, so a V_A - V_B of 5 mV marks a
# point where the loop was not solved, such as a transient operating point.
BALANCE_LIMIT_V = 5e-3


class BlockError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Front-end netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Frontend:
    """Instance names inside st_frontend, by role."""
    pnps: dict             # role -> [instance]
    r1: list
    r2: list
    r3: list


def subckt_lines(text, name):
    lines, inside = [], False
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and head == ".ends":
            return lines
        if inside and not head.startswith("*"):
            lines.append(words)
    raise BlockError(f"no complete subcircuit {name} in the netlist")


def resistor_path(segments, start, end):
    """Instances of the series chain from start to end, never through VSS."""
    path, node, used = [], start, set()
    while node != end:
        steps = [(name, a if b == node else b) for name, a, b in segments
                 if name not in used and node in (a, b)]
        if len(steps) != 1:
            raise BlockError(f"resistor chain from {start} to {end} branches or stops at {node}")
        name, node = steps[0]
        if node == "vss" and end != "vss":
            raise BlockError(f"resistor chain from {start} reaches VSS before {end}")
        used.add(name)
        path.append(name)
    return path


def frontend(text):
    pnps = {role: [] for role in ("q1", "q2", "ql", "qr")}
    segments = []
    for words in subckt_lines(text, "st_frontend"):
        if not words[0].lower().startswith("x") or len(words) < 5:
            continue
        name = words[0].lower()
        nodes = [word.lower() for word in words[1:4]]
        model = words[4].lower()
        if model == PNP_MODEL:
            collector, base, emitter = nodes
            if emitter == "vss":
                continue
            role = next((role for role, net in EMITTERS.items() if net == emitter), "q1")
            pnps[role].append((name, emitter, base))
        elif model == RESISTOR_MODEL and not (nodes[0] == nodes[1] == "vss"):
            segments.append((name, nodes[0], nodes[1]))

    emitters_q1 = {emitter for _, emitter, _ in pnps["q1"]}
    bases_q2 = {base for _, _, base in pnps["q2"]}
    if len(emitters_q1) != 1 or len(bases_q2) != 1:
        raise BlockError(f"Q1 emitters {sorted(emitters_q1)} and Q2 bases {sorted(bases_q2)} are not one net each")
    for role, units in pnps.items():
        if len(units) != UNITS_PER_DEVICE:
            raise BlockError(f"{role.upper()} has {len(units)} units, not {UNITS_PER_DEVICE}")

    r1 = resistor_path(segments, "va", emitters_q1.pop())
    r2 = resistor_path(segments, bases_q2.pop(), "vss")
    r3 = resistor_path(segments, "vb", "vss")
    return Frontend({role: [name for name, _, _ in units] for role, units in pnps.items()}, r1, r2, r3)


# ---------------------------------------------------------------------------
# Deck log
# ---------------------------------------------------------------------------

def value(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BlockError(f"no value for {name} in the block simulation")
    try:
        number = float(match.group(1))
    except ValueError:
        raise BlockError(f"{name} is not a number: {match.group(1)!r}") from None
    if not math.isfinite(number):
        raise BlockError(f"{name} is not finite: {number}")
    return number


# ---------------------------------------------------------------------------
# Network capacitances
# ---------------------------------------------------------------------------

# Each capacitance is read from the 100 kHz currents of the summing-node
# sources, which hold SUMP and SUMN at 0.65 V, as each group moves in
# operation. A sampling group is the difference of its two switch states
# with the input ports driven, so a capacitance that the ports reach in
# both states, such as the wiring of VEL to a summing node, drops out, and
# a plate of the other half that moves the other way counts against it.
# Every plate sits on a port in every state, as in operation: a floating
# plate would carry a moving plate's wiring into the summing node. C_INT
# and the summing total take a differential drive of the outputs and of
# the summing nodes.
CAP_STATES = [
    ("dvbe_a",     ["Vdl", "Vbl", "Vtl"],         {"Vnl": 0.5, "Vnr": -0.5}),
    ("dvbe_b",     ["Vdr", "Vbl", "Vtl"],         {"Vnl": 0.5, "Vnr": -0.5}),
    ("vbe_a",      ["Vbl", "Vdl", "Vtl"],         {"Vnl": 1.0}),
    ("vbe_b",      ["Vbs", "Vdl", "Vtl"],         {"Vnl": 1.0}),
    ("trim_a",     ["Vtl", "Vdl", "Vbl"],         {"Vnl": 0.5, "Vnr": -0.5}),
    ("trim_b",     ["Vtr", "Vdl", "Vbl"],         {"Vnl": 0.5, "Vnr": -0.5}),
    ("integrator", ["Vint", "Vdl", "Vbl", "Vtl"], {"Vop": -0.5, "Von": 0.5}),
    ("all",        ["Vint", "Vdl", "Vbl", "Vtl"], {"Vsp": 0.5, "Vsn": -0.5}),
]
ALL_DRIVEN = ("Vnl", "Vnr", "Vop", "Von", "Vsp", "Vsn")


def capacitance_analyses():
    """Control lines of the states, for a deck whose sources are named as
    in the model's deck: Vnl, Vnr on the input ports, Vop, Von on the
    outputs, Vsp, Vsn on the summing nodes, and one source a control."""
    lines = []
    for name, switches, drive in CAP_STATES:
        for source in ALL_DRIVEN:
            amplitude = drive.get(source, 0)
            lines += [f"alter @{source}[acmag] = {abs(amplitude):g}",
                      f"alter @{source}[acphase] = {180 if amplitude < 0 else 0}"]
        lines += [f"alter {switch} dc = 1.8" for switch in switches]
        lines.append(f"ac lin 1 {CAP_FREQUENCY_HZ:g} {CAP_FREQUENCY_HZ:g}")
        for node, source in (("p", "Vsp"), ("n", "Vsn")):
            for part in ("real", "imag"):
                lines += [f"let current = {part}(i({source}))",
                          f'echo "current_{name}_{node}_{part} = $&current"']
        lines += [f"alter {switch} dc = 0" for switch in switches]
    return lines


def capacitances(log):
    """Capacitances in F from the measured 100 kHz currents.

    Each state's current is SUMP's less SUMN's. A sampling group moves by
    1 V between its two states, C_INT and the summing total are driven by
    +-0.5 V, and the summing total includes C_INT, which is taken off.
    """
    def differential(state):
        p, n = (complex(value(log, f"current_{state}_{node}_real"), value(log, f"current_{state}_{node}_imag"))
                for node in ("p", "n"))
        return p - n

    def moved(group):
        return abs(differential(f"{group}_a") - differential(f"{group}_b"))

    omega = 2 * math.pi * CAP_FREQUENCY_HZ
    integrator = 2 * abs(differential("integrator"))
    currents = {
        "dvbe": moved("dvbe"),
        "vbe": moved("vbe"),
        "trim": moved("trim"),
        "integrator": integrator,
        "summing": 2 * abs(differential("all")) - integrator,
    }
    return {group: current / omega for group, current in currents.items()}


def with_capacitances(log):
    """Add the capacitances' 100 kHz currents at 1 V, as sample reads them."""
    omega = 2 * math.pi * CAP_FREQUENCY_HZ
    lines = {f"cap_{group}": capacitance * omega for group, capacitance in capacitances(log).items()}
    return log + "".join(f"\n{name} = {number!r}" for name, number in lines.items()) + "\n"


def model_card(log, instance, fields):
    """Fields of the showmod block printed after 'card <instance>'."""
    match = re.search(rf"^card {re.escape(instance)}\s*$(.*?)(?=^card |\Z)", log, re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockError(f"no model card for {instance} in the block simulation")
    card = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in fields:
            try:
                card[words[0]] = float(words[1])
            except ValueError:
                raise BlockError(f"{instance} {words[0]} is not a number: {words[1]!r}") from None
    missing = [field for field in fields if field not in card]
    if missing:
        raise BlockError(f"model card of {instance} lacks {', '.join(missing)}")
    return card


def unit(card):
    return pnp.Unit(card["is"], card["bf"], card["xti"], card["ise"], card["nf"], card["ne"], card["eg"],
                    card["xtb"], card["var"], card["ikf"], card["tikf1"], card["tnf1"], card["tnf2"])


# ---------------------------------------------------------------------------
# Temperature sweep
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    """Node voltages, the network's port currents and each PNP unit's
    emitter current at each temperature of the deck's sweep."""
    temps: tuple
    nodes: dict            # vel, ver, va, vb -> values
    ports: dict            # vnl, vnr -> current into the source's + node
    emitters: dict         # unit instance -> values


def sweep_names(front):
    return list(SWEEP_NODES) + list(SWEEP_PORTS) + [name for names in front.pnps.values() for name in names]


def read_sweep(path, front, want=SWEEP_TEMPS_C):
    """The rows that the deck writes, one an operating point: a scale
    column that ngspice adds, the temperature, then the vectors of
    sweep_names."""
    names = sweep_names(front)
    try:
        text = open(path).read()
    except OSError as error:
        raise BlockError(f"temperature sweep: {error}") from None
    temps, vectors = [], [[] for _ in names]
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 + len(names):
            raise BlockError(f"temperature sweep line {number}: {len(words)} columns, not {2 + len(names)}")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise BlockError(f"temperature sweep line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(item) for item in row):
            raise BlockError(f"temperature sweep line {number}: not finite: {line.strip()!r}")
        temps.append(row[0])
        for index, item in enumerate(row[1:]):
            vectors[index].append(item)
    if len(temps) != len(want) or any(abs(temp - expected) > 1e-6 for temp, expected in zip(temps, want)):
        raise BlockError(f"temperature sweep has the temperatures {temps}, not {list(want)}")
    found = dict(zip(names, vectors))
    result = Sweep(tuple(temps), {name: tuple(found[name]) for name in SWEEP_NODES},
                   {name: tuple(found[name]) for name in SWEEP_PORTS},
                   {name: tuple(found[name]) for name in names[len(SWEEP_NODES) + len(SWEEP_PORTS):]})
    for index, temp in enumerate(result.temps):
        imbalance = result.nodes["va"][index] - result.nodes["vb"][index]
        if abs(imbalance) > BALANCE_LIMIT_V:
            raise BlockError(f"bias loop out of balance at {temp:g} C in the sweep (V_A - V_B = {1e3 * imbalance:.2f} mV)")
        unit = sum(result.emitters[name][index] for name in front.pnps["q1"])
        if unit < MIN_UNIT_CURRENT_A:
            raise BlockError(f"unit current {unit:.3g} A at {temp:g} C in the sweep: the bias loop did not start")
    return result


def profiles(sweep, front, r3):
    """Bias ratio, op-amp offset, core ratios and network loads against temperature."""
    def total(role, index):
        return sum(sweep.emitters[name][index] for name in front.pnps[role])

    ratio, offset, ql, qr = [], [], [], []
    for index, temp in enumerate(sweep.temps):
        unit = total("q1", index)
        vb = sweep.nodes["vb"][index]
        ratio.append((total("q2", index) + vb / chain(r3, temp)) / unit)
        offset.append(sweep.nodes["va"][index] - vb)
        ql.append(total("ql", index) / unit)
        qr.append(total("qr", index) / unit)
    temps = sweep.temps
    # the current that the network draws is minus the current into the + node
    load_l = [-current for current in sweep.ports["vnl"]]
    load_r = [-current for current in sweep.ports["vnr"]]
    found = {name: Profile(temps, tuple(values)) for name, values in
             (("ratio", ratio), ("offset", offset), ("ql_ratio", ql), ("qr_ratio", qr))}
    found.update({name: Profile(temps, tuple(values), geometric=True) for name, values in
                  (("load_l", load_l), ("load_r", load_r))})
    return found


@dataclass(frozen=True)
class Sample:
    """One sample at the nominal and the run's supply."""
    sensors: dict          # supply tag -> Sensor
    sources: dict          # figure name -> value, at the run's supply


def sample(log, front, sweep, residue):
    """The sample's sensors at the nominal and the run's supply, with the
    CDS residue `residue` in volts a cycle referred to Delta V_BE.

    The sweep runs at the run's supply, so its profiles are pinned to the
    run's 30 C operating point, and the nominal supply takes them shifted
    to its own 30 C values.
    """
    units = {role: tuple(unit(model_card(log, name, PNP_FIELDS)) for name in names)
             for role, names in front.pnps.items()}
    resistor_card = model_card(log, "resistor", RESISTOR_FIELDS)

    def segments(names):
        return tuple(Segment(value(log, f"rbody_{name}"), value(log, f"rhead_{name}"),
                             resistor_card["tc1"], resistor_card["tc2"]) for name in names)

    r1, r2, r3 = segments(front.r1), segments(front.r2), segments(front.r3)

    network = Network(*(value(log, f"cap_{group}") / (2 * math.pi * CAP_FREQUENCY_HZ)
                        for group in ("dvbe", "vbe", "trim", "summing", "integrator")))
    if network.dvbe <= 0 or network.vbe <= 0 or network.integrator <= 0:
        raise BlockError("a sampling group or C_INT has no capacitance")

    at_30 = {}
    for supply in SUPPLIES:
        emitter = {role: sum(value(log, f"{supply}_ie_{name}") for name in names)
                   for role, names in front.pnps.items()}
        if emitter["q1"] < MIN_UNIT_CURRENT_A:
            raise BlockError(f"unit current {emitter['q1']:.3g} A at {supply} supply: the bias loop did not start")
        vb = value(log, f"{supply}_vb")
        at_30[supply] = {
            "ratio": (emitter["q2"] + vb / chain(r3, TRIM_TEMP_C)) / emitter["q1"],
            "offset": value(log, f"{supply}_va") - vb,
            "ql_ratio": emitter["ql"] / emitter["q1"],
            "qr_ratio": emitter["qr"] / emitter["q1"],
        }

    swept = profiles(sweep, front, r3)
    sensors = {}
    for supply in SUPPLIES:
        figures = {}
        for name, point in at_30[supply].items():
            pinned = swept[name].with_point(TRIM_TEMP_C, at_30["run"][name])
            figures[name] = pinned.shifted(point - at_30["run"][name])
        loop = BiasLoop(units["q1"], units["q2"], r1, r2, r3, figures["ratio"], figures["offset"])
        core = Core(loop, units["ql"], units["qr"], figures["ql_ratio"], figures["qr_ratio"],
                    swept["load_l"], swept["load_r"])
        gain = value(log, f"{supply}_ota_gain")
        if gain <= 1:
            raise BlockError(f"OTA gain {gain} at {supply} supply")
        integrator = Integrator(gain, value(log, f"{supply}_ota_offset"), residue)
        sensors[supply] = Sensor(core, Modulator(network, integrator))

    run = at_30["run"]
    core = sensors["run"].core
    modulator = sensors["run"].modulator
    sources = {
        "vbe_30_mv": 1e3 * value(log, "run_vel"),
        "dvbe_30_mv": 1e3 * (value(log, "run_ver") - value(log, "run_vel")),
        "unit_current_ua": 1e6 * sum(value(log, f"run_ie_{name}") for name in front.pnps["q1"]),
        "bias_ratio_ppm": 1e6 * (run["ratio"] / 5 - 1),
        "core_ratio_ppm": 1e6 * (run["qr_ratio"] / (5 * run["ql_ratio"]) - 1),
        "mirror_ratio_ppm": 1e6 * (run["ql_ratio"] - 1),
        "opamp_offset_mv": 1e3 * run["offset"],
        "core_ratio_drift_ppm": 1e6 * (core.qr_ratio.at(SWEEP_LAST_C) / core.ql_ratio.at(SWEEP_LAST_C)
                                       - core.qr_ratio.at(SWEEP_FIRST_C) / core.ql_ratio.at(SWEEP_FIRST_C)) / 5,
        "opamp_offset_drift_mv": 1e3 * (core.loop.offset.at(SWEEP_LAST_C) - core.loop.offset.at(SWEEP_FIRST_C)),
        "load_vel_125_na": 1e9 * core.load_l.at(SWEEP_LAST_C),
        "load_ver_125_na": 1e9 * core.load_r.at(SWEEP_LAST_C),
        "cap_ratio": network.alpha,
        "trim_ratio": network.trim_weight,
        "ota_gain_db": 20 * math.log10(modulator.integrator.gain),
        "ota_offset_mv": 1e3 * modulator.integrator.offset,
        "cds_residual_uv": 1e6 * modulator.integrator.residue,
        "state_gain_ppm": 1e6 * modulator.state_gain,
    }
    return Sample(sensors, sources)
