* a top level whose match hangs on another net than the array's drain
.subckt gumra vdd vcasc vss rfout
xmatch drain_pad rfout vcasc vss gumra_match
.ends gumra
