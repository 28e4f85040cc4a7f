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

RESULTS

## Status

STATUS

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
