.. ----------------------------------------------------------------------
.. quad_mismatch_1_tail_on_other_clock.rst    quad_mismatch attempt 1
.. ----------------------------------------------------------------------

quad_mismatch, attempt 1: each latch's tail returned to the other clock
=======================================================================

Limit: quad_mismatch, a quadrature error of at most 3 deg in every one of
ten fixed-seed samples of osc at typical.

Before: 0.23 to 5.72 deg, four samples over (``make signoff`` on commit
86680aa with the divider extracted). The two buffers' rising edges lie
-14.6 to +8.2 ps from half a period apart in those samples, read from
each sample's quad.txt, and the quadrature error follows the skew at about
0.43 deg a ps. The divider alone with mismatch reads 0.06 to 1.24 deg
(``signoff sim signoff/vco_divider.toml divide --corner typical --samples
10 --at fclk=2.44g``), so the skew of the buffers is the cause. Each
buffer delays its tank node's zero crossing by 182 ps at typical, and
mismatch moves that delay by -11 to +11 ps.

Change: the master's tail source on clkn and the slave's on clkp instead
of vss, so each tail turns on once its clock is a threshold above the
other, which moves with the crossing of the two.

Run: ``signoff sim signoff/vco_divider.toml divide --corner C --schematic
--at fclk=2.44g --at skew=S`` with clkn delayed by S in a copy of the
bench, at typical and slow_cold.

Figure: at typical a 10 ps skew gives 2.74 deg against 4.27 deg with the
tails on vss, so only a third of the skew cancels; the clock pin load rises
to 42 fF, because each pin now also carries the other latch's write
current; at slow_cold the divider stops dividing. Not kept.
