Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. The table keeps each fault they showed, with its failing case, its
severity, the fix, and the test or run that covers it. A second reading of the plan added rows 11
and 12. Rows 13 to 17 come from the review of the plan's amendment after the first cut, which
added the inversion-mode PMOS part of the timing capacitor, steered sink and range legs, a
start-up hold-off and a measured transient step. Status is *done* where the covering test is
built and runs in CI, and *pending* where it is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 28 25 12

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - Drift over-compensates at the process corners: at ss the knee sits higher, Ceff is
       smaller and its relative slope exceeds the current's.
     - high
     - Long capacitor gates, and a C-V bench of the capacitor at tt, ss and ff before it is
       sized. Above 450 ppm/C at ss or ff the charge current gets a CTAT share, which is an
       architecture change with its own review.
     - ``drift`` at every corner, ``tcap_cv`` at every corner
     - done (tests); the drift row at the corners is pending with its figures
   * - 2
     - The window is narrower than the knee's travel: at ff and 85 C the knee nears V_TL.
     - high
     - The window is the sizing lever. It is 0.4 to 0.7 V in this cut, and the knee margin to
       each edge is held at 0.1 V by two rows of the project.
     - ``tcap_cv``, rows ``knee_margin_tl`` and ``knee_margin_th``
     - pending (the margins miss at ss_cold and ff_hot)
   * - 3
     - Comparator delay is about twice the design point.
     - medium
     - The period equation carries both delays at their local slopes. The comparator is
       measured on its own at about 250 ns in range A, so the delays take about 10% of the
       period, and the capacitor is sized with them in.
     - ``freq_a`` and ``drift`` at every corner, ``comparator_delay``
     - done
   * - 4
     - Process spread misses at crossed corners (ss with res bcs, ff with res wcs), and the
       oxide spread was left out.
     - medium
     - Long gates, and the crossings are an expected miss, run outside CI before the corners
       are closed.
     - ``make crossed`` outside CI, results in the crossed corners page
     - run; the spread miss (123.3 and 78.4 kHz) is listed as ``crossed_spread``
   * - 5
     - The reference start-up row passes a dead reference, a 1 ms ramp fails by construction,
       and EN rising was never tested.
     - high
     - Times run from VDD crossing 2.7 V or from EN rising, over three cases, and the three
       final currents must agree within 10%.
     - ``bias_start`` at every corner (rows ``bias_start`` and ``bias_alive``)
     - done
   * - 6
     - Fixed-supply benches start from an operating point with no valid latch state.
     - high
     - Every whole-circuit bench starts from EN low, raises EN through 10 kohm with a 100 ns
       edge (or ramps VDD with EN tied high), and fails its run with fewer than its planned
       periods. Periods are measured from the first rising CLK edge that is past both the
       third edge and the 50 us start-up budget of reference and thresholds.
     - every whole-circuit bench and the mismatch run
     - done
   * - 7
     - Range B start-up had no budget.
     - high
     - Start-up budget of 40 us for the reference, 10 us for the thresholds and 110 us for
       the first phase and two range B periods.
     - ``startup`` at every corner, both ranges
     - done
   * - 8
     - Runts are printed but never judged, and EN falling cuts a high phase.
     - medium
     - EN falling blocks S and lets the high phase end; stop needs EN low and CLK low. The
       range bench switches RANGE both ways early, mid and late in a half period.
     - ``range``, row ``min_half_ratio``; an EN falling and rising case
     - done for RANGE; the EN case is pending
   * - 9
     - The CPU estimate scaled a 42-device pilot to a 130-device circuit.
     - medium
     - Every run counts its periods, the mismatch samples run as separate jobs, and the
       measured CPU time of each bench is recorded.
     - ``doc/cpu_time.rst``
     - done
   * - 10
     - The ladder draws more than the VREF port allows.
     - low
     - 120 kohm units: 0.84 uA at typical.
     - ``freq_a`` prints ``iref_ua`` at every corner
     - done
   * - 11
     - The range ratio is never simulated with mismatch, although leg mismatch is its main
       error: one leg against four can reach about 1% sigma.
     - medium
     - A row of the project with fixed-seed mismatch samples of ``ratio_ba`` at typical,
       mean plus and minus three sigma within 3%, and single legs sized for it.
     - not built yet: each sample is one run of the range bench (about 200 s of CPU)
     - pending
   * - 12
     - The spread rows compare with 100 and 25 kHz, not with the measured typical frequency of
       the same range, so a typical of 96 kHz with a corner at 119 kHz passes at +24%.
     - medium
     - Rows of the project measure each process corner at 3.0 V and 27 C, and goals divide
       each by the typical of the same range, held to 0.8 to 1.2.
     - goals ``spread_a_ss``, ``spread_a_ff``, ``spread_b_ss``, ``spread_b_ff``
     - done
   * - 13
     - Equal box slopes do not give equal drift: at ss the PMOS knee sits above the window at
       -20 C, so the capacitor's curve bends while the current's does not, and the loop acts as
       if the current rose about 2950 ppm/K, not 3160.
     - medium
     - Window and PMOS share chosen from the drift predicted over five temperatures with the
       loop's measured slope: 21 PMOS and 1 NMOS of 10/10 um over 0.40 to 0.75 V. The knee-margin
       rows give way to rows on the capacitor's slope over each half of the range, each within
       443 ppm/K of the loop's own slope over that half.
     - ``drift`` at every corner, ``tcap_cv`` (rows ``tcap_slope_cold`` and ``tcap_slope_hot``)
     - done
   * - 14
     - A steered sink that dumps to a node following VDD takes charge out of each discharge at
       every turn-on, about 0.5 %/V.
     - high
     - The sink dumps into a node held by an NMOS follower from two stacked diodes fed by a
       spare leg, 0.40 to 0.67 V over the corners, decoupled by 200 um2 of NMOS gate.
     - ``supply`` at every corner, ``ratio_ba``
     - done for the dump node; the supply row is listed with its figures
   * - 15
     - The start-up hold-off lets a fast first pulse through and cannot tell when the reference
       has settled.
     - high
     - A timer independent of the reference (a long PMOS stack charging MOS capacitors, a
       Schmitt trigger) holds the latch reset and its set blocked from the first moment of a
       supply ramp or of EN rising, 37 to 51 us.
     - ``freq_a`` and ``startup`` (rows ``start_period_a`` and ``start_period``),
       ``enable_toggle`` (row ``enable_half_ratio``)
     - done
   * - 16
     - The n-well junction of the PMOS part is in neither the models nor the extraction.
     - medium
     - A fixed 0.23 pF estimate, sized from the drawn 35.7 x 78.4 um well with the kit's deep
       n-well outer junction, sits beside the core in ``himosc`` (``himosc_well``), so that the
       drawn cell and the drawn core stay equal to their layouts. The junction model itself
       stopped the whole-circuit operating point at 85 C, so it is a fixed capacitor.
     - ``tcap_cv`` prints the junction's own figure beside the estimate; ``freq_a_typ`` and
       ``drift`` include it
     - done
   * - 17
     - Range changes still kick the bias lines through the switched range legs.
     - medium
     - Every range leg of the charge cell and of both comparators is steered, never switched,
       and pbias, nbias, pcasc and ncasc are decoupled by MOS capacitors sized from their C-V at
       the bias voltage.
     - ``range`` (row ``min_half_ratio``), ``freq_a`` (row ``bias_ripple``)
     - done for RANGE; the ripple row is listed with its figure

