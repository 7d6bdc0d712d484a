CPU time
========

Each run is one ngspice process on one thread. The whole-circuit benches run with the KLU
solver at a 50 ns print step and take steps of at most 20 ns at the default ``chgtol=1e-14``
(below), except the slow supply ramp, which takes steps of at most 0.15 us at ``chgtol=1e-15``.
The times below are the wall time of each run in one ``signoff run signoff/himosc.toml`` on an
8-core machine with eight runs at once, read from the run folders' file times.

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

The whole-circuit runs use ``method=gear reltol=1e-4 trtol=1 klu chgtol=1e-15``. Most time points
sit at the CLK edges, about 340 of them at steps near 10 ps within 4 ns of each edge, and 83% of
the run time is the evaluation of the devices. Looser settings were tried on the ``freq_a`` deck of
the CI run of dbf6f28 (drawn comparator and charge cell extracted), rerun with other options at
each corner and measured by ``benches/clock.py``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Options
     - Time points
     - freq_hz
     - ratio_ba
     - ripple_bias_mv
   * - tt
     - trtol=1
     - 17009
     - 96309.4
     - 0.250498
     - 0.41768
   * - tt
     - trtol=3
     - 13140
     - 96325.3
     - 0.250464
     - 0.41752
   * - tt
     - trap, trtol=1
     - 13458
     - 96302.0
     - 0.250504
     - 0.41770
   * - ss_cold
     - trtol=1
     - 17826
     - 95075.0
     - 0.250648
     - 0.39587
   * - ss_cold
     - trtol=3
     - 13754
     - 95091.5
     - 0.250611
     - 0.39564
   * - ss_cold
     - trap, trtol=1
     - 14085
     - 95071.0
     - 0.250639
     - 0.39589
   * - ff_hot
     - trtol=1
     - 16458
     - 96280.4
     - 0.250596
     - 0.43655
   * - ff_hot
     - trtol=3
     - 12811
     - 96295.2
     - 0.250567
     - 0.43624
   * - ff_hot
     - trap, trtol=1
     - 13098
     - 96272.7
     - 0.250600
     - 0.43638

``trtol=3`` moves the frequency by 0.017% and the ratio by 0.015% at most, and takes 23% fewer time
points, and the trapezoidal rule is as fast and as close. A whole ``signoff run`` at ``trtol=3``
on commit dc14d4a, however, lost 12 of its 69 deck runs to 'timestep too small': eight at the slow
corner (freq_a and range at 3.0 V and 27 C, and range, supply, drift, enable_toggle, startup_ramp
and bias_start at ss_cold) and four at tt (drift, startup_ramp and two mismatch samples of
freq_a). ``trtol=1`` is therefore kept. On the first 76 us at tt, ``reltol=1e-5`` gave the third
period within 0.009% of ``reltol=1e-4``, so the latter is converged.

Looser settings stop at a comparator trip or at the release of the start-up timer with 'timestep
too small' and trouble at node vdd:
``chgtol=1e-14`` at 63.2 us, ``reltol=1e-3`` at 63.2 us, ``trtol=7`` at the first edge unless the
fixture's 1 nF decoupling is removed, and the trapezoidal rule with ``trtol=3`` at 38.9 us. Before
it stopped, ``reltol=1e-3`` ran the frequency 0.5% high and ``trtol=7`` the second period 0.7%
short. Each of the following let one failing case through and failed again with another option
set, so none is a remedy: ``rshunt`` of 1e12 or 1e15 ohm, the load inverter on VDD directly, EN
from a PWL source, a 1 mohm supply resistor. The schematic comparator in place of the extracted
one let ``chgtol=1e-14`` and ``reltol=1e-3`` run to 120 us, but with the schematic charge cell as
well ``chgtol=1e-14`` stopped at 73.2 us. ``itl4=100``, ``gmin=1e-10`` and ``maxord`` of 3 or 4 changed nothing.

Why the runs stop
-----------------

Every stop traced so far comes on one step of the full 50 ns, taken just as a fast transition
begins: a trip of the lower comparator at 63.2 us (``chgtol=1e-14``, ``reltol=1e-3`` and both
schematic cells), or the start-up timer releasing the latch at 38.9 us (trapezoidal rule with
``trtol=3``). The kit's PSP103 model, loaded through OSDI, has no Newton voltage limiting, so that
one attempt runs away. A zero-current Verilog-A probe on each of the 353 nodes showed the second
stage of the lower comparator at -9.6 V after the first load, the comparator output at +389 V
after the third, and the comparator tails at up to 1e8 V after about 40 loads, where the PSP
instances give NaN (a lone PSP pair survives a 1e3 V step and gives NaN at 1e6 V). Each shorter
retry then starts from that iterate, not from the last accepted point, and stops after one load,
so the step falls to 6.25e-20 s. The node in the message (vdd) is only the first one that the
convergence test reaches. With ``chgtol=1e-15`` the truncation error shrinks the step from 19 to
2 ns before the second stage moves, which is why it runs. That the failed iterate is kept only for
OSDI devices is an inference from the trace, not checked in the ngspice source.

