.. ----------------------------------------------------------------------
.. quad_divides_4_compact_layout.rst    divider attempt 4, compact cell
.. ----------------------------------------------------------------------

Divider on its extraction, attempt 4: compact cell
==================================================

Limits: quad_divides and the duty rows, as in attempt 1.

Change: the ratioed latches kept, with lighter nodes (data pairs 3u,
cross-coupled NMOS 0.2u, cross-coupled PMOS 1.75u in two fingers, output
NMOS 1.5u), and the cell redrawn compact, 10.65 by 17.20 um: each half of a
latch has one Metal2 column with every drain on its node, the N and P
gates of a half share one Metal1 bar, the substrate ties run on the axis,
and the slave's spurs carry stubs that match the master's node
capacitance. About 5 fF of wiring is left on each latch node (10 fF
before) and 1.3 fF between partners. The output PMOS was trimmed from
1.02 to 0.86u on the extraction. 38 extracted fingers.

Run: ``signoff sim signoff/vco_divider.toml divide --corner C --at
fclk=2g,2.44g,3g`` on the extraction at the four corners, and slow_cold at
3.2 GHz; osc at slow_hot and quad_wake at slow_cold on the whole circuit
with the divider extracted.

Figure: the cell divides by exactly two at every corner from 2.0 to
3.0 GHz (quad_divides met), with at most 0.52 deg of quadrature error,
12.3 to 14.5 fF of clock load and 0.419 mA at typical and 2.44 GHz. The
duty error on the divider's own bench is 0.05 to 1.15% at typical and
fast_cold and up to 1.99% (slow_hot, 2 GHz) and 2.28% (slow_cold, 3 GHz,
no row there). In the whole circuit, osc at slow_hot reads 0.47 deg and
0.98%, and the code-0 wake-up at slow_cold 0.45 deg and 0.66%. At 3.2 GHz
at slow_cold the cell divides by 2.95: no margin beyond the 3.0 GHz row.
