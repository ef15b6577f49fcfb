.. ----------------------------------------------------------------------
.. mismatch_2_gate_network.rst    mismatch attempt 2, faster gate network
.. ----------------------------------------------------------------------

Mismatch, attempt 2: faster gate network, replica network scaled
================================================================

Rows: amplitude_mismatch and amplitude_mismatch_30 at typical, and the
detector's behaviour after a supply ramp, which attempt 1 had worsened.

Before: sigma 6.94 mV at typical, but a gate time constant near 9.4 ns.
After the supply ramp det - rep strayed 58 mV and rep stayed above 0.4 V,
the top of the OTA's input range, for 50 ns.

Change: the coupling MIM was cut from 0.39 pF to 0.19 pF (ten times the
follower gate), which brings Rg(Cc + Cg) to about 4.7 ns at a coupling
ratio near 0.92. The replica gate network became four follower networks in
parallel (Rg/4 less Rset, 2.4 kohm, and 0.74 pF to vdd), so the replica
gate takes the same share of a supply ramp as a follower gate. Rset was
trimmed to 3.31 kohm for the lower rectified shift (60 mV at 150 mV).

After (``signoff sim signoff/euclevelvco.toml osc --corner typical
--samples 30``): 282.1 to 307.2 mV, sigma 7.32 mV, mean 294.9 mV, nominal
295.5 mV. The loop_offset bench at 30 samples gave a loop offset sigma of
2.17 mV and a slope of 0.615. ``signoff sim signoff/euclevelvco.toml
detector_steps --corner typical`` gave a ramp deviation of 21.8 mV that
settled within 5 mV in 8.7 ns, rep above 0.4 V for 38 ns, and a setpoint
step settling to 2% in 15.9 ns. The mean sat 5 mV low.
