Bias settling within a word
===========================

The first bias isolated vbn and vcg through about 520 ohm of rppd into 150 pF of cap_cmim, a time
constant near 78 ns. The kickback of the switches moves the mean of vbn with the code, so each
stepped code in tx was still settling when its window was taken. In the ripple run the carrier
kept rising from 12.6 to 13.06 dBm over 50 ns (tt, schematic), about 0.4 dB at code 63.

The isolation resistors are now about 50 ohm (rppd 10 um by 2 um), for a time constant near 8 ns,
so three word periods of 4 ns hold each code for about 1.5 time constants before its window.
