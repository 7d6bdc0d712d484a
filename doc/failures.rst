Design failures
===============

Each failure met while building the circuit, with its cause and fix. Figures name the bench and
corner that gave them, and come from the schematic.

The capacitor's knee cannot match the current's slope
-----------------------------------------------------

The plan sets the capacitor's temperature slope at typical slightly under the charge current's,
about 3050 ppm/K against 3160. The C-V bench (``tcap_cv``) gives 2596 ppm/C at tt over the
0.4 to 0.7 V window, 3087 at ss_cold and 1984 at ff_hot. The kit's sg13_hv NMOS knee is broad
(about 0.2 V from depletion to inversion) and moves only about -0.76 mV/C, so no window that keeps
the knee inside its edges gives the slope the plan assumed. A narrower window raises the slope
but puts the knee against V_TH at ss and cold (0.056 V margin already) and below V_TL at ff and
hot. A PMOS capacitor part was measured as well (445 ppm/C, knee at 0.86 V) and left out, because
it only lowers the slope.

Cause: the plan's slope came from a hand model of the knee. Fix: not made in this cut. The window
was set for the largest slope the headroom allows, and the drift bench measures the result at
every corner. The plan's own next step, a CTAT share of the charge current, is the fix, and is an
architecture change that needs its own review first. This is attempt 1 at the drift row.

EN and an internal net were one node
------------------------------------

``himosc_ctrl`` named its buffered enable ``en`` while its input port is ``EN``. SPICE ignores
case, so the second input inverter drove the EN pin itself. At typical and 27 C the 10 kohm bench
source won and the circuit ran; at -20 C (``drift``, tt) the inverter won, stop never fell, and
CLK stayed low.

Cause: names that differ only in case. Fix: the net is now ``enable``, and a unit test
(``tests/test_netlists.py``) fails on any leaf netlist with names that differ only in case.

Start-up kick overdrives the reference
--------------------------------------

The bias start-up branch pulls the core gate, pcasc and pbias low until the core's NMOS gate
rises. With 0.5 um wide kick devices, pbias fell to 1.38 V at tt (a unit current of several
microamps), so the first CLK periods after EN ran up to four times fast, and three of 30
mismatch samples of ``freq_a`` stopped with "timestep too small" inside that overshoot.

Cause: kick devices far stronger than the loop needs. Fix: kick devices of 0.15 um by 10 um,
after which pbias dips to 1.49 V (``freq_a``, tt, with vcap and the thresholds saved).
``bias_start`` still meets its rows (tt 26.0 us, ss_cold 27.3 us, ff_hot 24.2 us). Removing the
pbias kick altogether was tried first: it cleaned the start but slowed the 10 us ramp case at
ss_cold to 44 us, over the 40 us row. The first CLK periods after EN are still short while the
reference settles (its time constant is about 5 us), so periods are measured from the first
rising edge past the 50 us start-up budget.

Steady-state runs stopped with "timestep too small"
---------------------------------------------------

With ``method=gear reltol=1e-4`` alone, two to three of 30 mismatch samples of ``freq_a`` stopped
with "timestep too small" where the upper comparator's output falls after the overshoot at V_TH.
Lowering gmin or adding supply decoupling moved the failure to other samples. Setting
``trtol=1``, which makes the truncation-error control stricter, ran all 30 samples of ``freq_a``
at tt. The 1 nF supply decoupling in the whole-circuit fixture was kept, because a real supply has
it.

Range switching and the first periods
-------------------------------------

The first range bench counted the start-up periods, and its shortest half period (0.28 of the
range A half period) came from the start-up, not from a RANGE switch. The figure now counts half
periods after the start-up budget, and gives 0.956 at tt. A separate fault in the deck built the
switching plan from ``vector(6)``, which ngspice fills with 0 to 5, not zeros, so one switch went
the wrong way. Every element is now set.

Supply sensitivity at ss_cold
-----------------------------

``supply`` gives 1.08 %/V at ss_cold in both ranges (0.81 at tt, 0.63 at ff_hot), against 1 %/V.
Both ranges move alike, so the charge current carries most of it. The reference alone moves about
0.3 %/V at ss_cold in a scratch run of the bias block, against 0.2 in the budget. Not fixed in this
cut (attempt 1). The next step is more output impedance in the reference's mirrors and in the
pbias diode branch.

The first range B period after a switch
---------------------------------------

At ff_hot the first range B period after RANGE rises is 0.5% longer than the next ones
(``supply``, ff_hot), so a one-period figure right after the switch read 1.44 %/V. The supply
bench now skips that period, as the range bench already did. The slow settling itself stays in
the circuit and is part of the open min_half_ratio item.

Short half period after a switch to range A at ff_hot
-----------------------------------------------------

``range`` at ff_hot gives a shortest half period of 0.865 of the range A half period, against
0.9. It is the low phase right after a switch from range B to range A late in a high phase. The
cause was not found in this cut.
