.. ----------------------------------------------------------------------
.. quad_ratio_code0_1_buffer_edges.rst    quad_ratio_code0 attempt 1
.. ----------------------------------------------------------------------

quad_ratio_code0, attempt 1: sharper buffer edges alone
=======================================================

Limit: quad_ratio_code0, an output period of 1.99 to 2.01 carrier periods
for vco_quad at slow_bcs (ss, 1.08 V, -40 C, bcs passives), code 0 and
vtune 1.1 V, 2.81 GHz.

Before: 2.93 (``signoff sim signoff/vco_quad.toml quad_wake --corner
slow_bcs`` on commit 3216ac6). The buffers' outputs rise in 84 ps and fall
in 57 ps there (20 to 80% of vdd). A written latch node crosses mid-swing
82 ps after its clock and its partner 178 ps after it, against a half
period of 182 ps at 2.75 GHz, so the next latch samples data that is
still moving.

Change: the buffer's output stage only, with the divider of commit
3216ac6. The coupling capacitor XCo raised from 50 fF to up to 216 fF,
stage 3 widened by 1.5 and the output inverter by 1.3, in every
combination.

Run: a scratch bench, not committed, with two vco_buffer schematics on
sines of 140 mV a tank node through 10 ohm, biasn from one unit on 10 uA,
2 fF of wire and the extracted divider with 20 fF on each output, 30 ns
from the operating point at slow_bcs and 2.81 to 3.2 GHz. On the old
circuit it reads 2.96 at 2.81 GHz with 82 ps rises and 57 ps falls,
close to vco_quad.

Figure: the best combination (216 fF, stage 3 by 1.5, output by 1.3)
sharpens the edges to 57 and 37 ps and divides up to 2.9 GHz, with 2.95 at
3.0 GHz. Sharper edges alone leave the latch's regeneration too slow for
the 3.0 GHz of the divider's own row. Not kept alone.
