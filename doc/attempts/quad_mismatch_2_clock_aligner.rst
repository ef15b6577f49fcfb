.. ----------------------------------------------------------------------
.. quad_mismatch_2_clock_aligner.rst    quad_mismatch attempt 2
.. ----------------------------------------------------------------------

quad_mismatch, attempt 2: a clock aligner ahead of the tails
============================================================

Limit: quad_mismatch, as in attempt 1.

Change: on a trial branch (divider-skew, commit 308d65c), each clock pin
drives an inverter (PMOS 2u, NMOS 1u), a cross-coupled pair of the same
strength ties the two inverted clocks together, with its NMOS sources
opened by en, and an inverter (PMOS 3u, NMOS 1.5u) drives each latch's
tail from its inverted clock. The pair pulls the two edges toward each
other, so the tails switch near the crossing of clkp and clkn. The
schematic only; the layout was not redrawn. A differential pair with
PMOS loads in place of the aligner was tried too.

Run: ``signoff sim signoff/vco_divider.toml divide --corner C --schematic
--at fclk=F --at skew=S`` with clkn delayed by S, at typical and slow_cold,
2.44 and 3 GHz; then ``signoff sim signoff/euclevelvco.toml osc --corner
typical --samples 10 --schematic --at cnext=14.6f``.

Figure: on the divider's bench the aligner cancels 91 to 98% of a pure
skew (10 ps gives 0.10 to 0.48 deg against 3.8 to 5.2 deg), with a clock
pin of at most 6.1 fF but 0.65 mA at typical and 2.44 GHz against 0.37 mA.
In the whole circuit with mismatch it reads 0.04 to 3.13 deg, one sample
over 3 deg: the error still follows the buffers' skew at 0.14 deg a ps
(0.47 without it), with a scatter of 1.3 deg that the skew does not
explain. The differential pair gave 4.79 deg at 10 ps, because with
full-swing clocks and a switched tail each output still falls on its own
clock's threshold. Not kept: it misses the row, and it raises the
divider's current by 0.28 mA.
