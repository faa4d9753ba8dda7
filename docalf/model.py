"""Model of the filter's errors and noise, built from the block figures of one corner."""

from dataclasses import dataclass, field

import numpy as np
from scipy import optimize
from scipy.integrate import trapezoid

from docalf import measure

BOLTZMANN = 1.380649e-23
WORDS = np.arange(64)
BITS = 6
NODES = ["rc", "a1", "a2", "b1", "b2"]  # RC pole, biquad 1 n1 and n2, biquad 2 n1 and n2 (the output)
OUTPUT = NODES.index("b2")
BLOCK_OF_NODE = {"rc": "rc pole", "a1": "biquad 1", "a2": "biquad 1", "b1": "biquad 2", "b2": "biquad 2"}

# cell position: biquad, input node, output node, sign (gm4's outputs are crossed)
POSITIONS = {
    "gm1_one": ("one", "rc", "a1", 1),
    "gm2_one": ("one", "a1", "a1", -1),
    "gm3_one": ("one", "a1", "a2", 1),
    "gm4_one": ("one", "a2", "a1", -1),
    "gm1_two": ("two", "a2", "b1", 1),
    "gm2_two": ("two", "b1", "b1", -1),
    "gm3_two": ("two", "b1", "b2", 1),
    "gm4_two": ("two", "b2", "b1", -1),
}
SETTINGS = {
    "wide": {"target": measure.WIDE_TARGET_HZ, "band": measure.WIDE_BAND_HZ, "stopband": 600e6},
    "narrow": {"target": measure.NARROW_TARGET_HZ, "band": measure.NARROW_BAND_HZ, "stopband": 300e6},
}
ARRAY_MODE = "wide"  # the mode whose nodes the bench reads at both directions of every bit
POINTS_PER_DECADE = 200
START_HZ = 1e6
# The cells run apart from the filter at vcm and on the measured rail, so their conductance can exceed a
# node's by a few percent where the node has no passive part. Such a remainder is taken as zero.
BIAS_TOLERANCE = 0.1


class ModelError(ValueError):
    """Block figures that are missing, garbled or do not describe a filter."""


def sweep(mode):
    """The trim bench's frequency grid in one mode."""
    stop = 2.5 * SETTINGS[mode]["target"]
    count = int(round(POINTS_PER_DECADE * np.log10(stop / START_HZ))) + 1
    return np.logspace(np.log10(START_HZ), np.log10(stop), count)


def bits_of(word):
    return np.array([(word >> bit) & 1 for bit in range(BITS)])


# CELLS

@dataclass
class Cell:
    """A Nauta cell from its differential y-parameters against frequency, per side."""
    frequency: np.ndarray
    y11: np.ndarray
    y12: np.ndarray
    y21: np.ndarray
    y22: np.ndarray
    noise_frequency: np.ndarray = None
    noise: np.ndarray = None  # A^2/Hz of the short-circuit output current, p minus n

    def y(self, name, frequency):
        values = getattr(self, name)
        log = np.log(self.frequency)
        at = np.log(frequency)
        return np.interp(at, log, values.real) + 1j * np.interp(at, log, values.imag)

    @property
    def gm(self):
        """Transconductance at the lowest frequency; y21 is -gm for an inverting half."""
        return -self.y21[0].real

    @property
    def output_conductance(self):
        """Drains of every inverter on the output, from y22 less the loads' gm."""
        return self.y22[0].real - self.load_conductance

    load_conductance = 0.0  # set from the sizes: (diode - cross) times the unit's gm

    def delay(self, frequency):
        """Excess phase of gm as a delay, read at one frequency."""
        phase = np.angle(-self.y("y21", frequency))
        return -phase / (2 * np.pi * frequency)

    def current_noise(self, frequency):
        if self.noise is None:
            raise ModelError("a cell has no noise figure")
        return np.interp(np.log(frequency), np.log(self.noise_frequency), self.noise)


def unit_split(cell, sizes):
    """gm of one unit from the main inverters, and with it the diode-minus-cross conductance."""
    unit_gm = cell.gm / sizes["main"]
    cell.load_conductance = (sizes["diode"] - sizes["cross"]) * unit_gm
    return cell


# NODES AND ARRAYS

