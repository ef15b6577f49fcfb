.. ----------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ----------------------------------------------------------------------

============================
euclevelvco: design review
============================

The plan was reviewed before any circuit was designed, by reviewers who
had only the requirements and the plan and worked concrete cases through
it. A second review of the plan and the specification added two cases
(R7 and R8). Each finding that holds is kept below with its fix and the
bench or row that covers it.

1. Findings
===========

The findings, their fixes and the runs that cover them are listed in
Table 1.

.. list-table:: Table 1. Review findings
   :header-rows: 1
   :widths: 5 28 10 28 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The regulated leg cannot carry its current below the OTA's output
       ceiling (det + Vsg - 4VT, about 0.6 V), so the loop opens after a
       +10% step.
     - blocks the design
     - Long-channel regulated leg (60u/2u), 0.46 mA near 0.40 V of ctrl.
     - step bench prints ctrl after the up step (ctrl_up_v) and the OTA's
       output headroom above 4VT (ceiling_margin_mv), row step_ceiling
   * - R2
     - The fixed leg cannot start the core at slow_hot with a small pair.
     - misses startup_overshoot
     - Fixed leg a 44-unit self-cascode mirror of biasn, pair 120u at
       minimum length.
     - fixedleg bench (ctrl held at 0 V): rows fixed_leg_growth (growth
       time constant, slow_hot) and fixed_leg_alone (amplitude,
       fast_cold)
   * - R3
     - The specified kick leaves only about 0.6 mV on the tank.
     - degrades start-up margin
     - Start-up budget taken with the real kick.
     - startup bench, with 10 uA for 1 ns into tankp at the ramp's end
   * - R4
     - The replica gate lacks the follower gates' RC, so an iset step or
       the supply ramp moves rep before det.
     - misses step_overshoot
     - Replica gate through Rg less Rset, with a MIM of Cc plus the
       follower gate to vdd.
     - step bench (step_overshoot); startup bench prints the time ctrl
       takes to leave 0 V (ctrl_leave_ns)
   * - R5
     - The tail-ratio stretch goal is out of reach with this inductor
       model (0.68 or more against 0.6).
     - misses a stretch row
     - osc.tail_ma is the mean centre-tap current, both legs; the ratio is
       recorded.
     - osc at fast_cold, fixedtail command at slow_hot, goal tail_ratio
   * - R6
     - The band deck is the longest run when every point settles from
       rest.
     - degrades CI margin
     - Each point starts with ctrl held at 0.4 V for the operating point
       and a 0.2 pC kick, and runs 40 ns.
     - band bench; .ci/run prints the time of each stage
   * - R7
     - vco_pair and vco_tune are checked and extracted as two cells, so
       the tank trunk that joins them is never drawn, checked or
       extracted.
     - would hide a band miss after layout
     - Not built yet: the drawn core will be one cell, vco_core, holding
       the pair, the tails, the varactors, the bank and the trunk, with
       its own DRC, LVS and extraction.
     - pending item drawn_core
   * - R8
     - The step rows pass when the loop has run out of range, because
       they are judged against the step actually reached.
     - hides an open loop
     - iset steps up and then down by 10%, and each direction must move
       the amplitude its own way. The detector's law gives 6.1% for a
       10% step at typical and the finite loop gain a little less, while
       a loop out of range moves 2% or less, so the row asks for 4%.
     - step bench, row step_moves (printed for each direction)

2. Results at typical
=====================

The covering figures at the typical corner on schematics are given in
Table 2. They are from ``signoff sim signoff/euclevelvco.toml BENCH
--corner typical`` runs of the commit that added this table, and the
step figures also from its ``signoff run``. The corner work follows.

.. list-table:: Table 2. Covering figures at typical
   :header-rows: 1
   :widths: 10 45 45

   * - #
     - Figure
     - Value
   * - R1
     - ctrl after the up step, headroom above 4VT
     - 0.435 V, 310 mV
   * - R2
     - fixed leg alone: tail, amplitude, growth time constant
     - 0.465 mA, 179 mV, 3.5 ns
   * - R3
     - start-up settle, overshoot
     - 31.5 ns, 0.1%
   * - R4
     - step overshoot up and down, ctrl leaving 0 V after the ramp
     - 0.25% and 0.54%, 7.6 ns
   * - R5
     - tail current both legs (osc), least fixed tail for 250 mV
       (fixedtail, typical)
     - 0.70 mA, 0.59 mA
   * - R6
     - band deck wall time, 16 points
     - 172 s
   * - R8
     - amplitude move, up and down step (5.2 to 6.3% over the four
       corners in the signoff run)
     - 5.5%, 5.7%
