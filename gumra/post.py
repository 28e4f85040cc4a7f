import math
import os
import sys
from pathlib import Path

import numpy as np

from gumra import measure as m

WINDOW_CYCLES = 8
RIPPLE_HZ = 50e6
RIPPLE_VPP = 0.05
RIPPLE_PERIODS = 2
WORD_CYCLES = 8
SETTLE_CYCLES = 4
PIN_SETTLE = 200e-12
CENTRE_HZ = 2.0e9
UNITS = sum(m.CELL_WEIGHTS)
VSTEP_SMALLEST = 1e-3
DRAIN_SWING_LEAST = 0.25

CODE_PINS = [f"code{k}" for k in range(6)]
GATES = [f"g{k}" for k in range(10)]
TX_COLUMNS = ["time", "rfout", "clk_i", "clk_q", "drain", "gate", *CODE_PINS, "ivdd", "ivcasc", "vvdd", "vvcasc"]


def emit(name, value):
    print(f"{name} = {value:.6g}")


def clock_edges(table):
    level = 0.5 * float(np.max(table["clk_i"]))
    edges = m.rising_edges(table["time"], table["clk_i"], level)
    if len(edges) < WINDOW_CYCLES + 1:
        raise m.MeasureError("too few clock edges")
    return edges


def carrier(table, start, stop, cycles=WINDOW_CYCLES):
    # windows open on a clk_i rising edge, so the phasor's angle is the phase against clk_i
    rf = m.phasor(table["time"], table["rfout"], start, stop, cycles)
    return rf, math.degrees(np.angle(rf))


def stepped_windows(table, edges, level):
    """Per stepped code, the last carrier cycles of its word.

    The decoder registers the pins one word after they move, so each window closes one word after
    its code's pins change again, or at the end of the record for the last code."""
    t = table["time"]
    runs = m.segments(t, m.decode_code(table, level), PIN_SETTLE)
    if runs and runs[0][0] == 0:
        runs = runs[1:]
    codes = tuple(code for code, _, _ in runs)
    if codes != m.STEPPED_CODES:
        raise m.MeasureError(f"code pins held {codes}, not the stepped codes")
    latency = WORD_CYCLES * float(np.median(np.diff(edges)))
    windows = []
    for code, start, stop in runs:
        window = m.cycle_window(edges, min(stop + latency, float(t[-1])), WINDOW_CYCLES)
        if window[0] < start + latency:
            raise m.MeasureError(f"code {code} held for fewer than {WINDOW_CYCLES} cycles after the decoder")
        windows.append(window)
    return runs, windows


