CPU time
========

Each run is one ngspice process on one thread. The whole-circuit benches run at a 50 ns print
step, which is also their largest time step, and with the KLU solver and ``chgtol=1e-15``. The
times below are the wall time of each run in one ``signoff run signoff/himosc.toml`` on an 8-core
machine with eight runs at once, read from the run folders' file times.

Step and solver checks
----------------------

The step was set from ``freq_a`` at tt on the first cut, run to 125 us with each print step:

.. list-table::
   :header-rows: 1

   * - Step
     - Time points
     - freq_hz
     - duty_pct
   * - 10 ns
     - 20503
     - 100541
     - 52.207
   * - 20 ns
     - 15004
     - 100554
     - 52.206
   * - 50 ns
     - 12079
     - 100559
     - 52.267
   * - 100 ns
     - 11272
     - 100558
     - 52.268

A 50 ns step gives the frequency within 0.02% and the duty within 0.06 points of the 10 ns
figures. Most time points sit at the clock edges, where the truncation error sets the step, so
the larger step saves less time than points. The same check on the enable toggle bench gave a half
period within 0.02%.

KLU and SPARSE took the same 4153 time points and 13262 Newton iterations over the first 12 us of
``freq_a`` at ss_cold, in 31 s and 142 s, and give the same ``freq_a`` at tt to the printed digit
(98674 Hz). ``chgtol=1e-15`` moves ``freq_a`` at tt by 0.007% (98593 to 98587 Hz) and carries the
runs past the comparator trips at which they stopped with the default.

Tolerance checks
----------------

``reltol=1e-4`` and ``trtol=1`` hold the accuracy, so they are not loosened for speed. On the
``freq_a`` deck at tt (drawn comparator and charge cell extracted), ``reltol=1e-3`` ran in 142 s
against 253 s but gave 96822 Hz against 96341 Hz (+0.50%), and ``trtol=7`` gave 96844 Hz (+0.52%)
and stopped with 'timestep too small' at the first CLK edge unless the fixture's 1 nF decoupling
was removed. Both errors are half of the model row's 1%.
Of the 10096 time points of the first 80 us at tt, 2578 were rejected, and 30795 Newton
iterations took 78.7 s of matrix load, about 2.6 ms an iteration for about 550 MOS devices of the
whole circuit.

Run times
---------

From the run of ``.ci/run`` on commit 90102b1 whose figures the README gives, with the drawn
comparator and charge cell extracted (50.4 minutes of wall time for the spec check, eight runs at
once, with two more simulation jobs on the machine for part of the time, so the times below are
somewhat long). The figures are the wall time of each run, from its folder's file times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest s
     - Total s
     - What a run holds
   * - freq_a
     - 36
     - 301
     - 8795
     - range A to the fourth measured period, then range B for three periods: about 225 us at tt; 30 mismatch samples at tt
   * - range
     - 6
     - 801
     - 3772
     - range A, range B for 230 us, then five more switches
   * - supply
     - 3
     - 784
     - 2293
     - three supplies in each range
   * - drift
     - 3
     - 587
     - 1681
     - five temperatures, each ended after its third measured period
   * - startup_ramp
     - 3
     - 739
     - 1526
     - a 1 ms supply ramp to the corner's supply and 80 us more (60 us since; the ss_cold run stopped at 1.062 ms)
   * - startup
     - 3
     - 514
     - 1458
     - 150 us in range A and 360 us in range B from a 10 us supply ramp
   * - enable_toggle
     - 3
     - 331
     - 945
     - 230 us: EN falls in a high phase and rises again
   * - model
     - 3
     - 254
     - 707
     - the block decks of the model and the whole circuit in range A to the fifth rising edge
   * - bias_start
     - 3
     - 76
     - 219
     - the reference alone, three cases

The whole-circuit benches take about 350 CPU-minutes, so the spec check cannot fall under about
44 minutes on 8 cores and would take about three hours on 2. The 30 samples of ``freq_a`` are a
third of it. Nothing that keeps the accuracy was found to shorten a run by more than a few
percent: most time points sit at the CLK edges, where the truncation error sets the step. Fewer
devices in the reference and control blocks, whose long-gate stacks hold 217 of about 550 MOS
devices, are the next place to look.

The run of ``.ci/run`` on commit 3e44232, again with two more simulation jobs on the machine, took 3358 s in all,
54.4 minutes of it in the spec check.
