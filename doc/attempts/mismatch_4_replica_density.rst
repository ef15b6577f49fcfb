.. ----------------------------------------------------------------------
.. mismatch_4_replica_density.rst    mismatch attempt 4, replica density
.. ----------------------------------------------------------------------

Mismatch, attempt 4: replica at twice the followers' current density
====================================================================

Rows: oscillation at fast_cold and slow_hot, whose margin attempts 1 to 3
had narrowed, with amplitude_mismatch_30 at typical held.

Before: 320.9 mV at slow_hot, 285.6 mV at slow_cold and 273.4 mV at
fast_cold (``signoff sim signoff/euclevelvco.toml osc --corner
slow_hot,slow_cold,fast_cold``), sigma 7.31 mV at typical.

Change: the replica sink went from four to eight units, so the replica
runs at twice the followers' current density. Its Vgs then exceeds theirs
by nVT ln 2, about 23 mV at 27 C, which rises with temperature as the
rectified shift falls. Rset went to 4.79 kohm to carry the step, the
replica gate resistor to 0.96 kohm, and the replica hold capacitor to
2.26 pF for equal slew.

After, same commands: 316.6 mV at slow_hot, 301.8 mV at slow_cold and
276.6 mV at fast_cold. At typical (``signoff sim signoff/euclevelvco.toml
osc --corner typical --samples 30``) 284.9 to 309.3 mV, sigma 7.25 mV,
mean 297.3 mV and nominal 297.8 mV. The larger setpoint takes a larger
share of the rppd corners, so fast_cold gained 3.2 mV only, against the
7 mV expected from the detector alone. Rset was then trimmed to 4.83 kohm
(and the replica gate resistor to 0.92 kohm) for a mean near 300 mV.

After the trim: 286.8 to 311.2 mV, sigma 7.25 mV, mean 299.2 mV, nominal
299.7 mV at typical (same command). ``signoff sim signoff/euclevelvco.toml
detector_steps --corner typical`` gave a ramp deviation of 46.5 mV, up
from 21.8 mV in attempt 2, still within 5 mV 10.0 ns after the ramp, and
a setpoint step settling to 2% in 16.8 ns.
