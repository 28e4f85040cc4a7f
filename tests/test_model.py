import math
from pathlib import Path

import numpy as np
import pytest

from gumra import blocks
from gumra import measure
from gumra import model
from gumra import modelbench

CASES = Path(__file__).parent / "cases"


def rectangle(duty, amplitude=1.0, points=model.POINTS):
    return np.where(np.arange(points) < duty * points, amplitude, 0.0)


def flat_cells(currents):
    # a knee far below the drain voltage and no slope, so the drain voltage leaves the current alone
    return model.Cells(currents=np.asarray(currents, dtype=float), v_fit=1.8, vk=1e-4, lam=0.0)


def tiny_charges():
    return model.charge_table([0.0, 4.0], [1e-21, 1e-21])


def resistive_network(ohms, transfer=1.0, v_open=1.8, r_dc=0.0):
    return model.Network(impedance=np.full(model.HARMONICS, ohms, dtype=complex), transfer=complex(transfer),
                         v_open=v_open, r_dc=r_dc)


def test_phasors_of_a_cosine():
    t = np.arange(model.POINTS) / model.POINTS
    c = model.phasors(0.3 + 2.0 * np.cos(2 * math.pi * 3 * t + 0.5))
    assert c[0] == pytest.approx(0.3)
    assert abs(c[3]) == pytest.approx(2.0)
    assert np.angle(c[3]) == pytest.approx(0.5)
    assert abs(c[1]) < 1e-12


def test_waveform_inverts_phasors():
    x = np.random.default_rng(3).normal(size=model.POINTS)
    assert np.allclose(model.waveform(model.phasors(x)), x)


def test_cells_for_codes():
    assert list(np.nonzero(model.cells_for(7))[0]) == [0, 1, 2]
    assert list(np.nonzero(model.cells_for(8))[0]) == [3]
    assert list(np.nonzero(model.cells_for(17))[0]) == [0, 3, 4]
    for code in range(64):
        assert np.dot(model.cells_for(code), model.CELL_WEIGHTS) == code
    with pytest.raises(model.ModelError):
        model.cells_for(64)
    with pytest.raises(model.ModelError):
        model.cells_for(-1)


def test_rectangle_into_a_resistor():
    # a 25% rectangle of 100 mA: I1 = (2 I / pi) sin(pi d), lagging pi d; the drain moves as -R I
    duty, amplitude, ohms = 0.25, 0.1, 10.0
    currents = np.zeros((10, model.POINTS))
    currents[3] = rectangle(duty, amplitude)
    solution = model.harmonic_balance(flat_cells(currents), resistive_network(ohms), tiny_charges(), 8)
    first = 2 * amplitude / math.pi * math.sin(math.pi * duty)
    assert abs(solution.carrier) == pytest.approx(ohms * first, rel=2e-3)
    assert solution.power_dbm == pytest.approx(10 * math.log10((ohms * first) ** 2 / 100 / 1e-3), abs=0.02)
    # the sampled rectangle is centred half a sample early
    expected = math.degrees(math.pi - math.pi * (duty - 1 / model.POINTS))
    assert solution.phase_deg == pytest.approx(expected, abs=0.5)
    assert solution.drain[0].real == pytest.approx(1.8)


def test_dc_drop_and_transfer():
    currents = np.zeros((10, model.POINTS))
    currents[3] = rectangle(0.25, 0.1)
    network = resistive_network(10.0, transfer=0.5j, r_dc=2.0)
    solution = model.harmonic_balance(flat_cells(currents), network, tiny_charges(), 8)
    assert solution.drain[0].real == pytest.approx(1.8 - 2.0 * 0.025, rel=1e-3)
    assert np.angle(solution.carrier / solution.drain[1]) == pytest.approx(math.pi / 2)


def test_code_zero_gives_no_carrier():
    currents = np.tile(rectangle(0.25, 0.01), (10, 1))
    solution = model.harmonic_balance(flat_cells(currents), resistive_network(10.0), tiny_charges(), 0)
    assert abs(solution.carrier) < 1e-12
    with pytest.raises(measure.MeasureError):
        solution.power_dbm