@dataclass
class NodeFigures:
    """An integrating node's admittance, per side, with every neighbour held."""
    conductance: float   # S at the low frequency
    capacitance: float   # F at the reference frequency
    loss: float          # S added at the reference frequency (switches and wiring in series with C)
    reference_hz: float

    def admittance(self, frequency):
        omega = 2 * np.pi * frequency
        return (self.conductance + 1j * omega * self.capacitance
                + self.loss * (frequency / self.reference_hz) ** 2)


def node_figures(low, high, low_hz, reference_hz):
    """From the admittance measured at a low frequency and at the reference frequency."""
    capacitance = high.imag / (2 * np.pi * reference_hz)
    return NodeFigures(low.real, capacitance, high.real - low.real, reference_hz)


def array_words():
    """Word 0, each bit alone, word 63 and each bit alone off: every bit in both directions."""
    return [0] + [1 << bit for bit in range(BITS)] + [63] + [63 - (1 << bit) for bit in range(BITS)]


@dataclass
class Array:
    """A quantity set by the capacitor array, against the word.

    Each bit adds its own step from word 0. Between two bits a coupling of a_j a_k
    takes that much back when both are on, as the floating bottom plates of off bits
    couple to their neighbours. The six couplings are fitted to the steps that each
    bit gives from word 63, so words 0 and 2^k are met exactly and words 63 - 2^k
    closely.
    """
    base: float
    steps: np.ndarray
    coupling: np.ndarray

    @classmethod
    def fit(cls, measured):
        missing = set(array_words()) - set(measured)
        if missing:
            raise ModelError(f"no array figure at words {sorted(missing)}")
        base = measured[0]
        steps = np.array([measured[1 << bit] - base for bit in range(BITS)])
        down = np.array([measured[63] - measured[63 - (1 << bit)] for bit in range(BITS)])
        span = max(np.abs(steps).max(), abs(measured[63] - base))
        if span == 0:
            return cls(base, steps, np.zeros(BITS))
        excess = (steps - down) / span
        total = (steps.sum() - (measured[63] - base)) / span

        def residual(coupling):
            others = coupling.sum() - coupling
            pairs = (coupling.sum() ** 2 - np.sum(coupling ** 2)) / 2
            return np.append(excess - coupling * others, total - pairs)

        start = np.sign(excess) * np.sqrt(np.abs(excess) / BITS)
        solution = optimize.least_squares(residual, start)
        if not solution.success:
            raise ModelError(f"the array's couplings do not fit: {solution.message}")
        return cls(base, steps, solution.x * np.sqrt(span))

    def value(self, word):
        bits = bits_of(word)
        coupled = bits @ self.coupling
        return self.base + bits @ self.steps - (coupled ** 2 - bits @ self.coupling ** 2) / 2


def monotonic_steps(capacitance):
    """Capacitance step from each word to the next; a negative one breaks the trim."""
    return np.diff(np.asarray(capacitance, dtype=float))


# THE FILTER

