Reset bench stalled at ss_hot
=============================

Once the drivers carried their bleeders or their dampers, ``reset`` at ss_hot stopped at 7.165 ns
with "timestep too small" (trouble on the branch of vmpower), at the falling edge of clk_w while
rst_n was low. Either addition alone was enough. reltol 1e-3 or the trapezoidal method stopped at
the same time, while the same drivers without bleeder and damper ran through. The bench's time
step is now held to 1 ps, and ``signoff sim signoff/gumra.toml reset --corner ss_hot`` then gave
0.052 mA of array current in reset (extracted array), as before the change.
A 2 ps cap, tried to shorten the CI run, stopped at the same 7.165 ns at ss_hot
(``signoff sim signoff/gumra.toml reset --corner ss_hot``), so the cap stays at 1 ps.
