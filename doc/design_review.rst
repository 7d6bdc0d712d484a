Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. The table keeps each fault they showed, with its failing case, its
severity, the fix, and the test or run that covers it. A second reading of the plan added the
last two rows. Status is *done* where the covering test is built and runs in CI, and *pending*
where it is listed in ``signoff/pending``.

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
     - crossing runs outside CI
     - pending (not run yet)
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
