.. ----------------------------------------------------------------------
.. buffer_1_one_split_stage.rst    buffer attempt 1, one gain stage
.. ----------------------------------------------------------------------

Buffer, attempt 1: one split-gate gain stage
============================================

Row: buffer_start at slow_cold.

Before: the first cut, a trip-point-biased gain inverter and an output
inverter, missed buffer_start with 152 ns at slow_hot and slow_cold
(startup bench), because its gain inverter draws 10.7 uA at slow_cold.

Change: one split-gate push-pull stage biased from biasn (NMOS 2u/0.13u
on a one-finger replica at 4 x 25 uA, PMOS 4u/0.13u self-biased through
60 kohm), coupled by 40 fF into each gate with a 40 kohm NMOS gate
resistor, then the 2u/4u self-biased inverter with 42 kohm feedback and
the 3u/6u inverter into 20 fF.

After (``signoff sim signoff/euclevelvco.toml buffer_run --corner
slow_cold``): 0.72 V peak to peak at 125 mV per side, which never reaches
80% of vdd in the 115 ns record, and 0.95 V at 150 mV. Input capacitance
17.5 fF. At typical the same bench gave full swing and 0.29 mA. The
stage reached a gain near 3.7 at 2.44 GHz, with about 20 fF on its drain
from the next coupling and the inverter gate, and the self-biased
inverter still has a gain under one at slow_cold.
