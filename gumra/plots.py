import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gumra import measure as m
from gumra import post

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
DPI = 80


def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    if not values:
        raise m.MeasureError(f"{path}: no figures")
    return values


def stepped(spec, corner):
    values = figures(spec / "tx" / corner / "post.log")
    codes = np.array(m.STEPPED_CODES)
    pout = np.array([values[f"pout_c{c}_dbm"] for c in codes])
    pvdd = np.array([values[f"pvdd_c{c}_mw"] for c in codes])
    efficiency = np.array([values[f"eff_c{c}_pct"] for c in codes])
    phase = np.array([values[f"phase_c{c}_deg"] for c in codes])
    return codes, pout, efficiency, pvdd, phase


def model_curve(spec, corner):
    with open(spec / "evm" / corner / "carriers.csv") as table:
        rows = list(csv.DictReader(table))
    codes = np.array([int(row["code"]) for row in rows])
    return codes, np.array([float(row["pout_dbm"]) for row in rows]), np.array([float(row["phase_deg"]) for row in rows])


def curves(spec, out):
    fig, axes = plt.subplots(4, 1, figsize=(6, 10), sharex=True)
    for corner in CORNERS:
        codes, pout, efficiency, pvdd, phase = stepped(spec, corner)
        line, = axes[0].plot(codes, pout, "o-", label=f"{corner}")
        axes[1].plot(codes, efficiency, "o-", color=line.get_color())
        axes[2].plot(codes, pvdd, "o-", color=line.get_color())
        axes[3].plot(codes, phase, "o-", color=line.get_color())
        model_codes, model_pout, model_phase = model_curve(spec, corner)
        axes[0].plot(model_codes, model_pout, ":", color=line.get_color())
        axes[3].plot(model_codes, model_phase, ":", color=line.get_color())
    axes[0].set_ylabel("output power (dBm)")
    axes[1].set_ylabel("efficiency (%)")
    axes[2].set_ylabel("vdd power (mW)")
    axes[3].set_ylabel("phase against code 63 (deg)")
    axes[3].set_xlabel("code")
    axes[0].legend(title="transistors (o), model (dotted)", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "datasheet_curves.png", dpi=DPI)


def drain(spec, out, corner="tt"):
    table = m.load_table(spec / "tx" / corner / "tx.dat", post.TX_COLUMNS)
    edges = post.clock_edges(table)
    _, windows = post.stepped_windows(table, edges, 0.5 * float(np.mean(table["vvdd"])))
    start, stop = windows[-1]
    start = stop - 2.0 * (stop - start) / post.WINDOW_CYCLES
    inside = (table["time"] >= start) & (table["time"] <= stop)
    t = 1e12 * (table["time"][inside] - start)
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(t, table["drain"][inside], label="drain")
    axis.plot(t, table["gate"][inside], label="switch gate (cell 9)")
    axis.plot(t, table["rfout"][inside], label="rfout")
    axis.axhline(3.3, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(0.48, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from a clk_i rising edge (ps)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "datasheet_drain.png", dpi=DPI)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gumra.plots SIGNOFF_SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    spec, out = Path(argv[1]), Path(argv[2])
    try:
        curves(spec, out)
        drain(spec, out)
    except (m.MeasureError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
