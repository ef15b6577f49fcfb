.. ----------------------------------------------------------------------
.. quad_divides_1_first_layout.rst    divider attempt 1, first drawn cell
.. ----------------------------------------------------------------------

Divider on its extraction, attempt 1: first drawn cell
======================================================

Limits: quad_divides (output period 1.99 to 2.01 clock periods at 2.0 and
3.0 GHz, every corner) and the duty rows quad_duty and quad_duty_code0
(each output 50 +- 2%).

Change: the ratioed latches of commit aa196b0 (tails 8u, data pairs 4u,
cross-coupled PMOS 1.75u, skewed output inverters) drawn by the first
layout/vco_divider.py, the master above the cell's axis and the slave
mirrored below it, the four latch nodes on equal tracks along the axis
with vss runs between the data-gate runs. DRC and LVS clean, 15.31 by
36.68 um, 32 extracted fingers.

Run: ``signoff sim signoff/vco_divider.toml divide --corner C --at
fclk=2g,2.44g,3g`` on the extraction, at the four corners.

Figure: the cell divides by 2.96 at 2.44 GHz and by 4 at 3 GHz at slow_hot
and slow_cold; the duty error reads 1.95 to 2.87% at typical and 1.58 to
2.30% at fast_cold (0.64 to 0.80% on the schematic). Each latch node
carries about 10 fF of wiring (5.2 fF to vss, 2.0 fF to its partner),
about 40% of its load, which slows the regeneration that the output
inverters' skew was tuned against.
