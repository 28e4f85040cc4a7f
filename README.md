# Gumra

Gumra is a 6-bit digital polar power amplifier for 2.0 GHz in IHP SG13G2. The amplitude word turns
on switched current-source cells (three binary cells of 1, 2 and 4 units and seven thermometer
cells of 8 units, 63 units in all). Every unit conducts for 25% of each carrier period into an
L-match with a series trap at 2f0, for at least 13 dBm into 50 ohm. The bias, not the supply, sets the output current. The
reduced conduction angle trades peak power for efficiency, and the drain swings to nearly twice the
cascode supply, so that supply stays near 1.8 V to keep the thick-oxide cascode within its 3.3 V
rating.

```
 clk_i, clk_q --> gumra_pulse --pulse--+
     rst_n ----------'                 v
 code[5:0] --> gumra_dec --en[9:0]--> gumra_drv x10 --g[9:0]--> gumra_array --drain--> gumra_match --> rfout, 50 ohm
 clk_w, rst_n -'                       ^ rst_n (bleeders)        ^      ^                 ^
                                  iref --> gumra_bias --vbn, vcg-'      vss          vcasc (choke)
```

## Results

The figures below are from the CI run of commit 4906dfd (`.ci/run` on a clean clone, one whole
`signoff run signoff/gumra.toml` with fixed seeds). The transistor figures use the extracted array:
gumra_array drawn in Magic, extracted with capacitance only and merged to 33 devices (`make
layout`), inside the schematic of every other block. Rows marked model come from the model fitted
at that corner (`doc/model.rst`). Power, efficiency and the drain voltages are at code 63 unless a
row says otherwise. `doc/datasheet.rst` gives every row, the plots, the operating conditions, the
carrier sweep and the reference-current sweep.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Output power (dBm) | at least 13 | 13.41 | 11.45 | 10.94 | 13.89 | tx |
| Efficiency, all supplies (%) | at least 28 | 21.6 | 18.9 | 17.3 | 20.9 | tx |
| Total supply power (mW) | at most 110 at tt | 101.2 | 73.8 | 71.8 | 117.2 | tx |
| vdd power, pulse generator, drivers and decoder (mW) | | 29.6 | 21.7 | 21.4 | 38.4 | tx |
| Drain fundamental (V) / array fundamental in phase with it (mA) | | 1.016 / 57.3 | 0.771 / 47.7 | 0.727 / 44.9 | 1.134 / 58.3 | tx |
| AM-PM, codes 8 to 63 (deg) | at most 12 | 3.20 | 7.32 | 6.27 | 2.27 | tx |
| Drain minimum while conducting / peak (V) | 0.48 / 3.3 | 0.734 / 2.75 | 0.729 / 2.43 | 0.779 / 2.38 | 0.800 / 3.02 | tx |
| Settling after a 0 to 63 or 63 to 0 step (LSB) | at most 0.5 | 0.25 | 0.07 | 0.10 | 0.26 | step |
| Ripple sideband (dBc) | at most -40 | -49.7 | -47.1 | -47.3 | -51.6 | ripple |
| Worst DC DNL over 30 samples (LSB) | at most 0.5 | 0.365 | 0.419 | 0.276 | 0.261 | dnl |
| Worst carrier DNL over 30 samples (LSB, model) | at most 0.5 | 0.420 | 0.480 | 0.487 | 0.356 | model_dnl |
| Model against transistors, power / phase (dB / deg) | 0.5 / 3 | 0.43 / 1.35 | 0.28 / 1.22 | 0.26 / 0.98 | 0.39 / 1.89 | model |
| EVM, 16-QAM polar record (dB, model, stretch) | at most -25 | -37.5 | -33.6 | -35.7 | -40.5 | evm |
| Conduction, lowest to highest weight (%) | 24 to 26 | 31.6 to 34.9 | 23.7 to 25.7 | 24.2 to 28.0 | 29.2 to 31.9 | pulse |
| Pulse net width at half vdd (%) | | 31.1 | 32.7 | 32.5 | 28.7 | pulse |
| Unit I(f0)/Idc, worst weight | at least 1.7 | 1.39 | 1.45 | 1.39 | 1.40 | pulse |
| Carrier change for a vdd step (LSB/mV, stretch) | at most 0.037 | | 0.082 | | | vstep |
| Match and choke loss (dB) | at most 1.2 | 1.267 | 1.268 | 1.268 | 1.285 | match |
| Runt pulses at word changes, decoder at 120 / 450 ps and at its own times | none | | | 0 | 0 | word |
| Array current in reset (mA) | at most 0.1 | 0.032 | | 0.049 | 0.036 | reset |
| Decoder bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | logic |
| Decoder route violations, setup / hold slack (ns) | 0, at least 0 | 0, 0.965 / 0.110 | | | | flow |

The decoder's slacks are the worst over the slow and fast Liberty corners with a 5% derate, at
250 MHz. Limits without a row of the specification are the project's own, from its design review
(`doc/design_review.rst`).

