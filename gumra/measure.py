import math
from pathlib import Path

import numpy as np

LOAD_OHM = 50.0
STEPPED_CODES = (8, 16, 24, 32, 40, 48, 56, 63)
CELL_WEIGHTS = (1, 2, 4, 8, 8, 8, 8, 8, 8, 8)
SAMPLES_PER_CYCLE = 128
CONDUCTION_SAMPLES = 8192
STEADY_CYCLES = 3
RUNT_LSB = 0.5


class MeasureError(ValueError):
    pass


def load_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    header = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = data[:, header.index(name)]
    return table


def check_time(t):
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")


def rising_edges(t, v, level):
    """Times where v rises through level, by linear interpolation."""
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def resample(t, v, t_start, t_stop, cycles, density=SAMPLES_PER_CYCLE):
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasureError("window outside the record")
    n = cycles * density
    grid = t_start + (t_stop - t_start) * np.arange(n) / n
    return grid, np.interp(grid, t, v)


def phasor(t, v, t_start, t_stop, cycles, harmonic=1.0):
    """Complex amplitude of v at harmonic/period over a window of whole periods."""
    grid, samples = resample(t, v, t_start, t_stop, cycles)
    frequency = harmonic * cycles / (t_stop - t_start)
    basis = np.exp(-2j * math.pi * frequency * (grid - t_start))
    return 2.0 * np.mean(samples * basis)


def power_dbm(amplitude, load=LOAD_OHM):
    if amplitude <= 0:
        raise MeasureError("no carrier")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load) / 1e-3)


def dbc(amplitude, carrier):
    """Level of a tone against the carrier, from their amplitudes."""
    if carrier <= 0:
        raise MeasureError("no carrier")
    if amplitude <= 0:
        raise MeasureError("tone of zero amplitude")
    return 20.0 * math.log10(amplitude / carrier)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def phase_spread(phases):
    """Peak-to-peak spread of phases in degrees, taken about the first."""
    if len(phases) < 2:
        raise MeasureError("need two phases")
    offsets = [wrap_degrees(p - phases[0]) for p in phases]
    return max(offsets) - min(offsets)


def mean_power(t, v, i, t_start, t_stop, cycles):
    """Power delivered by a source, from its voltage and the current into its + node."""
    _, vs = resample(t, v, t_start, t_stop, cycles)
    _, current = resample(t, i, t_start, t_stop, cycles)
    return -float(np.mean(vs * current))


def carrier_power(amplitude, load=LOAD_OHM):
    """Mean power of a carrier of this peak amplitude in the load."""
    return amplitude ** 2 / (2.0 * load)


def efficiency_pct(amplitude, supply):
    """Carrier power into the load over the supply power, in percent."""
    if supply <= 0:
        raise MeasureError("supply power is not positive")
    return 100.0 * carrier_power(amplitude) / supply


def phasor_power(voltage, current):
    """Mean power of one harmonic from its voltage and current phasors, current out of the node."""
    if not (np.isfinite(voltage) and np.isfinite(current)):
        raise MeasureError("phasor is not finite")
    return 0.5 * float(np.real(voltage * np.conj(current)))


def rising_steps(codes, amplitudes):
    """Steps that rise by at least half their ideal ratio: A_k / A_k-1 >= 1 + (c_k / c_k-1 - 1) / 2."""
    if len(codes) != len(amplitudes) or len(codes) < 2:
        raise MeasureError("codes and amplitudes differ in length")
    count = 0
    for k in range(1, len(codes)):
        if codes[k - 1] <= 0 or amplitudes[k - 1] <= 0:
            raise MeasureError("a step starts from zero")
        needed = 1.0 + (codes[k] / codes[k - 1] - 1.0) / 2.0
        if amplitudes[k] / amplitudes[k - 1] >= needed:
            count += 1
    return count


