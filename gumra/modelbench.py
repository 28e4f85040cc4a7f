import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gumra import blocks
from gumra import measure as m
from gumra import model
from gumra import post

EVM_SYMBOLS = 400
EVM_OVERSAMPLE = 10
RIPPLE_VPP = 0.05
NOISE_OFFSETS = (1e6, 10e6)
BOUNCE_V = 0.05


def deck(name):
    return (blocks.DECKS / f"{name}.sp").read_text()


def corner_params():
    params = {}
    iref = os.environ.get("SIGNOFF_IREF_DC")
    if iref:
        params["iref_dc"] = iref
    return params


def period_start(t, clock, f0=model.F0):
    """The last clk_i rising edge with a whole period after it."""
    edges = m.rising_edges(t, clock, 0.5 * float(np.max(clock)))
    whole = edges[edges + 1.0 / f0 <= t[-1] + 1e-15]
    if len(whole) == 0:
        raise model.ModelError("no whole period after a clk_i edge")
    return float(whole[-1])


CELL_RUNS = ("cells", "cells_alone", "cells_bounce", "cells_bounce_q")
CELL_COLUMNS = ["time", "clk_i", *[f"g{k}" for k in range(10)], "idrain"]
NETWORK_NETS = ("drain", "rfout", "vss")


def cell_records(folder, params):
    """The four transients of the cells deck: every cell on, cell 3 alone, and every rail moved by
    BOUNCE_V at f0 at two phases."""
    blocks.ngspice(folder, "cells", deck("cells"), {**params, "bounce_v": BOUNCE_V})
    return {name: m.load_table(folder / f"{name}.dat", CELL_COLUMNS) for name in CELL_RUNS}


def common_start(records):
    """The window's clk_i edge, which must be the same in every transient, because the occupancy and
    the bounce are differences against the first."""
    starts = {name: period_start(record["time"], record["clk_i"]) for name, record in records.items()}
    first = next(iter(starts.values()))
    moved = [name for name, start in starts.items() if abs(start - first) > 1e-12]
    if moved:
        raise model.ModelError(f"{', '.join(moved)} cut the period at another clk_i edge")
    return first


def network_deck(top_level=blocks.ROOT / "netlist" / "gumra.spice"):
    """The network deck with the top level's own gumra_match instance, so that a change of its ports
    needs no change here."""
    body = deck("network")
    own = blocks.instance(body, "gumra_match")
    top = blocks.instance(Path(top_level).read_text(), "gumra_match")
    missing = [net for net in NETWORK_NETS if net not in top.split()[1:]]
    if missing:
        raise blocks.RunError(f"the top level's gumra_match instance does not reach {', '.join(missing)}")
    if body.splitlines().count(own) != 1:
        raise blocks.RunError("the network deck's gumra_match instance must be one line")
    return body.replace(own, top)


