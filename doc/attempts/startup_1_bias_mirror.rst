.. ----------------------------------------------------------------------
.. startup_1_bias_mirror.rst    start-up attempt 1, faster biasn
.. ----------------------------------------------------------------------

Start-up, attempt 1: faster biasn
=================================

Rows: amplitude, startup_settle, startup_overshoot, startup_ripple at
typical.

Before: 108.4 mV at the end of the window, settle 151.8 ns, overshoot 284%,
ripple 92.5% (``signoff sim signoff/euclevelvco.toml startup --corner
typical``). biasn took about 80 ns to settle, because 10 uA charged the
tail, sink and OTA bias gates alone.

Change: the detector copies ibias into a PMOS mirror that feeds 80 uA into
an eight-unit biasn diode, and the mirror unit was halved to 2u/0.25u over
0.5u/1u.

After, same command: 288.5 mV, settle 61.7 ns, overshoot 5.3%, ripple
3.3%. Every start-up row met at typical; the envelope still crept toward
its final value.