def tx(folder):
    table = m.load_table(folder / "tx.dat", [*TX_COLUMNS, "idrain"])
    t = table["time"]
    m.check_time(t)
    vdd = float(np.mean(table["vvdd"]))
    edges = clock_edges(table)
    runs, windows = stepped_windows(table, edges, 0.5 * vdd)

    amplitudes, phases = [], []
    for (code, _, _), (start, stop) in zip(runs, windows):
        rf, phase = carrier(table, start, stop)
        amplitudes.append(abs(rf))
        phases.append(phase)
        pvdd = m.mean_power(t, table["vvdd"], table["ivdd"], start, stop, WINDOW_CYCLES)
        pvcasc = m.mean_power(t, table["vvcasc"], table["ivcasc"], start, stop, WINDOW_CYCLES)
        emit(f"pout_c{code}_dbm", m.power_dbm(abs(rf)))
        emit(f"pvdd_c{code}_mw", 1e3 * pvdd)
        emit(f"pvcasc_c{code}_mw", 1e3 * pvcasc)
        emit(f"eff_c{code}_pct", m.efficiency_pct(abs(rf), pvdd + pvcasc))

    # the last window is code 63's, so pvdd and pvcasc above are its powers
    start, stop = windows[-1]
    cycles = WINDOW_CYCLES
    _, drain = m.resample(t, table["drain"], start, stop, cycles)
    _, gate = m.resample(t, table["gate"], start, stop, cycles)
    conducting = gate > 0.5 * vdd
    settled = t >= windows[0][0]

    emit("pout_dbm", m.power_dbm(amplitudes[-1]))
    emit("pvdd_mw", 1e3 * pvdd)
    emit("pvcasc_mw", 1e3 * pvcasc)
    emit("psupply_mw", 1e3 * (pvdd + pvcasc))
    emit("eff_pct", m.efficiency_pct(amplitudes[-1], pvdd + pvcasc))

    # budget factors at code 63: idrain leaves the drain into the choke, trap and match
    v1 = m.phasor(t, table["drain"], start, stop, cycles)
    i1 = m.phasor(t, table["idrain"], start, stop, cycles)
    idc = -m.window_mean(t, table["idrain"], start, stop, cycles)
    vcasc = m.window_mean(t, table["vvcasc"], start, stop, cycles)
    pdrain = m.phasor_power(v1, i1)
    if idc <= 0 or pdrain <= 0:
        raise m.MeasureError("the array neither sinks current nor delivers power at code 63")
    # only the part in phase with the drain does work; the rest resonates the array's own capacitance
    i1_active = 2.0 * pdrain / abs(v1)
    emit("drain_v1_v", abs(v1))
    emit("array_idc_ma", 1e3 * idc)
    emit("array_i1_ma", 1e3 * i1_active)
    emit("array_f0_ratio", i1_active / idc)
    emit("v1_over_vcasc", abs(v1) / vcasc)
    emit("drain_eff_pct", 100.0 * pdrain / pvcasc)
    emit("match_tx_loss_db", 10.0 * math.log10(pdrain / m.carrier_power(amplitudes[-1])))
    emit("vdd_share_pct", 100.0 * pvdd / (pvdd + pvcasc))
    emit("ampm_deg", m.phase_spread(phases[::-1]))
    for code, phase in zip(m.STEPPED_CODES, phases):
        emit(f"phase_c{code}_deg", m.wrap_degrees(phase - phases[-1]))
    emit("rising_steps", m.rising_steps(m.STEPPED_CODES, amplitudes))
    emit("drain_peak_v", float(table["drain"][settled].max()))

    # harmonics at code 63
    for harmonic in (2, 3):
        rf = m.phasor(t, table["rfout"], start, stop, cycles, harmonic)
        emit(f"h{harmonic}_dbc", m.dbc(abs(rf), amplitudes[-1]))

    # no conduction window, no headroom figure: its row then fails as not measured
    if conducting.any():
        emit("drain_min_v", float(drain[conducting].min()))
    else:
        print("post: switch gate never high at code 63, so drain_min_v is not measured", file=sys.stderr)


def ripple(folder):
    names = ["time", "rfout", "clk_i", "vcasc_chip"]
    table = m.load_table(folder / "ripple.dat", names)
    m.check_time(table["time"])
    edges = clock_edges(table)
    f0 = 1.0 / float(np.median(np.diff(edges)))
    cycles = int(round(RIPPLE_PERIODS * f0 / RIPPLE_HZ))
    start, stop = m.cycle_window(edges, edges[-1], cycles)
    t, rf = table["time"], table["rfout"]
    offset = RIPPLE_HZ / f0

    # the ripple must reach the die, or the sideband sits at the numerical floor
    vcasc_vpp = 2.0 * abs(m.phasor(t, table["vcasc_chip"], start, stop, cycles, offset))
    if vcasc_vpp < 0.5 * RIPPLE_VPP:
        raise m.MeasureError(f"{1e3 * vcasc_vpp:.3g} mV peak-to-peak of ripple on vcasc, "
                             f"under half of the {1e3 * RIPPLE_VPP:.3g} mV applied")

    carrier_amplitude = abs(m.phasor(t, rf, start, stop, cycles))
    sidebands = [abs(m.phasor(t, rf, start, stop, cycles, 1.0 + side * offset)) for side in (-1, 1)]
    if carrier_amplitude <= 0:
        raise m.MeasureError("no carrier")
    emit("vcasc_ripple_mvpp", 1e3 * vcasc_vpp)
    emit("carrier_dbm", m.power_dbm(carrier_amplitude))
    emit("sideband_dbc", 20.0 * math.log10(max(sidebands) / carrier_amplitude))


def bw(folder):
    table = m.load_table(folder / "bw.dat", ["time", "rfout", "clk_i", "freq", "drain", "gate"])
    t = table["time"]
    m.check_time(t)
    vdd = float(np.max(table["clk_i"]))
    edges = clock_edges(table)
    # the marker holds the frequency in GHz on a 100 MHz grid
    steps = m.segments(t, 100 * np.rint(table["freq"] * 10).astype(int))
    if len(steps) < 3:
        raise m.MeasureError("fewer than three frequencies")
    frequencies, powers = [], []
    for mhz, start, stop in steps:
        window = m.cycle_window(edges, stop, WINDOW_CYCLES)
        if window[0] < start:
            raise m.MeasureError(f"{mhz} MHz held for fewer than {WINDOW_CYCLES} cycles")
        rf, _ = carrier(table, *window)
        frequencies.append(1e6 * mhz)
        powers.append(m.power_dbm(abs(rf)))
        emit(f"pout_{mhz}mhz_dbm", powers[-1])
        inside = (t >= window[0]) & (t <= window[1])
        conducting = inside & (table["gate"] > 0.5 * vdd)
        if not conducting.any():
            raise m.MeasureError(f"switch gate never high at {mhz} MHz")
        emit(f"drain_min_{mhz}mhz_v", float(table["drain"][conducting].min()))
        emit(f"drain_peak_{mhz}mhz_v", float(table["drain"][inside].max()))
    emit("bw1db_mhz", m.one_dB_bandwidth(frequencies, powers, CENTRE_HZ) / 1e6)


