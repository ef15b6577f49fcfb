.. ----------------------------------------------------------------------
.. core_ac_1_tail_bias.rst    core AC bench attempt 1, tail bias
.. ----------------------------------------------------------------------

Core AC bench, attempt 1: a DC path in the tails
================================================

Check: the large-signal part of core_ac (capacitance at 150 mV per side,
codes 0 and 7) on the extracted core. It is a block bench that no row of
CI uses, and make crossings runs it at the crossed corners.

Before: the transient stopped at its first step, timestep too small at
5 fs, trouble with node tankp (``signoff sim signoff/euclevelvco.toml
core_ac --corner typical``). The bench held biasn and ctrl at 0 V, which
leaves the tail and the self-cascode node with no DC path.

Change: biasn is held at 0.2 V through 100 kohm, so the tail devices keep
nanoamperes.

After: the same command runs to the end, c_ls_code7_v0p6_ff = 1142.0 fF.
At fast_hot_low (``signoff sim crossings/crossings.toml core_ac --corner
fast_hot_low``) the transient still stopped at 5 fs, trouble with node
vtune; the small-signal figures were printed (c_code4_v0p6_ff = 1041.4).