def fit(folder):
    """The model's parameters at this corner and sample, from the block simulations."""
    params = corner_params()
    vcasc = float(os.environ["SIGNOFF_VCASC"])

    blocks.ngspice(folder, "array_dc", deck("array_dc"), params)
    gates = []
    for cell in range(10):
        sweep = m.load_table(folder / f"gate{cell}", ["v-sweep", "idrain"])
        gates.append((sweep["v-sweep"], sweep["idrain"]))
    iv = m.load_table(folder / "drain_iv.dat", ["v-sweep", "idrain"])
    _, vk, lam = model.fit_drain_shape(iv["v-sweep"], iv["idrain"])

    text = blocks.ngspice(folder, "drain_c", deck("drain_c"), params)
    capacitance = blocks.tagged(text, "drain_c", 2)
    charges = model.charge_table(capacitance[:, 0], capacitance[:, 1])

    text = blocks.ngspice(folder, "network", network_deck(), params)
    rows = blocks.tagged(text, "network", 7)
    if len(rows) != model.HARMONICS:
        raise model.ModelError("network deck gave the wrong number of harmonics")
    impedance = rows[:, 1] + 1j * rows[:, 2]
    transfer = complex(rows[0, 3], rows[0, 4])
    dc = blocks.tagged(text, "drain_dc", 2)[0]
    network = model.Network(impedance=impedance, transfer=transfer, v_open=dc[0], r_dc=(dc[0] - dc[1]) / 0.04,
                            rail=complex(rows[0, 5], rows[0, 6]))

    # cells from their own gates
    records = cell_records(folder, params)
    start = common_start(records)
    record = records["cells"]
    t = record["time"]
    quasi_static = []
    for cell, (volts, amps) in enumerate(gates):
        gate = model.periodic_samples(t, record[f"g{cell}"], start)
        quasi_static.append(np.interp(gate, volts, amps))
    quasi_static = np.array(quasi_static)
    measured = model.periodic_samples(t, record["idrain"], start)
    response = model.dynamic_response(model.phasors(quasi_static.sum(axis=0)), model.phasors(measured))
    currents = np.array([model.waveform(model.phasors(row) * response) for row in quasi_static])
    cells = model.Cells(currents=currents, v_fit=vcasc, vk=vk, lam=lam)

    def drain_phasors(name):
        return model.phasors(model.periodic_samples(records[name]["time"], records[name]["idrain"], start))

    # occupancy
    cells.occupancy = model.occupancy_response(drain_phasors("cells_alone"), model.phasors(currents[3]),
                                               model.CELL_WEIGHTS[3])

    # rail bounce; sin(w t + 90 degrees) is cos(w t), whose phasor counts from the window's clk_i edge
    phasor = BOUNCE_V * np.exp(2j * math.pi * model.F0 * start)
    cells.bounce = model.bounce_response(model.phasors(measured), drain_phasors("cells_bounce"),
                                         drain_phasors("cells_bounce_q"), phasor)

    fitted = {
        "fit_vk_v": vk, "fit_lambda_per_v": lam, "fit_response_dc": abs(response[0]),
        "fit_response_f0": abs(response[1]), "fit_response_f0_deg": math.degrees(np.angle(response[1])),
        "fit_cdrain_pf": 1e12 * float(np.interp(vcasc, capacitance[:, 0], capacitance[:, 1])),
        "fit_idc_ma": 1e3 * float(np.mean(measured)),
        "fit_rail_ohm": abs(network.rail),
    }
    return cells, network, charges, fitted


def reduced(cells):
    """The same cells without the occupancy and the rail bounce."""
    return model.Cells(currents=cells.currents, v_fit=cells.v_fit, vk=cells.vk, lam=cells.lam)


def stepped_transient(folder):
    """The transistors' stepped transient of the tx bench; power and phase per code."""
    if corner_params():
        raise blocks.RunError("the stepped transient takes iref_dc from benches/supplies.inc and cannot follow a sweep")
    blocks.ngspice(folder, "stepped", deck_from_bench("tx"))
    table = m.load_table(folder / "tx.dat", post.TX_COLUMNS)
    m.check_time(table["time"])
    vdd = float(np.mean(table["vvdd"]))
    edges = post.clock_edges(table)
    runs, windows = post.stepped_windows(table, edges, 0.5 * vdd)
    result = {}
    for (code, _, _), (start, stop) in zip(runs, windows):
        rf, phase = post.carrier(table, start, stop)
        result[code] = (m.power_dbm(abs(rf)), phase)
    return result


def deck_from_bench(name):
    """A bench deck, with the top level's own copy of the array left to the cells' netlist."""
    return (blocks.ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT/netlist/gumra.spice", "gumra_top.spice")


def write_top(folder):
    """The top level without its own array, and with each d_cosim program linked into the run folder,
    because ngspice lowercases the path in sim_args."""
    lines = []
    for line in (blocks.ROOT / "netlist" / "gumra.spice").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] == "gumra_array.spice":
                continue
            source = blocks.ROOT / "netlist" / words[1]
            text = source.read_text()
            if "d_cosim" in text:
                text = re.sub(r"\$ROOT/([\w./-]+\.vvp)", lambda match: link_program(folder, match.group(1)), text)
                source = folder / words[1]
                source.write_text(text)
            line = f".include {source}"
        lines.append(line)
    (folder / "gumra_top.spice").write_text("\n".join(lines) + "\n")


def link_program(folder, relative):
    target = blocks.ROOT / relative
    if not target.is_file():
        raise blocks.RunError(f"{relative} is not built")
    link = folder / f"cosim_{target.stem.lower()}.vvp"
    if not link.exists():
        link.symlink_to(target)
    return link.name


