.. ----------------------------------------------------------------------
.. startup_2_dominant_pole.rst    start-up attempt 2, faster loop
.. ----------------------------------------------------------------------

Start-up, attempt 2: faster amplitude loop
==========================================

Rows: startup_ripple and step_settle at typical, where the slow creep of
the envelope left little margin (ripple 3.3% against 5%).

Change: the dominant-pole MIM on ctrl was cut from 0.8 pF to 0.3 pF, which
raises the slew of ctrl from 10 to about 14 mV/ns and the loop bandwidth by
about a fifth.

After (``signoff sim signoff/euclevelvco.toml startup --corner typical``
and ``... step --corner typical``): 304.7 mV, settle 31.5 ns, overshoot
0.12%, ripple 0.07%; step settle 36.9 and 37.8 ns, overshoot 0.25 and
0.54%.