@dataclass
class Filter:
    """The RC pole and two biquads at one corner and mode."""
    mode: str
    source_conductance: float                 # 1/R of the pole, with the DAC's source, per side
    nodes: dict                               # node name -> {word: NodeFigures}
    cells: dict                               # position -> Cell
    temperature_k: float = 300.15
    extra_capacitance: dict = field(default_factory=dict)  # node name -> F, for sensitivities
    extra_conductance: dict = field(default_factory=dict)  # node name -> S, for sensitivities
    scale: dict = field(default_factory=dict)              # position -> factor on gm, for sensitivities

    def __post_init__(self):
        self.arrays = {}
        for name, table in self.nodes.items():
            self.arrays[name] = tuple(
                Array.fit({word: getattr(figures, quantity) for word, figures in table.items()})
                for quantity in ("conductance", "capacitance", "loss"))

    def node(self, name, word):
        conductance, capacitance, loss = self.arrays[name]
        reference = next(iter(self.nodes[name].values())).reference_hz
        figures = NodeFigures(conductance.value(word), capacitance.value(word), loss.value(word), reference)
        capacitance = self.extra_capacitance.get(name, 0.0)
        conductance = self.extra_conductance.get(name, 0.0)
        if capacitance or conductance:
            figures = NodeFigures(figures.conductance + conductance, figures.capacitance + capacitance,
                                  figures.loss, figures.reference_hz)
        return figures

    def matrix(self, word, frequency):
        """Nodal admittance matrix, one 5 x 5 per frequency.

        Each node carries its own admittance with its neighbours held, G + jwC + loss.
        A cell adds its forward y21 from input to output and its reverse y12 back,
        with the sign of its output wiring. gm2's terms sit in n1's own admittance.
        """
        frequency = np.atleast_1d(frequency)
        matrix = np.zeros((frequency.size, len(NODES), len(NODES)), dtype=complex)
        for index, name in enumerate(NODES):
            matrix[:, index, index] = self.node(name, word).admittance(frequency)
        for position, (_, source, output, sign) in POSITIONS.items():
            if source == output:
                continue
            cell = self.cells[position]
            factor = self.scale.get(position, 1.0)
            row, column = NODES.index(output), NODES.index(source)
            matrix[:, row, column] += sign * factor * cell.y("y21", frequency)
            matrix[:, column, row] += sign * cell.y("y12", frequency)
        return matrix

    def response(self, word, frequency):
        """Output over the DAC's open-circuit voltage, both differential."""
        drive = np.zeros((np.size(frequency), len(NODES)), dtype=complex)
        drive[:, 0] = self.source_conductance
        voltages = np.linalg.solve(self.matrix(word, frequency), drive[..., None])[..., 0]
        return voltages[:, OUTPUT]

    def gain(self, word, frequency):
        return measure.gain_db(self.response(word, frequency))

    def edges(self, frequency=None):
        frequency = sweep(self.mode) if frequency is None else frequency
        return np.array([measure.cutoff(frequency, self.gain(word, frequency)) for word in WORDS])

    def best(self):
        return measure.best_word(self.edges(), SETTINGS[self.mode]["target"])

    def figures(self, word):
        """Cutoff, ripple and attenuation at one word, as the trim bench reads them."""
        frequency = sweep(self.mode)
        gain = self.gain(word, frequency)
        settings = SETTINGS[self.mode]
        return {
            "cutoff": measure.cutoff(frequency, gain),
            "ripple": measure.ripple(frequency, gain, settings["band"]),
            "attenuation": measure.attenuation(frequency, gain, settings["stopband"]),
        }

    # NOISE

    def node_noise(self, word, frequency):
        """Current noise at each node, A^2/Hz of p minus n, by block.

        Cells give their own short-circuit noise. The rest of a node's conductance is
        passive (resistors, switches, wiring), and a passive admittance Y per side
        gives 8kT Re(Y) between p and n.
        """
        frequency = np.atleast_1d(frequency)
        thermal = 8 * BOLTZMANN * self.temperature_k
        cells = np.zeros((frequency.size, len(NODES)))
        passive = np.zeros((frequency.size, len(NODES)))
        for index, name in enumerate(NODES):
            conductance = self.node(name, word).admittance(frequency).real
            for position, (_, source, output, sign) in POSITIONS.items():
                cell = self.cells[position]
                if output == name:
                    cells[:, index] += cell.current_noise(frequency)
                    conductance -= cell.y("y22", frequency).real
                if source == name:
                    conductance -= cell.y("y11", frequency).real
                if source == output == name:
                    conductance -= sign * (cell.y("y21", frequency) + cell.y("y12", frequency)).real
            total = np.abs(self.node(name, word).conductance)
            if np.any(conductance < -BIAS_TOLERANCE * total):
                raise ModelError(f"node {name}'s cells take more conductance than the node has, so their "
                                 "figures do not describe it")
            passive[:, index] = thermal * np.clip(conductance, 0, None)
        return cells, passive

    def output_noise(self, word, frequency):
        """Output noise density in V/sqrt(Hz), and each node's share of its power."""
        frequency = np.atleast_1d(frequency)
        transfer = np.linalg.inv(self.matrix(word, frequency))[:, OUTPUT, :]
        cells, passive = self.node_noise(word, frequency)
        power = np.abs(transfer) ** 2 * (cells + passive)
        return np.sqrt(power.sum(axis=1)), power


def integrated_noise(filter_, word, low_hz=1e6, high_hz=measure.WIDE_BAND_HZ, points=527):
    frequency = np.linspace(low_hz, high_hz, points)
    density, _ = filter_.output_noise(word, frequency)
    return measure.integrated_noise(frequency, density, low_hz, high_hz)