def noise(folder, cells, solution):
    """Output noise near the carrier at code 63, an estimate from .noise of the array and bias."""
    text = blocks.ngspice(folder, "noise", deck("noise"), corner_params())
    on_current = float(blocks.tagged(text, "noise_ion", 1)[0, 0])
    spectrum = m.load_table(folder / "noise.dat", ["frequency", "onoise_spectrum"])
    f, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    switching = cells.currents.sum(axis=0) / on_current
    at_f0 = float(np.interp(model.F0, f, density))
    result = {}
    for offset in NOISE_OFFSETS:
        relative = model.noise_dbc_hz(switching, on_current, float(np.interp(offset, f, density)), at_f0)
        result[f"noise_{offset / 1e6:g}meg_dbc_hz"] = relative
        result[f"noise_{offset / 1e6:g}meg_dbm_hz"] = solution.power_dbm + relative
    return result


def bench_model(folder):
    cells, network, charges, fitted = fit(folder)
    for name, value in fitted.items():
        post.emit(name, value)
    solutions = {s.code: s for s in model.sweep(cells, network, charges, m.STEPPED_CODES)}
    predicted = {code: (s.power_dbm, s.phase_deg) for code, s in solutions.items()}
    for code, (power, phase) in predicted.items():
        post.emit(f"model_c{code}_dbm", power)

    # carrier DNL with and without the occupancy and the rail bounce
    post.emit("dnl_full_lsb", model.carrier_dnl([abs(s.carrier) for s in model.sweep(cells, network, charges, range(64))]))
    post.emit("dnl_reduced_lsb", model.carrier_dnl(
        [abs(s.carrier) for s in model.sweep(reduced(cells), network, charges, range(64))]))

    shifted = model.harmonic_balance(cells, network, charges, 63, bias_shift=RIPPLE_VPP / 2)
    slope = (shifted.carrier - solutions[63].carrier) / (RIPPLE_VPP / 2)
    post.emit("model_ripple_dbc", 20.0 * math.log10(abs(slope) * RIPPLE_VPP / 2 / 2 / abs(solutions[63].carrier)))
    for name, value in noise(folder, cells, solutions[63]).items():
        post.emit(f"estimate_{name}", value)

    write_top(folder)
    measured = stepped_transient(folder)
    for code, (power, phase) in measured.items():
        post.emit(f"tx_c{code}_dbm", power)
    gain, phase = model.worst_errors(predicted, measured)
    post.emit("gain_err_db", gain)
    post.emit("phase_err_deg", phase)


def bench_model_dnl(folder):
    cells, network, charges, _ = fit(folder)
    amplitudes = [abs(s.carrier) for s in model.sweep(cells, network, charges, range(64))]
    post.emit("fullscale_dbm", m.power_dbm(amplitudes[63]))
    post.emit("dnl_lsb", model.carrier_dnl(amplitudes))

    # the same sample without the two terms, to show what they move
    plain = [abs(s.carrier) for s in model.sweep(reduced(cells), network, charges, range(64))]
    post.emit("dnl_reduced_lsb", model.carrier_dnl(plain))


def bench_evm(folder):
    cells, network, charges, _ = fit(folder)
    carriers = [s.carrier for s in model.sweep(cells, network, charges, range(64))]
    # the curve over every code, for the datasheet's plots
    lines = ["code,pout_dbm,phase_deg"]
    for code in range(1, 64):
        phase = math.degrees(np.angle(carriers[code] / carriers[63]))
        lines.append(f"{code},{m.power_dbm(abs(carriers[code])):.4f},{phase:.3f}")
    (folder / "carriers.csv").write_text("\n".join(lines) + "\n")
    data, baseband = model.qam16_record(EVM_SYMBOLS, EVM_OVERSAMPLE)
    post.emit("evm_db", model.polar_evm(data, baseband, EVM_OVERSAMPLE, carriers))
    ideal = [code * carriers[63] / 63.0 for code in range(64)]
    post.emit("quantization_evm_db", model.polar_evm(data, baseband, EVM_OVERSAMPLE, ideal))


BENCHES = {"model": bench_model, "model_dnl": bench_model_dnl, "evm": bench_evm}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m gumra.modelbench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = blocks.run_folder()
        blocks.prepare(folder)
        BENCHES[argv[1]](folder)
    except (blocks.RunError, model.ModelError, m.MeasureError, KeyError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
