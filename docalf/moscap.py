"""Channel loss of the MOS gates used as capacitors on signal nodes, at the three sign-off corners."""

import argparse
import ast
import math
import operator
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from docalf import poles
from docalf.benches import bench
from docalf.measure import NARROW_TARGET_HZ, WIDE_TARGET_HZ, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "docalf.limits.toml"
CONFIGURATION = ROOT / "signoff" / "docalf.toml"
COMMAND = "python3 -m docalf.moscap --out build/moscap --doc doc/mos_capacitors.md"

MODES = ("wide", "narrow")
EDGE_HZ = {"wide": WIDE_TARGET_HZ, "narrow": NARROW_TARGET_HZ}
CAPACITANCE_HZ = 1e6
DRAIN_STEP_V = 1e-3
SHARE_LIMIT = 0.005
WORD = 32
WIDE_FINGER_UM = 20.0    # widest finger that the document lets pass without a note on gate resistance

# NODE DAMPING PER SIDE
# Both nodes of a biquad share its damping, gm/Q, so a loss on either node adds to it. Half B is off in
# narrow mode, which halves gm and the damping with it. The RC node's damping is the conductance of its
# resistor string back to the DAC.
_, BIQUAD1_POLE, BIQUAD2_POLE = poles.sections(poles.BAND_EDGE_HZ["wide"])
BIQUAD1_GM = 5.4e-3      # gm1 = gm4, 20 units
BIQUAD2_GM = 9.7e-3      # gm1 = gm4, 36 units
RC_WIDE_OHM = 462.0      # the DAC's 50 ohm, xr1's 401 ohm and the bypass gate's 11 ohm at tt
RC_NARROW_OHM = 888.0    # the DAC's 50 ohm, xr1's 401 ohm and xr2's 437 ohm
DAMPING = {
    "rc": {"wide": 1 / RC_WIDE_OHM, "narrow": 1 / RC_NARROW_OHM},
    "biquad1": {"wide": BIQUAD1_GM / BIQUAD1_POLE.q, "narrow": BIQUAD1_GM / BIQUAD1_POLE.q / 2},
    "biquad2": {"wide": BIQUAD2_GM / BIQUAD2_POLE.q, "narrow": BIQUAD2_GM / BIQUAD2_POLE.q / 2},
}
DAMPING_ORIGIN = {
    "rc": f"1 / {RC_WIDE_OHM:.0f} ohm and 1 / {RC_NARROW_OHM:.0f} ohm (DAC source and resistor string)",
    "biquad1": f"gm / Q = {BIQUAD1_GM * 1e3:.1f} mS / {BIQUAD1_POLE.q:.3f}, half in narrow mode",
    "biquad2": f"gm / Q = {BIQUAD2_GM * 1e3:.1f} mS / {BIQUAD2_POLE.q:.3f}, half in narrow mode",
}


# CAPACITORS ON SIGNAL NODES

@dataclass(frozen=True)
class Capacitor:
    node: str
    stage: str             # key of DAMPING
    device: str
    source: str            # netlist under ROOT, or "bench" for the testbenches' load
    subckt: str | None
    path: tuple            # instances from the deck's top level down to the subcircuit
    names: tuple           # p side, n side
    narrow_only: bool = False


RC = ("xdut", "xrc")
BIQUAD1_N1 = ("xdut", "xbq1", "xn1")
BIQUAD1_N2 = ("xdut", "xbq1", "xn2")
BIQUAD2_N1 = ("xdut", "xbq2", "xn1")
BIQUAD2_N2 = ("xdut", "xbq2", "xn2")

CAPACITORS = [
    Capacitor("RC pole", "rc", "nMOS load", "spice/rcpole.sp", "rcpole", RC, ("xmnlp", "xmnln")),
    Capacitor("RC pole", "rc", "pMOS load", "spice/rcpole.sp", "rcpole", RC, ("xmplp", "xmpln")),
    Capacitor("RC pole", "rc", "narrow-mode gate", "spice/rcpole.sp", "rcpole", RC, ("xbp", "xbn"), True),
    *(Capacitor(node, "biquad1", kind, "spice/biquad1.sp", subckt, path, names, narrow)
      for node, subckt, path in (("biquad 1 n1", "biquad1_n1", BIQUAD1_N1), ("biquad 1 n2", "biquad1_n2", BIQUAD1_N2))
      for kind, names, narrow in (("nMOS load", ("xmnlp", "xmnln"), False), ("pMOS load", ("xmplp", "xmpln"), False),
                                  ("narrow-mode gate", ("xmbp", "xmbn"), True))),
    Capacitor("biquad 2 n1", "biquad2", "V2I gate replica", "spice/biquad2.sp", "biquad2_n1", BIQUAD2_N1,
              ("xl1p", "xl1n")),
    Capacitor("biquad 2 n1", "biquad2", "narrow-mode gate", "spice/biquad2.sp", "biquad2_n1", BIQUAD2_N1,
              ("xmcp", "xmcn"), True),
    Capacitor("biquad 2 n2", "biquad2", "narrow-mode gate", "spice/biquad2.sp", "biquad2_n2", BIQUAD2_N2,
              ("xmcp", "xmcn"), True),
    Capacitor("biquad 2 n2 (output)", "biquad2", "V2I input gate", "bench", None, (), ("xloadp", "xloadn")),
]

