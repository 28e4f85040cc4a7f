* a top level whose match has a supply port and a parameter, on a continued line
.include gumra_match.spice

.subckt gumra vdd vcasc vss rfout
xarray drain g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vbn vcg vss gumra_array
xmatch drain rfout vcasc
* the supply port
+ vdd vss gumra_match lchoke=1.2n
.ends gumra
