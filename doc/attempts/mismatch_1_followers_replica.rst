.. ----------------------------------------------------------------------
.. mismatch_1_followers_replica.rst    mismatch attempt 1, larger followers
.. ----------------------------------------------------------------------

Mismatch, attempt 1: larger followers and a four-unit replica
=============================================================

Rows: amplitude_mismatch and amplitude_mismatch_30 at typical, where the
target is a sigma of at most 10 mV over 30 fixed-seed samples.

Before: 265.9 to 345.2 mV, sigma 20.6 mV, nominal 305.1 mV (``signoff sim
signoff/euclevelvco.toml osc --corner typical --samples 30``). The
loop_offset bench (``signoff sim signoff/euclevelvco.toml loop_offset
--corner typical --samples 30``) put the loop's input-referred offset at a
sigma of 5.9 mV. Its parts had sigmas of 6.0 mV for the followers' and
replica's thresholds, 1.3 mV for the sink ratio and 0.9 mV for the OTA.

Change: the followers went from 4u/0.13u to 12u/0.26u (two fingers), and
the replica from one follower to four followers' width (48u/0.26u) on four
sink units, with its hold capacitor raised to 1.08 pF for equal slew. The
coupling MIM grew from 86 fF to 0.39 pF to keep the coupling ratio, the
replica MIM with it, Rset went to 3.64 kohm for the steeper rectified shift
and Rbot to 24 kohm for the lower follower threshold.

After, same commands: 285.3 to 309.1 mV, sigma 6.94 mV, mean 297.5 mV,
nominal 297.9 mV; loop offset sigma 2.18 mV, slope 0.655. Start-up and step
met every row at typical, slow_hot and fast_cold, and start-up at
slow_cold. The gate time constant had grown from 2.2 ns to about 9.4 ns,
and the detector bench (``signoff sim signoff/euclevelvco.toml
detector_steps --corner typical``) showed det - rep straying 58 mV after
the supply ramp against 5 mV before, rep above 0.4 V for 50 ns, and the
setpoint step settling to 2% in 46 ns against 11 ns.
