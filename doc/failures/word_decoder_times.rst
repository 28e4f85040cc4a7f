Decoder times of the word rows
==============================

The rows at the decoder's own times ran the flow's clock-to-en times as
dec_delay: 550 and 700 ps at ss_hot, taken at the slow Liberty corner (1.08 V,
125 C), and 230 and 300 ps at ff_hot, taken at the fast one (1.32 V, -40 C),
both without the 5% derate. Two things were wrong with that. The temperature
was not the row's own (85 C at both), and dec_delay is only the registers'
clock-to-output time. The benches' output bridge and output cells
(sg13g2_buf_1) add 0.06 ns at ff_hot and 0.10 ns at ss_hot after it, so the
rows placed en at the drivers that much later than the decoder does. The
300 ps point at ff_hot lay 50 ps beyond the decoder's latest, 700 ps at ss_hot
lay 110 ps beyond it, and the early end at ss_hot (470 to 550 ps) was not
run.

The clock-to-en times are now simulated at each bench corner with the kit's
cells and the routed loads, derated by 5%, and the bench's own delay after
dec_delay is taken off (``doc/decoder.rst``, "Decoder timing at the bench
corners"). The rows run 470 and 590 ps at ss_hot and 200 and 250 ps at ff_hot.