# The testbenches' V2I load, which must be the same device in every deck
BENCH_LOADS = {
    "bench/function.sp": ("xloadp", "xloadn"),
    "bench/power.sp": ("xloadp", "xloadn"),
    "bench/offset.sp": ("xloadp", "xloadn"),
    "bench/tune_loop.sp": ("xloadp", "xloadn"),
    "bench/cm_step.sp": ("xloadpw", "xloadnw", "xloadpn", "xloadnn"),
    "bench/startup.sp": ("xloadpw", "xloadnw", "xloadpn", "xloadnn"),
    "bench/node_conductance.sp": ("xloadw2bp", "xloadw2bn", "xloadn2bp", "xloadn2bn"),
    "bench/biquad2_node_conductance.sp": ("xvw1p", "xvw1n", "xvw2p", "xvw2n", "xvn1p", "xvn1n", "xvn2p", "xvn2n"),
}

# SEGMENTED CHANNEL
# The gate that the V2I replica and the benches' loads used before they were shortened, and the loss
# recorded for it against 16 segments, which the check compares with
OLD_V2I = {"model": "sky130_fd_pr__nfet_01v8", "w": 5.0, "l": 7.4, "nf": 1, "segments": 16,
           "frequency_hz": 268.7e6, "known_s": 129e-6}
SEGMENTS = 8
VARIANTS = ("long", "chain", "local")


class NetlistError(ValueError):
    """A listed instance that is missing, or a size that cannot be read."""


# CHANNEL LOSS

def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name} must be positive and finite, is {number!r}")
    return number


def channel_loss(frequency_hz, resistance, capacitance):
    """Real part of a gate's admittance, its channel a uniform RC line fed from both ends.

    Y = jwC tanh(t)/t with t = sqrt(jwRC)/2, R the channel's end-to-end resistance and C the
    quasi-static gate capacitance.
    """
    omega = 2 * math.pi * _positive("frequency", frequency_hz)
    resistance = _positive("channel resistance", resistance)
    capacitance = _positive("gate capacitance", capacitance)
    t = np.sqrt(1j * omega * resistance * capacitance) / 2
    if abs(t) < 1e-3:
        # series of tanh(t)/t, since the closed form loses the real part to rounding here
        ratio = 1 - t ** 2 / 3 + 2 * t ** 4 / 15
    else:
        ratio = np.tanh(t) / t
    return float((1j * omega * capacitance * ratio).real)


def ladder_loss(frequency_hz, resistance, capacitance, sections):
    """Real part of a gate's admittance over a channel of lumped sections, each with half its capacitance
    at either end, both ends of the channel grounded."""
    omega = 2 * math.pi * _positive("frequency", frequency_hz)
    resistance = _positive("channel resistance", resistance)
    capacitance = _positive("gate capacitance", capacitance)
    if int(sections) != sections or sections < 1:
        raise MeasurementError(f"sections must be a whole number from 1, is {sections!r}")
    sections = int(sections)
    conductance = sections / resistance
    half = 1j * omega * capacitance / sections / 2
    nodes = sections + 1
    matrix = np.zeros((nodes, nodes), dtype=complex)
    drive = np.zeros(nodes, dtype=complex)
    for index in range(sections):
        for node in (index, index + 1):
            matrix[node, node] += conductance + half
            drive[node] += half
        matrix[index, index + 1] -= conductance
        matrix[index + 1, index] -= conductance
    voltage = np.zeros(nodes, dtype=complex)
    if sections > 1:
        voltage[1:-1] = np.linalg.solve(matrix[1:-1, 1:-1], drive[1:-1])
    current = sum(half * (2 - voltage[index] - voltage[index + 1]) for index in range(sections))
    return float(current.real)


def worst(entries, key):
    """The entry with the largest figure, the first of equals."""
    entries = list(entries)
    if not entries:
        raise ValueError("no entries to pick the worst of")
    values = [float(key(entry)) for entry in entries]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("an entry's figure is not finite")
    return entries[values.index(max(values))]


# NETLIST READER

@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: dict

    @property
    def size(self):
        return (self.model, self.parameters["w"], self.parameters["l"], self.parameters.get("nf", 1))


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_number(text, values=None):
    """A SPICE number with its suffix, or a brace expression of numbers and .param names."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return _expression(text[1:-1], values or {})
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def _expression(text, values):
    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in values:
                raise NetlistError(f"no .param {node.id} for {{{text}}}")
            return values[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise NetlistError(f"cannot evaluate {{{text}}}")

    try:
        return evaluate(ast.parse(text, mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise NetlistError(f"cannot read the expression {{{text}}}") from None


def logical_lines(text):
    """Lines with continuations joined, comments dropped and names in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].split("\t$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def blocks(text):
    """Lines of the top level (key None) and of each subcircuit, with its ports."""
    found = {None: ((), [])}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            current = tokens[1]
            found[current] = (tuple(token for token in tokens[2:] if "=" not in token), [])
        elif tokens[0] == ".ends":
            current = None
        else:
            found[current][1].append(line)
    return found


def parameters_of(text):
    """Plain .param values of a deck's top level."""
    values = {}
    for line in blocks(text)[None][1]:
        if line.startswith(".param"):
            for token in line.split()[1:]:
                if "=" in token:
                    name, value = token.split("=", 1)
                    values[name] = spice_number(value, values)
    return values


def parse_instance(line, values=None):
    """A subcircuit call of a kit MOSFET: four nodes, the model, then its parameters."""
    tokens = line.lower().split()
    positional = [token for token in tokens if "=" not in token]
    if len(positional) != 6:
        raise NetlistError(f"not a four-terminal device line: {line!r}")
    parameters = {}
    for token in tokens:
        if "=" in token:
            name, value = token.split("=", 1)
            parameters[name] = spice_number(value, values)
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"no {name.upper()} on {positional[0]}: {line!r}")
    if parameters.get("nf", 1) < 1 or parameters["w"] <= 0 or parameters["l"] <= 0:
        raise NetlistError(f"a size of {positional[0]} is not positive: {line!r}")
    return Instance(positional[0], tuple(positional[1:5]), positional[5], parameters)


