# ---------------------------------------------------------------------------
# volterra.py  Weakly nonlinear model of the DS gain stage
# ---------------------------------------------------------------------------
"""Gain, S11, noise figure and two-tone IM3 of a linear network with
polynomial devices, by the method of nonlinear currents.

The linear part is a nodal admittance matrix Y(f) = G + j w C + w^2 L over
the network's nodes, to which the source (Rs at the input node) and the load (RL
parallel CL at the output node) are added. Every device's linear terms are
part of G and C. A device carries a current i from its drain node to its
source node,

    i = sum K[e] x1^e1 x2^e2 ...,   2 <= e1 + e2 + ... <= 3,

where each control x is the voltage between two nodes (gate-source,
drain-source, bulk-source).

Every voltage is a sum of phasors X[k] exp(j 2 pi (k1 f1 + k2 f2) t) over the
mixing keys k = (k1, k2), with X[-k] = conj(X[k]). Two tones of EMF amplitude
E give the first-order voltages from Y V1 = E / (2 Rs) at the input, at
k = (+-1, 0) and (0, +-1). A product of voltages is the convolution of their
spectra over the keys. The second-order currents

    i2 = sum over quadratic terms K x y

are injected (out of the drain, into the source) and solved with Y at each key
of order two. The third-order currents at 2f1-f2 and 2f2-f1 are

    i3 = sum over cubic terms K x y z  +  sum over quadratic terms K (x1 y2 + x2 y1)

and V3 = Y^-1 i3. The key (0, 0) is left out, because a DC term does not reach
a product of order three. IM3 is |V3| at the output against the weaker tone
at the same node, (3/4) g3 E^2 / g1 for a memoryless transconductor.

Noise is the output noise of the source (4kT/Rs at the corner's temperature)
and of the network's short-circuit noise currents, referred to the source as
in the noise bench, so that F is quoted against a source at 290 K.
"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

import numpy as np
import skrf

from .noise import BOLTZMANN, kelvin, noise_factor_from_source, noise_figure_db

FIRST        = ((1, 0), (0, 1), (-1, 0), (0, -1))
PRODUCT_LOW  = (2, -1)       # 2 f1 - f2
PRODUCT_HIGH = (-1, 2)       # 2 f2 - f1
GROUND       = None


def _finite_matrix(name: str, values, size: int) -> np.ndarray:
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.shape != (size, size):
        raise ValueError(f"{name} must be {size} x {size}, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _finite_value(name: str, value) -> float:
    if value is None:
        raise ValueError(f"{name} is missing")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}")
    return number


def add_keys(first, second):
    return (first[0] + second[0], first[1] + second[1])


def key_frequency(key, f1: float, f2: float) -> float:
    return key[0] * f1 + key[1] * f2


# ------------------------------------------------------------------ elements
@dataclass(frozen=True)
class Control:
    """A controlling voltage, the plus node less the minus node."""

    name: str
    plus: str | None
    minus: str | None = GROUND


@dataclass(frozen=True)
class Device:
    """A polynomial current from drain to source.

    coefficients maps exponent tuples (one exponent a control) to K in A/V^n,
    and must hold every term of order two and three, zeros included, so that
    a term left out by mistake fails instead of reading as zero.
    """

    name: str
    drain: str | None
    source: str | None
    controls: tuple[Control, ...]
    coefficients: dict

    def __post_init__(self):
        count = len(self.controls)
        if count == 0:
            raise ValueError(f"{self.name} has no controls")
        for exponents in self.required_terms():
            if exponents not in self.coefficients:
                raise ValueError(f"{self.name} lacks coefficient {exponents}")
        for exponents, value in self.coefficients.items():
            if len(exponents) != count:
                raise ValueError(f"{self.name}: term {exponents} does not match {count} controls")
            _finite_value(f"{self.name} coefficient {exponents}", value)

    def required_terms(self):
        count = len(self.controls)
        for order in (2, 3):
            for exponents in itertools.product(range(order + 1), repeat=count):
                if sum(exponents) == order:
                    yield exponents

    def terms(self, order):
        return [(exponents, float(self.coefficients[exponents]))
                for exponents in self.required_terms() if sum(exponents) == order]

    def factors(self, exponents):
        """Control indices of a term, one entry a power: (1, 2) -> [0, 1, 1]."""
        return [index for index, power in enumerate(exponents) for _ in range(power)]

    def kind(self, exponents):
        """Path of a cubic term: drain if it holds a drain-source control, else
        body if it holds a bulk-source one, else gate."""
        names = {self.controls[index].name for index in self.factors(exponents)}
        if "vds" in names:
            return "drain"
        if "vbs" in names:
            return "body"
        return "gate"


@dataclass(frozen=True)
class Network:
    """Nodal admittance Y = G + j w C + w^2 L of everything but the source and the load.

    L carries the loss of series resistances (a capacitor's ESR adds w^2 R C^2
    to the conductance). noise holds the one-sided short-circuit noise current
    PSD matrix (A^2/Hz) of the network at each of noise_frequencies, for the
    noise figure only. band, where given, is the range of |f| over which Y was
    fitted, and Y is refused outside it.
    """

    nodes: tuple[str, ...]
    conductance: np.ndarray
    capacitance: np.ndarray
    loss: np.ndarray | None = None
    noise_frequencies: np.ndarray | None = None
    noise: np.ndarray | None = None
    band: tuple[float, float] | None = None

    def __post_init__(self):
        size = len(self.nodes)
        if len(set(self.nodes)) != size:
            raise ValueError("node names repeat")
        object.__setattr__(self, "conductance", _finite_matrix("conductance", self.conductance, size))
        object.__setattr__(self, "capacitance", _finite_matrix("capacitance", self.capacitance, size))
        loss = np.zeros((size, size)) if self.loss is None else self.loss
        object.__setattr__(self, "loss", _finite_matrix("loss", loss, size))
        if (self.noise is None) != (self.noise_frequencies is None):
            raise ValueError("noise needs both its frequencies and its matrices")
        if self.noise is not None:
            frequencies = np.asarray(self.noise_frequencies, dtype=float)
            noise = np.asarray(self.noise, dtype=float)
            if frequencies.ndim != 1 or noise.shape != (len(frequencies), size, size):
                raise ValueError("noise must be one matrix for each of its frequencies")
            if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(noise))):
                raise ValueError("noise holds NaN or infinite values")
            if np.any(np.diff(frequencies) <= 0):
                raise ValueError("noise frequencies must rise")
            object.__setattr__(self, "noise_frequencies", frequencies)
            object.__setattr__(self, "noise", noise)

    def index(self, node):
        if node is GROUND:
            return None
        if node not in self.nodes:
            raise ValueError(f"node {node} is not in the network")
        return self.nodes.index(node)

    def admittance(self, frequency: float) -> np.ndarray:
        if self.band is not None and not self.band[0] * (1 - 1e-9) <= abs(frequency) <= self.band[1] * (1 + 1e-9):
            raise ValueError(f"{abs(frequency):.4g} Hz is outside the band of the admittances, "
                             f"{self.band[0]:.4g} to {self.band[1]:.4g} Hz")
        omega = 2 * np.pi * frequency
        return self.conductance + 1j * omega * self.capacitance + omega ** 2 * self.loss

    def noise_currents(self, frequency: float) -> np.ndarray:
        if self.noise is None:
            raise ValueError("the network's noise is missing")
        low, high = self.noise_frequencies[0], self.noise_frequencies[-1]
        if not low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
            raise ValueError(f"{frequency:.4g} Hz is outside the noise data, {low:.4g} to {high:.4g} Hz")
        flat = self.noise.reshape(len(self.noise_frequencies), -1)
        values = [np.interp(frequency, self.noise_frequencies, flat[:, k]) for k in range(flat.shape[1])]
        return np.array(values).reshape(self.noise.shape[1:])


# ------------------------------------------------------------------ results
@dataclass(frozen=True)
class TwoTone:
    f1: float
    f2: float
    tone_f1: complex                  # output phasors, one side of the spectrum
    tone_f2: complex
    input_f1: complex
    input_f2: complex
    product_2f1_f2: complex
    product_2f2_f1: complex
    paths: dict = field(default_factory=dict)   # (device, kind) -> (2f1-f2, 2f2-f1) phasors

    @property
    def reference(self) -> float:
        return min(abs(self.tone_f1), abs(self.tone_f2))

    @property
    def im3_2f1_f2_dbc(self) -> float:
        return 20 * math.log10(abs(self.product_2f1_f2) / self.reference)

    @property
    def im3_2f2_f1_dbc(self) -> float:
        return 20 * math.log10(abs(self.product_2f2_f1) / self.reference)

    @property
    def im3_dbc(self) -> float:
        return max(self.im3_2f1_f2_dbc, self.im3_2f2_f1_dbc)

    @property
    def tone_gain_db(self) -> float:
        return 20 * math.log10(min(abs(self.tone_f1 / self.input_f1), abs(self.tone_f2 / self.input_f2)))

    @property
    def worse_product(self) -> int:
        """0 for 2f1-f2, 1 for 2f2-f1."""
        return 0 if self.im3_2f1_f2_dbc >= self.im3_2f2_f1_dbc else 1


# ------------------------------------------------------------------ stage
class Stage:
    def __init__(self, network: Network, devices, input_node: str, output_node: str,
                 source_resistance: float = 50.0, load_resistance: float = 200.0,
                 load_capacitance: float = 150e-15, temp_c: float = 27.0):
        self.network = network
        self.devices = tuple(devices)
        self.source_resistance = _finite_value("source resistance", source_resistance)
        self.load_resistance = _finite_value("load resistance", load_resistance)
        self.load_capacitance = _finite_value("load capacitance", load_capacitance)
        self.temp_c = _finite_value("temperature", temp_c)
        if self.source_resistance <= 0 or self.load_resistance <= 0:
            raise ValueError("source and load resistances must be positive")
        self.input = network.index(input_node)
        self.output = network.index(output_node)
        if self.input is None or self.output is None:
            raise ValueError("input and output must be network nodes")
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise ValueError("device names repeat")
        for device in self.devices:
            for node in [device.drain, device.source] + [c.plus for c in device.controls] \
                    + [c.minus for c in device.controls]:
                network.index(node)

    # -------------------------------------------------------- linear
    def admittance(self, frequency: float, source: bool = True) -> np.ndarray:
        matrix = self.network.admittance(frequency).astype(complex)
        matrix[self.output, self.output] += 1 / self.load_resistance \
            + 2j * np.pi * frequency * self.load_capacitance
        if source:
            matrix[self.input, self.input] += 1 / self.source_resistance
        return matrix

    def solve(self, frequency: float, currents) -> np.ndarray:
        return np.linalg.solve(self.admittance(frequency), currents)

    def drive(self, amplitude: complex) -> np.ndarray:
        currents = np.zeros(len(self.network.nodes), dtype=complex)
        currents[self.input] = amplitude / self.source_resistance
        return currents

    def gain(self, frequencies) -> np.ndarray:
        """Voltage gain from the input pin to the load."""
        result = []
        for frequency in np.atleast_1d(frequencies):
            voltages = self.solve(frequency, self.drive(1.0))
            result.append(voltages[self.output] / voltages[self.input])
        return np.array(result)

    def input_impedance(self, frequencies) -> np.ndarray:
        return np.array([np.linalg.inv(self.admittance(frequency, source=False))[self.input, self.input]
                         for frequency in np.atleast_1d(frequencies)])

    def s11(self, frequencies) -> np.ndarray:
        impedance = self.input_impedance(frequencies)
        return skrf.network.z2s(impedance[:, None, None], z0=self.source_resistance)[:, 0, 0]

    # -------------------------------------------------------- noise
    def noise_figure_db(self, frequencies) -> np.ndarray:
        four_kt = 4 * BOLTZMANN * kelvin(self.temp_c)
        total, source = [], []
        for frequency in np.atleast_1d(frequencies):
            row = np.linalg.inv(self.admittance(frequency))[self.output]
            source_psd = four_kt / self.source_resistance * abs(row[self.input]) ** 2
            network_psd = float(np.real(row @ self.network.noise_currents(frequency) @ row.conj()))
            source.append(source_psd)
            total.append(source_psd + network_psd)
        return noise_figure_db(noise_factor_from_source(np.array(total), np.array(source), self.temp_c))

    # -------------------------------------------------------- two tones
    def _controls(self, voltages):
        """Control phasors of every device: one dict key -> value a control."""
        values = {}
        for device in self.devices:
            per_control = []
            for control in device.controls:
                plus, minus = self.network.index(control.plus), self.network.index(control.minus)
                per_control.append({key: (vector[plus] if plus is not None else 0)
                                    - (vector[minus] if minus is not None else 0)
                                    for key, vector in voltages.items()})
            values[device.name] = per_control
        return values

    def _inject(self, device, current):
        vector = np.zeros(len(self.network.nodes), dtype=complex)
        drain, source = self.network.index(device.drain), self.network.index(device.source)
        if drain is not None:
            vector[drain] -= current
        if source is not None:
            vector[source] += current
        return vector

    @staticmethod
    def _convolve(spectra, target):
        """Sum over ordered keys a + b + ... = target of the product of the spectra."""
        total = 0j
        for keys in itertools.product(*[list(spectrum) for spectrum in spectra]):
            if (sum(k[0] for k in keys), sum(k[1] for k in keys)) == tuple(target):
                product = 1 + 0j
                for spectrum, key in zip(spectra, keys):
                    product *= spectrum[key]
                total += product
        return total

    def two_tone(self, f1: float, f2: float, emf: float) -> TwoTone:
        """Two tones of EMF amplitude emf (peak, each) from the source."""
        f1 = _finite_value("f1", f1)
        f2 = _finite_value("f2", f2)
        emf = _finite_value("emf", emf)
        if f1 <= 0 or f2 <= 0 or f1 == f2 or emf <= 0:
            raise ValueError("tones must be positive, distinct, and of positive amplitude")

        # first order
        first = {key: self.solve(key_frequency(key, f1, f2), self.drive(emf / 2)) for key in FIRST}
        controls1 = self._controls(first)

        # second order
        second_keys = sorted({add_keys(a, b) for a in FIRST for b in FIRST} - {(0, 0)})
        second = {}
        for key in second_keys:
            currents = np.zeros(len(self.network.nodes), dtype=complex)
            for device in self.devices:
                spectra = controls1[device.name]
                for exponents, value in device.terms(2):
                    indices = device.factors(exponents)
                    current = value * self._convolve([spectra[i] for i in indices], key)
                    currents += self._inject(device, current)
            second[key] = self.solve(key_frequency(key, f1, f2), currents)
        controls2 = self._controls(second)

        # third order, by path
        paths = {}
        for position, key in enumerate((PRODUCT_LOW, PRODUCT_HIGH)):
            frequency = key_frequency(key, f1, f2)
            for device in self.devices:
                first_spectra, second_spectra = controls1[device.name], controls2[device.name]
                parts = {}
                for exponents, value in device.terms(3):
                    indices = device.factors(exponents)
                    current = value * self._convolve([first_spectra[i] for i in indices], key)
                    kind = device.kind(exponents)
                    parts[kind] = parts.get(kind, 0j) + current
                for exponents, value in device.terms(2):
                    x, y = device.factors(exponents)
                    for a in FIRST:
                        b = (key[0] - a[0], key[1] - a[1])
                        if b not in second:
                            continue
                        kind = "difference" if b[0] * b[1] < 0 else "sum"
                        current = value * (first_spectra[x][a] * second_spectra[y][b]
                                           + second_spectra[x][b] * first_spectra[y][a])
                        parts[kind] = parts.get(kind, 0j) + current
                for kind, current in parts.items():
                    response = self.solve(frequency, self._inject(device, current))[self.output]
                    low, high = paths.get((device.name, kind), (0j, 0j))
                    paths[(device.name, kind)] = (low + response, high) if position == 0 else (low, high + response)

        return TwoTone(
            f1=f1, f2=f2,
            tone_f1=first[(1, 0)][self.output], tone_f2=first[(0, 1)][self.output],
            input_f1=first[(1, 0)][self.input], input_f2=first[(0, 1)][self.input],
            product_2f1_f2=sum(value[0] for value in paths.values()),
            product_2f2_f1=sum(value[1] for value in paths.values()),
            paths=paths,
        )


# ------------------------------------------------------------------ fitting
def taylor_fit(variables, values, degree: int) -> dict:
    """Least-squares polynomial of total degree `degree` about zero.

    Returns {exponents: coefficient}. Each variable is scaled to its largest
    magnitude before the fit, which keeps the normal matrix well conditioned.
    """
    columns = [np.asarray(variable, dtype=float) for variable in variables]
    target = np.asarray(values, dtype=float)
    if not columns or any(column.shape != target.shape for column in columns):
        raise ValueError("variables and values must be arrays of one length")
    if not (np.all(np.isfinite(target)) and all(np.all(np.isfinite(c)) for c in columns)):
        raise ValueError("fit data hold NaN or infinite values")
    scales = [float(np.max(np.abs(column))) for column in columns]
    if min(scales) == 0:
        raise ValueError("a fit variable does not move")
    terms = [exponents for exponents in itertools.product(range(degree + 1), repeat=len(columns))
             if sum(exponents) <= degree]
    if len(target) < 2 * len(terms):
        raise ValueError(f"{len(target)} points are too few for {len(terms)} terms")
    matrix = np.column_stack([np.prod([(column / scale) ** power
                                       for column, scale, power in zip(columns, scales, exponents)], axis=0)
                              for exponents in terms])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return {exponents: value / np.prod([scale ** power for scale, power in zip(scales, exponents)])
            for exponents, value in zip(terms, solution)}


def iip3_dbm(available_dbm: float, im3_dbc: float) -> float:
    """Input intercept per tone, extrapolated at the slope of three."""
    return available_dbm - im3_dbc / 2