Review of the changes after the first cut
-----------------------------------------

One reviewer who had no part in the changes read the specification, the plan as it stood and a
description of the changes (the 0.40 to 0.75 V window and the 95% PMOS capacitor, the steered
charge and comparator legs with the VSS-referred sink dump, the start-up timer, the stopped-state
ties), worked the cases below by hand and with short scripts from the kit's model cards, and
simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 28 25 12

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 18
     - The drawn capacitor adds 0.265 pF from vcap to VSS in the kit's Magic extraction. Left in,
       it moves range A at tt to about 95.5 kHz, on the edge of ``freq_a_typ``, and dilutes the
       capacitor's slope so that the cold-half row fails at ss (about 2453 ppm/K against 2550).
     - high
     - The term was identified: the extraction rules count the MOS gate area a second time as
       poly-to-well capacitance (the alias ``allpoly`` includes the transistor types), 14.8 fF
       for a 10/10 um gate against 7.4 fF at L = 5 um, about 0.23 pF over the 22 gates. The
       whole-circuit benches simulate the drawn comparator and charge cell extracted and the
       capacitor from its schematic, and the item is listed with a reason that starts with
       ``tool:``.
     - ``tcap_cv`` in ``signoff/himosc_tcap.toml`` prints the extracted wiring
       (``wiring_pf``); ``freq_a_typ`` on the extracted core
     - pending (``extracted_frequency``)
   * - 19
     - The supply row has no passing figure, and the steering switches' channel charge, which
       scales with VDD, is still 0.19 to 0.37 %/V at ss_cold against 0.05 %/V allotted.
     - high
     - The switches were cut to minimum area (PMOS 1/0.45 um, NMOS 0.5/0.45 um). Dummy switches
       driven by the opposite phase, or steering gates driven from a rail that does not follow
       VDD, are the next steps.
     - ``supply`` at every corner, both ranges
     - closed: ``supply_sens`` is met at 0.272 / 0.268 / 0.263 %/V at tt / ss_cold / ff_hot (CI
       run of 354431c)
   * - 20
     - On a slow supply ramp the hold-off timer, which starts as soon as the logic works, ends
       with VDD near 1.3 to 1.7 V on a 1 ms ramp, before the comparators can resolve V_TH and
       before the reference's start-up kick.
     - medium
     - Start the timer from a supply detector that does not use the reference, holding it
       discharged until VDD passes about 2.3 V.
     - the slow-ramp run of ``supply`` (1 ms ramp to the corner's supply, rows ``ramp_start_period``
       and ``ramp_startup``) at every corner; the 10 ms ramp on the detector alone
     - done; the release level spreads from 1.75 V (ff_hot) to 2.57 V (ss_cold), listed as
       ``startup_slow_ramp``
   * - 21
     - The range ratio sits 2% high (0.2549 at tt, a fixed part of the comparator delay that does
       not scale with the current), and leg mismatch (about 0.6% sigma, one leg against four)
       takes most of the margin to 0.2575.
     - medium
     - Recentre the ratio (leg 1 about 2% weaker in source and sink) and double the sink mirror
       area.
     - ``freq_a`` with 30 fixed-seed mismatch samples at tt, each ending in one switch to range
       B (row ``ratio_mismatch``), ``range`` at every corner
     - leg 1 is 2.5% weaker (row ``ratio_src_ba`` of the charge cell); the sink mirror area is
       unchanged

