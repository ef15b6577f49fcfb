.. ----------------------------------------------------------------------
.. core_ac_3_node_shunt.rst    core AC bench attempt 3, node shunt
.. ----------------------------------------------------------------------

Core AC bench, attempt 3: a shunt on every node
===============================================

Check: the large-signal part of core_ac on the extracted core at
fast_hot_low.

Before: timestep too small at 5 fs for both codes (``signoff sim
crossings/crossings.toml core_ac --corner fast_hot_low``).

Change: ``.option rshunt=1e12`` in the bench, 1 pS from every node to
ground.

After, same command: code 7 ran, c_ls_code7_v0p6_ff = 1137.3 fF and a
large-signal shift of -0.53%, but code 0, where every plate is held at vdd
by its 100 kohm pull-up, still stopped at 5 fs with node vtune. In the
next ``make crossings`` both codes stopped at fast_hot_low, and at
fast_wcs too, where the bench without the shunt had run to the end. The
shunt was taken out again. The large-signal point of core_ac on the
extracted core stays open at the crossing ff, 1.08 V, 85 C in the pending
list; its small-signal figures are printed there.