def noise_shares(filter_, word, low_hz=1e6, high_hz=measure.WIDE_BAND_HZ, points=527):
    """Each block's share of the output noise power, cells and passives apart."""
    frequency = np.linspace(low_hz, high_hz, points)
    transfer = np.linalg.inv(filter_.matrix(word, frequency))[:, OUTPUT, :]
    cells, passive = filter_.node_noise(word, frequency)
    gain = np.abs(transfer) ** 2
    shares = {}
    for kind, density in (("cells", cells), ("passives", passive)):
        power = gain * density
        integral = trapezoid(power, frequency, axis=0)
        for index, name in enumerate(NODES):
            key = f"{BLOCK_OF_NODE[name]} {kind}"
            shares[key] = shares.get(key, 0.0) + integral[index]
    total = sum(shares.values())
    return {key: value / total for key, value in shares.items()}


# BUILDING FROM THE BENCH'S RECORD

def complex_array(pairs):
    array = np.asarray(pairs, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2:
        raise ModelError("a complex figure is not a list of real and imaginary pairs")
    return array[:, 0] + 1j * array[:, 1]


def read_nodes(table):
    low_hz, reference_hz = table["frequency"]
    nodes = {name: {} for name in NODES}
    conductances = []
    for word_text, values in table["words"].items():
        word = int(word_text)
        for name in NODES:
            low, high = complex_array(values[name])
            nodes[name][word] = node_figures(low, high, low_hz, reference_hz)
        conductances.append(values["source"])
    return nodes, conductances


def shifted_array(array_nodes, ends):
    """A mode measured at words 0 and 63 only: the array mode's nodes, shifted by what the mode changes.

    The arrays and their switches are the same in both modes, so only the cells' share of each node
    moves with the mode. That share is taken at words 0 and 63 and blended linearly over the word.
    The loss moves to the mode's reference frequency as the square of frequency.
    """
    if {0, 63} - set(ends["rc"]):
        raise ModelError("a mode without the whole array needs its nodes at words 0 and 63")
    nodes = {}
    for name in NODES:
        reference = ends[name][0].reference_hz
        scale = (reference / array_nodes[name][0].reference_hz) ** 2

        def moved(figures):
            return NodeFigures(figures.conductance, figures.capacitance, figures.loss * scale, reference)

        shift = {word: [getattr(ends[name][word], key) - getattr(moved(array_nodes[name][word]), key)
                        for key in ("conductance", "capacitance", "loss")] for word in (0, 63)}
        nodes[name] = {}
        for word, figures in array_nodes[name].items():
            base = moved(figures)
            blend = word / 63
            change = [(1 - blend) * low + blend * high for low, high in zip(shift[0], shift[63])]
            nodes[name][word] = NodeFigures(base.conductance + change[0], base.capacitance + change[1],
                                            base.loss + change[2], reference)
    return nodes


def build(record, mode):
    """A Filter in one mode from the model bench's record (model.json)."""
    try:
        cells = {}
        for position in POSITIONS:
            name = record["positions"][position]
            entry = record["cells"][name]
            data = entry["modes"][mode]
            cell = Cell(np.asarray(data["frequency"], dtype=float),
                        *(complex_array(data[key]) for key in ("y11", "y12", "y21", "y22")))
            if "noise" in data:
                cell.noise_frequency = np.asarray(data["noise_frequency"], dtype=float)
                cell.noise = np.asarray(data["noise"], dtype=float)
            cells[position] = unit_split(cell, entry["sizes"])
        nodes, conductances = read_nodes(record["nodes"][mode])
        if ARRAY_MODE != mode and set(array_words()) - set(nodes["rc"]):
            array_nodes, _ = read_nodes(record["nodes"][ARRAY_MODE])
            nodes = shifted_array(array_nodes, nodes)
        temperature = float(record["temperature_c"]) + 273.15
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the model record is incomplete or garbled: {error!r}") from None
    missing = set(array_words()) - set(nodes["rc"])
    if missing:
        raise ModelError(f"the record has no node figures at words {sorted(missing)}")
    source = float(np.mean(conductances))
    if source <= 0 or not np.all(np.isfinite([cell.gm for cell in cells.values()])):
        raise ModelError("the record holds a non-positive source conductance or a non-finite gm")
    return Filter(mode, source, nodes, cells, temperature)
