import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from docalf.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "docalf.sp"
TRIM_PINS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
MID_WORD = 32

# V2I input gate: W 200 um, L 0.15 um on 20 fingers gives 250 fF at vcm (tt), and its width scales the load
V2I_FF = 250.0
V2I_WIDTH_UM = 200.0

VDDF_RANGE = (0.9, 1.6)
VCM_RANGE = (0.4, 0.9)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    """ngspice failed, left a vector out, or settled on a wrong operating point."""


class Environment:
    """The corner that signoff asks for, taken from its variables."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.v2i_ff = float(os.environ.get("SIGNOFF_V2I_FF", V2I_FF))
        for path in (self.header, self.netlist, TOP):
            if not path.is_file():
                raise SimulationError(f"there is no file {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)


def word_bits(word):
    if not 0 <= word < 64:
        raise ValueError(f"trim word {word} is outside 0 to 63")
    return [(word >> (5 - index)) & 1 for index in range(6)]


# BENCH CIRCUIT

def load_width(farads_ff):
    if not 100 <= farads_ff <= 500:
        raise SimulationError(f"a V2I load of {farads_ff:g} fF is outside 100 to 500 fF")
    return V2I_WIDTH_UM * farads_ff / V2I_FF


def circuit(environment, dac, supply="dc {vdd}", narrow=0, word=MID_WORD):
    """The filter between the DAC source and its loads, as deck lines.

    dac holds the source lines that drive dacp and dacn from the filter's own vcm.
    """
    lines = [
        f".include {environment.header}",
        f".include {environment.netlist}",
        f".include {TOP}",
        "",
        "* SUPPLY",
        f"vdd vdd 0 {supply}",
        "",
        "* DAC, 50 OHM PER SIDE OF RES_HIGH_PO",
        *dac,
        *instance(environment)[:2],
        "",
        *pin_lines(environment, narrow, word),
        "",
        *instance(environment)[2:],
    ]
    return "\n".join(lines) + "\n"


def pin_lines(environment, narrow=0, word=MID_WORD):
    lines = ["* MODE AND WORD", f"vnarrow narrow 0 dc {'{vdd}' if narrow else 0}"]
    for pin, bit in zip(TRIM_PINS, word_bits(word)):
        lines.append(f"v{pin} {pin} 0 dc {'{vdd}' if bit else 0}")
    return lines


def instance(environment, suffix=""):
    """DAC source resistors, the filter and its V2I loads; every net but the pins takes the suffix."""
    s = suffix
    width = load_width(environment.v2i_ff)
    junction = f"ad={0.145 * width * 1.05:.4g} as={0.145 * width * 1.05:.4g} pd={width * 1.05 + 0.58:.4g} " \
        f"ps={width * 1.05 + 0.58:.4g}"   # 20 fingers
    return [
        f"xsourcep{s} dacp{s} inp{s} 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15",
        f"xsourcen{s} dacn{s} inn{s} 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15",
        f"xdut{s} inp{s} inn{s} outp{s} outn{s} vcm{s} narrow " + " ".join(TRIM_PINS) + " vdd 0 docalf",
        "",
        "* V2I INPUT LOAD, NFET GATE AT VCM",
        f"xloadp{s} 0 outp{s} 0 0 sky130_fd_pr__nfet_01v8 w={width:.4g} l=0.15 nf=20 {junction}",
        f"xloadn{s} 0 outn{s} 0 0 sky130_fd_pr__nfet_01v8 w={width:.4g} l=0.15 nf=20 {junction}",
    ]


AC_DAC = ["vdacp dacp vcm dc 0 ac 0.5", "vdacn dacn vcm dc 0 ac 0.5 180"]


# RUNNING NGSPICE

def run(environment, name, text, timeout=1800):
    """Write a deck into the run folder and run ngspice on it in batch mode."""
    deck = environment.folder / f"{name}.sp"
    deck.write_text(text)
    log = environment.folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=environment.folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)
              or re.search(r"timestep too small|iteration limit|no convergence", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        shown = "\n".join(errors[:5]) or f"exit status {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed, see {log}\n{shown}")
    return output


def read_columns(environment, file_name, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = environment.folder / file_name
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    header = lines[0].split()
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path} is garbled") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise SimulationError(f"{path} has rows unlike its header")
    columns = []
    for name in names:
        if name not in header:
            raise SimulationError(f"{path} has no vector {name}")
        columns.append(table[:, header.index(name)])
    return columns


def operating_points(output):
    """vddf and vcm from the echo lines 'op LABEL VDDF VCM' of a run."""
    points = {}
    for match in re.finditer(r"^op (\S+) (\S+) (\S+)\s*$", output, re.MULTILINE):
        points[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return points


def check_operating_point(label, vddf, vcm):
    if not VDDF_RANGE[0] <= vddf <= VDDF_RANGE[1]:
        raise SimulationError(f"{label}: vddf is {vddf:.3f} V, outside {VDDF_RANGE[0]} to {VDDF_RANGE[1]} V")
    if not VCM_RANGE[0] <= vcm <= VCM_RANGE[1]:
        raise SimulationError(f"{label}: vcm is {vcm:.3f} V, outside {VCM_RANGE[0]} to {VCM_RANGE[1]} V")


def operating_point_lines(label):
    return [
        "op",
        "let opvddf = v(xdut.vddf)",
        "let opvcm = v(vcm)",
        f'echo "op {label} $&opvddf $&opvcm"',
    ]


def control(lines):
    body = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines
    return ".control\n" + "\n".join(body) + "\n.endc\n"


# FIGURES

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure_corner):
    """Run a bench and turn its failures into a message and a non-zero exit."""
    try:
        environment = Environment()
        figures = measure_corner(environment)
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures)
