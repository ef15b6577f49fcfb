.. ----------------------------------------------------------------------
.. quad_divides_2_sizes_on_extraction.rst    divider attempt 2, sizing
.. ----------------------------------------------------------------------

Divider on its extraction, attempt 2: sizes and output aligners
===============================================================

Limits: quad_divides and the duty rows, as in attempt 1.

Change: on the first drawn cell, with the latch-node wiring of its
extraction scaled in an edited copy of Magic's netlist, the following were
tried at slow_cold and 3 GHz: weak cross-coupled inverter pairs between ip
and in and between qp and qn; the inner vss shield runs removed and the
drain columns moved to Metal4 (8.4 to 9.3 fF a node); tails of 9 to 12u,
data pairs of 5 to 6u and cross-coupled PMOS of 2.25 to 3.5u; the data
gates fed from the outputs or from small inverters; series PMOS pull-ups
gated by the data; a weak PMOS pre-bias from the data; buffers of two
inverters on every node.

Run: ``signoff sim signoff/vco_divider.toml divide --corner slow_cold
--at fclk=3g`` on the edited extraction, and the same at typical and
fast_cold for the duty.

Figure: none divided at 3 GHz at slow_cold with more than about 3 fF of
wiring a node at the sizes of aa196b0 (about 6 fF with PMOS 2.25u and a
10u tail); the aligner pairs moved the duty about 8% per um of output
PMOS and added 0.17 mA without locking the edges; scaling every device up
divided at 3 GHz only with 0.6 mA, 5.2% of duty error and over 15 fF of
clock load; the data gates on the outputs stuck both nodes low at
slow_cold; the pre-bias drew 60 to 180 uA in power-down. The node
wiring, not the sizes, is what must change.