def test_capacitor_shunts_the_harmonics():
    # a 1 pF drain against 100 ohm: V1 = -I1 / (1/R + j w C)
    capacitance = 1e-12
    currents = np.zeros((10, model.POINTS))
    currents[3] = rectangle(0.25, 0.01)
    charges = model.charge_table([0.0, 4.0], [capacitance, capacitance])
    solution = model.harmonic_balance(flat_cells(currents), resistive_network(100.0), charges, 8)
    first = model.phasors(currents[3])[1]
    admittance = 1 / 100.0 + 1j * 2 * math.pi * model.F0 * capacitance
    # the impedance of the network alone is 100 ohm, so the capacitor current joins the array's
    assert solution.drain[1] == pytest.approx(-first / admittance, rel=2e-3)


def test_drain_shape_fit_recovers_its_parameters():
    v = np.linspace(0.02, 3.4, 80)
    i = 0.1 * model.drain_shape(v, 0.15, 0.03)
    scale, vk, lam = model.fit_drain_shape(v, i)
    assert (scale, vk, lam) == pytest.approx((0.1, 0.15, 0.03), rel=1e-4)
    with pytest.raises(model.ModelError):
        model.fit_drain_shape(v[:3], i[:3])


def test_charge_of_a_constant_capacitor():
    table = model.charge_table([0.5, 1.0, 2.0], [2e-12, 2e-12, 2e-12])
    assert model.charge(np.array([0.0, 1.5, 3.0]), table) == pytest.approx([-1e-12, 2e-12, 5e-12])
    with pytest.raises(model.ModelError):
        model.charge_table([1.0, 0.5], [1e-12, 1e-12])
    with pytest.raises(model.ModelError):
        model.charge_table([0.5, 1.0], [1e-12, 0.0])


def test_dynamic_response_maps_quasi_static_to_measured():
    quasi = model.phasors(rectangle(0.27, 0.1))
    measured = quasi * np.exp(-0.3j * np.arange(len(quasi)))
    response = model.dynamic_response(quasi, measured)
    assert np.allclose(response[:model.DYNAMIC_HARMONICS + 1] * quasi[:model.DYNAMIC_HARMONICS + 1],
                       measured[:model.DYNAMIC_HARMONICS + 1])
    assert np.all(response[model.DYNAMIC_HARMONICS + 1:] == 0)
    # a 50% rectangle has no even harmonics to carry a response
    with pytest.raises(model.ModelError):
        model.dynamic_response(model.phasors(rectangle(0.5)), model.phasors(rectangle(0.5)))
    with pytest.raises(model.ModelError):
        model.dynamic_response(quasi[:5], measured[:5])


def test_dynamic_response_drops_a_harmonic_at_a_null():
    quasi = model.phasors(rectangle(0.27, 0.1))
    measured = quasi * np.exp(-0.3j * np.arange(len(quasi)))
    nulled = quasi.copy()
    nulled[7] = 1e-5 * quasi[0]
    response = model.dynamic_response(nulled, measured)
    assert response[7] == 0
    assert response[6] == pytest.approx(np.exp(-1.8j))
    assert response[8] == pytest.approx(np.exp(-2.4j))
    # up to the third harmonic a null is an error, not a dropped term
    nulled = quasi.copy()
    nulled[3] = 1e-5 * quasi[0]
    with pytest.raises(model.ModelError):
        model.dynamic_response(nulled, measured)


def test_carrier_dnl():
    linear = np.arange(64) * 0.01
    assert model.carrier_dnl(linear) == pytest.approx(0.0, abs=1e-12)
    bent = linear.copy()
    bent[8:] += 0.005
    # code 8's step is 1.5 LSB before the end-point LSB grows by 0.5/63
    lsb = (bent[63] - bent[0]) / 63
    assert model.carrier_dnl(bent) == pytest.approx(0.015 / lsb - 1)
    with pytest.raises(measure.MeasureError):
        model.carrier_dnl(linear[:63])
    with pytest.raises(measure.MeasureError):
        model.carrier_dnl(np.where(np.arange(64) == 5, np.nan, linear))
    with pytest.raises(measure.MeasureError):
        model.carrier_dnl(linear[::-1])


def test_worst_errors_in_both_orders():
    measured = {8: (0.0, 10.0), 16: (5.0, 12.0), 63: (13.0, 20.0)}
    model_a = {8: (0.4, 11.0), 16: (5.1, 14.5), 63: (13.0, 20.0)}
    model_b = {8: (0.1, 13.0), 16: (5.3, 12.5), 63: (13.0, 20.0)}
    assert model.worst_errors(model_a, measured) == pytest.approx((0.4, 2.5))
    assert model.worst_errors(model_b, measured) == pytest.approx((0.3, 3.0))
    reordered = dict(reversed(list(model_a.items())))
    assert model.worst_errors(reordered, measured) == pytest.approx((0.4, 2.5))
    # a sign slip in the phase shows as twice the offset
    flipped = {code: (power, 40.0 - phase) for code, (power, phase) in measured.items()}
    assert model.worst_errors(flipped, measured)[1] == pytest.approx(20.0)


