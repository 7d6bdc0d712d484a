Crossed corners
===============

The locked corners pair each MOS corner with the resistor and capacitor corner that moves the
frequency the same way the least: ss with res wcs at 2.7 V and -20 C, ff with res bcs at 3.3 V and
85 C. The runs below cross them, outside CI, with the configuration
``signoff/crossed/himosc_crossed.toml`` (``make crossed``). Each block's shortest bench ran once
at each of the four corners, on the schematic, with the circuit of commit 35d50ad and the benches
of the commit that added this page.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Resistor, capacitor, HBT
     - Supply
     - Temperature
   * - ss_res_bcs
     - ss
     - bcs
     - 2.7 V
     - -20 C
   * - ff_res_wcs
     - ff
     - wcs
     - 3.3 V
     - 85 C
   * - ss_cold_high
     - ss
     - wcs
     - 3.3 V
     - -20 C
   * - ff_hot_low
     - ff
     - bcs
     - 2.7 V
     - 85 C

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_res_bcs
     - ff_res_wcs
     - ss_cold_high
     - ff_hot_low
   * - freq_a
     - ``freq_hz``
     - 123330
     - 78392
     - 97727
     - 98176
   * - freq_a
     - ``ratio_ba``
     - 0.2557
     - 0.2545
     - 0.2551
     - 0.2548
   * - freq_a
     - ``idd_ua``
     - 3.16
     - 3.63
     - 2.91
     - 4.13
   * - freq_a
     - ``min_period_ratio``
     - 0.997
     - 0.997
     - 0.995
     - 0.998
   * - freq_a
     - ``ripple_bias_mv``
     - 1.00
     - 1.05
     - 1.22
     - 0.95
   * - comparator_delay
     - ``td_h_a_ns``
     - 237
     - 239
     - 239
     - 236
   * - comparator_delay
     - ``ratio_h_ba``
     - 3.59
     - 3.43
     - 3.58
     - 3.43
   * - charge_legs
     - ``src_sink_pct``
     - 0.144
     - 0.040
     - 0.144
     - 0.038
   * - charge_legs
     - ``ratio_src_ba``
     - 0.2500
     - 0.2500
     - 0.2500
     - 0.2500
   * - bias_start
     - ``ready_us``
     - 23.4
     - 28.7
     - 28.5
     - 23.4
   * - bias_start
     - ``i1_na``
     - 97.6
     - 103.5
     - 77.2
     - 129.9
   * - follower_ac
     - ``pm_th_deg``
     - 85.2
     - 86.3
     - 85.7
     - 85.8
   * - latch_logic
     - ``latch_errors``
     - 0
     - 0
     - 0
     - 0

Every block works at every crossed corner, and the ratio, the start-up periods, the reference
start-up and the follower margins hold their rows. The frequency does not: at ss with res bcs it
is 23% above the typical 98.5 kHz, and at ff with res wcs 20% below it, outside the 80 to
120 kHz of the spread row. The period is set by the timing capacitor's oxide and the reference
current, which scales as one over the rppd resistance, so at the crossings both move the period
the same way. The plan expects this miss, the spread row is judged at the locked corners, and
the product is trimmed. It is listed as ``crossed_spread`` in ``signoff/pending``.

The follower bench first failed at ss_res_bcs and ss_cold_high: its DC loop was closed through a
1 GH inductor, whose branch made gmin and source stepping fail with KLU, and the transient
fallback left the follower at the wrong state. The loop is now closed through 1 Gohm, which
converges directly at every locked and crossed corner (the phase margin moves by 0.03 degrees).

``tcap_cv`` was not run at the crossed corners. The capacitor has no resistor, MIM or supply,
so a crossing gives it the same ss or ff devices that ``signoff/himosc_tcap.toml`` runs, and
``signoff sim`` refuses a bench that ignores the supply in a configuration with no row to give
the reason.
