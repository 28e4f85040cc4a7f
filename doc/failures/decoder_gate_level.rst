Synthesised decoder in the transistor benches
=============================================

The transistor benches were switched from the RTL to the flow's synthesised netlist of gumra_dec,
compiled by Icarus with the PDK's cell models and run through d_cosim. ``make syn`` had compared
a trace of that netlist with the RTL over every code and a reset in Icarus alone, and the two
agreed. Under d_cosim the tx, word, reset and model benches ran as before, and the step bench
passed at ss_cold.

At ff_hot the step bench gave a settling error of 62.9 LSB (``signoff sim signoff/gumra.toml step
--corner ff_hot``, extracted array). With en9 saved, the decoder's output toggled four times
between 42.9 and 43.6 ns, 2.6 ns after the code pins fell to 0 and with no clk_w edge between, so
cell 9 missed two carrier pulses and then fired once more. The post took that stray pulse as the
end of the high word. ``make iref`` at ff_hot showed the same at 90 and 110 uA. The RTL under the
same bench does not do this. The cause inside the gate-level program was not found. The cell models
gate the flip-flop's clock, data and reset through the delayed nets of their timing checks, which
the co-simulation may not drive as Icarus alone does.

The benches run the RTL again, which the CI run of aa98d69 passed at every corner. ``make syn``
still builds the synthesised program and checks it against the RTL, and ``make test`` runs it.
