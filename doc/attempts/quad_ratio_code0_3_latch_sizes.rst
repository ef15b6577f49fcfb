.. ----------------------------------------------------------------------
.. quad_ratio_code0_3_latch_sizes.rst    quad_ratio_code0 attempt 3
.. ----------------------------------------------------------------------

quad_ratio_code0, attempt 3: wider latches and a larger output coupling
=======================================================================

Limit: quad_ratio_code0, as in attempt 1.

Change: the divider's clock tails from 8 to 9.2u, its data pairs from 3 to
3.75u and its cross-coupled PMOS from 1.75 to 2u, drawn in the same cell
with the rows above the data pair moved up by 0.4 um (10.65 by 18.30 um).
In the buffer, XCo from 50 to 150 fF and XRo from 42 to 21 kohm, which
keeps the self-bias time constant near 3.5 ns. The sizes came from the
scratch bench of attempt 1 with widths scaled on the old extraction: on
the new buffer the old divider divides up to 2.81 GHz at slow_bcs (2.95
at 2.9 GHz), these sizes up to 3.1 GHz, and the drawn cell's extraction
up to 3.0 GHz.

Run: ``signoff sim signoff/vco_quad.toml quad_wake --corner slow_bcs``;
``signoff sim signoff/vco_divider.toml divide --corner C --at fclk=F`` at
the four corners, 2 and 3 GHz, with the IP's buffers as clocks;
``signoff sim signoff/euclevelvco.toml osc --corner typical --samples 10``.

Figure: vco_quad divides at slow_bcs (1.99996), its buffers' edges now
71 ps and 48 ps. The divider alone divides at 2 and 3 GHz at every corner,
with 12.3 to 16.4 fF of clock load, and draws 0.451 mA at typical and
2.44 GHz against 0.419 mA. quad_mismatch reads 0.62 to 6.68 deg against
0.23 to 5.72 deg, over a tenth worse; with the old buffer and the new
divider it reads 6.94 deg. Left out as it stands.
