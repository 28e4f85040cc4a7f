* a top level with two matches
.subckt gumra vdd vcasc vss rfout
xmatch drain rfout vcasc vss gumra_match
xmatch2 drain rfout2 vcasc vss gumra_match
.ends gumra