def dnl(folder):
    table = m.load_table(folder / "dnl.dat", ["code", "idrain"])
    emit("dnl_lsb", m.dnl(table["code"], table["idrain"]))
    emit("fullscale_ma", 1e3 * float(table["idrain"][-1]))


def pulse(folder):
    weights = (1, 2, 4, 8)
    names = ["time", "clk_i", *[f"i{w}" for w in weights], "vpulse", "vchain", "ichain", "vdrain"]
    table = m.load_table(folder / "pulse.dat", names)
    t = table["time"]
    m.check_time(t)
    edges = clock_edges(table)
    start, stop = m.cycle_window(edges, edges[-1], WINDOW_CYCLES)

    # the cells are read at the reference drain, which must swing as in the match
    drain_v1 = abs(m.phasor(t, table["vdrain"], start, stop, WINDOW_CYCLES))
    if drain_v1 < DRAIN_SWING_LEAST:
        raise m.MeasureError(f"reference drain swings {drain_v1:.3g} V at f0, "
                             f"less than {DRAIN_SWING_LEAST:.3g} V")
    _, drain = m.resample(t, table["vdrain"], start, stop, WINDOW_CYCLES)
    emit("ref_drain_v1_v", drain_v1)
    emit("ref_drain_min_v", float(drain.min()))

    half_vdd = 0.5 * m.window_mean(t, table["vchain"], start, stop, WINDOW_CYCLES)
    net = m.width_above(t, table["vpulse"], half_vdd, edges, WINDOW_CYCLES)
    shares, ratios, gaps = [], [], []
    for weight in weights:
        shares.append(m.conduction(t, table[f"i{weight}"], edges, WINDOW_CYCLES))
        emit(f"conduction_w{weight}_pct", shares[-1])
        ratios.append(m.fundamental_ratio(t, table[f"i{weight}"], edges, WINDOW_CYCLES))
        emit(f"f0_ratio_w{weight}", ratios[-1])
        gaps.append(shares[-1] - net)
        emit(f"conduction_gap_w{weight}_pct", gaps[-1])
    emit("f0_ratio_min", min(ratios))
    emit("conduction_min_pct", min(shares))
    emit("conduction_max_pct", max(shares))
    emit("conduction_spread_pct", m.spread_percent(shares))
    emit("conduction_net_pct", net)
    emit("conduction_gap_max_pct", max(abs(gap) for gap in gaps))
    # i(vmdd) flows from vdd into the chain, so the chain draws v * i
    chain = m.mean_power(t, table["vchain"], -table["ichain"], start, stop, WINDOW_CYCLES)
    emit("pvdd_unit_uw", 1e6 * chain / UNITS)


def word(folder):
    table = m.load_table(folder / "word.dat", ["time", "clk_i", *GATES, *CODE_PINS])
    t = table["time"]
    m.check_time(t)
    vdd = float(np.max(table["clk_i"]))
    edges = clock_edges(table)
    period = float(np.median(np.diff(edges)))
    runs = m.segments(t, m.decode_code(table, 0.5 * vdd), PIN_SETTLE)
    if len(runs) < 2:
        raise m.MeasureError("the word never changes")
    gates = [table[name] for name in GATES]
    edges = m.cycle_edges_between_pulses(t, gates, edges, vdd)
    runts = 0
    for (old, _, change), (new, _, stop) in zip(runs[:-1], runs[1:]):
        first = change - 4 * period
        last = min(stop, change + 3 * WORD_CYCLES * period)
        inside = edges[(edges >= first) & (edges <= last)]
        if len(inside) < 2 * WORD_CYCLES:
            raise m.MeasureError(f"too few cycles around the step {old} to {new}")
        values = m.cycle_units(t, gates, inside, vdd)
        if not any(value is not None and abs(value - new) <= m.RUNT_LSB for value in values):
            raise m.MeasureError(f"code {new} never reached the gates after the step from {old}")
        count = m.count_runts(values, old, new)
        emit(f"runts_{old}_{new}", count)
        runts += count
    emit("runts", runts)