def test_worst_errors_wrap_and_refuse_missing_codes():
    measured = {8: (0.0, 179.0), 63: (13.0, -179.0)}
    guess = {8: (0.0, -179.0), 63: (13.0, -179.0)}
    # the transistors are 2 degrees behind code 63 and the model 0 degrees
    assert model.worst_errors(guess, measured)[1] == pytest.approx(2.0)
    with pytest.raises(model.ModelError):
        model.worst_errors({8: (0.0, 0.0)}, {8: (0.0, 0.0)})
    with pytest.raises(model.ModelError):
        model.worst_errors({8: (0.0, 0.0), 63: (1.0, 0.0)}, {16: (0.0, 0.0), 63: (1.0, 0.0)})


def test_noise_of_a_rectangle():
    # white noise: N = <s^2> S, carrier 2 |c1|^2 I^2, so a 25% rectangle gives 0.25 / (2 (sin(pi/4)/pi)^2) / I^2
    s = rectangle(0.25)
    c1 = math.sin(math.pi * 0.25) / math.pi
    expected = 10 * math.log10(0.25 * 1e-18 / (2 * c1 ** 2 * 0.1 ** 2))
    assert model.noise_dbc_hz(s, 0.1, 1e-9, 1e-9) == pytest.approx(expected, abs=0.05)
    # flicker at the offset ten times the white density: the fundamental carries 100 times
    raised = 10 * math.log10((0.25 * 1e-18 + c1 ** 2 * 99e-18) / (2 * c1 ** 2 * 0.1 ** 2))
    assert model.noise_dbc_hz(s, 0.1, 1e-8, 1e-9) == pytest.approx(raised, abs=0.05)
    with pytest.raises(model.ModelError):
        model.noise_dbc_hz(s, 0.0, 1e-9, 1e-9)
    with pytest.raises(model.ModelError):
        model.noise_dbc_hz(np.ones(model.POINTS), 0.1, 1e-9, 1e-9)


def test_raised_cosine_is_nyquist():
    t = np.arange(-5, 6)
    pulse = model.raised_cosine(t, 0.35)
    assert pulse[5] == pytest.approx(1.0)
    assert np.allclose(np.delete(pulse, 5), 0.0, atol=1e-12)
    # the removable point at t = 1 / (2 alpha)
    assert model.raised_cosine(np.array([1 / 0.7]), 0.35)[0] == pytest.approx(
        model.raised_cosine(np.array([1 / 0.7 + 1e-6]), 0.35)[0], abs=1e-5)


def test_evm_of_ideal_and_bent_carriers():
    data, baseband = model.qam16_record(200, 10)
    ideal = np.arange(64) / 63.0
    quantized = model.polar_evm(data, baseband, 10, ideal)
    assert -50 < quantized < -35
    # a common gain and phase are taken out by the fit
    assert model.polar_evm(data, baseband, 10, 3.0 * np.exp(1j) * ideal) == pytest.approx(quantized, abs=1e-9)
    bent = ideal * np.exp(1j * np.radians(20.0) * (1 - ideal))
    assert model.polar_evm(data, baseband, 10, bent) > quantized + 10
    with pytest.raises(model.ModelError):
        model.polar_evm(data, baseband, 10, ideal[:63])
    with pytest.raises(model.ModelError):
        model.polar_evm(data, 0 * baseband, 10, ideal)


def test_qam_record_is_repeatable():
    a = model.qam16_record(50, 4, seed=2)
    b = model.qam16_record(50, 4, seed=2)
    assert np.array_equal(a[0], b[0]) and np.array_equal(a[1], b[1])


def test_deck_text_sets_params_and_refuses_unknown_ones():
    body = "title\n.param hold=3 f0=2e9\nr1 a 0 1\n"
    text = blocks.deck_text(body, "h.spice", "c.spice", {"hold": 2})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include h.spice", ".include c.spice"]
    assert ".param hold=2 f0=2e9" in lines
    with pytest.raises(blocks.RunError):
        blocks.deck_text(body, "h.spice", "c.spice", {"iref_dc": "90u"})