Checked and found sound: the ladder current (0.94 uA at res bcs and -20 C, under the 1 uA port
limit), the comparator and follower input headroom at ss, 2.7 V, -20 C (0.76 V against 1.5 V),
the sink headroom (the dump node and V_TL less its overshoot stay above 0.39 V against 0.27 V),
leakage on vcap in range B at ff_hot, the sink common node's step at turn-on (2 to 4 fC per
period, not following VDD), the well junction estimate (0.207 to 0.224 pF from -20 to 85 C
against the fixed 0.23 pF), the mismatch row (about 1.7% sigma in range A), supply current,
start-up (about 170 us at ss, 2.7 V, 85 C), the V_TH kick (recovered 0.3 us after a trip, long
before the next crossing), and the stop and EN sequences.

Review of the second round of changes
-------------------------------------

One reviewer who had no part in the changes read the specification, the plan and a description
of the changes with the changed netlists (the supply detector that starts the hold-off timer, the
comparators' local copies of pbias and pcasc, the stop ties in every cell, the comparator tail
well and its estimate, the 3 um steering gates, and the ratio and ripple measurements in
``freq_a``), worked the cases below by hand with device figures of its own that it marked as
rough, and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 28 25 12

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 22
     - The detector does not re-assert on a brown-out: once released it holds down to about
       1 V. A dip to 1.2 V for 50 us can let the reference collapse, and on recovery the start-up
       kick fires with the latch free, the first cut's fast clock.
     - medium
     - Bounded hysteresis in the detector (re-assert 100 to 200 mV under release), and let
       supply_low re-arm the kick; or a datasheet rule that EN must be toggled after a dip.
     - a brown-out bench: dips to 2.0, 1.5, 1.3, 1.2 and 1.1 V for 50 us and 1 ms, at tt,
       ss_cold and ff_hot, both ranges
     - open (``brownout``)
   * - 23
     - With EN tied high the kick is armed only by the supply's slope through MP13: 0.31 nA on a
       1 ms ramp, 3 pA on a 100 ms one, against MN16's off-current of a few pA at 85 C, so a slow
       ramp can leave the reference off after the timer has freed the latch.
     - medium
     - A weak PMOS pull-up on ``kick`` while supply_low is high, overridden by MN16 once the
       reference runs.
     - ``bias_start`` and ``startup`` with 10 ms and 100 ms ramps at ff 85 C and tt 85 C
     - open (``slow_ramp_kick``)
   * - 24
     - An EN low pulse of about 4 to 7 ns arms the kick (3.5 ns) and pulls node a down
       (6.4 ns) but does not empty the timer (7 ns), so the kick runs with the latch free.
     - medium
     - Re-arm the kick much more slowly than the timer empties (a 0.5/10 um MP12, or a delayed
       stop for MP12 and the bias ties).
     - EN low pulses of 1 ns to 1 us early and late in a discharge phase, three corners
     - open (``en_runt``)
   * - 25
     - The ripple is taken over the last two measured periods and the frequency over all four,
       so a reference still settling inside the frequency window is neither measured nor held.
     - medium
     - One window for frequency, duty, current and ripple, started on a printed settling
       criterion.
     - ``freq_a`` at ss_cold and ff_hot with each period's frequency and bias means printed;
       ``freq_a`` prints ``settle_ppm``, the last measured period against the mean of the four,
       and the row ``freq_settled`` holds it under 1000 ppm at every corner (132 / 132 / 173 ppm
       in the CI run of a7cbbb7 at tt / ss_cold / ff_hot)
     - closed: ``freq_a`` takes the frequency, duty, currents and ripple over one window of four
       periods from the first rising edge past the 50 us start-up budget, and prints its start
       (``window_start_us``)
   * - 26
     - The ripple row names only VDD less pbias and nbias. V_TH and V_TL (a 1 mV step is 0.33% of
       the window), the cascode lines and the comparators' local pbias copies are not held.
     - low
     - Hold V_TH and V_TL by the row too, print VDD less pcasc, ncasc and the local copies, and
       keep absolute pbias printed. VDD less pbias was accepted as the right quantity for PMOS
       mirrors, and the reason is in the row's text.
     - ``freq_a``: the row ``threshold_step`` holds the change of V_TH and V_TL across each CLK
       edge of the window at 0.35 mV (0.1% of the period), and ``ripple_pcasc_mv`` and
       ``ripple_ncasc_mv`` are printed
     - open in part (``ripple_coverage``): the comparators' local copies are not printed
   * - 27
     - The detector releases at 2.57 V at ss_cold, 130 mV under 2.7 V, and a miss means no clock
       at all. A rough mismatch estimate gives a sigma of 4 to 8 mV, mainly from MV1, MV4 and MV5.
     - low
     - Enlarge MV5 and MV2 at constant W/L and draw MV1 and MV4 as a matched pair.
     - 30 fixed-seed mismatch samples at ss_cold on a 1 ms and a 10 us ramp
     - open (``detector_margin``)
   * - 28
     - The well junction estimates might be lost when the core is extracted.
     - low
     - None needed: the three estimates sit in the hand-written himosc, above the core, so an
       extraction of the core or of its cells leaves them in place.
     - expanded netlist of the whole circuit (ngspice ``listing expand``)
     - checked

