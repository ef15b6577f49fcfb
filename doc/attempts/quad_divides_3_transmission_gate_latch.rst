.. ----------------------------------------------------------------------
.. quad_divides_3_transmission_gate_latch.rst    divider attempt 3
.. ----------------------------------------------------------------------

Divider, attempt 3: differential transmission-gate latches
==========================================================

Limits: quad_divides and the duty rows, as in attempt 1.

Change: in place of the ratioed latches, each latch written through a
pair of transmission gates (NMOS on its own clock, PMOS on the other)
into a weak cross-coupled keeper, with inverters that drive the next
latch and the outputs, and the whole divider behind a PMOS supply header
on en. Every connection between master and slave is a wire swap, so the
quadrature stays exact by symmetry; each output's duty takes half the
clocks' duty error.

Run: ``signoff sim signoff/vco_divider.toml divide --corner C
--schematic --at fclk=F`` on a scratch copy, with transmission gates of
1 to 2u (NMOS) and 1.5 to 3u (PMOS), keepers of 0.2 to 0.3u and drivers
of 1 to 2u; and with NMOS-only pass gates.

Figure: at typical and 2.44 GHz 0.29 mA, 6.3 fF of clock load, 0.000 deg
and a duty error of 1.76%; at slow_cold it divides at 2.0 and 2.44 GHz
with 2.8 and 4.1% of duty error, and at 3 GHz it divides by 2.9 to 4 in
every variant, NMOS-only pass gates included. The ratioed latch, which
divides to 3.2 GHz at slow_cold on the schematic, is kept, and its layout
is redrawn with short latch nodes.