## Status

The sign-off run ends in SIGNOFF OPEN: every item that fails stands in `signoff/pending` with its
worst value, and nothing is signed off. The drawn core alone passes its own configuration,
`signoff/gumra_array.toml` (SIGNOFF PASS).

The whole circuit works at every corner on the extracted array, and DC DNL, the model's carrier
DNL, AM-PM, ripple, headroom, drain peak, total power at tt, word changes, reset, the full-scale
spread and the settling after a full-scale word step meet their limits. The model agrees with the
transistors within 0.43 dB and 1.9 degrees at every corner, the decoder passes its testbench, its
reset test and the stock flow, and the planted faults in the model and the decoder are caught.
Output power, efficiency and the conduction rows miss, each after three or more recorded attempts
(`doc/failures/efficiency_attempts.rst`, `doc/failures/load_at_limits.rst`,
`doc/failures/conduction_attempts.rst`, `doc/failures/unit_probe.rst`). At the slow corners the
pulse net and each driver stage take about a fifth of the period to switch, so the array's
fundamental over its mean is 1.44 to 1.49 against about 1.9 that 28% at ss_hot needs, and the cells
conduct 24 to 26% against 31% at tt. The array's fundamental is then 1.30 times larger at ff_hot
than at ss_hot, and one load must keep fast transistors at the lowest cascode supply inside the
drain limits, so the slow corners use only part of their swing. The settling after a word step
rests on a bleeder in each driver that holds the vdd current nearly constant, so vdd power at low
codes is higher than at code 63 (`doc/failures/supply_ringing.rst`), and the first word change
should come at least 10 ns after reset release.

## Running it

The project needs `signoff`, the project's sign-off command, installed on the machine (`signoff
help`). Only its verdict SIGNOFF PASS, printed as its last line, is signed off; SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`. It also needs ngspice 45, Icarus Verilog 13,
Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP
SG13G2 PDK under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest
(`make deps` installs the Python packages).

On a fresh machine, `make tx` builds everything and runs the main job, the stepped transient at
tt, and `make test` passes the tests and runs the whole sign-off.

| Command | What it does |
|---|---|
| `make tx` | builds the decoder and the drawn array, and runs the stepped transient at tt, printing its figures |
| `make test` | runs the pytest tests of the measurements and the model, then `signoff run` on each configuration in `signoff/` |
| `make syn` | synthesises the decoder with the stock flow and checks a trace of it against the RTL in Icarus |
| `make logic` | runs the decoder's testbench and reset test in Icarus |
| `make flow` | takes the decoder through the stock OpenROAD flow and times it at the slow and fast corners |
| `make layout` | draws gumra_array in Magic and extracts it (capacitance only), merged to one device per cell and device type |
| `make iref` | runs tx and step at ss_cold and ff_hot with iref 10% low and high, outside CI; a missed row makes it fail once both corners have run |
| `make bw` | runs the carrier sweep at ss_cold, ss_hot and ff_hot, outside CI (CI runs it at tt) |
| `make crossed` | runs the stepped transient, the model and each block's shortest bench at the crossed corners of `corners/crossed.toml`, outside CI |
| `make word_sweep` | runs the word steps at ss_hot and ff_hot with the decoder delay in 5 ps steps over its own range, outside CI, and records the runts in `build/word_sweep/runts.txt` |
| `make plots` | draws the datasheet's curves from the records of a whole sign-off run |

`make tx` prints the bench's figures and then a line for each row, saying whether it was met or
missed. `signoff sim` exits with 1 when any row misses as well as when a run fails, so make then
ends with `Error 1`. Efficiency misses at tt today, so a working `make tx` ends that way after its
row lines; a run that failed prints no figures for the bench, or the post step's error, instead.
`make test` passes only when every failing item stands in `signoff/pending`.

`.ci/run` installs what the tests use and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `gumra.spice` is the top level |
| `layout/` | the Magic script that draws gumra_array, its extraction script and the finger merge |
| `rtl/` | the binary-to-thermometer decoder and its d_cosim wrapper |
| `tb/` | the decoder's testbench, reset test and gate-level trace |
| `flow/` | the decoder's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice decks, one a bench, the bench pins (`supplies.inc`, `clocks.inc`), the logic bench, and the model's block decks in `benches/model/` |
| `gumra/` | measurements on the bench waveforms (`measure.py`), the post step of each bench (`post.py`), the model (`model.py`), its block runs and benches (`blocks.py`, `modelbench.py`), and the datasheet plots (`plots.py`) |
| `tests/` | pytest tests of the measurements and the model; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`gumra.toml` for the rows, `gumra_array.toml` for the drawn core), the copy of the locked limits, and the pending list |
| `corners/` | the crossed-corner configuration, run by `make crossed` |
| `doc/` | the datasheet, the output stage, the model, the decoder, the design review table, notes on design failures, and the plots |
