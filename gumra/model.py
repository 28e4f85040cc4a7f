import math
from dataclasses import dataclass, field

import numpy as np
from scipy import integrate, optimize

from gumra import measure

F0 = 2.0e9
POINTS = 256
HARMONICS = 5
DYNAMIC_HARMONICS = 12
REQUIRED_HARMONICS = 3
LOAD_OHM = measure.LOAD_OHM
CELL_WEIGHTS = measure.CELL_WEIGHTS


class ModelError(ValueError):
    pass


def cells_for(code):
    """Cells that a code turns on: three binary cells, then one thermometer cell per step of 8."""
    if not 0 <= code <= 63 or int(code) != code:
        raise ModelError(f"code {code} outside 0 to 63")
    code = int(code)
    on = [bool(code >> k & 1) for k in range(3)]
    on += [code >> 3 > k for k in range(7)]
    return np.array(on)


# periodic signals: x(t) = c[0] + Re sum_k c[k] exp(j k w t), with c[k] the peak phasor

def phasors(samples):
    c = np.fft.rfft(samples) / len(samples)
    c[1:] *= 2.0
    return c


def waveform(c, points=POINTS):
    half = np.zeros(points // 2 + 1, dtype=complex)
    count = min(len(c), len(half))
    half[:count] = c[:count]
    half[1:] /= 2.0
    return np.fft.irfft(half * points, n=points)


def periodic_samples(t, v, start, points=POINTS, f0=F0):
    """One period of v from start, on an even grid."""
    period = 1.0 / f0
    if start < t[0] or start + period > t[-1] + 1e-15:
        raise ModelError("period outside the record")
    grid = start + period * np.arange(points) / points
    return np.interp(grid, t, v)


# drain current against drain voltage: tanh(v / vk) (1 + lambda v)

def drain_shape(v, vk, lam):
    return np.tanh(np.asarray(v) / vk) * (1.0 + lam * np.asarray(v))


def fit_drain_shape(v, i):
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if len(v) < 4 or len(v) != len(i) or i.max() <= 0:
        raise ModelError("drain sweep too short or without current")

    def shape(v, scale, vk, lam):
        return scale * drain_shape(v, vk, lam)

    (scale, vk, lam), _ = optimize.curve_fit(shape, v, i, p0=(i.max(), 0.2, 0.02), maxfev=20000)
    if vk <= 0:
        raise ModelError("drain fit gave a knee that is not positive")
    return float(scale), float(vk), float(lam)


# drain charge from the capacitance table

def charge_table(v, c):
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if len(v) < 2 or np.any(np.diff(v) <= 0) or np.any(c <= 0):
        raise ModelError("capacitance table must rise in voltage and stay positive")
    return v, integrate.cumulative_trapezoid(c, v, initial=0.0), c


def charge(v, table):
    """Q(v), extended beyond the table with the end capacitances."""
    volts, q, c = table
    v = np.asarray(v, dtype=float)
    inside = np.interp(v, volts, q)
    low = q[0] + c[0] * (v - volts[0])
    high = q[-1] + c[-1] * (v - volts[-1])
    return np.where(v < volts[0], low, np.where(v > volts[-1], high, inside))


# dynamics of a cell: the quasi-static current through one response per harmonic

def dynamic_response(quasi_static, measured, harmonics=DYNAMIC_HARMONICS):
    """H_k = I_k / Q_k, with Q the summed quasi-static current and I the measured one, both as phasors
    of one period at the fitted drain voltage; harmonics above the last, and those above the third
    where Q_k is under 0.1% of Q_0, are dropped."""
    q = np.asarray(quasi_static)
    i = np.asarray(measured)
    if len(q) != len(i) or len(q) <= harmonics:
        raise ModelError("quasi-static and measured spectra differ in length or are too short")
    floor = 1e-3 * abs(q[0])
    small = np.abs(q[:harmonics + 1]) < floor
    if abs(q[0]) <= 0 or small[:REQUIRED_HARMONICS + 1].any():
        raise ModelError("a quasi-static harmonic up to the third is too small to fit a response")

    # a higher harmonic near a null of the pulse spectrum carries no response, as those above the last
    response = np.zeros(len(q), dtype=complex)
    fitted = np.flatnonzero(~small)
    response[fitted] = i[fitted] / q[fitted]
    return response


def bounce_response(base, first, second, phasor):
    """S and S' of a rail bounce B at f0, from the cell current without bounce and with B = phasor
    and B = j phasor: dI_k = S_k B + S'_k conj(B)."""
    b1, b2 = phasor, 1j * phasor
    d1 = np.asarray(first) - np.asarray(base)
    d2 = np.asarray(second) - np.asarray(base)
    determinant = b1 * np.conj(b2) - b2 * np.conj(b1)
    if abs(determinant) <= 0:
        raise ModelError("bounce phasor is zero")
    s = (d1 * np.conj(b2) - d2 * np.conj(b1)) / determinant
    s_conj = (b1 * d2 - b2 * d1) / determinant
    return np.array([s, s_conj])


def occupancy_response(alone, shared, units, harmonics=DYNAMIC_HARMONICS):
    """Change of a cell's current per unit that is off, from the cell alone (units of the 63 on)
    and the same cell with every unit on, as phasors; harmonics above the last, and those above
    the third where the shared cell is under 0.1% of its dc value, are left alone."""
    alone = np.asarray(alone)
    shared = np.asarray(shared)
    if len(alone) != len(shared) or len(alone) <= harmonics or not 0 < units < 63:
        raise ModelError("occupancy needs spectra of one length and a cell of 1 to 62 units")
    small = np.abs(shared[:harmonics + 1]) < 1e-3 * abs(shared[0])
    if abs(shared[0]) <= 0 or small[:REQUIRED_HARMONICS + 1].any():
        raise ModelError("a harmonic of the shared cell up to the third is too small to fit occupancy")

    # the fitted cells carry nothing at a harmonic that the dynamic response dropped
    response = np.zeros(len(alone), dtype=complex)
    fitted = np.flatnonzero(~small)
    response[fitted] = (alone[fitted] / shared[fitted] - 1.0) / (63 - units)
    return response


@dataclass
class Cells:
    """Each cell's current at the fitted drain voltage, one period from a clk_i rising edge."""
    currents: np.ndarray          # cells x points, amperes
    v_fit: float                  # drain voltage of the fit
    vk: float
    lam: float
    bounce: np.ndarray = None     # S and S' of a rail bounce, for every cell on; None leaves it out
    occupancy: np.ndarray = None  # change per unit off, per harmonic; None leaves it out

    def total(self, on, rail=0j):
        """Current of the cells that are on, each scaled by the units that are off, with a rail
        bounce at f0 shared by their dc currents."""
        current = self.currents[on].sum(axis=0)
        if self.occupancy is not None:
            off = 63 - int(np.dot(on, CELL_WEIGHTS))
            current = waveform(phasors(current) * (1.0 + off * self.occupancy), len(current))
        if self.bounce is None or rail == 0:
            return current
        share = self.currents[on].mean(axis=1).sum() / self.currents.mean(axis=1).sum()
        change = self.bounce[0] * rail + self.bounce[1] * np.conj(rail)
        return current + share * waveform(change, self.currents.shape[1])

    def drain_current(self, on, v, rail=0j):
        shape = drain_shape(v, self.vk, self.lam) / drain_shape(self.v_fit, self.vk, self.lam)
        return self.total(on, rail) * shape


@dataclass
class Network:
    """Drain network seen from the drain (array excluded), and its transfer to the load."""
    impedance: np.ndarray         # ohms at f0 .. HARMONICS f0
    transfer: complex             # v(rfout) / v(drain) at f0
    v_open: float                 # drain dc voltage with no current
    r_dc: float                   # dc resistance from the drain to vcasc
    rail: complex = 0j            # rail bounce at f0 per ampere into the drain


@dataclass
class Solution:
    code: int
    drain: np.ndarray             # drain phasors against the rails, dc first
    current: np.ndarray           # array current phasors, dc first
    carrier: complex              # load voltage phasor at f0
    rail: complex                 # rail bounce at f0
    drain_wave: np.ndarray = field(repr=False)

    @property
    def power_dbm(self):
        return measure.power_dbm(abs(self.carrier), LOAD_OHM)

    @property
    def phase_deg(self):
        return math.degrees(np.angle(self.carrier))


def harmonic_balance(cells, network, charges, code, bias_shift=0.0, f0=F0, points=POINTS):
    """Periodic drain voltage at a code: V_k = -Z_k I_k at each harmonic, V_0 = V_open - R_dc I_0.

    I is the array current with the drain charge's displacement current, both taken from the
    drain waveform that the harmonics give. The rails bounce by B = -T I_1 against the clocks, and
    the bounce moves the cell currents."""
    on = cells_for(code)
    w = 2.0 * math.pi * f0
    open_volts = network.v_open + bias_shift
    bounced = cells.bounce is not None and network.rail != 0

    def unpack(x):
        c = np.zeros(HARMONICS + 1, dtype=complex)
        c[0] = x[0]
        c[1:] = x[1:HARMONICS + 1] + 1j * x[HARMONICS + 1:2 * HARMONICS + 1]
        rail = complex(x[-2], x[-1]) if bounced else 0j
        return c, rail

    def current_of(c, rail):
        v = waveform(c, points)
        i = phasors(cells.drain_current(on, v, rail))[:HARMONICS + 1]
        q = phasors(charge(v, charges))[:HARMONICS + 1]
        return i + 1j * w * np.arange(HARMONICS + 1) * q, v

    def residual(x):
        c, rail = unpack(x)
        i, _ = current_of(c, rail)
        target = np.empty_like(c)
        target[0] = open_volts - network.r_dc * i[0].real
        target[1:] = -network.impedance * i[1:]
        error = c - target
        parts = [[error[0].real], error[1:].real, error[1:].imag]
        if bounced:
            miss = rail + network.rail * i[1]
            parts.append([miss.real, miss.imag])
        return np.concatenate(parts)

    start = np.zeros(2 * HARMONICS + 1 + (2 if bounced else 0))
    start[0] = open_volts
    linear, _ = current_of(*unpack(start))
    start[0] = open_volts - network.r_dc * linear[0].real
    first = -network.impedance * linear[1:]
    start[1:HARMONICS + 1], start[HARMONICS + 1:2 * HARMONICS + 1] = first.real, first.imag
    if bounced:
        guess = -network.rail * linear[1]
        start[-2:] = guess.real, guess.imag
    if not on.any():
        start[1:] = 0.0

    fit = optimize.root(residual, start, method="hybr", options={"xtol": 1e-10})
    if not fit.success or np.max(np.abs(residual(fit.x))) > 1e-6:
        raise ModelError(f"harmonic balance did not converge at code {code}: {fit.message}")
    c, rail = unpack(fit.x)
    i, v = current_of(c, rail)
    return Solution(code=code, drain=c, current=i, carrier=network.transfer * c[1], rail=rail, drain_wave=v)


def sweep(cells, network, charges, codes, bias_shift=0.0):
    return [harmonic_balance(cells, network, charges, code, bias_shift) for code in codes]


def carrier_dnl(amplitudes):
    """Worst |DNL| over codes 1 to 63 of the carrier amplitude, as the dc DNL is taken."""
    return measure.dnl(np.arange(64), amplitudes)


def worst_errors(model, measured):
    """Largest power difference in dB and largest phase difference against code 63, over paired codes.

    model and measured map a code to (power dBm, phase deg)."""
    codes = sorted(model)
    if sorted(measured) != codes or 63 not in codes or len(codes) < 2:
        raise ModelError("model and transistors must cover the same codes, 63 among them")
    gain = max(abs(model[c][0] - measured[c][0]) for c in codes)

    def relative(table, c):
        return (table[c][1] - table[63][1] + 180.0) % 360.0 - 180.0

    phase = max(abs((relative(model, c) - relative(measured, c) + 180.0) % 360.0 - 180.0) for c in codes)
    return float(gain), float(phase)


# noise of the switched cells, from the noise of the array held on

def noise_dbc_hz(switching, on_current, density_offset, density_f0):
    """Single-sideband noise against the carrier at an offset, for a switching function s(t) on the
    short-circuit noise current of the array held on (A/sqrt(Hz) near the offset and near f0).

    The offset noise rides on the fundamental of s(t) and the rest of s(t) mixes the white noise
    near f0: N = <s^2> S(f0) + |c1|^2 (S(offset) - S(f0)), against a carrier of 2 |c1|^2 I_on^2."""
    s = np.asarray(switching, dtype=float)
    if on_current <= 0 or density_offset < 0 or density_f0 < 0 or len(s) < 4:
        raise ModelError("noise needs a positive on-current and densities")
    c1 = abs(phasors(s)[1]) / 2.0
    if c1 <= 0:
        raise ModelError("switching function has no fundamental")
    noise = np.mean(s ** 2) * density_f0 ** 2 + c1 ** 2 * (density_offset ** 2 - density_f0 ** 2)
    return float(10.0 * math.log10(noise / (2.0 * c1 ** 2 * on_current ** 2)))


# polar record

def raised_cosine(times, alpha):
    """Raised-cosine pulse of unit symbol time."""
    t = np.asarray(times, dtype=float)
    denominator = 1.0 - (2.0 * alpha * t) ** 2
    near = np.abs(denominator) < 1e-9
    safe = np.where(near, 1.0, denominator)
    pulse = np.sinc(t) * np.cos(math.pi * alpha * t) / safe
    return np.where(near, math.pi / 4.0 * np.sinc(1.0 / (2.0 * alpha)), pulse)


def qam16_record(symbols, oversample, alpha=0.35, seed=1, span=8):
    """A 16-QAM baseband record, raised-cosine shaped, sampled oversample times a symbol."""
    rng = np.random.default_rng(seed)
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    data = levels[rng.integers(0, 4, symbols)] + 1j * levels[rng.integers(0, 4, symbols)]
    n = np.arange(symbols * oversample)
    baseband = np.zeros(len(n), dtype=complex)
    for index, symbol in enumerate(data):
        t = n / oversample - index
        near = np.abs(t) <= span
        baseband[near] += symbol * raised_cosine(t[near], alpha)
    return data, baseband


def polar_evm(data, baseband, oversample, carriers, guard=8):
    """EVM in dB of a polar transmitter whose code c gives the complex carrier carriers[c].

    The envelope is quantized to the nearest code against the record's peak at code 63, the phase
    path is ideal, and the symbols are read at their instants after one complex gain that best
    fits the record. guard symbols at each end are left out."""
    carriers = np.asarray(carriers, dtype=complex)
    if len(carriers) != 64:
        raise ModelError("need a carrier for each of the 64 codes")
    peak = np.max(np.abs(baseband))
    if peak <= 0:
        raise ModelError("empty record")
    codes = np.clip(np.rint(63.0 * np.abs(baseband) / peak), 0, 63).astype(int)
    sent = carriers[codes] * np.exp(1j * np.angle(baseband))
    pick = np.arange(guard, len(data) - guard)
    received = sent[pick * oversample]
    wanted = data[pick]
    gain = np.vdot(received, wanted) / np.vdot(received, received)
    error = gain * received - wanted
    return float(10.0 * math.log10(np.mean(np.abs(error) ** 2) / np.mean(np.abs(wanted) ** 2)))