def step(folder):
    table = m.load_table(folder / "step.dat", ["time", "rfout", "clk_i", "drain", "gate", *CODE_PINS])
    t = table["time"]
    m.check_time(t)
    vdd = float(np.max(table["clk_i"]))
    edges = clock_edges(table)
    runs = m.segments(t, m.decode_code(table, 0.5 * vdd), PIN_SETTLE)
    if tuple(code for code, _, _ in runs) != (0, 63, 0):
        raise m.MeasureError(f"code pins held {tuple(code for code, _, _ in runs)}, not 0, 63, 0")
    starts = m.pulse_starts(t, table["gate"], 0.5 * vdd)
    period = float(np.median(np.diff(edges)))

    # windows start on the gate pulses of cell 9, which lag clk_i by up to a period at the slow corners
    def amplitude(start):
        stop = start + SETTLE_CYCLES * period
        if start < t[0] or stop > t[-1]:
            raise m.MeasureError("record ends inside a settling window")
        return abs(m.phasor(t, table["rfout"], start, stop, SETTLE_CYCLES))

    up, last = starts[0], starts[-1]
    first_high = amplitude(up + (WORD_CYCLES - SETTLE_CYCLES) * period)
    settled_high = amplitude(last - (SETTLE_CYCLES - 1) * period)
    first_low = amplitude(last + (WORD_CYCLES - SETTLE_CYCLES + 1) * period)
    settled_low = amplitude(t[-1] - (SETTLE_CYCLES + 0.5) * period)
    error_up = m.settling_error_lsb(first_high, settled_high, settled_high)
    error_down = m.settling_error_lsb(first_low, settled_low, settled_high)
    emit("settle_up_lsb", error_up)
    emit("settle_down_lsb", error_down)
    emit("settle_lsb", max(error_up, error_down))

    # drain over the two words after each step
    after_up = (t >= up) & (t <= up + 2 * WORD_CYCLES * period)
    after_down = (t >= last) & (t <= last + 2 * WORD_CYCLES * period)
    conducting = after_up & (table["gate"] > 0.5 * vdd)
    emit("step_drain_min_v", float(table["drain"][conducting].min()))
    emit("step_drain_peak_v", float(table["drain"][after_up | after_down].max()))


def vstep(folder):
    table = m.load_table(folder / "vstep.dat", ["time", "rfout", "clk_i", "vvdd", *CODE_PINS])
    t = table["time"]
    m.check_time(t)
    edges = clock_edges(table)
    word = WORD_CYCLES * float(np.median(np.diff(edges)))
    step_at = m.step_time(t, table["vvdd"], VSTEP_SMALLEST)

    # the last cycles before the step, and the last cycles of the second word after it
    if t[-1] < step_at + 2 * word:
        raise m.MeasureError("record ends before the second word after the vdd step")
    before = m.cycle_window(edges, step_at, SETTLE_CYCLES)
    after = m.cycle_window(edges, step_at + 2 * word, SETTLE_CYCLES)
    # the decoder puts the pins on the gates a word later
    inside = (t >= before[0] - word) & (t <= after[1])
    level = 0.5 * float(np.max(table["clk_i"]))
    if np.any(m.decode_code(table, level)[inside] != 63):
        raise m.MeasureError("code pins leave 63 around the vdd step")

    carrier_before = abs(m.phasor(t, table["rfout"], *before, SETTLE_CYCLES))
    carrier_after = abs(m.phasor(t, table["rfout"], *after, SETTLE_CYCLES))
    vdd_mv = 1e3 * (m.window_mean(t, table["vvdd"], *after, SETTLE_CYCLES)
                    - m.window_mean(t, table["vvdd"], *before, SETTLE_CYCLES))
    change = m.carrier_change_lsb(carrier_before, carrier_after)
    emit("vdd_step_mv", vdd_mv)
    emit("carrier_step_lsb", change)
    emit("sensitivity_lsb_per_mv", change / vdd_mv)


BENCHES = {"tx": tx, "ripple": ripple, "bw": bw, "dnl": dnl, "pulse": pulse, "word": word, "step": step,
           "vstep": vstep}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m gumra.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    name = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    folder = Path(name)
    if not name or not folder.is_dir():
        print("post: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except m.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