Two remedies ran ``chgtol=1e-14`` through, on the ``freq_a`` deck to 120 us:

* A largest step of 20 ns (``tran 50n 120u 0 20n``) gave the period within 0.011% at tt, 0.006%
  at ss_cold and 0.012% at ff_hot of the ``chgtol=1e-15`` runs, in 19 to 27% fewer Newton
  iterations (38366, 40637 and 37026). It also ran ``reltol=1e-3`` and the trapezoidal rule with
  ``trtol=3``. It costs time wherever the clock is slow or stopped: 66515 time points against
  13511 on the 1 ms supply ramp at ss_cold, and about 2000 of them in each range B period.
* Moving the 2.98 fF coupling between the lower comparator's second stage (x1) and its mirror
  node (d1) to VSS, in place of a shield between the two tracks, also let the 50 ns step run and
  carried the 1 ms ramp at ss_cold past 1.1 ms. That coupling feeds the second stage back into the
  first, so each trip is faster with it, and without it the period is 0.24% longer. It is not the
  whole cause, because the netlist with both cells from their schematics, which has no coupling
  capacitors, stops at the same trip. The shield is not drawn.

The first is in every whole-circuit run but the slow supply ramp: ``freq_a``, ``drift`` and
``enable_toggle`` took it first, and ``range``, ``startup`` and the supply-level run of ``supply``
followed. Each sets ``chgtol=1e-14`` and a 20 ns largest step in its own deck. On the ``freq_a``
deck at tt it gave 96321.9 Hz against 96309.4 Hz (+0.013%), a duty of 49.967 against 50.022% and
a ratio 0.008% lower, in 20% less CPU time. In the CI run of a7cbbb7 every run of ``freq_a`` (the
three corners, their 3.0 V and 27 C runs and the 30 mismatch samples), ``drift`` and
``enable_toggle`` ran through, with the drift figures within 0.2 ppm/C and the enable toggle's
shortest half period within 0.0012 of the ``chgtol=1e-15`` runs of 89a56ef. The benches that
spend much of their time in range B were first left at 50 ns, on the expectation that a 20 ns
step adds more time points between the edges than it saves at them. Measured on the ``range``
deck at tt (464-device netlist, side by side), it does not:

.. list-table::
   :header-rows: 1

   * - Step, chgtol
     - CPU s
     - Iterations
     - Time points
     - freq_b_hz
     - ratio_ba
     - min_half_ratio
   * - 50 ns, 1e-15
     - 523.9
     - 149333
     - 39443
     - 24125.2
     - 0.250490
     - 0.99948
   * - 20 ns, 1e-14
     - 447.5
     - 127024
     - 40563
     - 24126.5
     - 0.250475
     - 0.99953

The looser charge tolerance saves more Newton iterations at the edges than the shorter step adds
between them. The slow-ramp run keeps its 0.2 us step and ``chgtol=1e-15``, because most of its
millisecond is a quiet ramp, and ``bias_start`` runs the reference alone at 50 ns.

Device count
------------

Device evaluation grows with the number of MOS instances, so the blocks that are not drawn were
rewritten with fewer instances of the same gate area, which leaves their currents and mismatch
as they were (the kit's mismatch scales with the total gate area of an instance, fingers
included):

* ``himosc_bias``: each 2s x 2p mirror stack of 2/10 um halves is four 4/10 um devices of two
  fingers in series, so a PMOS stack has three inner nodes to clamp in stop instead of five
  (118 to 79 devices). The eight 10/10 um units on the K side of the pair are one device of
  eight fingers.
