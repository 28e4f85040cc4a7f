import math

import numpy as np
import pytest

from gumra import measure as m

F0 = 2.0e9
PERIOD = 1.0 / F0


def uneven_time(cycles, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, cycles * 200) * PERIOD / 200
    return np.concatenate(([0.0], np.cumsum(steps)))


def square(t, delay=0.0, duty=0.5, high=1.2):
    return np.where(((t - delay) / PERIOD) % 1.0 < duty, high, 0.0)


# carrier by dft

def test_phasor_amplitude_and_phase():
    t = uneven_time(10)
    v = 1.3 * np.cos(2 * math.pi * F0 * t + math.radians(30))
    x = m.phasor(t, v, 0.0, 8 * PERIOD, 8)
    assert abs(x) == pytest.approx(1.3, rel=2e-3)
    assert math.degrees(np.angle(x)) == pytest.approx(30.0, abs=0.3)


def test_phasor_rejects_harmonics_and_dc():
    t = uneven_time(10)
    v = 0.7 + 0.5 * np.cos(2 * math.pi * F0 * t) + 0.4 * np.cos(4 * math.pi * F0 * t)
    assert abs(m.phasor(t, v, 0.0, 8 * PERIOD, 8)) == pytest.approx(0.5, rel=3e-3)


def test_lagging_carrier_gives_negative_phase():
    t = uneven_time(10)
    clock = np.cos(2 * math.pi * F0 * t)
    late = np.cos(2 * math.pi * F0 * t - math.radians(40))
    lag = np.angle(m.phasor(t, late, 0, 8 * PERIOD, 8)) - np.angle(m.phasor(t, clock, 0, 8 * PERIOD, 8))
    assert math.degrees(lag) == pytest.approx(-40.0, abs=0.3)


def test_window_outside_record_fails():
    t = uneven_time(4)
    with pytest.raises(m.MeasureError):
        m.phasor(t, np.sin(t), 0.0, 8 * PERIOD, 8)


