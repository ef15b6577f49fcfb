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

After, same command: code 7 runs, c_ls_code7_v0p6_ff = 1137.3 fF and a
large-signal shift of -0.53%. Code 0, where every plate is held at vdd by
its 100 kohm pull-up, still stops at 5 fs with node vtune. The shunt is
kept. The code 0 point at this crossing stays open in the pending list.