def dnl(codes, currents):
    """Worst |DNL| over codes 1 to 63, in end-point LSB."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(codes) != 64 or not np.array_equal(np.rint(codes), np.arange(64)):
        raise MeasureError("need codes 0 to 63 in order")
    if np.any(np.abs(codes - np.rint(codes)) > 1e-3):
        raise MeasureError("codes are not whole numbers")
    if len(currents) != 64:
        raise MeasureError("need one value a code")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("a value that is not finite")
    lsb = (currents[63] - currents[0]) / 63.0
    if lsb <= 0:
        raise MeasureError("full scale is not positive")
    steps = np.diff(currents) / lsb - 1.0
    return float(np.max(np.abs(steps)))


def decode_code(table, level):
    bits = [table[f"code{k}"] > level for k in range(6)]
    return sum(bit.astype(int) << k for k, bit in enumerate(bits))


def segments(t, code, shortest=0.0):
    """Runs of one code as (code, start, stop); runs shorter than shortest, where pins pass through
    other codes on their way, are dropped into the transition."""
    change = np.nonzero(np.diff(code) != 0)[0]
    starts = np.concatenate(([0], change + 1))
    stops = np.concatenate((change + 1, [len(code) - 1]))
    runs = []
    for a, b in zip(starts, stops):
        value, start, stop = int(code[a]), float(t[a]), float(t[b])
        if stop - start < shortest and b != len(code) - 1:
            continue
        if runs and runs[-1][0] == value:
            runs[-1] = (value, runs[-1][1], stop)
        else:
            runs.append((value, start, stop))
    return runs


def cycle_window(edges, t_stop, cycles):
    """The last whole cycles, clock edge to clock edge, that end at or before t_stop."""
    before = edges[edges <= t_stop + 1e-15]
    if len(before) < cycles + 1:
        raise MeasureError("fewer whole cycles than the window needs")
    return float(before[-cycles - 1]), float(before[-1])


def last_cycles(t, v, edges, cycles):
    """v on a dense grid over the last whole clock cycles."""
    if len(edges) < cycles + 1:
        raise MeasureError("fewer whole cycles than the window needs")
    _, samples = resample(t, v, edges[-cycles - 1], edges[-1], cycles, CONDUCTION_SAMPLES)
    return samples


def conduction(t, i, edges, cycles):
    """Share of the period, in percent, that i spends above half its height over the last whole cycles."""
    samples = last_cycles(t, i, edges, cycles)
    peak, floor = samples.max(), samples.min()
    if peak - floor <= 0:
        raise MeasureError("no current pulse")
    return float(100.0 * np.mean(samples > 0.5 * (peak + floor)))


def width_above(t, v, level, edges, cycles):
    """Share of the period, in percent, that v spends above a given level over the last whole cycles."""
    above = last_cycles(t, v, edges, cycles) > level
    if above.all() or not above.any():
        raise MeasureError(f"the waveform never crosses {level:.4g}")
    return float(100.0 * np.mean(above))


def window_mean(t, v, t_start, t_stop, cycles):
    """Mean of v over a window of whole periods."""
    _, samples = resample(t, v, t_start, t_stop, cycles)
    return float(np.mean(samples))


def fundamental_ratio(t, i, edges, cycles):
    """I(f0) over Idc of a current over the last whole clock cycles; 1.80 for a 25% rectangle."""
    if len(edges) < cycles + 1:
        raise MeasureError("fewer whole cycles than the window needs")
    start, stop = edges[-cycles - 1], edges[-1]
    grid, samples = resample(t, i, start, stop, cycles, CONDUCTION_SAMPLES)
    mean = float(np.mean(samples))
    if mean <= 0:
        raise MeasureError("no mean current")
    # dense grid, because a pulse's high harmonics alias onto f0 at the carrier's 128 points a cycle
    basis = np.exp(-2j * math.pi * cycles * (grid - start) / (stop - start))
    return float(abs(2.0 * np.mean(samples * basis)) / mean)


def spread_percent(values):
    values = np.asarray(values, dtype=float)
    return float(100.0 * (values.max() - values.min()) / values.mean())


def one_dB_bandwidth(frequencies, powers_dbm, centre):
    """Width of the band around centre where power stays within 1 dB of the sweep's best."""
    order = np.argsort(frequencies)
    f = np.asarray(frequencies, dtype=float)[order]
    p = np.asarray(powers_dbm, dtype=float)[order]
    if len(f) < 3 or not f[0] <= centre <= f[-1]:
        raise MeasureError("sweep does not span the centre")
    floor = p.max() - 1.0
    inside = p >= floor
    k = int(np.argmin(np.abs(f - centre)))
    if not inside[k]:
        return 0.0
    low = k
    while low > 0 and inside[low - 1]:
        low -= 1
    high = k
    while high < len(f) - 1 and inside[high + 1]:
        high += 1
    f_low = f[low] if low == 0 else np.interp(floor, [p[low - 1], p[low]], [f[low - 1], f[low]])
    f_high = f[high] if high == len(f) - 1 else np.interp(floor, [p[high + 1], p[high]], [f[high + 1], f[high]])
    return float(f_high - f_low)


def cycle_edges_between_pulses(t, gates, edges, vdd):
    """Clock edges moved to the middle of the time that the gates are off.

    The gate pulses lag clk_i by a corner-dependent delay and can run past its next rising edge, so
    cycles are cut half a period away from the median pulse centre instead.
    """
    envelope = np.max(np.vstack(gates), axis=0)
    rises = rising_edges(t, envelope, 0.5 * vdd)
    falls = rising_edges(t, -envelope, -0.5 * vdd)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError("no gate pulse")
    period = float(np.median(np.diff(edges)))
    following = np.searchsorted(falls, rises, side="right")
    whole = following < len(falls)
    if not whole.any():
        raise MeasureError("no whole gate pulse")
    centres = 0.5 * (rises[whole] + falls[following[whole]])
    before = np.searchsorted(edges, centres, side="right") - 1
    lag = centres[before >= 0] - edges[before[before >= 0]]
    if len(lag) == 0:
        raise MeasureError("gate pulses before the first clock edge")
    shift = (float(np.median(lag)) + 0.5 * period) % period
    moved = edges + shift
    return moved[moved <= t[-1]]


