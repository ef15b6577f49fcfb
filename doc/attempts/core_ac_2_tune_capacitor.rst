.. ----------------------------------------------------------------------
.. core_ac_2_tune_capacitor.rst    core AC bench attempt 2, vtune filter
.. ----------------------------------------------------------------------

Core AC bench, attempt 2: a filter capacitor on vtune
=====================================================

Check: the large-signal part of core_ac on the extracted core at
fast_hot_low (ff, 1.08 V, 85 C).

Before: timestep too small at 5 fs, trouble with node vtune
(``signoff sim crossings/crossings.toml core_ac --corner fast_hot_low``).

Change: 10 pF from vtune to ground in a scratch copy of the bench, as a
tuning line's loop filter would add.

After, same command: timestep too small at 5 fs, now with node band2. The
capacitor was not kept.
