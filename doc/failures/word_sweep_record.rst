Short word record for the decoder-delay sweep
=============================================

The first short record for ``make word_sweep`` held every code for 13 cycles,
the least that the word post reads after a step. At ss_hot with dec_delay at
530 ps the post counted 6 runts, 3 of them at the step 55 to 56 (``signoff sim
signoff/gumra.toml word -D word_deck=word_sweep --corner ss_hot --at
dec_delay=530p``, extracted array). Code 55 stood at the gates for one word
only, so the window of the step 55 to 56 opened while vdd still recovered from
the step 8 to 55, where 47 units turn on at once. Its first cycles carried 52.2
to 54.6 units. Every gate pulse at the step 55 to 56 itself was whole.

Code 55 is now held 20 cycles, so that the recovery from the step 8 to 55 ends
before the next window opens, as it does in the word bench, which holds every
code for two words.
