.include gumra_dec.spice
.include gumra_pulse.spice
.include gumra_drv.spice
.include gumra_bias.spice
.include gumra_array.spice
.include gumra_match.spice

.subckt gumra vdd vcasc vss clk_i clk_q clk_w rst_n code0 code1 code2 code3 code4 code5 iref rfout

xdec clk_w rst_n code0 code1 code2 code3 code4 code5
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 vdd vss gumra_dec_cosim

xpulse clk_i clk_q rst_n pulse vdd vss gumra_pulse

* binary cells
xdrv0 pulse en0 rst_n g0 vdd vss gumra_drv weight=1
xdrv1 pulse en1 rst_n g1 vdd vss gumra_drv weight=2
xdrv2 pulse en2 rst_n g2 vdd vss gumra_drv weight=4

* thermometer cells
xdrv3 pulse en3 rst_n g3 vdd vss gumra_drv weight=8
xdrv4 pulse en4 rst_n g4 vdd vss gumra_drv weight=8
xdrv5 pulse en5 rst_n g5 vdd vss gumra_drv weight=8
xdrv6 pulse en6 rst_n g6 vdd vss gumra_drv weight=8
xdrv7 pulse en7 rst_n g7 vdd vss gumra_drv weight=8
xdrv8 pulse en8 rst_n g8 vdd vss gumra_drv weight=8
xdrv9 pulse en9 rst_n g9 vdd vss gumra_drv weight=8

xbias iref vbn vcg vdd vcasc vss gumra_bias
xarray drain g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vbn vcg vss gumra_array
xmatch drain rfout vcasc vss gumra_match

.ends gumra