def time_above(t, v, level, start, stop):
    """Time that v, taken as piecewise linear, spends above level between start and stop."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("window outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)])) - level
    a, b, step = values[:-1], values[1:], np.diff(times)
    high = (a > 0) & (b > 0)
    rise = (a <= 0) & (b > 0)
    fall = (a > 0) & (b <= 0)
    total = step[high].sum()
    total += (step[rise] * b[rise] / (b[rise] - a[rise])).sum()
    total += (step[fall] * a[fall] / (a[fall] - b[fall])).sum()
    return float(total)


def gate_shapes(t, gates, edges, vdd):
    """Per cycle and cell, the gate's peak and its time above half vdd."""
    if len(gates) != len(CELL_WEIGHTS):
        raise MeasureError("need one gate a cell")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need two increasing cycle edges")
    if not all(np.all(np.isfinite(gate)) for gate in gates):
        raise MeasureError("gate value that is not finite")
    peaks = np.zeros((len(edges) - 1, len(gates)))
    widths = np.zeros_like(peaks)
    for row, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = (t > start) & (t < stop)
        for cell, gate in enumerate(gates):
            ends = np.interp([start, stop], t, gate)
            peaks[row, cell] = max(ends.max(), gate[inside].max(initial=-np.inf))
            widths[row, cell] = time_above(t, gate, 0.5 * vdd, start, stop)
    return peaks, widths


def cycle_units(t, gates, edges, vdd):
    """Per carrier cycle, the units that the switch gates carried, or None for a cycle with a pulse
    that crossed half vdd but peaked more than 0.1 vdd below its cell's steady peak.

    Each cell counts its weight times its width at half vdd over its own steady width. The steady
    width and peak are the medians over the last STEADY_CYCLES cycles of the window where the cell
    is on in all of them, else over the first STEADY_CYCLES, else those of the other cells.
    """
    peaks, widths = gate_shapes(t, gates, edges, vdd)
    if len(widths) < STEADY_CYCLES:
        raise MeasureError(f"fewer than {STEADY_CYCLES} cycles")
    steady_width = np.full(len(gates), np.nan)
    steady_peak = np.full(len(gates), np.nan)

    # the settled new code first, because its width can differ from the old code's by a few percent
    for cell in range(len(gates)):
        for rows in (slice(-STEADY_CYCLES, None), slice(0, STEADY_CYCLES)):
            if np.all(widths[rows, cell] > 0):
                steady_width[cell] = np.median(widths[rows, cell])
                steady_peak[cell] = np.median(peaks[rows, cell])
                break
    known = np.isfinite(steady_width)
    if not known.any():
        raise MeasureError(f"no gate is on over the first or the last {STEADY_CYCLES} cycles")
    steady_width[~known] = np.median(steady_width[known])
    steady_peak[~known] = np.median(steady_peak[known])

    result = []
    for peak, width in zip(peaks, widths):
        on = width > 0
        if np.any(on & (peak < steady_peak - 0.1 * vdd)):
            result.append(None)
        else:
            result.append(float(np.sum(np.array(CELL_WEIGHTS) * width / steady_width)))
    return result


def count_runts(units, old, new, tolerance=RUNT_LSB):
    """Cycles more than tolerance from both the old and the new code, or at the old code after the
    new one; a cycle within tolerance of both counts as the nearer."""
    runts = 0
    seen_new = False
    for value in units:
        if value is None:
            runts += 1
            continue
        from_old, from_new = abs(value - old), abs(value - new)
        if from_new <= tolerance and from_new <= from_old:
            seen_new = True
        elif from_old > tolerance or seen_new:
            runts += 1
    return runts


def settling_error_lsb(amplitude, final, full_scale, codes=63):
    """Distance of a carrier amplitude from its settled value, in LSB of the full-scale amplitude."""
    if full_scale <= 0:
        raise MeasureError("full scale is not positive")
    return abs(amplitude - final) / (full_scale / codes)


def pulse_starts(t, gate, level):
    """Rising edges of a switch gate: one per carrier cycle that the cell conducts."""
    starts = rising_edges(t, gate, level)
    if len(starts) == 0:
        raise MeasureError("the gate never pulses")
    return starts


def carrier_change_lsb(before, after, codes=63):
    """Signed change of a carrier amplitude, in LSB of the amplitude before it, taken as full scale."""
    if before <= 0:
        raise MeasureError("no carrier before the change")
    return (after - before) / (before / codes)


def step_time(t, v, smallest):
    """Time where v crosses halfway from its first to its last value, which must happen once."""
    change = float(v[-1] - v[0])
    if abs(change) < smallest:
        raise MeasureError(f"no step: moves by {change:.3g}, less than {smallest:.3g}")
    sign = 1.0 if change > 0 else -1.0
    times = rising_edges(t, sign * v, sign * (v[0] + 0.5 * change))
    if len(times) != 1:
        raise MeasureError(f"crosses halfway {len(times)} times, not once")
    return float(times[0])
