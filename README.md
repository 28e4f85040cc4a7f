# Gumra

Gumra is a 6-bit digital polar power amplifier for 2.0 GHz in IHP SG13G2. The amplitude word turns
on switched current-source cells (three binary cells of 1, 2 and 4 units and seven thermometer
cells of 8 units, 63 units in all). Every unit conducts for 25% of each carrier period into an
L-match, for at least 13 dBm into 50 ohm. The bias, not the supply, sets the output current. The
reduced conduction angle trades peak power for efficiency, and the drain swings to nearly twice the
cascode supply, so that supply stays near 1.8 V to keep the thick-oxide cascode within its 3.3 V
rating.

```
 clk_i, clk_q --> gumra_pulse --pulse--+
     rst_n ----------'                 v
 code[5:0] --> gumra_dec --en[9:0]--> gumra_drv x10 --g[9:0]--> gumra_array --drain--> gumra_match --> rfout, 50 ohm
 clk_w, rst_n -'                                                 ^      ^                 ^
                                  iref --> gumra_bias --vbn, vcg-'      vss          vcasc (choke)
```

## Results

All figures are from the schematic (no layout is drawn yet), from one whole `signoff run
signoff/gumra.toml` on 2026-12-20 with fixed seeds. Each names the bench (deck in `benches/`) that
made it. Power, efficiency and the drain voltages are at code 63.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Rising steps over codes 8 to 63 | at least 7 | 7 | 7 | 7 | 7 | tx |
| Output power (dBm) | at least 13 | 13.53 | 11.93 | 11.56 | 13.84 | tx |
| Efficiency, all supplies (%) | at least 28 | 20.7 | 18.9 | 17.4 | 19.2 | tx |
| Total supply power (mW) | at most 110 at tt | 108.7 | 82.6 | 82.2 | 125.9 | tx |
| vdd / vcasc power (mW) | | 24.7 / 84.0 | 18.5 / 64.1 | 18.2 / 64.0 | 31.7 / 94.3 | tx |
| AM-PM, codes 8 to 63 (deg) | at most 12 | 6.50 | 13.49 | 12.34 | 5.65 | tx |
| Drain minimum while conducting (V) | at least 0.48 | 0.644 | 0.640 | 0.684 | 0.756 | tx |
| Drain peak (V) | at most 3.3 | 2.74 | 2.35 | 2.31 | 3.11 | tx |
| Ripple sideband (dBc) | at most -40 | -48.4 | -50.0 | -51.0 | -49.5 | ripple |
| Worst DNL over 30 samples (LSB) | at most 0.5 | 0.212 | 0.211 | 0.158 | 0.180 | dnl |
| Full-scale spread, 1 sigma / mean | at most 0.03 | 0.016 | 0.016 | 0.010 | 0.013 | dnl |
| Conduction, lowest to highest weight (%) | 24 to 26 | 27.2 to 27.3 | 21.6 to 22.1 | 22.1 to 22.5 | 27.4 to 29.1 | pulse |
| Pulse generator and drivers, vdd (mW) | | 21.7 | 16.0 | 15.7 | 30.4 | pulse |
| Drain load at 2.0 GHz (ohm) | | 14.5 - j0.1 | 13.2 - j1.3 | 12.7 - j1.4 | 15.4 + j1.9 | match |
| Drain impedance at 2f0 (ohm) | | 6.5 | 5.8 | 5.8 | 7.3 | match |
| Match and choke loss (dB) | at most 1.2 | 1.61 | 1.58 | 1.58 | 1.66 | match |
| Runt pulses at word changes | none | | | 0 | 0 | word |
| Array current in reset, clocks held high (mA) | at most 0.1 | 0.055 | | 0.081 | 0.057 | reset |
| Switch drop at full current (V) | at most 0.08 | | | 0.072 | | unit |
| 1 dB bandwidth (MHz, stretch) | at least 150 | 385 | | | | bw |

Limits without a row of the specification are the project's own, from its design review
(`doc/design_review.rst`). The word bench runs each corner with the decoder's clock-to-output delay
at 120 and 450 ps and reports the worse.

## Status

The sign-off run ends in SIGNOFF OPEN: every item that fails stands in `signoff/pending` with its
worst value, and nothing is signed off.

The whole circuit works at every corner (rising steps 7 of 7), and DNL, ripple, headroom, drain
peak, total power at tt, word changes and reset meet their limits. Output power and AM-PM miss at
the slow corners, and efficiency misses everywhere. The pulse reaching the switches is 27% wide at
tt and ff_hot and 22% at the slow corners, where the slow gate edges eat it, and the match loses
1.6 dB because the drain carries 10 pF to keep the second harmonic low. The model, the decoder's
own bench and flow, the drawn and extracted core and the datasheet are not built yet.

## Running it

The project needs `signoff`, the project's sign-off command, installed on the machine (`signoff
help`). Only its verdict SIGNOFF PASS, printed as its last line, is signed off; SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`. It also needs ngspice 45, Icarus Verilog 13,
the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy and pytest.

| Command | What it does |
|---|---|
| `make tx` | builds the decoder for Icarus and runs the stepped transient at tt, printing its figures |
| `make test` | runs the pytest tests of the measurements, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what the tests use and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `gumra.spice` is the top level |
| `rtl/` | the binary-to-thermometer decoder and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench, and the bench pins (`supplies.inc`, `clocks.inc`) |
| `gumra/` | measurements on the bench waveforms (`measure.py`) and the post step of each bench (`post.py`) |
| `tests/` | pytest tests of the measurements; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review table and notes on design failures |
