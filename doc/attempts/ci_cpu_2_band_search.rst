.. ----------------------------------------------------------------------
.. ci_cpu_2_band_search.rst    CI CPU attempt 2, band search and decks
.. ----------------------------------------------------------------------

CI CPU, attempt 2: band search, model decks, preset step and wake
=================================================================

Budget: at most 180 CPU minutes (user plus system of ``bash .ci/run``),
aim 150.

Before: 200.0 and 191.0 CPU minutes in the clean-clone CI runs on commits
5c60a12 and 22a0fd0 (attempt 1).

Change: band and core_band search the best code from code 5 and stop once
it is bracketed, four to six points a corner in place of sixteen; the
model's tank deck sets its points by ``alter`` without a reset, and the
tank, laws and OTA decks skip the failing direct Newton start and sweep
only what the fit reads; the step bench and the wake bench's stale case
start from the osc preset; each drawn cell's configuration runs on one
core and the whole circuit on the rest (doc/ci_time.rst, sections 9 and
10). Every figure is the longer run's within its resolution, except where
the old zero start had not reached regulation (step's up move, the wake
bench's held det and rep).

After: 139.4 CPU minutes and 22.9 minutes of wall time on 8 cores in the
clean-clone CI run on commit acf9e0f (``HOME=$(mktemp -d) /usr/bin/time -v
bash .ci/run``: 8316.3 s user, 47.2 s system), with SIGNOFF PASS for both
configurations. The budget is met, and the aim of 150 too.