def find_line(lines, name, where):
    matches = [line for line in lines if line.split()[0] == name.lower()]
    if not matches:
        raise NetlistError(f"{where} has no instance {name}")
    if len(matches) > 1:
        raise NetlistError(f"{where} has {len(matches)} instances named {name}")
    return matches[0]


def read_instance(text, name, subckt=None, where="netlist"):
    found = blocks(text)
    if subckt is not None and subckt.lower() not in found:
        raise NetlistError(f"{where} has no subcircuit {subckt}")
    _, lines = found[subckt.lower() if subckt else None]
    return parse_instance(find_line(lines, name, f"{where} ({subckt or 'top level'})"), parameters_of(text))


def bench_environment(folder=None, header=None, netlist=None, vdd=1.8):
    return SimpleNamespace(header=header, netlist=netlist, folder=folder, vdd=vdd, v2i_ff=bench.V2I_FF)


def bench_top_lines():
    """The deck lines that docalf.benches.bench places around the filter, with its V2I loads."""
    return [line for line in bench.instance(bench_environment()) if line and not line.startswith("*")]


def read_capacitor(capacitor):
    """The p and n instances of a capacitor, which must be the same device."""
    if capacitor.source == "bench":
        text = "\n".join(bench_top_lines())
        where = "docalf/benches/bench.py"
    else:
        path = ROOT / capacitor.source
        if not path.is_file():
            raise NetlistError(f"there is no {path}")
        text = path.read_text()
        where = capacitor.source
    sides = [read_instance(text, name, capacitor.subckt, where) for name in capacitor.names]
    if sides[0].size != sides[1].size:
        raise NetlistError(f"{where}: {sides[0].name} is {sides[0].size} but {sides[1].name} is {sides[1].size}")
    for side in sides:
        drain, _, source, _ = side.nodes
        if drain != source:
            raise NetlistError(f"{where}: {side.name} has its drain on {drain} and its source on {source}")
    return sides


def check_bench_loads(reference):
    """Every testbench deck's V2I load against the one that the Python benches place."""
    for file_name, names in BENCH_LOADS.items():
        path = ROOT / file_name
        if not path.is_file():
            raise NetlistError(f"there is no {path}")
        text = path.read_text()
        for name in names:
            instance = read_instance(text, name, None, file_name)
            if not np.allclose(instance.size[1:], reference.size[1:], rtol=1e-6) or \
                    instance.model != reference.model:
                raise NetlistError(f"{file_name}: {name} is {instance.size}, the benches' V2I load is "
                                   f"{reference.size}")


# FLAT NET NAMES

def library():
    """Ports and lines of every subcircuit in spice/."""
    found = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for name, block in blocks(path.read_text()).items():
            if name is not None:
                found[name] = block
    return found


def flat_net(net, path, subckts, top_lines):
    """ngspice's name, seen from the deck's top level, for a net inside the instance path."""
    chain = []
    lines = top_lines
    where = "deck top level"
    for name in path:
        tokens = [token for token in find_line(lines, name, where).split() if "=" not in token]
        subckt = tokens[-1]
        if subckt not in subckts:
            raise NetlistError(f"{name} calls {subckt}, which spice/ does not define")
        ports, lines = subckts[subckt]
        if len(tokens) - 2 != len(ports):
            raise NetlistError(f"{name} has {len(tokens) - 2} nodes for the {len(ports)} ports of {subckt}")
        chain.append((name, tokens[1:-1], ports))
        where = subckt
    for depth in reversed(range(len(chain))):
        name, nodes, ports = chain[depth]
        if net not in ports:
            return ".".join([level[0] for level in chain[:depth + 1]] + [net])
        net = nodes[ports.index(net)]
    return net


# CORNER HEADER

def corners():
    found = tomllib.loads(LIMITS.read_text())["corner"]
    if "tt" not in [corner["name"] for corner in found]:
        raise ValueError(f"{LIMITS} has no tt corner")
    return found