def test_tagged_rows():
    text = "noise\nnetwork 0 1.0 2.0\nother 5\nnetwork 1 3.0 4.0\n"
    assert blocks.tagged(text, "network", 3).tolist() == [[0, 1, 2], [1, 3, 4]]
    with pytest.raises(blocks.RunError):
        blocks.tagged(text, "missing", 1)
    with pytest.raises(blocks.RunError):
        blocks.tagged("network 0 1.0\n", "network", 3)
    with pytest.raises(blocks.RunError):
        blocks.tagged("network 0 x 2\n", "network", 3)


def test_bounce_response_recovers_its_sensitivities():
    k = np.arange(model.POINTS // 2 + 1)
    s = (0.1 + 0.02j) * np.exp(-0.2j * k)
    s_conj = (0.03 - 0.01j) * np.exp(0.1j * k)
    base = model.phasors(rectangle(0.27, 0.05))
    phasor = 0.05 * np.exp(0.7j)
    first = base + s * phasor + s_conj * np.conj(phasor)
    second = base + s * 1j * phasor + s_conj * np.conj(1j * phasor)
    fitted = model.bounce_response(base, first, second, phasor)
    assert np.allclose(fitted[0], s) and np.allclose(fitted[1], s_conj)
    # swapping the two runs turns the sign of the quadrature part
    swapped = model.bounce_response(base, second, first, phasor)
    assert not np.allclose(swapped[0], s)
    with pytest.raises(model.ModelError):
        model.bounce_response(base, first, second, 0j)


def test_occupancy_response_and_its_use():
    shared = model.phasors(rectangle(0.27, 0.008))
    alone = shared * 0.95
    occupancy = model.occupancy_response(alone, shared, 8)
    assert occupancy[0] == pytest.approx(-0.05 / 55)
    assert np.all(occupancy[model.DYNAMIC_HARMONICS + 1:] == 0)
    currents = np.tile(rectangle(0.27, 0.001), (10, 1)) * np.array(model.CELL_WEIGHTS)[:, None]
    cells = flat_cells(currents)
    cells.occupancy = occupancy
    # code 8 keeps 95% of its current, code 63 all of it
    duty = np.mean(rectangle(0.27))
    assert np.mean(cells.total(model.cells_for(8))) == pytest.approx(0.95 * 0.008 * duty, rel=1e-6)
    assert np.mean(cells.total(model.cells_for(63))) == pytest.approx(0.063 * duty, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.occupancy_response(alone, shared, 63)


def test_occupancy_skips_a_harmonic_that_the_response_dropped():
    shared = model.phasors(rectangle(0.27, 0.008))
    alone = shared * 0.95
    alone[5] = shared[5] * 0.9
    nulled = shared.copy()
    nulled[11] = 0.0
    occupancy = model.occupancy_response(alone, nulled, 8)
    assert occupancy[11] == 0
    assert occupancy[5] == pytest.approx(-0.1 / 55)
    assert occupancy[4] == pytest.approx(-0.05 / 55)
    # up to the third a null is an error, not a dropped term
    nulled = shared.copy()
    nulled[2] = 1e-6 * shared[0]
    with pytest.raises(model.ModelError):
        model.occupancy_response(alone, nulled, 8)


def test_rail_bounce_closes_its_loop():
    currents = np.tile(rectangle(0.27, 0.001), (10, 1)) * np.array(model.CELL_WEIGHTS)[:, None]
    cells = flat_cells(currents)
    sensitivity = np.zeros((2, model.POINTS // 2 + 1), dtype=complex)
    sensitivity[0, :2] = 0.2, 0.3j
    sensitivity[1, :2] = 0.2, 0.0
    cells.bounce = sensitivity
    network = resistive_network(10.0)
    network.rail = 0.9 + 0.2j
    solution = model.harmonic_balance(cells, network, tiny_charges(), 63)
    assert solution.rail == pytest.approx(-network.rail * solution.current[1], rel=1e-6)
    plain = model.harmonic_balance(flat_cells(currents), network, tiny_charges(), 63)
    # the dc current moves by 2 Re(0.2 B) and nothing else does at dc
    assert solution.current[0].real - plain.current[0].real == pytest.approx(0.4 * solution.rail.real, rel=1e-3)


def test_instance_joins_its_continuation_lines():
    text = (CASES / "top_match_continued.spice").read_text()
    assert blocks.instance(text, "gumra_match") == "xmatch drain rfout vcasc vdd vss gumra_match lchoke=1.2n"
    assert blocks.instance(text, "GUMRA_ARRAY").split()[1] == "drain"
    with pytest.raises(blocks.RunError):
        blocks.instance((CASES / "top_match_twice.spice").read_text(), "gumra_match")
    with pytest.raises(blocks.RunError):
        blocks.instance(text, "gumra_bias")


def test_network_deck_takes_the_top_levels_instance():
    own = modelbench.deck("network")
    top = blocks.instance((blocks.ROOT / "netlist" / "gumra.spice").read_text(), "gumra_match")
    assert modelbench.network_deck() == own.replace(blocks.instance(own, "gumra_match"), top)

    moved = modelbench.network_deck(CASES / "top_match_continued.spice")
    assert "xmatch drain rfout vcasc vdd vss gumra_match lchoke=1.2n" in moved.splitlines()
    assert blocks.instance(moved, "gumra_match").split()[4] == "vdd"
    with pytest.raises(blocks.RunError):
        modelbench.network_deck(CASES / "top_match_off_drain.spice")
    with pytest.raises(blocks.RunError):
        modelbench.network_deck(CASES / "top_match_twice.spice")


def test_ngspice_failures():
    aborted = blocks.failures((CASES / "ngspice_aborted.log").read_text())
    assert aborted == ["tran simulation(s) aborted"]
    assert blocks.failures((CASES / "ngspice_clean.log").read_text()) == []
    assert blocks.failures("Error: incomplete or empty netlist\nvdd 1.2\n") == ["Error: incomplete or empty netlist"]


def clock_record(stop, step=2e-12, start=0.9e-9):
    t = np.arange(start, stop + step / 2, step)
    phase = (t * model.F0) % 1.0
    return {"time": t, "clk_i": np.where(phase < 0.5, 1.2, 0.0), "idrain": np.zeros(len(t))}


def test_common_start_of_the_cell_runs():
    records = {name: clock_record(1.6e-9) for name in modelbench.CELL_RUNS}
    start = modelbench.common_start(records)
    # the edges at 1.0 and 1.5 ns; only the first has a whole period in the record
    assert start == pytest.approx(1.0e-9, abs=3e-12)

    # a run that went one period further cuts its window at 1.5 ns, whichever run it is
    for longer in ("cells_bounce_q", "cells"):
        uneven = {**records, longer: clock_record(2.1e-9)}
        with pytest.raises(model.ModelError, match="another clk_i edge"):
            modelbench.common_start(uneven)
    with pytest.raises(model.ModelError):
        modelbench.common_start({**records, "cells_alone": clock_record(1.3e-9)})


def test_cells_deck_runs_the_four_transients_in_order():
    lines = modelbench.deck("cells").splitlines()
    state = {}
    written = []
    for line in lines[lines.index(".control"):]:
        words = line.split()
        if words[:1] == ["alterparam"]:
            name, value = words[1].split("=")
            state[name] = float(value)
        elif words[:1] == ["wrdata"]:
            written.append((words[1], dict(state)))
    # the quadrature run is a quarter period behind, so its bounce phasor is j times the first
    assert written == [
        ("cells.dat", {}),
        ("cells_alone.dat", {"others": 0.0}),
        ("cells_bounce.dat", {"others": 1.0, "bounce": 1.0, "bounce_phase": 90.0}),
        ("cells_bounce_q.dat", {"others": 1.0, "bounce": 1.0, "bounce_phase": 180.0}),
    ]
    assert [name for name, _ in written] == [f"{run}.dat" for run in modelbench.CELL_RUNS]
    header = next(line for line in lines if line.startswith(".param"))
    assert "bounce=0" in header.split() and "others=1" in header.split()


def test_reduced_cells_drop_both_terms():
    currents = np.tile(rectangle(0.27, 0.001), (10, 1))
    cells = flat_cells(currents)
    cells.occupancy = np.full(model.POINTS // 2 + 1, -0.001 + 0j)
    cells.bounce = np.ones((2, model.POINTS // 2 + 1), dtype=complex)
    plain = modelbench.reduced(cells)
    assert plain.occupancy is None and plain.bounce is None
    assert plain.currents is cells.currents and (plain.v_fit, plain.vk, plain.lam) == (1.8, 1e-4, 0.0)
