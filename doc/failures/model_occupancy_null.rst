Occupancy fit at a null of the pulse spectrum
=============================================

The first run of model_dnl with the occupancy and the rail bounce in every sample
(``signoff sim signoff/gumra.toml model_dnl --corner ss_cold -j 2``, extracted array, netlists of
commit ac4c136) gave no value for sample 18. The fit stopped with "a harmonic of the shared cell is
too small to fit occupancy".

The summed quasi-static current of that sample has its 11th harmonic at 0.04% of its dc value, a
null of the pulse spectrum. The cells' dynamic response gives such a harmonic no term, so every
fitted cell carries exactly nothing there, and the occupancy fit divided by that zero. The cell run
alone had 4.3% of its dc value at the same harmonic, which the model cannot carry in any case.

The occupancy now leaves a harmonic above the third alone where the shared cell is under 0.1% of
its dc value, as the dynamic response does, and a null up to the third still stops the fit
(``gumra/model.py``, with a test). The rerun of the same command gives 0.382 LSB for sample 18
with both terms and 0.473 LSB without them (model).