def header(corner):
    """The kit's combined models at a corner, included as signoff includes them."""
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    sheet = {"typical": "nom", "high": "high", "low": "low"}
    files = [
        f"continuous/parameters_fet_{corner['process']}.spice",
        f"continuous/parameters_res_{sheet[res]}.spice",
        f"continuous/parameters_cap_{sheet[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner['process']}.spice",
        f"corners/{corner['process']}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    for name in files:
        if not (KIT / name).is_file():
            raise FileNotFoundError(f"the kit has no {KIT / name}")
    lines = [f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    lines += [f".include {KIT / name}" for name in files]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def schematic_files():
    configured = tomllib.loads(CONFIGURATION.read_text())["library"]
    files = []
    for pattern in configured["schematic"]:
        for cell in (configured["cells"] if "{cell}" in pattern else [None]):
            name = pattern.format(cell=cell) if cell else pattern
            if name not in files:
                files.append(name)
    for name in files:
        if not (ROOT / name).is_file():
            raise FileNotFoundError(f"there is no {ROOT / name}")
    return files


def prepare(corner, out):
    folder = (out / corner["name"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text("".join(f".include {ROOT / name}\n" for name in schematic_files()))
    return bench_environment(folder, folder / "header.spice", folder / "cells.spice", corner["vdd"])


# OPERATING POINT OF THE FILTER

def operating_point_deck(environment, nets):
    lines = []
    for mode in MODES:
        lines += [f"alter vnarrow dc = {environment.vdd if mode == 'narrow' else 0}", "op"]
        for index, net in enumerate(nets):
            lines += [f"let level{index} = v({net})", f'echo "level {mode} {net} $&level{index}"']
    return "* Docalf operating point for the MOS capacitors\n" + \
        bench.circuit(environment, bench.AC_DAC, word=WORD) + bench.control(lines) + ".end\n"


def read_levels(output, nets):
    """Each net's level in both modes from the echo lines 'level MODE NET VALUE'."""
    levels = {mode: {} for mode in MODES}
    for line in output.splitlines():
        if not line.startswith("level "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in MODES:
            raise bench.SimulationError(f"garbled operating point line: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise bench.SimulationError(f"garbled operating point line: {line!r}") from None
        if not math.isfinite(value) or fields[2] in levels[fields[1]]:
            raise bench.SimulationError(f"bad or repeated operating point line: {line!r}")
        levels[fields[1]][fields[2]] = value
    for mode in MODES:
        missing = [net for net in nets if net not in levels[mode]]
        if missing:
            raise bench.SimulationError(f"no level printed in {mode} mode for {', '.join(missing)}")
    return levels


def operating_point(environment, nets):
    output = bench.run(environment, "operating_point", operating_point_deck(environment, nets))
    levels = read_levels(output, nets)
    for mode in MODES:
        bench.check_operating_point(f"operating point {mode}", levels[mode]["xdut.vddf"], levels[mode]["vcm"])
    return levels


# DEVICES AT THEIR OWN BIAS

@dataclass(frozen=True)
class Probe:
    key: int
    capacitor: Capacitor
    instance: Instance
    mode: str
    gate_v: float
    channel_v: float
    body_v: float
    resistance: bool       # measure the channel, or only the capacitance


def device_line(name, nodes, instance):
    values = " ".join(f"{key}={value:.6g}" for key, value in instance.parameters.items())
    return f"{name} {' '.join(nodes)} {instance.model} {values}"


def probe_lines(probe):
    k = probe.key
    drain = f"d{k}" if probe.resistance else f"s{k}"
    lines = [
        f"* {probe.capacitor.node}, {probe.capacitor.device} {probe.instance.name}, {probe.mode} mode",
        f"vg{k} g{k} 0 dc {probe.gate_v:.6f} ac 1",
        f"vs{k} s{k} 0 dc {probe.channel_v:.6f}",
        f"vb{k} b{k} 0 dc {probe.body_v:.6f}",
    ]
    if probe.resistance:
        lines.append(f"vd{k} d{k} s{k} dc {DRAIN_STEP_V:g}")
    lines.append(device_line(f"xm{k}", (drain, f"g{k}", f"s{k}", f"b{k}"), probe.instance))
    return lines


def probe_deck(corner, probes):
    lines = [f"* MOS capacitors at {corner['name']}", ".include header.spice", ""]
    for probe in probes:
        lines += probe_lines(probe) + [""]
    control = ["op"]
    for probe in probes:
        if probe.resistance:
            k = probe.key
            control += [f"let r{k} = -{DRAIN_STEP_V:g}/i(vd{k})", f'echo "resistance {k} $&r{k}"',
                        f"alter vd{k} dc = 0"]
    control.append(f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}")
    for probe in probes:
        k = probe.key
        control += [f"let c{k} = -imag(i(vg{k}))/(2*pi*{CAPACITANCE_HZ:g})", f'echo "capacitance {k} $&c{k}"']
    return "\n".join(lines) + "\n" + bench.control(control) + ".end\n"


def read_figures(output, kinds, signed=()):
    """Figures from the echo lines 'KIND KEY VALUE'; kinds maps each kind to the keys it must hold.

    Every figure must be positive, except those of the kinds in signed.
    """
    found = {kind: {} for kind in kinds}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in kinds:
            continue
        if len(fields) != 3:
            raise bench.SimulationError(f"garbled line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise bench.SimulationError(f"garbled line: {line!r}") from None
        if not math.isfinite(value) or (value <= 0 and fields[0] not in signed):
            raise bench.SimulationError(f"a figure that is not positive: {line!r}")
        if fields[1] in found[fields[0]]:
            raise bench.SimulationError(f"repeated line: {line!r}")
        found[fields[0]][fields[1]] = value
    for kind, keys in kinds.items():
        missing = [str(key) for key in keys if str(key) not in found[kind]]
        if missing:
            raise bench.SimulationError(f"no {kind} printed for {', '.join(missing)}")
    return {kind: {key: found[kind][str(key)] for key in keys} for kind, keys in kinds.items()}


def probes_at(capacitors, instances, levels, nets):
    probes = []
    for capacitor in capacitors:
        for instance in instances[capacitor]:
            drain, gate, _, body = nets[(capacitor, instance.name)]
            for mode in MODES:
                probes.append(Probe(len(probes), capacitor, instance, mode, levels[mode][gate],
                                    levels[mode][drain], levels[mode][body],
                                    resistance=not (capacitor.narrow_only and mode == "wide")))
    return probes


def measure_corner(corner, out, capacitors, instances, nets):
    environment = prepare(corner, out)
    wanted = sorted({net for terminals in nets.values() for net in terminals if net not in ("0", "gnd")}
                    | {"xdut.vddf", "vcm"})
    levels = operating_point(environment, wanted)
    for mode in MODES:
        levels[mode]["0"] = levels[mode]["gnd"] = 0.0
    probes = probes_at(capacitors, instances, levels, nets)
    output = bench.run(environment, "capacitors", probe_deck(corner, probes))
    figures = read_figures(output, {"resistance": [probe.key for probe in probes if probe.resistance],
                                    "capacitance": [probe.key for probe in probes]})
    results = []
    for probe in probes:
        entry = {"corner": corner["name"], "probe": probe, "capacitance": figures["capacitance"][probe.key]}
        if probe.resistance:
            entry["resistance"] = figures["resistance"][probe.key]
            entry["loss"] = channel_loss(EDGE_HZ[probe.mode], entry["resistance"], entry["capacitance"])
            entry["share"] = entry["loss"] / DAMPING[probe.capacitor.stage][probe.mode]
        results.append(entry)
    return results, levels


def judged(entry):
    probe = entry["probe"]
    return probe.resistance and (probe.mode == "narrow" or not probe.capacitor.narrow_only)


# SEGMENTED CHANNEL

def segment_lines(tag, case):
    """The whole gate, and the gate cut into segments in series with their bodies on the substrate and on
    each segment's own source, each variant from its own sources."""
    lines = []
    for kind in VARIANTS:
        count = 1 if kind == "long" else case["segments"]
        k = f"{tag}{kind}"
        lines += [f"vg{k} g{k} 0 dc {case['gate_v']:.6f} ac 1", f"vs{k} s{k} 0 dc {case['channel_v']:.6f}",
                  f"vd{k} d{k} s{k} dc {DRAIN_STEP_V:g}", f"vb{k} b{k} 0 dc {case['body_v']:.6f}"]
        nodes = [f"d{k}"] + [f"i{k}_{index}" for index in range(1, count)] + [f"s{k}"]
        for index in range(count):
            # inner nodes take no junction, since a continuous channel has none
            outer = case["junction"]
            inner = {"ad": 0, "pd": 0}
            drain = outer if index == 0 else inner
            source = outer if index == count - 1 else inner
            body = nodes[index + 1] if kind == "local" else f"b{k}"
            sizes = f"w={case['w']:g} l={case['l'] / count:.6g} nf={case['nf']} ad={drain['ad']:g} " \
                f"as={source['ad']:g} pd={drain['pd']:g} ps={source['pd']:g}"
            lines.append(f"x{k}{index} {nodes[index]} g{k} {nodes[index + 1]} {body} {case['model']} {sizes}")
    return lines


def segment_control(cases):
    keys = [f"{tag}{kind}" for tag in cases for kind in VARIANTS]
    control = ["op"]
    for k in keys:
        control += [f"let r{k} = -{DRAIN_STEP_V:g}/i(vd{k})", f'echo "resistance {k} $&r{k}"', f"alter vd{k} dc = 0"]
    control.append(f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}")
    for k in keys:
        control += [f"let c{k} = -imag(i(vg{k}))/(2*pi*{CAPACITANCE_HZ:g})", f'echo "capacitance {k} $&c{k}"']
    for tag, case in cases.items():
        control.append(f"ac lin 1 {case['frequency_hz']:.6g} {case['frequency_hz']:.6g}")
        for kind in VARIANTS:
            control += [f"let re{tag}{kind} = -real(i(vg{tag}{kind}))", f'echo "conductance {tag}{kind} $&re{tag}{kind}"']
    return control, keys


def segment_cases(entries, levels):
    """For each device kind at the longest remaining L, its row of the largest share, SEGMENTS times as long;
    then the old V2I gate."""
    rows = [entry for entry in entries if entry["corner"] == "tt" and judged(entry)]
    longest = max(entry["probe"].instance.parameters["l"] for entry in rows)
    cases = {}
    for model in sorted({entry["probe"].instance.model for entry in rows
                         if entry["probe"].instance.parameters["l"] == longest}):
        chosen = worst([entry for entry in rows if entry["probe"].instance.parameters["l"] == longest
                        and entry["probe"].instance.model == model], key=lambda entry: entry["share"])
        probe = chosen["probe"]
        parameters = probe.instance.parameters
        cases[f"k{len(cases)}"] = {
            "model": model, "w": parameters["w"], "l": parameters["l"] * SEGMENTS,
            "nf": int(parameters.get("nf", 1)), "segments": SEGMENTS, "frequency_hz": EDGE_HZ[probe.mode],
            "junction": {"ad": parameters["ad"], "pd": parameters["pd"]}, "gate_v": probe.gate_v,
            "channel_v": probe.channel_v, "body_v": probe.body_v, "mode": probe.mode,
            "label": f"{probe.capacitor.device} of {probe.capacitor.node}"}
    cases["old"] = dict(OLD_V2I, junction={"ad": OLD_V2I["w"] * 0.29, "pd": 2 * (OLD_V2I["w"] + 0.29)},
                        gate_v=levels["wide"]["vcm"], channel_v=0.0, body_v=0.0, mode="wide",
                        label="old V2I gate")
    return cases


def segmented_check(corner, out, entries, levels):
    environment = prepare(corner, out / "segments")
    cases = segment_cases(entries, levels)
    lines = [f"* Segmented channel at {corner['name']}", ".include header.spice", ""]
    for tag, case in cases.items():
        lines += segment_lines(tag, case) + [""]
    control, keys = segment_control(cases)
    deck = "\n".join(lines) + "\n" + bench.control(control) + ".end\n"
    output = bench.run(environment, "segments", deck)
    # the long gate's quasi-static real part can come out a hair below zero
    figures = read_figures(output, {"resistance": keys, "capacitance": keys, "conductance": keys},
                           signed=("conductance",))
    for tag, case in cases.items():
        for kind in VARIANTS:
            case[kind] = {name: figures[quantity][f"{tag}{kind}"] for name, quantity in
                          (("resistance", "resistance"), ("capacitance", "capacitance"), ("real", "conductance"))}
        case["line"] = channel_loss(case["frequency_hz"], case["long"]["resistance"], case["long"]["capacitance"])
        case["chain_line"] = channel_loss(case["frequency_hz"], case["chain"]["resistance"],
                                          case["chain"]["capacitance"])
        case["ladder"] = ladder_loss(case["frequency_hz"], case["chain"]["resistance"],
                                     case["chain"]["capacitance"], case["segments"])
    return cases


# DOCUMENT

def netlist_label():
    """The commit whose netlists were read, if the tree holds them unchanged."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "bench",
                                  "docalf/benches/bench.py"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "the netlists of the working tree"
    return f"the netlists of commit {commit}" + (", with uncommitted changes" if changed else "")


def bias_text(probe):
    channel = "S/D and body" if abs(probe.body_v - probe.channel_v) < 1e-3 else "S/D"
    text = f"gate {probe.gate_v:.3f}, {channel} {probe.channel_v:.3f}"
    if channel == "S/D":
        text += f", body {probe.body_v:.3f}"
    return text


def finger_width(instance):
    return instance.parameters["w"] / instance.parameters.get("nf", 1)


def size_text(value):
    return f"{value:g}"


def table_rows(capacitors, results):
    rows = []
    for capacitor in capacitors:
        mine = [entry for entry in results if entry["probe"].capacitor == capacitor]
        chosen = worst([entry for entry in mine if judged(entry)], key=lambda entry: entry["share"])
        row = {"capacitor": capacitor, "worst": chosen, "instance": chosen["probe"].instance,
               "by_corner": {}}
        for entry in mine:
            if judged(entry):
                key = (entry["corner"], entry["probe"].mode)
                row["by_corner"][key] = max(row["by_corner"].get(key, 0.0), entry["share"])
        if capacitor.narrow_only:
            wide = [entry for entry in mine if entry["probe"].mode == "wide"]
            row["wide_c"] = worst(wide, key=lambda entry: entry["capacitance"])
        rows.append(row)
    return rows


def document(rows, cases, corner_list, levels):
    names = [corner["name"] for corner in corner_list]
    over = [row for row in rows if row["worst"]["share"] >= SHARE_LIMIT]
    largest = worst(rows, key=lambda row: row["worst"]["share"])
    out = ["# MOS capacitors", ""]
    out += [f"This file is generated by docalf/moscap.py (`make moscaps`, which runs `{COMMAND}`) from "
            f"{netlist_label()}. Sizes are read from the schematic netlists by instance name and biases from an "
            "operating point of the schematic filter at word 32. R and C come from the kit's models, device by "
            "device, and the loss from the distributed line that they make.", ""]
    out += ["Several signal nodes carry MOS gates as capacitors. Each biquad node and the RC node has a "
            "narrow-mode gate, whose channel forms only while en is low and which restores the channel "
            "capacitance that half B loses in narrow mode. Biquad 1 and the RC pole carry MOS loads in place of "
            "fixed MIM, so that their share of MOS capacitance follows biquad 2's over the corners. Biquad 2's n1 "
            "carries a replica of the V2I input gate that loads its output, and the testbenches place that "
            "gate on the outputs.", ""]
    out += ["On silicon a gate's channel is a distributed RC line, and with source and drain tied it loses "
            "about (wC)^2 R / 12 at low wRC, R being the channel's end-to-end resistance. The loss adds to "
            "the damping of its node. The design holds each gate to a loss under "
            f"{SHARE_LIMIT * 100:.1f}% of its node's damping at the band edge, which sets its length.", ""]

    out += ["## Method", ""]
    out += ["The kit's BSIM4 cards run quasi-static (acnqsmod, trnqsmod and rgatemod off), so no simulation of "
            "the filter charges a gate through its channel. The loss is therefore worked out for each device "
            "alone, at the same corner models that signoff includes:", ""]
    out += [f"- R from a DC run with source and body at the device's own S/D and body levels and the drain "
            f"{DRAIN_STEP_V * 1e3:g} mV above the source.",
            f"- C from the gate current of an AC run at {CAPACITANCE_HZ / 1e6:g} MHz.",
            "- The loss as the real part of Y = jwC tanh(t)/t with t = sqrt(jwRC)/2, at the -3 dB edge of the "
            f"gate's mode ({EDGE_HZ['wide'] / 1e6:.1f} MHz wide, {EDGE_HZ['narrow'] / 1e6:.1f} MHz narrow).",
            "- The share as that loss over its node's damping per side (table below).", ""]
    out += ["Each gate sits at its node's level from the operating point, and its source and drain at their own "
            "net (vss, en or vddf). A narrow-mode gate has a channel only in narrow mode, so it is judged there, "
            "and its wide-mode capacitance (overlap and depletion) is given beside it. The MOS loads and the "
            "V2I gates are judged in both modes, and wide mode binds. The p and n sides of every capacitor are "
            "the same device, so one row stands for both, and the worse side is shown.", ""]
    out += ["| Node | Damping per side, wide (mS) | Narrow (mS) | From |", "|---|---|---|---|"]
    for stage, label in (("rc", "RC pole"), ("biquad1", "biquad 1 n1 and n2"), ("biquad2", "biquad 2 n1 and n2")):
        out.append(f"| {label} | {DAMPING[stage]['wide'] * 1e3:.3g} | {DAMPING[stage]['narrow'] * 1e3:.3g} | "
                   f"{DAMPING_ORIGIN[stage]} |")
    out += [""]
    out += ["The figures leave out what the distributed line does not hold. C is the whole gate capacitance, "
            "overlap and depletion included, though only the channel part is charged through the channel, so "
            "the loss is overstated somewhat. The line is taken as uniform, with R from a 1 mV DC run. The "
            "resistance of the S/D contacts and wiring is not counted, nor is the gate's own poly resistance, "
            "which the drawn finger width sets.", ""]
    wide_fingers = [row for row in rows if finger_width(row["instance"]) > WIDE_FINGER_UM]
    if wide_fingers:
        kinds = sorted({row["capacitor"].device for row in wide_fingers})
        widest = max(finger_width(row["instance"]) for row in wide_fingers)
        out[-2] += (f" Some gates ({', '.join(kinds)}) are netlisted with fingers up to {widest:g} um wide, "
                    "so they must be drawn as narrower fingers for that to hold.")

    out += ["## Results", ""]
    out += [f"Each row is given at the corner and mode of its largest share among {', '.join(names[:-1])} and "
            f"{names[-1]}.", ""]
    out += ["| Node | Device | Instances | Model | W (um) | L (um) | nf | Corner, mode | Bias (V) | R (ohm) | "
            "C (fF) | Loss (uS) | Share (%) | Wide-mode C (fF) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entry, capacitor, instance = row["worst"], row["capacitor"], row["instance"]
        probe = entry["probe"]
        wide_c = f"{row['wide_c']['capacitance'] * 1e15:.0f}" if "wide_c" in row else "-"
        out.append(
            f"| {capacitor.node} | {capacitor.device} | {', '.join(capacitor.names)} | "
            f"{instance.model.removeprefix('sky130_fd_pr__')} | {size_text(instance.parameters['w'])} | "
            f"{size_text(instance.parameters['l'])} | {size_text(instance.parameters.get('nf', 1))} | "
            f"{entry['corner']}, {probe.mode} | {bias_text(probe)} | {entry['resistance']:.1f} | "
            f"{entry['capacitance'] * 1e15:.0f} | {entry['loss'] * 1e6:.2f} | {entry['share'] * 100:.3f} | "
            f"{wide_c} |")
    out += [""]
    out += ["The narrow-mode gates' wide-mode C is the largest of the three corners. The V2I input gate is the "
            "testbenches' load (docalf/benches/bench.py, the same device in every deck under bench/).", ""]
    if over:
        out += [f"These rows reach {SHARE_LIMIT * 100:.1f}% of their damping or more:", ""]
        out += [f"- {row['capacitor'].node}, {row['capacitor'].device}: {row['worst']['share'] * 100:.3f}% at "
                f"{row['worst']['corner']}, {row['worst']['probe'].mode} mode." for row in over]
        out += [""]
    else:
        out += [f"Every row stays under {SHARE_LIMIT * 100:.1f}% of its damping at every corner. The largest "
                f"share is {largest['worst']['share'] * 100:.3f}% ({largest['capacitor'].node}, "
                f"{largest['capacitor'].device}, {largest['worst']['corner']}, "
                f"{largest['worst']['probe'].mode} mode).", ""]

    out += ["Share of the damping at each corner, in the mode that binds:", ""]
    out += ["| Node | Device | Mode | " + " | ".join(f"{name} (%)" for name in names) + " |",
            "|---|---|---|" + "---|" * len(names)]
    for row in rows:
        mode = row["worst"]["probe"].mode
        shares = [f"{row['by_corner'][(name, mode)] * 100:.3f}" for name in names]
        out.append(f"| {row['capacitor'].node} | {row['capacitor'].device} | {mode} | " + " | ".join(shares) + " |")
    out += [""]
    out += ["Operating point at word 32 (V):", ""]
    out += ["| Corner | vcm, wide / narrow | vddf, wide / narrow |", "|---|---|---|"]
    for name in names:
        point = levels[name]
        out.append(f"| {name} | {point['wide']['vcm']:.3f} / {point['narrow']['vcm']:.3f} | "
                   f"{point['wide']['xdut.vddf']:.3f} / {point['narrow']['xdut.vddf']:.3f} |")
    out += [""]

    new_cases = [case for tag, case in cases.items() if tag != "old"]
    old = cases["old"]
    out += ["## Segmented channel", ""]
    out += ["We checked the distributed figure once against a gate cut into segments in series, each segment a "
            "quasi-static device of its own, at tt. The remaining gates cannot be cut, because segments of a "
            f"gate {size_text(new_cases[0]['l'] / SEGMENTS)} um long would fall below the kit's 0.15 um minimum "
            f"length. For each device kind at that length, the row with the largest share is taken at its own "
            f"width, bias and band edge, as a gate {SEGMENTS} times as long against {SEGMENTS} segments of the "
            "real length. The gate that the V2I replica and the testbenches' load used before they were "
            f"shortened is checked the same way against {old['segments']} segments at "
            f"{old['frequency_hz'] / 1e6:.1f} MHz, where {old['known_s'] * 1e6:.0f} uS had been measured on it. "
            "Both ends of every channel sit on the S/D source, and the inner nodes have no junctions. Each chain "
            "is run with every segment's body on the substrate or well, as on silicon, and again with each "
            "body on its segment's own source, which leaves out the channel's capacitance to the body.", ""]
    out += ["| Gate | Kind | Segments | f (MHz) | wRC | R, long / chain (ohm) | C, long / chain (fF) | "
            "Line, long gate's R and C (uS) | Line, chain's R and C (uS) | Ideal sections, chain's R and C (uS) | "
            "Chain, bodies on own source (uS) | Chain, bodies on substrate (uS) | Long gate in the model (uS) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in new_cases + [old]:
        omega_rc = 2 * math.pi * case["frequency_hz"] * case["long"]["resistance"] * case["long"]["capacitance"]
        out.append(
            f"| {case['label']} | {case['model'].removeprefix('sky130_fd_pr__')} W {case['w']:g} nf {case['nf']} "
            f"L {case['l']:g} | {case['segments']} of L {case['l'] / case['segments']:.4g} | "
            f"{case['frequency_hz'] / 1e6:.1f} | {omega_rc:.2f} | "
            f"{case['long']['resistance']:.0f} / {case['chain']['resistance']:.0f} | "
            f"{case['long']['capacitance'] * 1e15:.0f} / {case['chain']['capacitance'] * 1e15:.0f} | "
            f"{case['line'] * 1e6:.1f} | {case['chain_line'] * 1e6:.1f} | {case['ladder'] * 1e6:.1f} | "
            f"{case['local']['real'] * 1e6:.1f} | "
            f"{case['chain']['real'] * 1e6:.1f} | {case['long']['real'] * 1e6:.3f} |")
    out += [""]
    everything = new_cases + [old]
    local = [case["local"]["real"] / case["ladder"] for case in everything]
    substrate = [case["chain"]["real"] / case["chain_line"] for case in everything]
    resistance = [case["chain"]["resistance"] / case["long"]["resistance"] for case in everything]
    capacitance = [case["chain"]["capacitance"] / case["long"]["capacitance"] - 1 for case in everything]
    model_real = max(case["long"]["real"] / case["line"] for case in everything)
    out += [f"- With the bodies on their own sources, the chains give {min(local):.2f} to {max(local):.2f} times "
            "what ideal sections of their own R and C give, so the segmented devices behave as the line that "
            "the table assumes.",
            f"- With the bodies on the substrate, the chains give {min(substrate):.2f} to {max(substrate):.2f} "
            "times the line figure from their own R and C. The channel's depletion capacitance to the body "
            "holds the inner nodes nearer AC ground, which matters most where wRC is large. The line figure "
            "leaves that capacitance out, so it overstates the loss. Both agree in the limit of small wRC, and "
            f"the table's own gates, 1/{SEGMENTS} as long as the first gates here, run at 1/{SEGMENTS ** 2} "
            "of their wRC.",
            f"- A chain of short segments does not keep the long gate's channel resistance. The kit's models "
            f"differ with length, and the chains' R comes out {min(resistance):.2f} to {max(resistance):.2f} "
            "times the long gates' own. Against the line figure from the long gate's R and C, a chain therefore "
            "reads high or low with its R.",
            f"- Each segment adds its own overlap capacitance at an inner node, so the chains hold "
            f"{min(capacitance) * 100:.1f}% to {max(capacitance) * 100:.1f}% more capacitance than the long "
            "gates, which overstates a chain's loss somewhat.",
            f"- The old V2I gate's line figure is {old['line'] * 1e6:.0f} uS and its chain gives "
            f"{old['chain']['real'] * 1e6:.0f} uS with the bodies on the substrate, against the "
            f"{old['known_s'] * 1e6:.0f} uS measured before. The chain does not reproduce that figure, and the "
            f"line figure comes within {abs(old['line'] / old['known_s'] - 1) * 100:.0f}% of it.",
            f"- The long gates alone show a real part of at most {model_real * 100:.1f}% of their line figure "
            "in the model, so the model leaves the channel's loss out.", ""]
    return "\n".join(out)


# COMMAND

def read_design(capacitors):
    instances = {capacitor: read_capacitor(capacitor) for capacitor in capacitors}
    bench_load = next(capacitor for capacitor in capacitors if capacitor.source == "bench")
    check_bench_loads(instances[bench_load][0])
    subckts = library()
    top = bench_top_lines()
    nets = {}
    for capacitor in capacitors:
        for instance in instances[capacitor]:
            nets[(capacitor, instance.name)] = tuple(flat_net(net, capacitor.path, subckts, top)
                                                     for net in instance.nodes)
    return instances, nets


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "moscap", help="run folder")
    parser.add_argument("--doc", type=Path, help="write the generated document here")
    options = parser.parse_args(arguments)
    try:
        corner_list = corners()
        instances, nets = read_design(CAPACITORS)
        results, levels = [], {}
        for corner in corner_list:
            found, levels[corner["name"]] = measure_corner(corner, options.out, CAPACITORS, instances, nets)
            results += found
        rows = table_rows(CAPACITORS, results)
        typical = next(corner for corner in corner_list if corner["name"] == "tt")
        cases = segmented_check(typical, options.out, results, levels["tt"])
    except (NetlistError, MeasurementError, bench.SimulationError, FileNotFoundError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        entry = row["worst"]
        print(f"{row['capacitor'].node:22} {row['capacitor'].device:18} share {entry['share'] * 100:6.3f}% "
              f"at {entry['corner']}, {entry['probe'].mode} (R {entry['resistance']:.1f} ohm, "
              f"C {entry['capacitance'] * 1e15:.0f} fF, loss {entry['loss'] * 1e6:.2f} uS)")
    for case in cases.values():
        print(f"segments {case['label']}: chain {case['chain']['real'] * 1e6:.2f} uS, line "
              f"{case['line'] * 1e6:.2f} uS at {case['frequency_hz'] / 1e6:.1f} MHz")
    if options.doc:
        options.doc.write_text(document(rows, cases, corner_list, levels))
    return 0


if __name__ == "__main__":
    sys.exit(main())
