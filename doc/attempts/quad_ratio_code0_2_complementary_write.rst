.. ----------------------------------------------------------------------
.. quad_ratio_code0_2_complementary_write.rst    quad_ratio_code0 attempt 2
.. ----------------------------------------------------------------------

quad_ratio_code0, attempt 2: a PMOS write on the other clock
============================================================

Limit: quad_ratio_code0, as in attempt 1.

Change: each latch also written through a PMOS stack, its tail on the
other clock (low while its own is high) and its data gates on the other
latch's early node, so that both nodes of a latch move at its write and
the regeneration no longer sets the delay. The PMOS tails hang from one
header on en, so that power-down with both clocks low holds no fight. The
cross-coupled pairs shrink to keepers (0.5u PMOS, 0.2u NMOS).

Run: the scratch bench of attempt 1, at slow_bcs and 2.81 to 3.4 GHz, on
a schematic of the divider with 5 fF of wire on each latch node and 3 fF
on each tail. The same schematic load on the divider of commit 3216ac6
reads 2.96 at 2.75 GHz, a little below its extraction.

Figure: the outputs follow the clock, a ratio of 1.00 from 2.81 to
3.2 GHz, and at 3.4 GHz they do not toggle cleanly enough to be timed.
That is what a race through both latches gives: with the buffers' slow
edges both clocks sit near mid-supply at each crossing, where the NMOS
and PMOS tails can all conduct. The waveforms were not examined further.
Not kept.