* ``himosc_ctrl``: the hold-off stack of 45 PMOS of 0.5/10 um is 14 of 0.3/10 um (0.3 um is the
  kit's narrowest thick-oxide device), and its MOS capacitor is 140/10 um in 14 fingers, twice
  the area, to keep the hold-off. The detector's four 10/10 um presets are one device of four
  fingers (99 to 59 devices).
* ``himosc_follower``: the tail's two 100 nA branches are one of two fingers (19 to 14 devices).

The whole circuit went from 553 to 464 MOS instances. The hold-off after EN at a steady supply,
from the control block alone, went from 37.7 / 38.8 / 39.1 us to 39.3 / 39.6 / 41.4 us at tt /
ss_cold / ff_hot. Narrower stacks of 0.15 um devices were tried first and gave a hold-off that
spreads more over the corners (34.4 to 39.7 us for 15 devices). The ``freq_a`` deck at tt, run
on both netlists side by side with two other runs on the machine:

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU s
     - Iterations
     - Load s
     - freq_hz
     - ratio_ba
     - ripple_bias_mv
   * - 553 devices
     - 188.6
     - 44299
     - 143.8
     - 96321.9
     - 0.25048
     - 0.417
   * - 464 devices
     - 155.3
     - 45107
     - 121.1
     - 96318.4
     - 0.25049
     - 0.423

That is 18% less CPU time for the same iterations, and the figures move by 0.004% at most, except
the ripple and the settling inside the frequency window (settle_ppm 132 to 143), which follow the
changed inner-node capacitance of the stacks.

The mismatch samples draw one random number after another in the order of the devices, so with
fewer devices ahead of it every device of the core draws differently, and the fixed-seed figure
is a new estimate of the same spread. The 30 samples of ``mismatch_a`` give a sigma over mean of
2.93% on the 464-device netlist against 2.39% before. Thirty more samples on the same netlist,
run with ``signoff sim signoff/himosc.toml freq_a --corner tt --samples 30 --seed 2``, give
2.25%, and all 60 together 2.59% (ratio_ba 0.2460 to 0.2549 at mean plus and minus three sigma).
With 30 samples the estimate of sigma has a standard error of about 13% of itself, so the three
figures agree.

Longer steps and the trapezoidal rule
-------------------------------------

Two more settings were tried on the decks of the CI run's circuit, at ss_cold, where the runs stop
first. Both stop, so neither is used:

* ``method=trap`` with the 20 ns step: on ``freq_a`` at tt it took 13.5% fewer Newton iterations
  (38306 against 44299) with the frequency 0.012% lower, but ``supply`` at ss_cold stopped with
  'timestep too small' at 76.2 us.
* A largest step of 100 ns in place of 50 ns stopped ``range`` at ss_cold at 60.4 us and
  ``supply`` at ss_cold at 91.9 us, with 'timestep too small'.

A largest step of 30 or 40 ns in ``freq_a`` at tt gave 19% and 28% fewer time points with the
frequency 0.013% and 0.023% higher. It was not run at the other corners or in a whole run, so the
20 ns step stays.

Run order
---------

signoff starts the runs in the order of the rows that need them, the locked rows first. The
slow-ramp run (a 1 ms ramp and about six periods past it, the longest run of the check), whose
rows are the project's own, used to start only when every locked row's run had started and then
ended the check alone. It is now the first of two transients in the ``supply`` bench, whose row
``supply_sens`` is one of the first, so it starts within the first few minutes. The second
transient, the supply levels, starts from the stopped circuit as before, so neither run's figures
depend on the other.

Longer steps on the centred circuit
-----------------------------------

With range A centred on the core's own extraction (commit f948968), the whole-circuit decks were
run with a largest step of 30 and 40 ns in place of 20 ns, outside CI, in one
``signoff sim`` of ``freq_a`` at the three corners and their 3.0 V, 27 C points, and of ``range``
and ``supply`` at ss_cold:

.. list-table::
   :header-rows: 1

   * - Largest step
     - Runs that stopped
     - Time points, freq_a at tt
     - freq_hz at tt
   * - 20 ns
     - none (the CI run)
     - 13573
     - 100419
   * - 30 ns
     - none of 8 (the supply bench's level runs included)
     - 11056
     - 100430
   * - 40 ns
     - 4 of 8: freq_a at ss_cold at 97.3 us and at ff_hot, 3.0 V, 27 C at 64.1 us, range at
       ss_cold at 97.3 us, the supply bench's level run at ss_cold at 57.0 us
     - 9823
     - 100440

A 30 ns step takes 18.5% fewer time points with the frequency 0.011% higher. Half of the 40 ns
runs stopped with 'timestep too small', so the margin between a step that runs and one that does
not is small, and eight runs at 30 ns do not show that the 69 runs of a whole check would all run.
The 20 ns step stays. ``option bypass=1`` left the ``freq_a`` run at tt unchanged in its figures
and its time (113 s against 107 s, with other runs on the machine).

The slow-ramp transient of the supply bench, run at 0.2 us steps, stopped with 'timestep too
small' at 1.0057 ms at ss_cold on the centred circuit, at a comparator trip before the run's end
at 1.06 ms, where the circuit before centring had stopped only at 1.062 ms. With a largest step
of 0.1 us it stopped at 1.036 ms, with ``chgtol=1e-14`` or ``maxord=2`` at 1.0057 ms, and with
0.15 us it ran through at ss_cold, tt and ff_hot. The bench takes 0.15 us steps since, a setting
that runs on this circuit and no cure of the cause (open item ramp_crash).

Dummies and parallel devices in the core's extraction
-----------------------------------------------------

Magic's netlist of the core holds each drawn device on its own: 292 MOS devices, among them 17
dummies whose four terminals sit on one net and groups of identical devices in parallel (the 21
PMOS of the timing capacitor, the halves of the input pairs, the MOS capacitors of the bias
lines). ``layout/core_extraction.py`` now drops the dummies and writes each parallel group as one
device with m, its diffusion areas averaged, which leaves 241. The kit scales current, charge and
mismatch with m, and the core's own configuration still matches its schematic (``signoff run
signoff/himosc_core.toml``, core_ratio_src_ba the same to 1e-8). The ``freq_a`` deck at tt,
3.0 V and 27 C on commit cac4745, run on both netlists side by side with other runs on the
machine:

.. list-table::
   :header-rows: 1

   * - Core netlist
     - CPU s
     - freq_hz
     - settle_ppm
     - ripple_bias_mv
   * - 292 devices
     - 116.3
     - 100419
     - 147.5
     - 0.60601
   * - 241 devices
     - 105.2
     - 100419
     - 151.4
     - 0.60599

That is 9.5% less CPU time. The mismatch samples draw other numbers for the merged devices, so
their fixed-seed figures are a new estimate of the same spread.

Run times
---------

From the run of ``.ci/run`` on a fresh clone of commit f948968 whose figures the README gives,
with the core's own extraction in every whole-circuit bench, eight runs at once and nothing else
on the machine. The figures are the wall time of each run, from its folder's file times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest s
     - Total s
     - What a run holds
   * - freq_a
     - 36
     - 177
     - 4504
     - range A to the fourth measured period, then one whole range B period after the switch:
       about 160 us at tt; 30 mismatch samples at tt
   * - supply
     - 3
     - 1033
     - 2454
     - a 1 ms supply ramp to the corner's supply and 60 us more, then three supplies in each
       range, each measured after its own step
   * - range
     - 6
     - 399
     - 2277
     - range A to the third measured period, range B for the cut period and three whole ones,
       then five more switches
   * - drift
     - 3
     - 463
     - 1239
     - five temperatures, each ended after its third measured period
   * - startup
     - 3
     - 258
     - 758
     - each range from a 10 us supply ramp to its seventh rising edge
   * - enable_toggle
     - 3
     - 190
     - 538
     - 230 us: EN falls in a high phase and rises again
   * - model
     - 3
     - 161
     - 444
     - the block decks of the model and the whole circuit in range A to the fifth rising edge
   * - bias_start
     - 3
     - 36
     - 93
     - the reference alone, three cases

The runs took 12322 s, 205 CPU-minutes, against 242 in the CI run of a7cbbb7. The spec check of
``signoff/himosc.toml`` took 1599 s and ``.ci/run`` 1680 s (28.0 minutes). Eight runs were busy
until about 1440 s. The drawn cells' and the core's own configurations and the range A run on
Magic's netlist of the core now run beside the whole circuit's check in ``make check``, where
they ran after it before; they take about 80 s of one core. signoff runs the tt corner of
``freq_a`` and ``range`` twice, once for the corner's rows and once for the rows at 3.0 V and
27 C, which at tt are the same conditions (about 530 s). The time saved against a7cbbb7 was not
split between its causes, among them the slow ramp's move into the supply bench and the 3.5%
shorter simulated time of the centred circuit for the same number of periods. On 2 cores the check would take about 1 hour 45 minutes.

Gate filters in the charge cell
-------------------------------

With the charge cell's gate filters (commit 354431c), ``.ci/run`` on a fresh clone took 1822 s
(30.4 minutes) on 8 cores, against 1680 s on commit f948968, and the spec check of
``signoff/himosc.toml`` took 1711 s. The runs took at least 12545 s (the model bench's command
times are not counted), read from the run folders' file times as above:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest s
     - Total s
   * - freq_a
     - 36
     - 175
     - 4686
   * - supply
     - 3
     - 1102
     - 2598
   * - range
     - 6
     - 408
     - 2380
   * - drift
     - 3
     - 472
     - 1293
   * - startup
     - 3
     - 275
     - 795
   * - enable_toggle
     - 3
     - 226
     - 655
   * - bias_start
     - 3
     - 46
     - 121

Every whole-circuit run grew by 4 to 6%, which is the filters' share of the device evaluations.
The check is over its 30 minutes (open item ``ci_time``).
