.. ----------------------------------------------------------------------
.. ci_cpu_1_shorter_benches.rst    CI CPU attempt 1, shorter benches
.. ----------------------------------------------------------------------

CI CPU, attempt 1: shorter benches
==================================

Budget: at most 180 CPU minutes (user plus system of ``bash .ci/run``),
aim 150.

Before: 242 CPU minutes in a clean-clone CI run of the release, with other
simulations on the machine.

Change: osc from a preset of ctrl and the tank in 90 ns, band points of
30 ns and core_band points of 15 ns from presets, noise and fixedleg in
80 ns, fixedtail points of 40 ns, the swapped-OTA fault aimed at the osc
bench in place of the step bench, and the model bench without its
transistor start-up and step deck (doc/ci_time.rst). The same step added
twelve start-up runs at the code ends, the wake and powerdown benches, a
fixed-leg run at code 0 and the model's ripple bench.

After: 200.0 CPU minutes and 29.4 minutes of wall time on 8 cores, in the
clean-clone CI run on commit 5c60a12 with nothing else on the machine
(``HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``: 11939.6 s user,
58.6 s system). A second clean-clone run on commit 22a0fd0, whose benches
give the same figures, took 191.0 CPU minutes and 28.1 minutes. The budget
is missed by 11 to 20 minutes.
