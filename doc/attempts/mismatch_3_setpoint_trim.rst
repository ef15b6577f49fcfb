.. ----------------------------------------------------------------------
.. mismatch_3_setpoint_trim.rst    mismatch attempt 3, setpoint trim
.. ----------------------------------------------------------------------

Mismatch, attempt 3: setpoint trim
==================================

Rows: amplitude_mismatch_30 at typical, whose mean sat 5 mV low after
attempt 2.

Change: Rset from 3.31 to 3.39 kohm, and the replica gate resistor from
2.44 to 2.36 kohm so that Rset and it still add to Rg/4.

After (``signoff sim signoff/euclevelvco.toml osc --corner typical
--samples 30``): 286.1 to 311.1 mV, sigma 7.31 mV, mean 298.8 mV, nominal
299.4 mV, so mean +- 3 sigma spans 276.9 to 320.8 mV. The nominal corners
(``signoff sim signoff/euclevelvco.toml osc --corner
slow_hot,slow_cold,fast_cold``) gave 320.9, 285.6 and 273.4 mV. The first
cut gave 316.8 mV at slow_hot and 291.2 mV at fast_cold. The wider spread
comes from the followers, which now run deeper in weak inversion (gm/Id
26 against 21.6), so their rectified shift falls with temperature (64.5,
60.4 and 56.8 mV at fast_cold, typical and slow_hot). A 3 sigma part at
fast_cold would sit near 252 mV.
