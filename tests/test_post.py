import gzip
import math
from pathlib import Path

import numpy as np
import pytest

from gumra import measure as m
from gumra import post

F0 = 2.0e9
PERIOD = 1.0 / F0
HOLD = 16
LATENCY = 8
CASES = Path(__file__).parent / "cases"


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def stepped_record(amplitude_of, phase_of):
    # the carrier follows the pins one word late, and the last code runs a word longer
    last = len(m.STEPPED_CODES) - 1
    t = np.arange((len(m.STEPPED_CODES) * HOLD + LATENCY) * 100 + 1) * PERIOD / 100
    # code pins move just after a clock edge
    segment = np.minimum(((t - 0.1 * PERIOD) / (HOLD * PERIOD)).astype(int).clip(0), last)
    lagged = np.minimum(((t - (0.1 + LATENCY) * PERIOD) / (HOLD * PERIOD)).astype(int).clip(0), last)
    code = np.array(m.STEPPED_CODES)[segment]
    amplitude = np.array([amplitude_of(c) for c in m.STEPPED_CODES])[lagged]
    phase = np.radians(np.array([phase_of(c) for c in m.STEPPED_CODES]))[lagged]
    columns = {"time": t}
    columns["rfout"] = amplitude * np.cos(2 * math.pi * F0 * t + phase)
    columns["clk_i"] = np.where((t / PERIOD) % 1.0 < 0.5, 1.2, 0.0)
    columns["clk_q"] = np.where(((t / PERIOD) - 0.25) % 1.0 < 0.5, 1.2, 0.0)
    columns["gate"] = np.where(((t / PERIOD) - 0.3) % 1.0 < 0.25, 1.2, 0.0)
    columns["drain"] = 1.8 - 1.0 * np.cos(2 * math.pi * F0 * t - 2 * math.pi * 0.425)
    # 40 mA from vcasc, 62.5 mA of fundamental into the network in phase with the drain
    columns["idrain"] = -0.04 - 0.0625 * np.cos(2 * math.pi * F0 * t - 2 * math.pi * 0.425)
    for k in range(6):
        columns[f"code{k}"] = np.where((code >> k) & 1, 1.2, 0.0)
    columns["ivdd"] = np.full_like(t, -0.01)
    columns["ivcasc"] = np.full_like(t, -0.04)
    columns["vvdd"] = np.full_like(t, 1.2)
    columns["vvcasc"] = np.full_like(t, 1.8)
    return columns


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_tx_figures(tmp_path, capsys):
    write(tmp_path / "tx.dat", stepped_record(lambda c: 0.025 * c, lambda c: 0.1 * (63 - c)))
    assert post.main(["post", "tx", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    amplitude = 0.025 * 63
    pout = amplitude ** 2 / 100
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.02)
    assert values["psupply_mw"] == pytest.approx(84.0, rel=1e-3)
    assert values["pvcasc_mw"] == pytest.approx(72.0, rel=1e-3)
    assert values["eff_pct"] == pytest.approx(100 * pout / 0.084, rel=5e-3)
    assert values["rising_steps"] == 7
    assert values["ampm_deg"] == pytest.approx(5.5, abs=0.1)
    # phase against code 63: code 8 leads it by 0.1 degree a code
    assert values["phase_c8_deg"] == pytest.approx(5.5, abs=0.1)
    assert values["phase_c56_deg"] == pytest.approx(0.7, abs=0.1)
    assert values["phase_c63_deg"] == 0
    assert values["drain_min_v"] == pytest.approx(0.8, abs=0.01)
    assert values["drain_peak_v"] == pytest.approx(2.8, abs=0.01)


def test_tx_vdd_power_per_code(tmp_path, capsys):
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    code = sum(((columns[f"code{k}"] > 0.6).astype(int) << k) for k in range(6))
    # the cells, and so the vdd current, follow the pins one word late
    t = columns["time"]
    lagged = code[np.searchsorted(t, np.maximum(t - LATENCY * PERIOD, 0.0))]
    columns["ivdd"] = -(0.005 + 1e-4 * lagged)
    write(tmp_path / "tx.dat", columns)
    assert post.main(["post", "tx", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["pvdd_c8_mw"] == pytest.approx(1.2 * 5.8, rel=1e-3)
    assert values["pvdd_c63_mw"] == pytest.approx(1.2 * 11.3, rel=1e-3)
    assert values["pvdd_mw"] == pytest.approx(values["pvdd_c63_mw"], rel=1e-6)
    assert values["pvcasc_c8_mw"] == pytest.approx(1.8 * 40, rel=1e-3)
    # carrier power over vdd plus vcasc power, code by code
    assert values["eff_c8_pct"] == pytest.approx(100 * 0.2 ** 2 / 100 / (1.2 * 5.8e-3 + 0.072), rel=5e-3)
    assert values["eff_c63_pct"] == pytest.approx(100 * 1.575 ** 2 / 100 / (1.2 * 11.3e-3 + 0.072), rel=5e-3)
    assert values["eff_c63_pct"] == pytest.approx(values["eff_pct"], rel=1e-6)


def test_tx_drain_fundamental_at_code_63(tmp_path, capsys):
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    code = sum(((columns[f"code{k}"] > 0.6).astype(int) << k) for k in range(6))
    t = columns["time"]
    lagged = code[np.searchsorted(t, np.maximum(t - LATENCY * PERIOD, 0.0))]
    # the drain swing follows the code, with a second harmonic that the fundamental leaves out
    swing = 0.5 + 0.01 * lagged
    columns["drain"] = 1.8 - swing * np.cos(2 * math.pi * F0 * t - 1.0) + 0.2 * np.cos(4 * math.pi * F0 * t)
    columns["idrain"] = -0.04 - swing / 20 * np.cos(2 * math.pi * F0 * t - 1.0)
    write(tmp_path / "tx.dat", columns)
    assert post.main(["post", "tx", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["drain_v1_v"] == pytest.approx(1.13, abs=0.003)


def test_tx_budget_factors(tmp_path, capsys):
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    # 60 mA in quadrature with the drain resonates the array and counts in no factor
    t = columns["time"]
    columns["idrain"] = columns["idrain"] + 0.06 * np.sin(2 * math.pi * F0 * t - 2 * math.pi * 0.425)
    write(tmp_path / "tx.dat", columns)
    assert post.main(["post", "tx", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["array_i1_ma"] == pytest.approx(62.5, rel=1e-2)
    assert values["array_f0_ratio"] == pytest.approx(62.5 / 40, rel=1e-2)
    assert values["v1_over_vcasc"] == pytest.approx(1.0 / 1.8, rel=1e-2)
    # 31.25 mW at the drain against 72 mW from vcasc and 24.8 mW in the load
    assert values["drain_eff_pct"] == pytest.approx(100 * 0.03125 / 0.072, rel=1e-2)
    assert values["match_tx_loss_db"] == pytest.approx(10 * math.log10(0.03125 / (1.575 ** 2 / 100)), abs=0.02)
    assert values["vdd_share_pct"] == pytest.approx(100 * 12 / 84, rel=1e-3)


def test_tx_array_dc_current(tmp_path, capsys):
    write(tmp_path / "tx.dat", stepped_record(lambda c: 0.025 * c, lambda c: 0.0))
    assert post.main(["post", "tx", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["array_idc_ma"] == pytest.approx(40.0, rel=1e-3)


def harmonic_record(h2_dbc, h3_dbc):
    """The stepped record with harmonics at the given levels while code 63 is on the gates, and
    at -6 dBc for every other code."""
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    code = sum(((columns[f"code{k}"] > 0.6).astype(int) << k) for k in range(6))
    t = columns["time"]
    lagged = code[np.searchsorted(t, np.maximum(t - LATENCY * PERIOD, 0.0))]
    amplitude = 0.025 * lagged
    full = lagged == 63
    for harmonic, level in ((2, h2_dbc), (3, h3_dbc)):
        ratio = np.where(full, 10 ** (level / 20), 0.5)
        columns["rfout"] = columns["rfout"] + ratio * amplitude * np.cos(2 * math.pi * harmonic * F0 * t + 0.7)
    return columns


def test_tx_harmonics_at_code_63(tmp_path, capsys):
    # both orders, so that swapped harmonics show
    for h2, h3 in ((-20.0, -30.0), (-35.0, -25.0)):
        write(tmp_path / "tx.dat", harmonic_record(h2, h3))
        assert post.main(["post", "tx", str(tmp_path)]) == 0
        values = figures(capsys.readouterr().out)
        assert values["h2_dbc"] == pytest.approx(h2, abs=0.05)
        assert values["h3_dbc"] == pytest.approx(h3, abs=0.05)
        assert values["pout_dbm"] == pytest.approx(m.power_dbm(0.025 * 63), abs=0.02)


def test_tx_drain_current_reversed_fails(tmp_path, capsys):
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    columns["idrain"] = -0.04 - (columns["idrain"] + 0.04)
    write(tmp_path / "tx.dat", columns)
    assert post.main(["post", "tx", str(tmp_path)]) == 1


def test_tx_dead_cells(tmp_path, capsys):
    write(tmp_path / "tx.dat", stepped_record(lambda c: 0.025 * min(c, 56), lambda c: 0.0))
    assert post.main(["post", "tx", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["rising_steps"] == 6


def test_tx_wrong_codes_fail(tmp_path, capsys):
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    columns["code3"] = np.zeros_like(columns["time"])
    write(tmp_path / "tx.dat", columns)
    assert post.main(["post", "tx", str(tmp_path)]) == 1


def test_tx_missing_column_fails(tmp_path):
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    del columns["gate"]
    write(tmp_path / "tx.dat", columns)
    assert post.main(["post", "tx", str(tmp_path)]) == 1


def test_missing_folder_or_bench(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "tx"]) == 2
    assert post.main(["post", "nobench", str(tmp_path)]) == 2
    assert post.main(["post", "tx", str(tmp_path)]) == 1


def ripple_record(sideband, vcasc_vpp):
    """100 cycles of a 1 V carrier with both 50 MHz sidebands at the given level against it, and
    vcasc on the die at 1.8 V with vcasc_vpp of 50 MHz ripple and some of the carrier on it."""
    t = np.arange(100 * 100 + 1) * PERIOD / 100
    fm = 50e6
    envelope = 1.0 + 2 * sideband * np.cos(2 * math.pi * fm * t)
    vcasc = 1.8 + 0.5 * vcasc_vpp * np.sin(2 * math.pi * fm * t + 0.3) + 0.02 * np.cos(2 * math.pi * F0 * t)
    return {"time": t, "rfout": envelope * np.cos(2 * math.pi * F0 * t),
            "clk_i": np.where((t / PERIOD) % 1.0 < 0.5, 1.2, 0.0), "vcasc_chip": vcasc}


def test_ripple_sideband(tmp_path, capsys):
    write(tmp_path / "ripple.dat", ripple_record(0.01, 0.05))
    assert post.main(["post", "ripple", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["sideband_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert values["vcasc_ripple_mvpp"] == pytest.approx(50.0, rel=2e-3)
    assert values["carrier_dbm"] == pytest.approx(m.power_dbm(1.0), abs=0.01)


def test_ripple_on_vcasc_is_measured(tmp_path, capsys):
    write(tmp_path / "ripple.dat", ripple_record(0.003, 0.03))
    assert post.main(["post", "ripple", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["vcasc_ripple_mvpp"] == pytest.approx(30.0, rel=2e-3)
    assert values["sideband_dbc"] == pytest.approx(20 * math.log10(0.003), abs=0.05)


def test_ripple_needs_ripple_on_vcasc(tmp_path, capsys):
    # a flat vcasc leaves the sideband at the numerical floor, which must not pass the row
    write(tmp_path / "ripple.dat", ripple_record(0.0, 0.0))
    assert post.main(["post", "ripple", str(tmp_path)]) == 1
    assert "sideband_dbc" not in capsys.readouterr().out
    # under half of the 50 mV applied
    write(tmp_path / "ripple.dat", ripple_record(0.01, 0.02))
    assert post.main(["post", "ripple", str(tmp_path)]) == 1
    columns = ripple_record(0.01, 0.05)
    del columns["vcasc_chip"]
    write(tmp_path / "ripple.dat", columns)
    assert post.main(["post", "ripple", str(tmp_path)]) == 1


def test_dnl_from_file(tmp_path, capsys):
    codes = np.arange(64)
    current = 2.5e-3 * codes
    current[8:] += 0.25 * 2.5e-3
    write(tmp_path / "dnl.dat", {"code": codes, "idrain": current})
    assert post.main(["post", "dnl", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    lsb = current[63] / 63
    assert values["dnl_lsb"] == pytest.approx((1.25 * 2.5e-3 - lsb) / lsb, rel=1e-4)
    assert values["fullscale_ma"] == pytest.approx(1e3 * current[63])


def test_word_counts_a_mixed_cycle(tmp_path, capsys):
    cycles = 48
    t = np.linspace(0, cycles * PERIOD, cycles * 200 + 1)
    pins = np.where(t < 16 * PERIOD, 7, 8)
    sequence = [7] * 20 + [15] + [8] * (cycles - 21)
    gates = __import__("test_measure").gates_for(sequence, t)
    columns = {"time": t, "clk_i": np.where((t / PERIOD) % 1.0 < 0.5, 1.2, 0.0)}
    for k in range(10):
        columns[f"g{k}"] = gates[k]
    for k in range(6):
        columns[f"code{k}"] = np.where((pins >> k) & 1, 1.2, 0.0)
    write(tmp_path / "word.dat", columns)
    assert post.main(["post", "word", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["runts"] == 1


def pulse_record(duties, net_flat, net_peak=1.2, drain_v1=1.0):
    """Twelve cycles; the cell currents have the given duties, and the pulse net rises and falls
    over a tenth of a cycle each, with net_flat of a cycle at net_peak between, from 0.3 of a cycle
    after clk_i. The chain sits at 1.2 V and draws 25.2 mA over the last eight cycles, and the
    reference drain swings by drain_v1 about 1.8 V."""
    t = np.linspace(0, 12 * PERIOD, 12 * 1000 + 1)
    phase = ((t / PERIOD) - 0.3) % 1.0
    columns = {"time": t, "clk_i": np.where((t / PERIOD) % 1.0 < 0.5, 1.2, 0.0)}
    for weight, duty in zip((1, 2, 4, 8), duties):
        columns[f"i{weight}"] = np.where(phase < duty, 2.5e-3 * weight, 0.0)
    columns["vpulse"] = net_peak * np.clip(np.minimum(phase, net_flat + 0.2 - phase) / 0.1, 0.0, 1.0)
    columns["vchain"] = np.full_like(t, 1.2)
    columns["ichain"] = np.where(t < 3 * PERIOD, 0.05, 0.0252)
    columns["vdrain"] = 1.8 - drain_v1 * np.cos(2 * math.pi * (t / PERIOD - 0.425))
    return columns


def test_pulse_conduction_per_weight(tmp_path, capsys):
    write(tmp_path / "pulse.dat", pulse_record((0.24, 0.25, 0.25, 0.26), 0.17))
    assert post.main(["post", "pulse", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["conduction_w1_pct"] == pytest.approx(24.0, abs=0.1)
    assert values["conduction_w8_pct"] == pytest.approx(26.0, abs=0.1)
    assert values["conduction_min_pct"] == pytest.approx(24.0, abs=0.1)
    assert values["conduction_max_pct"] == pytest.approx(26.0, abs=0.1)
    assert values["conduction_spread_pct"] == pytest.approx(100 * 2 / 25.0, rel=0.02)
    ratio = lambda duty: 2 * math.sin(math.pi * duty) / (math.pi * duty)
    assert values["f0_ratio_w1"] == pytest.approx(ratio(0.24), rel=2e-3)
    assert values["f0_ratio_w8"] == pytest.approx(ratio(0.26), rel=2e-3)
    assert values["f0_ratio_min"] == pytest.approx(ratio(0.26), rel=2e-3)
    # the net is above 0.6 V for its 17% flat top and half of each 10% edge
    assert values["conduction_net_pct"] == pytest.approx(27.0, abs=0.05)
    assert values["conduction_gap_w1_pct"] == pytest.approx(-3.0, abs=0.15)
    assert values["conduction_gap_w2_pct"] == pytest.approx(-2.0, abs=0.15)
    assert values["conduction_gap_w8_pct"] == pytest.approx(-1.0, abs=0.15)
    assert values["conduction_gap_max_pct"] == pytest.approx(3.0, abs=0.15)
    # 1.2 V at 25.2 mA over the last eight cycles, over 63 units
    assert values["pvdd_unit_uw"] == pytest.approx(1e6 * 1.2 * 0.0252 / 63, rel=1e-3)
    assert values["ref_drain_v1_v"] == pytest.approx(1.0, rel=2e-3)
    assert values["ref_drain_min_v"] == pytest.approx(0.8, abs=2e-3)


def test_pulse_needs_a_swinging_reference_drain(tmp_path, capsys):
    write(tmp_path / "pulse.dat", pulse_record((0.25, 0.25, 0.25, 0.25), 0.15, drain_v1=0.3))
    assert post.main(["post", "pulse", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["ref_drain_v1_v"] == pytest.approx(0.3, rel=2e-3)
    assert values["ref_drain_min_v"] == pytest.approx(1.5, abs=2e-3)
    # a drain held at vcasc, as in a bench without the match, and one that barely moves
    for swing in (0.0, 0.2):
        write(tmp_path / "pulse.dat", pulse_record((0.25, 0.25, 0.25, 0.25), 0.15, drain_v1=swing))
        assert post.main(["post", "pulse", str(tmp_path)]) == 1


def test_pulse_gap_largest_either_way(tmp_path, capsys):
    write(tmp_path / "pulse.dat", pulse_record((0.24, 0.25, 0.25, 0.26), 0.13))
    assert post.main(["post", "pulse", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["conduction_net_pct"] == pytest.approx(23.0, abs=0.05)
    assert values["conduction_gap_w1_pct"] == pytest.approx(1.0, abs=0.15)
    assert values["conduction_gap_w8_pct"] == pytest.approx(3.0, abs=0.15)
    assert values["conduction_gap_max_pct"] == pytest.approx(3.0, abs=0.15)
    # a large gap of one sign beside a small one of the other
    write(tmp_path / "pulse.dat", pulse_record((0.26, 0.25, 0.25, 0.22), 0.155))
    assert post.main(["post", "pulse", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["conduction_gap_w1_pct"] == pytest.approx(0.5, abs=0.15)
    assert values["conduction_gap_w8_pct"] == pytest.approx(-3.5, abs=0.15)
    assert values["conduction_gap_max_pct"] == pytest.approx(3.5, abs=0.15)


def test_pulse_net_width_at_half_vdd(tmp_path, capsys):
    # a net that peaks at 0.9 V under a 1.2 V chain with ripple: the width is read at 0.6 V, not at
    # half the net's own swing (30%) nor at half the chain's peak (25.6%)
    columns = pulse_record((0.24, 0.25, 0.25, 0.26), 0.2, net_peak=0.9)
    columns["vchain"] = 1.2 + 0.1 * np.sin(2 * math.pi * 3 * F0 * columns["time"])
    write(tmp_path / "pulse.dat", columns)
    assert post.main(["post", "pulse", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["conduction_net_pct"] == pytest.approx(100 * (0.2 + 0.2 * (1 - 0.6 / 0.9)), abs=0.05)
    assert values["pvdd_unit_uw"] == pytest.approx(1e6 * 1.2 * 0.0252 / 63, rel=1e-3)


def test_pulse_power_is_drawn_by_the_chain(tmp_path, capsys):
    # current out of the chain is power given back, so the figure turns negative
    columns = pulse_record((0.25, 0.25, 0.25, 0.25), 0.15)
    columns["ichain"] = -columns["ichain"]
    write(tmp_path / "pulse.dat", columns)
    assert post.main(["post", "pulse", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["pvdd_unit_uw"] == pytest.approx(-1e6 * 1.2 * 0.0252 / 63, rel=1e-3)


def test_pulse_net_faults_fail(tmp_path):
    assert post.main(["post", "pulse", str(tmp_path)]) == 1
    for name in ("vpulse", "vchain", "ichain", "vdrain"):
        columns = pulse_record((0.25, 0.25, 0.25, 0.25), 0.15)
        del columns[name]
        write(tmp_path / "pulse.dat", columns)
        assert post.main(["post", "pulse", str(tmp_path)]) == 1
    columns = pulse_record((0.25, 0.25, 0.25, 0.25), 0.15)
    columns["vchain"][5000] = np.nan
    write(tmp_path / "pulse.dat", columns)
    assert post.main(["post", "pulse", str(tmp_path)]) == 1
    # a net that never reaches half vdd
    write(tmp_path / "pulse.dat", pulse_record((0.25, 0.25, 0.25, 0.25), 0.15, net_peak=0.5))
    assert post.main(["post", "pulse", str(tmp_path)]) == 1


def test_bandwidth_from_one_stepped_record(tmp_path, capsys):
    steps = ((1800, 1.0), (1900, 1.5), (2000, 1.6), (2100, 1.5), (2200, 1.0))
    times, rf, clock, marker = [], [], [], []
    phase_start, t_start = 0.0, 0.0
    for mhz, amplitude in steps:
        frequency = mhz * 1e6
        t = t_start + np.arange(12 * 200) / (200 * frequency)
        phase = phase_start + (t - t_start) * frequency
        times.append(t)
        rf.append(amplitude * np.sin(2 * math.pi * phase))
        clock.append(np.where(phase % 1.0 < 0.5, 1.2, 0.0))
        marker.append(np.full_like(t, mhz / 1e3))
        t_start += 12 / frequency
        phase_start += 12
    columns = {"time": np.concatenate(times), "rfout": np.concatenate(rf),
               "clk_i": np.concatenate(clock), "freq": np.concatenate(marker)}
    # the drain swing grows with the carrier amplitude; the gate conducts in the first quarter cycle
    phase = np.concatenate([np.arange(12 * 200) / 200.0 for _ in steps])
    level = np.concatenate([np.full(12 * 200, amplitude) for _, amplitude in steps])
    columns["drain"] = 1.8 - level * np.cos(2 * math.pi * phase)
    columns["gate"] = np.where(phase % 1.0 < 0.25, 1.2, 0.0)
    write(tmp_path / "bw.dat", columns)
    assert post.main(["post", "bw", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["pout_2000mhz_dbm"] == pytest.approx(m.power_dbm(1.6), abs=0.02)
    assert values["pout_1800mhz_dbm"] == pytest.approx(m.power_dbm(1.0), abs=0.02)
    drop = 20 * math.log10(1.6 / 1.5)
    expected = 2 * (100 + 100 * (1 - drop) / (20 * math.log10(1.5)))
    assert values["bw1db_mhz"] == pytest.approx(expected, rel=0.02)
    assert values["drain_min_2000mhz_v"] == pytest.approx(1.8 - 1.6, abs=0.01)
    assert values["drain_peak_2000mhz_v"] == pytest.approx(1.8 + 1.6, abs=0.01)
    assert values["drain_min_1800mhz_v"] == pytest.approx(1.8 - 1.0, abs=0.01)


def test_bandwidth_needs_the_marker(tmp_path):
    t = np.linspace(0, 12 / 2e9, 2401)
    write(tmp_path / "bw.dat", {"time": t, "rfout": np.sin(2 * math.pi * 2e9 * t),
                                "clk_i": np.where((t * 2e9) % 1.0 < 0.5, 1.2, 0.0)})
    assert post.main(["post", "bw", str(tmp_path)]) == 1


def test_short_hold_fails(tmp_path):
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    t = columns["time"]
    # code 24 held for six cycles
    late = (t > 2 * HOLD * PERIOD) & (t < 2 * HOLD * PERIOD + 10 * PERIOD)
    columns["code3"] = np.where(late, 0.0, columns["code3"])
    write(tmp_path / "tx.dat", columns)
    assert post.main(["post", "tx", str(tmp_path)]) == 1


def test_tx_without_conduction_leaves_out_the_headroom(tmp_path, capsys):
    columns = stepped_record(lambda c: 0.025 * c, lambda c: 0.0)
    columns["gate"] = np.zeros_like(columns["time"])
    write(tmp_path / "tx.dat", columns)
    assert post.main(["post", "tx", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert "drain_min_v" not in values
    assert "pout_dbm" in values
    assert "drain_min_v is not measured" in captured.err


def word_record(sequence, pins, pulse_start, cut=None):
    cycles = len(sequence)
    t = np.linspace(0, cycles * PERIOD, cycles * 200 + 1)
    gates = __import__("test_measure").gates_for(sequence, t, start=pulse_start, cut=cut)
    columns = {"time": t, "clk_i": np.where((t / PERIOD) % 1.0 < 0.5, 1.2, 0.0)}
    for k in range(10):
        columns[f"g{k}"] = gates[k]
    for k in range(6):
        columns[f"code{k}"] = np.where((pins(t) >> k) & 1, 1.2, 0.0)
    return columns


def test_word_pulses_across_the_clock_edge_are_whole(tmp_path, capsys):
    sequence = [7] * 20 + [8] * 28
    columns = word_record(sequence, lambda t: np.where(t < 16 * PERIOD, 7, 8), 0.85)
    write(tmp_path / "word.dat", columns)
    assert post.main(["post", "word", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["runts"] == 0


def test_word_cut_pulse_across_the_clock_edge_counts(tmp_path, capsys):
    sequence = [7] * 20 + [8] * 28
    columns = word_record(sequence, lambda t: np.where(t < 16 * PERIOD, 7, 8), 0.85, cut=(19, 0))
    write(tmp_path / "word.dat", columns)
    assert post.main(["post", "word", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["runts"] == 1


def test_word_cut_pulse_of_an_eight_unit_cell_counts(tmp_path, capsys):
    # cell 9 at 85% of its width in the first cycle of code 63, 1.2 LSB short
    sequence = [56] * 20 + [63] * 28
    pins = lambda t: np.where(t < 16 * PERIOD, 56, 63)
    write(tmp_path / "word.dat", word_record(sequence, pins, 0.3))
    assert post.main(["post", "word", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["runts_56_63"] == 0
    columns = word_record(sequence, pins, 0.3)
    columns["g9"] = __import__("test_measure").gates_for(sequence, columns["time"], cut=(20, 9), share=0.85)[9]
    write(tmp_path / "word.dat", columns)
    assert post.main(["post", "word", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["runts_56_63"] == 1
    assert values["runts"] == 1


def test_word_garbled_record_fails(tmp_path):
    sequence = [7] * 20 + [8] * 28
    pins = lambda t: np.where(t < 16 * PERIOD, 7, 8)
    write(tmp_path / "word.dat", word_record(sequence, pins, 0.3))
    assert post.main(["post", "word", str(tmp_path)]) == 0
    good = (tmp_path / "word.dat").read_text().splitlines()
    # a row cut short, a number with a letter in it, a gate left out, and a gate that is not finite
    cut = good[:]
    cut[500] = cut[500][: len(cut[500]) // 2]
    letter = good[:]
    letter[600] = letter[600].replace("e", "x", 1)
    for lines in (cut, letter):
        (tmp_path / "word.dat").write_text("\n".join(lines) + "\n")
        assert post.main(["post", "word", str(tmp_path)]) == 1
    columns = word_record(sequence, pins, 0.3)
    del columns["g7"]
    write(tmp_path / "word.dat", columns)
    assert post.main(["post", "word", str(tmp_path)]) == 1
    columns = word_record(sequence, pins, 0.3)
    columns["g3"][4000] = np.inf
    write(tmp_path / "word.dat", columns)
    assert post.main(["post", "word", str(tmp_path)]) == 1
    # gates that never pulse
    columns = word_record(sequence, pins, 0.3)
    for k in range(10):
        columns[f"g{k}"] = np.zeros_like(columns["time"])
    write(tmp_path / "word.dat", columns)
    assert post.main(["post", "word", str(tmp_path)]) == 1


def ss_hot_word_record():
    """The word bench at ss_hot with the decoder at 450 ps (extracted array, drivers of commit
    ac4c136) from 57 ns, around the step 63 to 0. The last code-63 cycle is cut by the word change
    itself, about 1 LSB short on every cell together."""
    with gzip.open(CASES / "word_ss_hot_450p.dat.gz", "rt") as file:
        lines = file.read().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    return {name: data[:, k].copy() for k, name in enumerate(names)}


def cut_real_pulse(columns, name, after, share):
    """The first pulse of a gate after a time, with its falling edge moved earlier so that its
    width at half vdd is share of what it was."""
    t, gate = columns["time"], columns[name]
    rise = m.rising_edges(t, gate, 0.54)
    rise = rise[rise > after][0]
    fall = m.rising_edges(t, -gate, -0.54)
    fall = fall[fall > rise][0]
    shift = (1.0 - share) * (fall - rise)
    inside = (t >= rise) & (t <= fall + 100e-12)
    columns[name] = np.where(inside, np.minimum(gate, np.interp(t + shift, t, gate)), gate)
    return columns


def test_word_record_from_ss_hot(tmp_path, capsys):
    write(tmp_path / "word.dat", ss_hot_word_record())
    assert post.main(["post", "word", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["runts_63_0"] == 1
    assert values["runts"] == 1


def test_word_real_eight_unit_pulse_cut_to_85_percent(tmp_path, capsys):
    # a code-63 cycle inside the window, before the word change reaches the gates
    write(tmp_path / "word.dat", cut_real_pulse(ss_hot_word_record(), "g9", 61.5e-9, 0.85))
    assert post.main(["post", "word", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["runts_63_0"] == 2
    # 95% leaves it within half an LSB
    write(tmp_path / "word.dat", cut_real_pulse(ss_hot_word_record(), "g9", 61.5e-9, 0.95))
    assert post.main(["post", "word", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["runts_63_0"] == 1


def test_word_real_record_garbled_fails(tmp_path):
    with gzip.open(CASES / "word_ss_hot_450p.dat.gz", "rt") as file:
        good = file.read().splitlines()
    cut = good[:]
    cut[2000] = cut[2000][: len(cut[2000]) // 2]
    letter = good[:]
    letter[3000] = letter[3000].replace("e-", "x-", 1)
    for lines in (cut, letter, good[:1000]):
        (tmp_path / "word.dat").write_text("\n".join(lines) + "\n")
        assert post.main(["post", "word", str(tmp_path)]) == 1
    columns = ss_hot_word_record()
    del columns["g5"]
    write(tmp_path / "word.dat", columns)
    assert post.main(["post", "word", str(tmp_path)]) == 1


def step_record(ring_up, ring_down, drain_dip=0.0):
    """Code 0 for 16 cycles, 63 for 32, then 0 for 28; the gate of cell 9 pulses 0.3 of a cycle after
    clk_i, the carrier follows the gate, and ring_up (ring_down) of extra amplitude stays over the
    first word after each step."""
    t = np.arange(76 * 100 + 1) * PERIOD / 100
    cycle = t / PERIOD
    code = np.where((cycle >= 16.1) & (cycle < 48.1), 63, 0)
    high = (cycle >= 17.3) & (cycle < 49.3)
    gate = np.where(high & ((cycle - 0.3) % 1.0 < 0.25), 1.2, 0.0)
    amplitude = np.where(high, 1.5, 0.0)
    amplitude = amplitude + np.where((cycle >= 17.3) & (cycle < 25.3), ring_up, 0.0)
    amplitude = amplitude + np.where((cycle >= 49.3) & (cycle < 57.3), ring_down, 0.0)
    columns = {"time": t, "rfout": amplitude * np.sin(2 * math.pi * cycle),
               "clk_i": np.where(cycle % 1.0 < 0.5, 1.2, 0.0)}
    columns["drain"] = 1.8 - np.where(high, 1.0, 0.0) * np.cos(2 * math.pi * (cycle - 0.425))
    columns["drain"] = columns["drain"] - np.where((cycle >= 18) & (cycle < 19), drain_dip, 0.0)
    columns["gate"] = gate
    for k in range(6):
        columns[f"code{k}"] = np.where((code >> k) & 1, 1.2, 0.0)
    return columns


def test_step_settling_up_and_down(tmp_path, capsys):
    lsb = 1.5 / 63
    write(tmp_path / "step.dat", step_record(0.8 * lsb, -0.3 * lsb, drain_dip=0.2))
    assert post.main(["post", "step", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["settle_up_lsb"] == pytest.approx(0.8, abs=0.02)
    assert values["settle_down_lsb"] == pytest.approx(0.3, abs=0.02)
    assert values["settle_lsb"] == pytest.approx(0.8, abs=0.02)
    assert values["step_drain_min_v"] == pytest.approx(0.8 - 0.2, abs=0.02)
    assert values["step_drain_peak_v"] == pytest.approx(2.8, abs=0.01)


def test_step_settling_worst_either_way(tmp_path, capsys):
    lsb = 1.5 / 63
    write(tmp_path / "step.dat", step_record(0.1 * lsb, 0.6 * lsb))
    assert post.main(["post", "step", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["settle_up_lsb"] == pytest.approx(0.1, abs=0.02)
    assert values["settle_lsb"] == pytest.approx(0.6, abs=0.02)


def test_step_needs_the_full_scale_sequence(tmp_path):
    columns = step_record(0.0, 0.0)
    for k in range(6):
        columns[f"code{k}"] = np.zeros_like(columns["time"])
    write(tmp_path / "step.dat", columns)
    assert post.main(["post", "step", str(tmp_path)]) == 1
    write(tmp_path / "step.dat", {name: value for name, value in step_record(0.0, 0.0).items() if name != "gate"})
    assert post.main(["post", "step", str(tmp_path)]) == 1


def vstep_record(change_lsb, step_v, cycles=48):
    """Code 63 on the pins from cycle 2; vdd at 1.08 V steps by step_v over 0.1 of a cycle from cycle
    24.53. The carrier is 1.5 V, 10% higher before cycle 16, and change_lsb LSB away from 1.5 V
    from the step on, with 2 LSB more over the first word after the step and 1 LSB more after the
    second."""
    t = np.arange(cycles * 100 + 1) * PERIOD / 100
    cycle = t / PERIOD
    lsb = 1.5 / 63
    amplitude = np.where(cycle < 16, 1.65, 1.5)
    amplitude = np.where(cycle >= 24.58, 1.5 + change_lsb * lsb, amplitude)
    amplitude = amplitude + np.where((cycle >= 24.58) & (cycle < 32.58), 2 * lsb, 0.0)
    amplitude = amplitude + np.where(cycle >= 40.58, lsb, 0.0)
    columns = {"time": t, "rfout": amplitude * np.sin(2 * math.pi * cycle + 0.4),
               "clk_i": np.where(cycle % 1.0 < 0.5, 1.2, 0.0),
               "vvdd": 1.08 + step_v * np.clip((cycle - 24.53) / 0.1, 0.0, 1.0)}
    for k in range(6):
        columns[f"code{k}"] = np.where(cycle >= 2, 1.08, 0.0)
    return columns


def test_vstep_carrier_up(tmp_path, capsys):
    write(tmp_path / "vstep.dat", vstep_record(3.7, 0.007))
    assert post.main(["post", "vstep", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["vdd_step_mv"] == pytest.approx(7.0, abs=1e-3)
    assert values["carrier_step_lsb"] == pytest.approx(3.7, abs=0.01)
    assert values["sensitivity_lsb_per_mv"] == pytest.approx(3.7 / 7.0, abs=0.002)


def test_vstep_carrier_down(tmp_path, capsys):
    write(tmp_path / "vstep.dat", vstep_record(-2.0, 0.01))
    assert post.main(["post", "vstep", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["vdd_step_mv"] == pytest.approx(10.0, abs=1e-3)
    assert values["carrier_step_lsb"] == pytest.approx(-2.0, abs=0.01)
    assert values["sensitivity_lsb_per_mv"] == pytest.approx(-0.2, abs=0.002)


def test_vstep_vdd_down(tmp_path, capsys):
    write(tmp_path / "vstep.dat", vstep_record(-3.7, -0.01))
    assert post.main(["post", "vstep", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["vdd_step_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert values["carrier_step_lsb"] == pytest.approx(-3.7, abs=0.01)
    assert values["sensitivity_lsb_per_mv"] == pytest.approx(0.37, abs=0.002)


def test_vstep_faults_fail(tmp_path):
    assert post.main(["post", "vstep", str(tmp_path)]) == 1
    # no step, or one under a millivolt
    for step_v in (0.0, 0.0005):
        write(tmp_path / "vstep.dat", vstep_record(3.7, step_v))
        assert post.main(["post", "vstep", str(tmp_path)]) == 1
    # a record that ends inside the second word after the step
    write(tmp_path / "vstep.dat", vstep_record(3.7, 0.01, cycles=39))
    assert post.main(["post", "vstep", str(tmp_path)]) == 1
    columns = vstep_record(3.7, 0.01)
    del columns["vvdd"]
    write(tmp_path / "vstep.dat", columns)
    assert post.main(["post", "vstep", str(tmp_path)]) == 1
    columns = vstep_record(3.7, 0.01)
    columns["rfout"][3000] = np.inf
    write(tmp_path / "vstep.dat", columns)
    assert post.main(["post", "vstep", str(tmp_path)]) == 1
    # code 31 on the pins over the word before the step
    columns = vstep_record(3.7, 0.01)
    columns["code5"] = np.where((columns["time"] > 18 * PERIOD) & (columns["time"] < 22 * PERIOD), 0.0, 1.08)
    write(tmp_path / "vstep.dat", columns)
    assert post.main(["post", "vstep", str(tmp_path)]) == 1
