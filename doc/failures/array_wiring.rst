Wiring of the drawn array
=========================

The first drawing of gumra_array passed DRC and LVS, but its extraction (capacitance only) put
2,004 fF of wiring on the drain against the schematic's 250 fF estimate and about 2.0 pF on the
ten switch gates against 380 fF. Of the drain's share, 804 fF coupled to the cascode sources,
mostly between neighbouring source and drain fingers on metal1, and 576 fF to vss. With the
extracted array the choke had to resonate 5.7 pF, which raised match and choke loss to 1.67 to
1.79 dB, and at ss_hot the drivers lifted the cell-9 gate only to 0.82 V, so the array gave
8.1 dBm (``tx`` at ss_hot, extracted array).

The cascode fingers are now contacted at opposite ends for drain and source, the straps are
narrower and spaced apart, every other column is mirrored so that vss edges and drain edges pair
up, and the drain leaves on four 3 um TopMetal2 trunks kept more than 8 um from vss. The gate
tracks moved to Metal5. Extraction now gives 435 fF on the drain and 581 fF on the gates in all
(``signoff run signoff/gumra_array.toml``, SIGNOFF PASS), for 1.9% more area.