Checked and found sound: the detector's current (none after release or while stopped, about
1 uA below release), its tracking of the headroom that the circuit needs, the start-up budget at
ss_cold in range B (about 170 us), the EN toggle sequence, the connectivity of every changed
netlist, the shared pbias with the local copies (ratio held, about 0.02 %/V of supply
coefficient), that no stop tie conducts while running or forms a path from VDD to VSS while
stopped, the ties' leakage at 85 C (about 1e-4 of any current), the tail well estimate (43 fF
within 3.5% over the swing), the steering gates' load on q and qb, and taking both ranges of the
ratio under mismatch from one sample.

Review of the plan for the core, the trim and the supply hazards
----------------------------------------------------------------

A reviewer who had no part in the plan read the specification, the plan with its sections on the
drawn core, the production trim and the supply and enable hazards, and the closed design's
netlists, worked the cases by hand and simulated nothing. Findings 18 to 28 of that review are
in the table above. The rest are below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 28 25 12

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 29
     - In the stop state pcasc sits at VDD and ncasc at VSS, and every branch of the reference
       runs through a cascode whose generator needs the other's to conduct, so a kick on pcore
       alone never starts the reference.
     - high
     - The kick acts on the cascode loop as well as on pcore, limited to a few times the settled
       branch current, armed by a level and ended from node a.
     - ``bias_start`` at every corner, with a row on the reference's unit current when the
       hold-off ends
     - open (``kick_loop``)
   * - 30
     - With EN tied high and VREF arriving after the hold-off, the window is a fixed share of a
       VREF that is still low, under both knees of the capacitor, and the clock runs up to about
       3.5 times fast while VREF rises.
     - high
     - A VREF-valid detector on the lower tap, with a level that does not come from VREF, joins
       ready and empties the timer.
     - a bench with VREF arriving late as a step and as ramps, at tt, ss_cold and ff_hot
     - open (``vref_late``)
   * - 31
     - A trim code that changes while the clock runs can halve a low phase, and a fuse register
       that resets to zero selects the fastest clock.
     - medium
     - Part of the production trim, which is not built.
     - the trim's code-change bench
     - open (``trim``)
   * - 32
     - A supply dip during a high phase re-asserts the detector, and a latch reset at once cuts
       the high phase to a runt.
     - medium
     - A re-assert acts as EN falling does: it blocks set and empties the timer only once CLK is
       low.
     - a brown-out bench with dips started early and late in each phase
     - open (``dip_runt``)
   * - 33
     - Six trim bits cannot give both the span and a step of 0.8% of the frequency.
     - medium
     - Part of the production trim, which is not built.
     - the trim array bench and the trim search
     - open (``trim``)

