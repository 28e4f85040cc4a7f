# Gumra

Gumra is a 6-bit digital polar power amplifier for 2.0 GHz in IHP SG13G2. The amplitude word turns
on switched current-source cells (three binary cells of 1, 2 and 4 units and seven thermometer
cells of 8 units, 63 units in all). Every unit conducts for a pulse of about a quarter of each carrier period into
an L-match with a series trap at 2f0, for at least 13 dBm into 50 ohm. The bias, not the supply, sets the output current. The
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

The figures below are from the CI run of commit df7a4c3 (`.ci/run` on a clean clone, one whole
`signoff run signoff/gumra.toml` with fixed seeds). The transistor figures use the extracted array
(gumra_array drawn in Magic, extracted with capacitance only and merged to 33 devices by `make
layout`) inside the schematic of every other block. Rows marked model come from the model fitted
at that corner (`doc/model.rst`). The decoder rows come from Icarus on the RTL and from the stock
flow. Power, efficiency and the drain voltages are at code 63 unless a row says otherwise.
`doc/datasheet.rst` gives every row, the plots, the operating conditions, the carrier sweep and the
reference-current sweep. The figures hold for carrier clocks referenced to board ground (datasheet,
Operating conditions).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Output power (dBm) | at least 13 | 13.22 | 12.44 | 12.44 | 13.39 | tx |
| Efficiency, all supplies (%) | at least 28 | 21.0 | 21.9 | 21.6 | 19.3 | tx |
| Total supply power (mW) | at most 110 at tt | 100.0 | 79.9 | 81.0 | 113.2 | tx |
| vdd power of the pulse generator, drivers, bias and the decoder's output buffers (mW) | | 29.7 | 22.1 | 21.9 | 38.5 | tx |
| Array DC current (mA) | | 39.1 | 35.7 | 36.5 | 37.8 | tx |
| Drain fundamental (V) / array fundamental in phase with it (mA) | | 0.995 / 56.1 | 0.864 / 53.4 | 0.864 / 53.4 | 1.071 / 55.0 | tx |
| AM-PM, codes 8 to 63 (deg) | at most 12 | 3.13 | 8.54 | 8.07 | 2.14 | tx |
| Drain minimum while conducting / peak (V) | 0.48 / 3.3 | 0.755 / 2.73 | 0.629 / 2.52 | 0.630 / 2.52 | 0.863 / 2.96 | tx |
| Carrier error over the last four cycles of the first word after a 0 to 63 or 63 to 0 step (LSB) | at most 0.5 | 0.25 | 0.32 | 0.47 | 0.27 | step |
| Ripple sideband (dBc) | at most -40 | -50.0 | -46.6 | -45.8 | -52.2 | ripple |
| Worst DC DNL over 30 samples (LSB) | at most 0.5 | 0.313 | 0.326 | 0.172 | 0.228 | dnl |
| Worst carrier DNL over 30 samples (LSB, model) | at most 0.5 | 0.347 | 0.619 | 0.746 | 0.285 | model_dnl |
| Model against transistors, power / phase (dB / deg) | 0.5 / 3 | 0.41 / 1.42 | 0.29 / 1.28 | 0.28 / 0.90 | 0.38 / 2.35 | model |
| EVM, 16-QAM polar record (dB, model, stretch) | at most -25 | -37.5 | -32.8 | -34.5 | -40.0 | evm |
| Conduction, lowest to highest weight (%) | 24 to 26 | 35.0 to 35.7 | 29.3 to 30.6 | 29.2 to 30.8 | 29.7 to 30.9 | pulse |
| Pulse net width at half vdd (%) | | 32.7 | 35.5 | 34.6 | 29.5 | pulse |
| Unit I(f0)/Idc, worst weight | at least 1.7 | 1.28 | 1.34 | 1.30 | 1.28 | pulse |
| Carrier change for a vdd step (LSB/mV, stretch) | at most 0.037 | | 0.096 | | | vstep |
| Switch drop at full current, gate at the drivers' 1.017 V (V) | at most 0.08 | | | 0.097 | | unit |
| Match and choke loss (dB) | at most 1.2 | 1.268 | 1.268 | 1.268 | 1.285 | match |
| Load spread over the MIM corners wcs, typ and bcs (%) | at most 3 | 18.1 | 17.7 | 16.8 | 17.9 | match |
| Runt pulses at word changes, decoder at 120 / 450 ps | none | | | 4 / 5 | 1 / 1 | word |
| Runt pulses at word changes, decoder at its own times | none | | | 4 / 4 | 1 / 1 | word |
| Array current at code 63 before reset, clocks held high (mA) | at least 23 | 108.7 | | 110.7 | 110.5 | reset |
| Array current in reset (mA) | at most 0.1 | 0.032 | | 0.049 | 0.036 | reset |
| Decoder bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | logic |
| Decoder route violations, setup / hold slack (ns) | 0, at least 0 | 0, 0.965 / 0.110 | | | | flow |

