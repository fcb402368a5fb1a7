# ----------------------------------------------------------------------------
# noise.py    noise of the derivative output from the tables
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from awagm import design, operating, tables

# ----------------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------------

BAND            = (1e3, 1e6)      # Hz, as the noise bench integrates
POINTS_A_DECADE = 100
FIXED           = ("VDD", "VSS", "VREF1", "VREF2", "VN", "VP")
OUTPUTS         = ("VOUT1", "VOUT2")

# Flicker falls as 1/f**ef, with the ef of each flavour's model cards, the
# same in every bin and corner. The tables hold its density at 1 Hz only.
FLICKER_EXPONENT = {
    "nfet_01v8":     0.84,
    "nfet_01v8_lvt": 1.2,
    "pfet_01v8":     1.0,
    "pfet_01v8_lvt": 0.88,
}

# device        group
GROUPS = {
    "bias":       "bias",
    "tail":       "tail",
    "input":      "pair",
    "reference":  "pair",
    "load":       "loads",
    "load_ref":   "loads",
    "half":       "legs",
    "full":       "legs",
    "rab_n":      "R_AB",
    "rab_p":      "R_AB",
}


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Source:
    """One noise current and its path to VOUT1 - VOUT2."""
    name: str
    group: str
    thermal: float      # A^2/Hz
    flicker: float      # A^2/Hz at 1 Hz
    exponent: float     # of f in the flicker density
    gains: tuple        # A/A, to the currents into the loads of VOUT1 and VOUT2
    frequencies: np.ndarray  # Hz
    transfer: np.ndarray     # V/A, to VOUT1 - VOUT2 at each frequency

    def density(self):
        """Density of VOUT1 - VOUT2 at each frequency, V^2/Hz."""
        return np.abs(self.transfer) ** 2 * (self.thermal + self.flicker / self.frequencies ** self.exponent)

    @property
    def variance(self):
        return float(np.trapezoid(self.density() * self.frequencies, np.log(self.frequencies)))


@dataclass(frozen=True)
class Prediction:
    cell: operating.Cell
    slope: float        # V, n*UT of the pair
    step: float         # d, in units of n*UT
    r_ab: float         # ohm
    swing: float        # V, full output current times the load
    sources: tuple

    @property
    def iin(self):
        return self.cell.iin

    @property
    def d_peak(self):
        return self.swing / 2 * math.tanh(self.step / 4)

    @property
    def variance(self):
        return sum(source.variance for source in self.sources)

    @property
    def rms(self):
        return math.sqrt(self.variance)

    @property
    def snr_db(self):
        return 20 * math.log10(self.d_peak / self.rms)

    def density(self):
        return sum(source.density() for source in self.sources)

    def group(self, name):
        """Variance of one group of sources, in V^2."""
        found = [source.variance for source in self.sources if source.group == name]
        if not found:
            raise NoiseError(f"no noise source in group {name!r}")
        return sum(found)


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------


def group_of(name):
    return GROUPS[name.split("_", 1)[1] if name[:1] == "s" and name[1:2].isdigit() else name]


def frequencies(band=BAND):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * POINTS_A_DECADE)) + 1)


def transimpedances(neuron, cell, frequency, capacitance=None):
    """Node voltages for a unit noise current of each source, a column each."""
    nets = {device.name: device for device in neuron.devices}
    missing = [name for name in ("rab_n", "rab_p") if name not in cell.points]
    if missing:
        raise NoiseError(f"the cell was solved without {', '.join(missing)}; give it a gain setting")
    transistors = list(cell.points)
    nodes = sorted({getattr(nets[name], terminal) for name in transistors
                    for terminal in ("drain", "gate", "source", "body")} - set(FIXED))
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

    # channel current, drain to source, gm*vgs + gmb*vbs + gds*vds for both types
    for name in transistors:
        device, entry = nets[name], cell.points[name]
        slopes = ((device.gate, entry.gm), (device.body, entry.gmb), (device.drain, entry.gds),
                  (device.source, -(entry.gm + entry.gmb + entry.gds)))
        for row, sign in ((device.drain, 1), (device.source, -1)):
            for column, slope in slopes:
                if row in index and column in index:
                    matrix[index[row], index[column]] += sign * slope

    # load resistors
    for resistor in neuron.resistors:
        ends = [index[net] for net in (resistor.first, resistor.second) if net in index]
        for row in ends:
            for column in ends:
                matrix[row, column] += (1 if row == column else -1) / cell.load

    # output capacitance
    if capacitance:
        for output in OUTPUTS:
            matrix[index[output], index[output]] += 2j * math.pi * frequency * capacitance

    # unit sources, each channel's from drain to source
    ends = [(nets[name].drain, nets[name].source) for name in transistors]
    ends += [(resistor.first, resistor.second) for resistor in neuron.resistors]
    currents = np.zeros((len(nodes), len(ends)))
    for column, (start, end) in enumerate(ends):
        if start in index:
            currents[index[start], column] -= 1
        if end in index:
            currents[index[end], column] += 1
    names = transistors + [resistor.name for resistor in neuron.resistors]
    return names, index, np.linalg.solve(matrix, currents)


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------


def peak_input(neuron, corner, load, root=tables.TABLES):
    """V_B at the peak of the centred difference, VREF2, and n*UT."""
    slope = operating.pair_slope(neuron, corner, load, root)
    return neuron.vref2, slope


def predict(neuron, corner, load, setting, capacitance=None, band=BAND, root=tables.TABLES):
    """Noise of VOUT1 - VOUT2 over the band at the input of the derivative peak."""
    vb, slope = peak_input(neuron, corner, load, root)
    cell = operating.solve(neuron, corner, vb, load, setting, root)
    grid = frequencies(band)
    kelvin = cell.temperature + 273.15

    # Without a capacitance the outputs have no pole, and one solve at low
    # frequency serves the whole band.
    names, index, low = transimpedances(neuron, cell, 0.0)
    if capacitance:
        voltages = np.stack([transimpedances(neuron, cell, frequency, capacitance)[2] for frequency in grid])
    else:
        voltages = np.broadcast_to(low, (len(grid),) + low.shape)
    difference = voltages[:, index["VOUT1"], :] - voltages[:, index["VOUT2"], :]

    # gains to each output's current, into its load and its legs' gds
    outputs = []
    for output in OUTPUTS:
        legs = [f"s{stage}_{name}" for stage, name, _, drain in design.LEGS if drain == output]
        conductance = 1 / cell.load + sum(cell.points[leg].gds for leg in legs)
        outputs.append(low[index[output], :].real * conductance)

    # The output legs copy the input branch alone, so a tail's noise reaches
    # them with that branch's share, near a half here. The bias diode and
    # R_AB drive both stages, which are taken without mismatch.
    sources = []
    for column, name in enumerate(names):
        if name in cell.points:
            entry = cell.points[name]
            densities = (group_of(name), entry.thermal, entry.flicker, FLICKER_EXPONENT[entry.flavour])
        else:
            densities = ("resistors", 4 * tables.BOLTZMANN * kelvin / cell.load, 0.0, 1.0)
        gains = tuple(float(output[column]) for output in outputs)
        sources.append(Source(name, *densities, gains, grid, difference[:, column]))

    # swing of VOUT2, with stage 2's whole tail current in its input branch
    swing = operating.full_output(neuron, cell, root) * cell.load
    r_ab = 1 / (cell.points["rab_n"].gds + cell.points["rab_p"].gds)
    return Prediction(cell, slope, neuron.step, r_ab, swing, tuple(sources))
