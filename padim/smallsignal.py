"""Small-signal node equations of a sized circuit from its devices' table points

Each device enters with gm, gds and gmb, with its intrinsic charge derivatives dQi/dVj between
gate, drain and source as the tables hold them (the bulk held at a rail), with its gate-drain and
gate-source overlaps and with its drain and source junctions. The drain-gate trans-capacitance CDG
is not CGD: in saturation the channel charge that the drain takes moves with the gate but hardly
the other way. The overlaps are not in the kit's intrinsic derivatives; the admittances of one
finger in an AC run equal the sum of both.
"""

import math

import numpy as np
from scipy.optimize import brentq


class NetworkError(RuntimeError):
    pass


class Network:
    """A linear network of node voltages; ground holds every rail and every driven DC node"""

    def __init__(self, nodes, grounds):
        self.nodes = [node for node in nodes if node not in grounds]
        self.index = {node: position for position, node in enumerate(self.nodes)}
        self.grounds = set(grounds)
        size = len(self.nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.driven = None

    def _where(self, node):
        if node in self.index:
            return self.index[node]
        if node in self.grounds:
            return None
        raise NetworkError(f"node {node} is neither in the network nor held")

    def _stamp(self, matrix, row, column, value):
        row, column = self._where(row), self._where(column)
        if row is not None and column is not None:
            matrix[row, column] += value

    def admittance(self, a, b, conductance=0.0, capacitance=0.0):
        """A resistor or capacitor between two nodes"""
        for matrix, value in ((self.g, conductance), (self.c, capacitance)):
            if value:
                self._stamp(matrix, a, a, value)
                self._stamp(matrix, b, b, value)
                self._stamp(matrix, a, b, -value)
                self._stamp(matrix, b, a, -value)

    def device(self, drain, gate, source, point, bulk=None):
        """A transistor; point holds magnitudes and the signed charge derivatives

        The drain takes gm (vg - vs) + gds (vd - vs) + gmb (vb - vs), the same for either polarity
        in these magnitudes, and the source gives it back. The bulk sits at a rail unless a node is
        given, such as the source of a device in a well of its own; the junctions then go to it.
        """
        gm, gds, gmb = point["GM"], point["GDS"], point["GMB"]
        for row, sign in ((drain, 1.0), (source, -1.0)):
            self._stamp(self.g, row, gate, sign * gm)
            self._stamp(self.g, row, drain, sign * gds)
            self._stamp(self.g, row, source, -sign * (gm + gds + gmb))
            if bulk is not None:
                self._stamp(self.g, row, bulk, sign * gmb)
        junction_d, junction_s = (point["CJD"], point["CJS"]) if bulk is None else (0.0, 0.0)
        if bulk is not None:
            self.admittance(drain, bulk, capacitance=point["CJD"])
            self.admittance(source, bulk, capacitance=point["CJS"])

        # Charges: the kit's CGS and CGD are kept as magnitudes of negative derivatives
        charges = {
            gate: {gate: point["CGG"], drain: -point["CGD"], source: -point["CGS"]},
            drain: {gate: point["CDG"], drain: point["CDD"] + junction_d, source: point["CDS"]},
            source: {gate: point["CSG"], drain: point["CSD"], source: point["CSS"] + junction_s},
        }
        for row, columns in charges.items():
            for column, value in columns.items():
                self._stamp(self.c, row, column, value)
        self.admittance(gate, drain, capacitance=point["CGDO"])
        self.admittance(gate, source, capacitance=point["CGSO"])

    def drive(self, node):
        """The node that an AC source of 1 V drives"""
        if node not in self.index:
            raise NetworkError(f"node {node} is not in the network")
        self.driven = node

    def response(self, frequencies, node):
        """The complex voltage at a node for each frequency, with the driven node at 1 V"""
        if self.driven is None:
            raise NetworkError("no node is driven")
        keep = [position for position, name in enumerate(self.nodes) if name != self.driven]
        source = self.index[self.driven]
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)[:, None, None]
        matrix = self.g[np.ix_(keep, keep)] + s * self.c[np.ix_(keep, keep)]
        right = -(self.g[keep, source] + s[:, :, 0] * self.c[keep, source])
        try:
            solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        except np.linalg.LinAlgError as error:
            raise NetworkError(f"the node equations are singular: {error}") from None
        if node == self.driven:
            return np.ones(len(frequencies), dtype=complex)
        return solution[:, [self.nodes[position] for position in keep].index(node)]


def sampled(gain, low, high, points_a_decade):
    """A loop gain on a logarithmic grid, refused unless finite and real and positive at the lowest frequency"""
    grid = np.logspace(math.log10(low), math.log10(high),
                       int(points_a_decade * math.log10(high / low)) + 1)
    values = gain(grid)
    if not np.all(np.isfinite(values)):
        raise NetworkError("the loop gain is not finite over the frequency grid")
    if values[0].real <= 0 or abs(values[0].imag) > abs(values[0].real):
        raise NetworkError(f"the loop gain at {low:g} Hz is {values[0]:.3g}, not a negative feedback loop")
    return grid, values


def crossover(gain, low=1.0, high=1e10, points_a_decade=20):
    """Unity-gain frequency and phase margin of a loop gain given as a function of frequency arrays

    The phase is unwrapped from the lowest frequency, where the gain must be real and positive,
    so that more than 180 degrees of lag shows as a negative margin.
    """
    grid, values = sampled(gain, low, high, points_a_decade)
    if abs(values[0]) <= 1:
        raise NetworkError(f"the loop gain at {low:g} Hz is {abs(values[0]):.3g}, which never crosses unity")
    below = np.nonzero(np.abs(values) < 1)[0]
    if not len(below):
        raise NetworkError(f"the loop gain does not fall below unity by {high:g} Hz")
    index = int(below[0])
    phases = np.unwrap(np.angle(values[:index + 1]))

    # Find the crossing between the grid points around it; the phase follows from the point found
    frequency = 10 ** brentq(lambda exponent: math.log(abs(gain(np.array([10 ** exponent]))[0])),
                             math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-13, rtol=1e-13)
    value = gain(np.array([frequency]))[0]
    phase = phases[index - 1] + (np.angle(value) - phases[index - 1] + math.pi) % (2 * math.pi) - math.pi
    return frequency, 180.0 + math.degrees(phase)


def gain_margin(gain, low=1.0, high=1e10, points_a_decade=20):
    """Phase crossover frequency and gain margin in dB of a loop gain given as a function

    The phase is unwrapped from the lowest frequency, and the margin is read where it first falls
    through -180 degrees. A loop whose phase never gets there within the range has no margin to
    read, and is refused rather than passed.
    """
    grid, values = sampled(gain, low, high, points_a_decade)
    phases = np.unwrap(np.angle(values))
    past = np.nonzero(phases <= -math.pi)[0]
    if not len(past):
        raise NetworkError(f"the phase of the loop gain never crosses -180 degrees between {low:g} and {high:g} Hz "
                           f"(it ends at {math.degrees(phases[-1]):.2f} degrees), so it has no gain margin to read")
    index = int(past[0])

    # Find the crossing between the grid points around it, with the phase unwrapped from the point below
    def phase(exponent):
        value = gain(np.array([10 ** exponent]))[0]
        return phases[index - 1] + (np.angle(value) - phases[index - 1] + math.pi) % (2 * math.pi) - math.pi + math.pi

    frequency = 10 ** brentq(phase, math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-13, rtol=1e-13)
    return frequency, -20 * math.log10(abs(gain(np.array([frequency]))[0]))