def test_power_dbm():
    assert m.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert m.power_dbm(2.0) == pytest.approx(16.0206, abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.power_dbm(0.0)


def test_dbc():
    assert m.dbc(0.1, 1.0) == pytest.approx(-20.0)
    assert m.dbc(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(m.MeasureError):
        m.dbc(0.0, 1.0)
    with pytest.raises(m.MeasureError):
        m.dbc(0.1, 0.0)


def test_rising_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert m.rising_edges(t, v, 0.5) == pytest.approx([0.5, 3.25])


# supply power

def test_mean_power_sign_and_value():
    t = uneven_time(10)
    v = np.full_like(t, 1.2)
    i = np.full_like(t, -0.01)
    assert m.mean_power(t, v, i, 0, 8 * PERIOD, 8) == pytest.approx(0.012)
    assert m.mean_power(t, v, -i, 0, 8 * PERIOD, 8) == pytest.approx(-0.012)


def test_mean_power_of_ripple_and_current_in_phase():
    t = uneven_time(10)
    v = 1.8 + 0.1 * np.cos(2 * math.pi * F0 * t)
    i = -(0.04 + 0.02 * np.cos(2 * math.pi * F0 * t))
    assert m.mean_power(t, v, i, 0, 8 * PERIOD, 8) == pytest.approx(1.8 * 0.04 + 0.5 * 0.1 * 0.02, rel=1e-3)


def test_window_mean():
    t = uneven_time(10)
    v = 1.2 + 0.1 * np.sin(2 * math.pi * F0 * t) + np.where(t > 8 * PERIOD, 0.5, 0.0)
    assert m.window_mean(t, v, 0, 8 * PERIOD, 8) == pytest.approx(1.2, abs=2e-3)


def test_efficiency():
    # 1 V into 50 ohm is 10 mW
    assert m.efficiency_pct(1.0, 0.04) == pytest.approx(25.0)
    assert m.efficiency_pct(2.0, 0.04) == pytest.approx(100.0)
    with pytest.raises(m.MeasureError):
        m.efficiency_pct(1.0, 0.0)
    with pytest.raises(m.MeasureError):
        m.efficiency_pct(1.0, -0.04)


def test_phasor_power_from_drain_waveforms():
    # 1 V and 40 mA in phase is 20 mW; a quarter cycle apart, no power
    t = uneven_time(8)
    v = 1.8 + np.cos(2 * math.pi * F0 * t)
    i = -0.03 + 0.04 * np.cos(2 * math.pi * F0 * t)
    v1 = m.phasor(t, v, 0, 8 * PERIOD, 8)
    assert m.phasor_power(v1, m.phasor(t, i, 0, 8 * PERIOD, 8)) == pytest.approx(0.02, rel=1e-2)
    quadrature = 0.04 * np.sin(2 * math.pi * F0 * t)
    assert m.phasor_power(v1, m.phasor(t, quadrature, 0, 8 * PERIOD, 8)) == pytest.approx(0.0, abs=2e-4)


def test_phasor_power_sign():
    assert m.phasor_power(1.0 + 0j, 0.04 + 0j) == pytest.approx(0.02)
    assert m.phasor_power(1.0 + 0j, -0.04 + 0j) == pytest.approx(-0.02)
    assert m.phasor_power(1j, 0.04j) == pytest.approx(0.02)


def test_phasor_power_rejects_nan():
    with pytest.raises(m.MeasureError):
        m.phasor_power(complex(float("nan"), 0), 0.04 + 0j)


# am-pm spread

def test_phase_spread_both_orders():
    assert m.phase_spread([10.0, 4.0, 7.0]) == pytest.approx(6.0)
    assert m.phase_spread([4.0, 10.0, 7.0]) == pytest.approx(6.0)


def test_phase_spread_across_the_wrap():
    assert m.phase_spread([179.0, -179.0]) == pytest.approx(2.0)
    assert m.phase_spread([-179.0, 179.0]) == pytest.approx(2.0)


def test_phase_spread_needs_two():
    with pytest.raises(m.MeasureError):
        m.phase_spread([3.0])


# rising steps

def test_ideal_steps_all_rise():
    assert m.rising_steps(m.STEPPED_CODES, [c * 0.02 for c in m.STEPPED_CODES]) == 7


def test_dead_four_unit_cell_fails_the_last_step():
    amplitudes = [c * 0.02 for c in m.STEPPED_CODES]
    amplitudes[-1] = amplitudes[-2] * 59 / 56
    assert m.rising_steps(m.STEPPED_CODES, amplitudes) == 6


def test_dead_lsb_cells_fail_the_last_step():
    amplitudes = [c * 0.02 for c in m.STEPPED_CODES]
    amplitudes[-1] = amplitudes[-2] * 56 / 56
    assert m.rising_steps(m.STEPPED_CODES, amplitudes) == 6


def test_step_rule_threshold_is_half_the_ideal_ratio():
    assert m.rising_steps([8, 16], [1.0, 1.5]) == 1
    assert m.rising_steps([8, 16], [1.0, 1.49]) == 0
    assert m.rising_steps([16, 8], [1.0, 0.5]) == 0


def test_falling_carrier_counts_nothing():
    amplitudes = [c * 0.02 for c in reversed(m.STEPPED_CODES)]
    assert m.rising_steps(m.STEPPED_CODES, amplitudes) == 0


def test_steps_reject_bad_input():
    with pytest.raises(m.MeasureError):
        m.rising_steps([8, 16], [1.0])
    with pytest.raises(m.MeasureError):
        m.rising_steps([8, 16], [0.0, 1.0])


# dnl

def test_ideal_dnl_is_zero():
    codes = np.arange(64)
    assert m.dnl(codes, 2.5e-3 * codes + 1e-6) == pytest.approx(0.0, abs=1e-12)


def test_dnl_of_a_heavy_msb_cell():
    codes = np.arange(64)
    units = codes.astype(float)
    units[codes >= 8] += 0.4
    lsb = (units[63] - units[0]) / 63
    assert m.dnl(codes, units) == pytest.approx((1.4 - lsb) / lsb, rel=1e-9)
    units = codes.astype(float)
    units[codes >= 8] -= 0.4
    lsb = (units[63] - units[0]) / 63
    assert m.dnl(codes, units) == pytest.approx(abs((0.6 - lsb) / lsb), rel=1e-9)


def test_dnl_rejects_bad_sweeps():
    codes = np.arange(64)
    with pytest.raises(m.MeasureError):
        m.dnl(codes[:-1], codes[:-1] * 1.0)
    with pytest.raises(m.MeasureError):
        m.dnl(codes[::-1], codes * 1.0)
    with pytest.raises(m.MeasureError):
        m.dnl(codes, -1.0 * codes)


# conduction

def test_conduction_of_a_quarter_pulse():
    t = np.linspace(0, 10 * PERIOD, 200001)
    current = square(t, 0.3 * PERIOD, 0.25, 0.16)
    edges = m.rising_edges(t, square(t), 0.6)
    assert m.conduction(t, current, edges, 8) == pytest.approx(25.0, abs=0.05)


def test_conduction_of_the_complement():
    t = np.linspace(0, 10 * PERIOD, 200001)
    current = 0.16 - square(t, 0.3 * PERIOD, 0.25, 0.16)
    edges = m.rising_edges(t, square(t), 0.6)
    assert m.conduction(t, current, edges, 8) == pytest.approx(75.0, abs=0.05)


def test_conduction_needs_a_pulse():
    t = np.linspace(0, 10 * PERIOD, 2001)
    edges = m.rising_edges(t, square(t), 0.6)
    with pytest.raises(m.MeasureError):
        m.conduction(t, np.zeros_like(t), edges, 8)


def trapezoid(t, flat, peak=1.2, delay=0.3):
    phase = ((t / PERIOD) - delay) % 1.0
    return peak * np.clip(np.minimum(phase, flat + 0.2 - phase) / 0.1, 0.0, 1.0)


def test_width_above_a_level():
    t = np.linspace(0, 10 * PERIOD, 100001)
    edges = m.rising_edges(t, square(t), 0.6)
    # a 20% flat top with 10% edges: above 0.6 V for 30%, above 0.3 V for 35%
    assert m.width_above(t, trapezoid(t, 0.2), 0.6, edges, 8) == pytest.approx(30.0, abs=0.02)
    assert m.width_above(t, trapezoid(t, 0.2), 0.3, edges, 8) == pytest.approx(35.0, abs=0.02)
    assert m.width_above(t, trapezoid(t, 0.2), 0.9, edges, 8) == pytest.approx(25.0, abs=0.02)


def test_width_above_needs_a_crossing():
    t = np.linspace(0, 10 * PERIOD, 10001)
    edges = m.rising_edges(t, square(t), 0.6)
    with pytest.raises(m.MeasureError):
        m.width_above(t, trapezoid(t, 0.2, peak=0.5), 0.6, edges, 8)
    with pytest.raises(m.MeasureError):
        m.width_above(t, trapezoid(t, 0.2) + 1.0, 0.6, edges, 8)
    with pytest.raises(m.MeasureError):
        m.width_above(t, trapezoid(t, 0.2), 0.6, edges[:4], 8)


def test_fundamental_ratio_of_a_quarter_pulse():
    t = np.linspace(0, 10 * PERIOD, 200001)
    edges = m.rising_edges(t, square(t), 0.6)
    ratio = 2 * math.sin(math.pi / 4) / (math.pi / 4)
    assert m.fundamental_ratio(t, square(t, 0.3 * PERIOD, 0.25, 0.16), edges, 8) == pytest.approx(ratio, rel=2e-3)
    assert m.fundamental_ratio(t, square(t, 0.0, 0.5, 0.16), edges, 8) == pytest.approx(4 / math.pi, rel=2e-3)


def test_fundamental_ratio_ignores_the_sign_of_the_phase():
    t = np.linspace(0, 10 * PERIOD, 200001)
    edges = m.rising_edges(t, square(t), 0.6)
    early = m.fundamental_ratio(t, square(t, 0.1 * PERIOD, 0.25), edges, 8)
    late = m.fundamental_ratio(t, square(t, 0.6 * PERIOD, 0.25), edges, 8)
    assert early == pytest.approx(late, rel=2e-3)


def test_fundamental_ratio_needs_current():
    t = np.linspace(0, 10 * PERIOD, 2001)
    edges = m.rising_edges(t, square(t), 0.6)
    with pytest.raises(m.MeasureError):
        m.fundamental_ratio(t, np.zeros_like(t), edges, 8)
    with pytest.raises(m.MeasureError):
        m.fundamental_ratio(t, square(t, 0.0, 0.25), edges[:4], 8)


def test_spread_both_orders():
    assert m.spread_percent([25.0, 24.5]) == pytest.approx(100 * 0.5 / 24.75)
    assert m.spread_percent([24.5, 25.0]) == pytest.approx(100 * 0.5 / 24.75)


# bandwidth

def test_one_db_bandwidth_of_a_parabola():
    f = np.array([1.8, 1.9, 2.0, 2.1, 2.2]) * 1e9
    p = 15.0 - ((f - 2.0e9) / 100e6) ** 2 * 0.5
    assert m.one_dB_bandwidth(f, p, 2.0e9) == pytest.approx(2 * (100e6 + 100e6 / 3), rel=1e-6)


def test_one_db_bandwidth_tilted_both_ways():
    f = np.array([1.8, 1.9, 2.0, 2.1, 2.2]) * 1e9
    p = np.array([13.0, 14.5, 15.0, 15.2, 13.2])
    width = m.one_dB_bandwidth(f, p, 2.0e9)
    assert width == pytest.approx((2.1e9 + 0.1e9 * 1.0 / 2.0) - (1.9e9 - 0.1e9 * 0.3 / 1.5), rel=1e-6)
    assert m.one_dB_bandwidth(f[::-1], p[::-1], 2.0e9) == pytest.approx(width)


def test_one_db_bandwidth_reaching_the_sweep_end():
    f = np.array([1.8, 1.9, 2.0, 2.1, 2.2]) * 1e9
    assert m.one_dB_bandwidth(f, np.full(5, 14.0), 2.0e9) == pytest.approx(400e6)


def test_one_db_bandwidth_needs_the_centre():
    with pytest.raises(m.MeasureError):
        m.one_dB_bandwidth([2.1e9, 2.2e9, 2.3e9], [1.0, 1.0, 1.0], 2.0e9)


# word changes

def gates_for(codes, t, width=0.25, vdd=1.2, cut=None, start=0.3, share=0.4, widths=None, cut_peak=None):
    """Gate pulses for a code a cycle, with edges of 2% of a period centred on half height, so that
    their width at half height is exact on any grid. The pulse of cell k in cycle n is cut to share
    of its width, and to cut_peak if given, where cut == (n, k)."""
    edge = 0.02 * PERIOD
    widths = widths or [width] * len(m.CELL_WEIGHTS)
    gates = [np.zeros_like(t) for _ in m.CELL_WEIGHTS]
    for cycle, code in enumerate(codes):
        for k in range(10):
            on = code >= 8 * (k - 2) if k >= 3 else (code >> k) & 1
            if not on:
                continue
            pulse_width = widths[k] * (share if cut == (cycle, k) else 1.0)
            level = cut_peak if (cut == (cycle, k) and cut_peak is not None) else vdd
            begin = (cycle + start) * PERIOD
            end = begin + pulse_width * PERIOD
            shape = np.clip(np.minimum(t - begin, end - t) / edge + 0.5, 0.0, 1.0)
            gates[k] = np.maximum(gates[k], level * shape)
    return gates


def test_time_above_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert m.time_above(t, v, 0.5, 0.0, 4.0) == pytest.approx(2.0)
    assert m.time_above(t, v, 0.75, 0.0, 4.0) == pytest.approx(1.5)
    # a window that opens inside the pulse
    assert m.time_above(t, v, 0.5, 1.5, 4.0) == pytest.approx(1.0)
    with pytest.raises(m.MeasureError):
        m.time_above(t, v, 0.5, -1.0, 2.0)


def test_cycle_units_read_whole_pulses():
    t = np.linspace(0, 9 * PERIOD, 90001)
    codes = [7, 7, 7, 8, 63, 0, 8, 8, 8]
    edges = np.arange(10) * PERIOD
    assert m.cycle_units(t, gates_for(codes, t), edges, 1.2) == pytest.approx(codes, abs=0.02)


def test_cell_on_at_both_ends_takes_its_new_width():
    # every pulse is 3.5% narrower at code 8 than at code 55, as at ss_hot
    t = np.linspace(0, 8 * PERIOD, 80001)
    edges = np.arange(9) * PERIOD
    before = gates_for([8] * 4 + [0] * 4, t, width=0.25 * 0.965)
    after = gates_for([0] * 4 + [55] * 4, t)
    gates = [a + b for a, b in zip(before, after)]
    values = m.cycle_units(t, gates, edges, 1.2)
    assert values == pytest.approx([8 * 0.965] * 4 + [55] * 4, abs=0.02)
    assert m.count_runts(values, 8, 55) == 0


def test_narrow_cycles_after_a_step_count():
    # every cell 5% narrow in the first cycle of code 55 carries 52.25 units
    t = np.linspace(0, 8 * PERIOD, 80001)
    edges = np.arange(9) * PERIOD
    before = gates_for([8] * 4 + [0] * 4, t)
    first = gates_for([0] * 4 + [55] + [0] * 3, t, width=0.25 * 0.95)
    after = gates_for([0] * 5 + [55] * 3, t)
    gates = [a + b + c for a, b, c in zip(before, first, after)]
    values = m.cycle_units(t, gates, edges, 1.2)
    assert values[4] == pytest.approx(52.25, abs=0.02)
    assert m.count_runts(values, 8, 55) == 1


def test_cycle_units_weigh_a_cut_pulse_by_its_width():
    t = np.linspace(0, 6 * PERIOD, 60001)
    edges = np.arange(7) * PERIOD
    values = m.cycle_units(t, gates_for([7, 7, 7, 8, 8, 8], t, cut=(3, 3)), edges, 1.2)
    assert values == pytest.approx([7, 7, 7, 3.2, 8, 8], abs=0.02)


def test_cut_pulse_of_an_eight_unit_cell_is_a_runt():
    # 85% of a weight-8 pulse is 1.2 LSB short, which a rule of 80% of the usual width let through
    t = np.linspace(0, 8 * PERIOD, 80001)
    edges = np.arange(9) * PERIOD
    codes = [56, 56, 56, 56, 63, 63, 63, 63]
    values = m.cycle_units(t, gates_for(codes, t, cut=(5, 9), share=0.85), edges, 1.2)
    assert values[5] == pytest.approx(61.8, abs=0.02)
    assert m.count_runts(values, 56, 63) == 1
    # 95% is 0.4 LSB short, within half an LSB of the new code
    values = m.cycle_units(t, gates_for(codes, t, cut=(5, 9), share=0.95), edges, 1.2)
    assert values[5] == pytest.approx(62.6, abs=0.02)
    assert m.count_runts(values, 56, 63) == 0


def test_whole_step_has_no_runt():
    t = np.linspace(0, 8 * PERIOD, 80001)
    edges = np.arange(9) * PERIOD
    for old, new in ((7, 8), (55, 56), (63, 0), (8, 55)):
        codes = [old] * 4 + [new] * 4
        assert m.count_runts(m.cycle_units(t, gates_for(codes, t), edges, 1.2), old, new) == 0


def test_cut_pulse_worth_the_old_code_is_no_runt():
    # on the step 7 to 8, cell 3 alone at 85% carries 6.8 units, 0.2 LSB from the old code
    t = np.linspace(0, 8 * PERIOD, 80001)
    edges = np.arange(9) * PERIOD
    values = m.cycle_units(t, gates_for([7] * 4 + [8] * 4, t, cut=(4, 3), share=0.85), edges, 1.2)
    assert values[4] == pytest.approx(6.8, abs=0.02)
    assert m.count_runts(values, 7, 8) == 0


def test_each_cell_against_its_own_steady_width():
    t = np.linspace(0, 8 * PERIOD, 80001)
    edges = np.arange(9) * PERIOD
    codes = [63] * 8
    # the weight-1 cell wider than the rest, then narrower; an 85% weight-8 pulse is a runt either way
    for wide in (0.3, 0.2):
        widths = [wide] + [0.25] * 9
        values = m.cycle_units(t, gates_for(codes, t, widths=widths), edges, 1.2)
        assert values == pytest.approx(codes, abs=0.02)
        values = m.cycle_units(t, gates_for(codes, t, widths=widths, cut=(3, 5), share=0.85), edges, 1.2)
        assert values[3] == pytest.approx(61.8, abs=0.02)
        assert m.count_runts(values, 63, 63) == 1
    # an 85% weight-1 pulse is 0.15 LSB short
    values = m.cycle_units(t, gates_for(codes, t, widths=[0.3] + [0.25] * 9, cut=(3, 0), share=0.85),
                           edges, 1.2)
    assert values[3] == pytest.approx(62.85, abs=0.02)


def test_low_pulse_is_a_runt():
    t = np.linspace(0, 8 * PERIOD, 80001)
    edges = np.arange(9) * PERIOD
    codes = [7] * 4 + [8] * 4
    # whole width at half vdd, but 0.2 V short of the cell's steady peak
    values = m.cycle_units(t, gates_for(codes, t, cut=(4, 3), share=1.0, cut_peak=1.0), edges, 1.2)
    assert values[4] is None
    assert m.count_runts(values, 7, 8) == 1
    # a pulse that stays under half vdd carries nothing
    values = m.cycle_units(t, gates_for(codes, t, cut=(4, 3), share=1.0, cut_peak=0.5), edges, 1.2)
    assert values[4] == pytest.approx(0.0)
    assert m.count_runts(values, 7, 8) == 1


def test_cycle_units_reject_garbled_gates():
    t = np.linspace(0, 8 * PERIOD, 80001)
    edges = np.arange(9) * PERIOD
    gates = gates_for([7] * 4 + [8] * 4, t)
    with pytest.raises(m.MeasureError):
        m.cycle_units(t, gates[:9], edges, 1.2)
    with pytest.raises(m.MeasureError):
        m.cycle_units(t, gates, edges[::-1], 1.2)
    with pytest.raises(m.MeasureError):
        m.cycle_units(t, gates, edges[:1], 1.2)
    with pytest.raises(m.MeasureError):
        m.cycle_units(t, [np.zeros_like(t)] * 10, edges, 1.2)
    broken = [gate.copy() for gate in gates]
    broken[2][4000] = np.nan
    with pytest.raises(m.MeasureError):
        m.cycle_units(t, broken, edges, 1.2)
    # cycle edges past the end of the record
    with pytest.raises(m.MeasureError):
        m.cycle_units(t, gates, np.arange(10) * PERIOD, 1.2)


def test_runt_count():
    assert m.count_runts([7, 7, 8, 8], 7, 8) == 0
    assert m.count_runts([7, 15, 8, 8], 7, 8) == 1
    assert m.count_runts([7, None, 8, 8], 7, 8) == 1
    assert m.count_runts([7, 8, 7, 8], 7, 8) == 1
    assert m.count_runts([63, 0, 0], 63, 0) == 0
    # half an LSB either side of a code
    assert m.count_runts([7.4, 7.6, 8.4], 7, 8) == 0
    assert m.count_runts([62.6, 0.45, 0.0], 63, 0) == 0
    assert m.count_runts([63, 62.4, 0.0], 63, 0) == 1
    assert m.count_runts([63, 0.6, 0.0], 63, 0) == 1
    # the old code again, within half an LSB, after the new one
    assert m.count_runts([7, 8, 7.3, 8], 7, 8) == 1


# files

def test_load_table(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" time a b\n 0 1 2\n 1 3 4\n 2 5 6\n")
    table = m.load_table(path, ["time", "b"])
    assert list(table["b"]) == [2, 4, 6]


def test_load_table_failures(tmp_path):
    with pytest.raises(m.MeasureError):
        m.load_table(tmp_path / "none.dat", ["time"])
    path = tmp_path / "x.dat"
    path.write_text(" time a\n 0 1\n 1 3\n 2 5\n")
    with pytest.raises(m.MeasureError):
        m.load_table(path, ["time", "b"])
    path.write_text(" time a\n 0 1\n 1 x3\n 2 5\n")
    with pytest.raises(m.MeasureError):
        m.load_table(path, ["time", "a"])
    path.write_text(" time a\n 0 1\n 1 nan\n 2 5\n")
    with pytest.raises(m.MeasureError):
        m.load_table(path, ["time", "a"])
    path.write_text(" time a\n 0 1 7\n 1 2\n 2 5\n")
    with pytest.raises(m.MeasureError):
        m.load_table(path, ["time", "a"])


def test_segments_drop_codes_passed_on_the_way():
    t = np.array([0.0, 1.0, 2.0, 2.05, 2.1, 3.0, 4.0])
    code = np.array([7, 7, 7, 0, 8, 8, 8])
    assert m.segments(t, code) == [(7, 0.0, 2.05), (0, 2.05, 2.1), (8, 2.1, 4.0)]
    assert m.segments(t, code, 0.2) == [(7, 0.0, 2.05), (8, 2.1, 4.0)]


def test_segments_merge_a_code_around_a_glitch():
    t = np.array([0.0, 1.0, 1.05, 1.1, 3.0])
    code = np.array([7, 7, 15, 7, 7])
    assert m.segments(t, code, 0.2) == [(7, 0.0, 3.0)]


# a small vdd step

def test_carrier_change_both_ways():
    lsb = 1.5 / 63
    assert m.carrier_change_lsb(1.5, 1.5 + 3.7 * lsb) == pytest.approx(3.7)
    assert m.carrier_change_lsb(1.5, 1.5 - 2.0 * lsb) == pytest.approx(-2.0)
    # the LSB is that of the amplitude before the change
    assert m.carrier_change_lsb(1.5 + 3.7 * lsb, 1.5) == pytest.approx(-3.7 * 1.5 / (1.5 + 3.7 * lsb))
    with pytest.raises(m.MeasureError):
        m.carrier_change_lsb(0.0, 1.0)


def test_step_time_up_and_down():
    t = np.linspace(0.0, 10e-9, 10001)
    up = 1.08 + 0.01 * np.clip((t - 4e-9) / 50e-12, 0.0, 1.0)
    assert m.step_time(t, up, 1e-3) == pytest.approx(4.025e-9, abs=1e-13)
    down = 1.08 - 0.01 * np.clip((t - 6e-9) / 50e-12, 0.0, 1.0)
    assert m.step_time(t, down, 1e-3) == pytest.approx(6.025e-9, abs=1e-13)


def test_step_time_needs_one_step():
    t = np.linspace(0.0, 10e-9, 10001)
    with pytest.raises(m.MeasureError):
        m.step_time(t, np.full_like(t, 1.08), 1e-3)
    with pytest.raises(m.MeasureError):
        m.step_time(t, 1.08 + 0.0005 * (t > 4e-9), 1e-3)
    # up, back down and up again
    twice = 1.08 + 0.01 * ((t > 3e-9) & (t < 5e-9) | (t > 7e-9))
    with pytest.raises(m.MeasureError):
        m.step_time(t, twice, 1e-3)