The decoder's logic runs in Icarus and draws nothing, so its share of the vdd row is its ten
output buffers. The decoder's own times are 470 and 590 ps at ss_hot and 200 and 250 ps at ff_hot.
The decoder's slacks are the worst over the slow and fast Liberty corners with a 5% derate, at 250
MHz. Limits without a row of the specification are the project's own, from its design review
(`doc/design_review.rst`).

## Status

The sign-off run ends in SIGNOFF OPEN, and nothing is signed off. Of the 37 rows of
`signoff/gumra.toml` that are not stretch rows, 24 pass, and 3 of its 4 planted faults are caught.
Every item that fails stands in `signoff/pending` with its figure and cause, so `make test` passes. The drawn core alone
passes its own configuration, `signoff/gumra_array.toml` (SIGNOFF PASS), with a full-scale current
of 102.1 to 112.0 mA against 92 to 113 mA.

The whole circuit works at every corner on the extracted array. These rows are met: the rising
steps, AM-PM, total power at tt, DC DNL, the full-scale spread, the model's carrier DNL without
mismatch, the model's agreement with the transistors (0.41 dB and 2.4 degrees at worst), ripple,
the drain headroom and peak, the carrier error over the last four cycles of the first word after a
full-scale step and its drain limits, the 3f0 impedance, the lowest weight's conduction, the
current in reset and the running current before it. The decoder passes its testbench, its reset
test and the stock flow, and the stretch rows on bandwidth (tt) and EVM are met.

These rows are pending, with the attempts recorded in `doc/failures/`:

| Item | Worst in the CI run | Limit |
|---|---|---|
| Output power | 12.44 dBm at ss_hot | at least 13 |
| Efficiency | 19.3% at ff_hot | at least 28% |
| Carrier DNL under mismatch (model) | 0.746 LSB at ss_hot sample 2 | at most 0.5 |
| Conduction of the highest weight | 35.7% at tt | at most 26% |
| Conduction spread across the weights, nominal / under mismatch | 5.14% at ss_hot / 8.18% at ss_cold | at most 0.5% |
| Unit I(f0)/Idc | 1.28 at tt | at least 1.7 |
| Switch drop | 0.097 V at ss_hot | at most 0.08 V |
| Match and choke loss | 1.285 dB at ff_hot | at most 1.2 |
| Load spread over the MIM corners | 18.1% at tt | at most 3% |
| Runt pulses at word changes | 5 at ss_hot (450 ps) | none |
| Planted fault pulse_no_inverter | no catch, because conduction_high fails without it | caught |

The stretch row on vdd sensitivity is missed (0.096 LSB a mV at ss_cold against 0.037), which does
not hold sign-off open. The bias holds the array's DC current at 35.7 to 39.1 mA, and at the slow
corners that current is capped by the settling after a word step, so output power misses there by
0.56 dB. At every corner the pulse net and the drivers leave the cells conducting 29 to 36% of the
period, so the array's fundamental over its mean is 1.43 to 1.50 against the 1.9 or so that 28%
needs. All runts but one fall after the step 8 to 55, while vdd recovers from 47 units turning on
at once. The settling after a word step rests on a bleeder in each driver that holds the vdd
current nearly constant, so vdd power at low codes is higher than at code 63
(`doc/failures/supply_ringing.rst`), and the first word change should come at least 10 ns after
reset release.

The matching network is not drawn. The carrier sweep at the other corners (`make bw`), the
reference-current sweep (`make iref`) and the crossed corners (`make crossed`) run outside CI; their
runs on commit df7a4c3 are in `doc/datasheet.rst` and `doc/crossed_corners.rst`. With iref 10% high
at ss_cold the step rows miss (0.61 LSB, 0.471 V), and at the crossing ss_hot_bcs the drain falls
to 0.4788 V after a step. The project's own open items stand in `signoff/pending` as
well, and `doc/datasheet.rst` lists every entry under Limitations.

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
