Reset bench reading
===================

The first reset bench never put code 63 on the gates: its word clock first rose while reset was
still asserted and next only after the clocks had stopped, so the running case measured an idle
array. Its word clock now first rises at 1 ns, and the array carries 146 mA with the clocks held
high before reset (tt, schematic).

The off current was then read 6 ns after reset and gave 0.13 to 0.41 mA, which is the cascode
sources charging up once the switches open, not a switch left on. It falls to 0.07 mA 10 ns after
reset at ss_hot, and the bench now reads it 9 ns after reset: 0.055 to 0.081 mA over tt, ss_hot
and ff_hot (schematic), against 146 mA with the switches stuck on.
