.. ----------------------------------------------------------------------
.. quad_ratio_code0_4_replica.rst    quad_ratio_code0 attempt 4
.. ----------------------------------------------------------------------

quad_ratio_code0, attempt 4: attempt 3 with a wider buffer replica
==================================================================

Limit: quad_ratio_code0, as in attempt 1, without worsening quad_mismatch
(0.23 to 5.72 deg) by a tenth.

Change: attempt 3, and in each buffer the replica XMrep of four fingers
instead of one, fed by XMpm of twenty fingers (100 uA). The replica sets
the current of all three gain stages, so its offset moves the buffer's
delay as a whole. A scratch bench of two buffers on 140 mV sines at
typical, ten seeds, read the rising-edge skew between them at 6.7 ps rms
with one finger and 5.0 ps with four.

Run: ``signoff sim signoff/euclevelvco.toml osc --corner typical --samples
10``, and the runs of attempt 3 for the division.

Figure: quad_mismatch reads 0.05 to 5.25 deg, so the figure is better than
before the change, still over 3 deg in three samples. The VCO's supply
rises from 1.64 to 1.79 mA and lo_supply from 2.09 to 2.24 mA at typical,
within 2.4 mA. Kept.
