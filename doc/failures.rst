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

Cause: the plan's slope came from a hand model of the knee, and a single knee leaves the window at
ff. A CTAT share of the current cannot repair a difference between corners, so it was not built.
Fix (attempt 2): an inversion-mode PMOS part (gate on VSS, source, drain and n-well on vcap),
whose knee moves about -1.1 mV/K and whose slope hardly changes with the corner. The mix and the
window were chosen from the drift they predict over five temperatures with the loop's measured
slope (2921 to 3088 ppm/K by half and corner), not from the box slope. Three mixes were run with
``drift``:

.. list-table::
   :header-rows: 1

   * - Mix and window
     - tt
     - ss_cold
     - ff_hot
   * - 15 PMOS, 11 NMOS, the kit's deep n-well junction as the well, 0.40 to 0.70 V
     - no operating point at 85 C
     - 190.7
     - not run
   * - 15 PMOS, 11 NMOS, a fixed 0.19 pF well estimate, 0.40 to 0.70 V
     - 115.8
     - not run
     - 231.8
   * - 21 PMOS, 1 NMOS, a fixed 0.24 pF well estimate, 0.40 to 0.75 V
     - 99.7
     - 172.6
     - 185.1

The figures are ppm/C on the schematic with the first cut's charge legs. The last mix was kept.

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
it. The cause was found later (``doc/cpu_time.rst``, why the runs stop): a long step taken as a
comparator trip begins lets Newton run away in the kit's MOS model, which has no voltage limiting,
and the smaller truncation tolerance shrinks the step ahead of each trip. ``trtol=3`` brought the
stops back in 12 of 69 runs of a whole signoff run, so the benches whose clock runs in range A
now cap the step at 20 ns instead, at the default ``chgtol``.

Range switching and the first periods
-------------------------------------

The first range bench counted the start-up periods, and its shortest half period (0.28 of the
range A half period) came from the start-up, not from a RANGE switch. The figure now counts half
periods after the start-up budget, and gives 0.956 at tt. A separate fault in the deck built the
switching plan from ``vector(6)``, which ngspice fills with 0 to 5, not zeros, so one switch went
the wrong way. Every element is now set.

Supply sensitivity at ss_cold
-----------------------------

``supply`` gave 1.08 %/V at ss_cold in both ranges (0.81 at tt, 0.63 at ff_hot) in the first cut,
against 1 %/V (attempt 1). A scratch run of the reference with a source and a sink leg held at
0.55 V moved only 0.24 and 0.11 %/V at ss_cold, and longer devices in its mirrors did not lower it.
A scratch run of the charge cell alone, with vcap held at 0.55 V and q switched by a real inverter
chain, showed the cause: each switch edge took 10 to 11 fC more from vcap at 3.3 V than at 2.7 V,
because the channel charge of the switches on vcap (1/2 um PMOS and 1/1 um NMOS) follows the gate
swing, which is VDD. Over a period that is about 1.2 %/V. Fix (attempt 2): the sink is steered
like the source, and every steering pair is cut to minimum area (PMOS 1/0.45 um, NMOS 0.5/0.45 um).
The same scratch run then moved 1.3 and 1.5 fC per edge, and ``supply`` gives 0.08 %/V at tt and
0.08 %/V at ff_hot.

The first range B period after a switch
---------------------------------------

At ff_hot the first range B period after RANGE rises was 0.5% longer than the next ones
(``supply``, ff_hot), so a one-period figure right after the switch read 1.44 %/V. The supply
bench skips that period, as the range bench does. The slow settling came from the switched range
legs (next entry).

Bias lines that step at every clock edge
----------------------------------------

Reading ``freq_a`` at tt and ff_hot with the bias lines saved showed nbias stepping 30 to 40 mV at
every CLK edge and settling over microseconds, pbias 15 mV and V_TH 7 mV. The range bench gave a
shortest half period of 0.865 at ff_hot, and duty was 52.2% at tt.

Cause: the sink legs and the range legs of the charge cell and of both comparators were switched,
not steered. With a leg off, its mirror and cascode collapsed, and each turn-on pulled channel
charge from the bias line. Fix: every leg is steered. The sink legs dump into a node held near
0.5 V by an NMOS follower from two stacked diodes fed by a spare leg (0.40 to 0.67 V over the
corners), never into a node that follows VDD, and the range legs are steered by gated phase
signals. pbias, nbias, pcasc and ncasc are decoupled by MOS capacitors. At tt, pbias ripple fell
from 14 to 1.1 mV and nbias from 40 to 0.09 mV, the shortest half period after a RANGE switch rose
to 0.98, and duty to 49.4%.

Three steps of this fix failed first. Without a capacitor on the dump node it was kicked to
-0.12 V at each edge, so it carries 200 um2 of NMOS gate. A wide clamp on the comparator's first
stage held that node 0.6 V under VDD, so the output inverter drew crowbar current (5.4 uA at
ff_hot), and with its well on VDD the operating point failed; a 1/1 um clamp on pcasc holds the
node about 0.3 V under VDD instead, which keeps the pull-up mirrors in saturation. With the first
switch sizes the range ratio rose to 0.2565, because every range A leg put its switch charge on
vcap and range B toggles one leg; the minimum switches brought it to 0.2549.

Short periods after EN
----------------------

The first CLK periods after EN rose ran up to 6.7 times fast (1.5 to 5.9 us against 9.95 us at
tt) while the start-up kick overdrove the reference. Cause: nothing held the latch until the
reference was ready, and with EN tied high during a supply ramp nothing held it at all. Fix: a
timer of its own in ``himosc_ctrl`` (a stack of 45 PMOS of 0.5/10 um with their gates on VSS,
charging seven 10/10 um NMOS gates, and a Schmitt trigger) holds the latch reset and its set
blocked for 37 to 51 us. Nothing in it comes from the reference.

The timer failed four times on its way. With the stack's gates driven by stop, the channels
pulled inner nodes to -0.97 V at ss_cold and the run stopped with "timestep too small", so the
gates are tied to VSS. A switch at the top of the stack left its nodes floating in stop and the
operating point failed at ss_cold, so the switch sits at the bottom. A Schmitt trigger with
strong feedback tripped at 0.82 VDD and never within 120 us at ss_cold, so its feedback devices
are 8 um long. A 2 um finishing pull-up stopped the range B start-up at ss_cold, so it is 10 um.

Operating point only through the transient fallback
---------------------------------------------------

With EN low, gmin and source stepping failed and ngspice reached the operating point only by its
transient fallback. Cause: the followers' outputs and tails floated while stopped (V_TH and V_TL
near 0.04 V, set by leakage), and in the bias core a node sat between two off devices whose other
ends were both at VDD. Fix: stop switches pull each follower's output and tail to VSS, and stop
ties hold the bias core's inner nodes at their rails. The stopped state now converges by gmin or
source stepping at every corner.

The well junction stopped the operating point
---------------------------------------------

The kit's deep n-well outer junction (isolbox) placed on vcap as the PMOS well's junction stopped
the whole-circuit operating point at tt and 85 C, and a junction model of the same parameters
failed at two temperatures. Fix: a fixed capacitor of the junction's value over the window at
27 C (0.23 pF for the drawn well) stands in, and ``tcap_cv`` prints the junction's own figure
beside it. The junction rises about 900 ppm/K, so the fixed value lowers the capacitor's slope by
about 40 ppm/K against silicon.

"Timestep too small" at a comparator trip
-----------------------------------------

With the steered legs in place, every whole-circuit run at ss_cold, and some at tt (the range
bench at 457 us, three drift temperatures, 7 of 30 mismatch samples), stopped with "timestep too
small ... trouble with node vdd" as comparator L tripped. The same run stopped at 65 us with the
SPARSE solver and at 75 us with KLU. Cause: a convergence failure at the trip, not a circuit
fault, because the waveforms up to it are clean and the runs differ only in where they stop. Fix:
``chgtol=1e-15`` (the default is 1e-14), with which freq_a runs through at every corner and gives
the same frequency at tt within 0.01%. Loosening ``vntol`` to 1e-5 also passed, and was not taken
because it loosens the solution.

The solver was slow at ss_cold
------------------------------

With the new charge cell and comparators, a whole-circuit run at ss_cold took 5.5 times as long
as the first cut, at the same number of time points and Newton iterations. Cause: the SPARSE
solver's factorisation. Fix: ``klu``, which took the same 4153 time points and 13262 iterations
for 12 us at ss_cold in 31 s against 142 s, and gives the same freq_a at tt to the last printed
digit.

The drawn capacitor loaded an old cell
--------------------------------------

The planted layout fault (a lost tie bridge in the capacitor) passed LVS at first. Cause: Magic's
``load`` reads a .mag of that name if one is in the working folder, so the script painted onto the
previous, unpatched drawing. Fix: the Makefile runs each layout script in an empty folder.

The follower bench found no operating point at crossed corners
--------------------------------------------------------------

At ss with res bcs (2.7 V, -20 C) and at ss with 3.3 V and -20 C, ``follower_ac`` measured no
unity-gain frequency. Cause: the bench closed each follower's DC loop through a 1 GH inductor,
whose branch made gmin and source stepping fail with KLU, and the transient fallback, in which
the inductor does not close the loop, left the follower's output at 1.34 V instead of 0.75 V.
The same deck without KLU, or with the inductor as a resistor, converged at once. Fix: the loop
is closed through 1 Gohm, which converges directly at every locked and crossed corner and moves
the phase margin by 0.03 degrees.

A shorter drift run missed its last edge
----------------------------------------

The drift and freq_a runs were first shortened to fixed ends (110 us and a switch to range B at
108 us), sized from the edges of tt and of the corners' own supply and temperature. At ss_cold and
55 C the hold-off ends after the 50 us start-up budget, so the measured periods start one edge
later, and the run ended before the third of them (``only 3 rising CLK edges after 69.796 us``).
At the spread row's 3.0 V and 27 C at ss, freq_a's fourth period would have ended at 110.4 us,
after the switch. Fix: both decks now run in steps of 2 us until the edges that the measurement
needs are in, counted both from the start and from the start-up budget, so a slow corner runs
longer and a fast one stops early.

The stopped bias core had nodes between two off devices
-------------------------------------------------------

With EN low, gmin stepping flagged the bias core's resistor string as singular. Cause: b, n2 and
n3 each sat between two devices that are off while stopped, and the inner nodes of the long PMOS
stacks, whose gates and both ends sit at VDD, had under 1e-11 S to their rail, so gmin stepping
held them near 0 V and then failed to move them 3 V. Fix: stop ties on b, n2 and n3 and a PMOS
tie, gated by stopb, on every inner stack node of the bias core and followers. The comparator and
charge cell needed the same.

The first supply detectors never tripped
----------------------------------------

Detectors built only of diode chains and mirrors compare currents that scale together, so they
never tripped, or tripped near 1 V. On a 1 ms ramp the coupling of wide gates (about 3 nA per pF
of ramp) also outran bias currents of a few nA. Fix: a pull-down of about 1 uA that runs only
while the supply is low, nearly equal at every corner, against a PMOS diode, with MOS capacitors
that preset the low state at the start of a ramp.

The stacked bench loads had no operating point
----------------------------------------------

As stacks of two 10 um devices, the reference bench's loads found no operating point in the case
with EN low at a steady supply. Cause: the stack nodes floated while stopped. Fix: the loads
carry the stop ties of the cells they stand for.

The drawn charge cell tripled the supply sensitivity
----------------------------------------------------

With the extracted charge cell in place of its schematic, the range A supply sensitivity at tt
rose from 0.059 to 0.225 %/V and the nbias ripple from 0.095 to 0.244 mV. Cause: the eight
steering gate nets carry 22 to 50 fF of drawn wire each, which the minimum 1/0.45 um gates drive
slowly, so the switching instant moved with VDD. The schematic with only those capacitors added
gave 0.282 %/V. Fix: the steering NAND gates and inverters are 3 um wide, with which the drawn
cell gives 0.043 %/V in range A and 0.078 %/V in range B at tt (supply).

The comparators' pull-up legs kicked pbias
------------------------------------------

pbias stepped 0.4 mV at every comparator trip (bias ripple 1.02 / 0.87 / 1.16 mV at tt / ss_cold /
ff_hot, attempt 1 at the row). Cause: the pull-up node x1 rested 25 mV under its cascode's
source, so the cascodes sat in triode, and at each trip their sources fell 45 mV and pcasc 5 mV,
through gates that see x1's 2.8 V swing. Fix (attempt 2): the pull-up legs and the clamp run from
copies of pbias and pcasc local to each comparator, which gave 0.52 / 0.40 / 0.65 mV on the
schematic. What was left is the fixture's supply droop at each rising CLK edge, which pbias
follows, and the reference's settling, so the row now measures VDD less pbias over the settled
periods.

The stopped comparator needed source stepping
---------------------------------------------

With every leg off, the cascode sources sat between two off devices and the tail was set by
leakage alone. Fix: the tail is tied to VSS and the cascode sources to VDD while stopped.

Narrow devices left Metal2 notches in the comparator
----------------------------------------------------

On a 0.5 um wide device the generator's Metal2 stops 0.03 um under the top of the diffusion, so
the drain stubs left M2.b notches and M2.d islands, Magic wrote infinite coupling capacitances
and its netlist writer never finished. Fix: the stubs start 0.2 um into each device, and bridges
between devices under 1 um wide are repeated on Metal2.

The comparator delay bench's latches were bistable
--------------------------------------------------

At ss_cold the bench reached its operating point only through the transient fallback, because
its latches started with S and R both low. Starting them set or reset alone did not cure it, and
one comparator without latches converged or not with the device order under SPARSE, so the
margin is numerical. Fix: the latches start in the states that the loop gives them, and the
comparator's configuration solves with KLU, as the whole-circuit configuration does, which
converges by dynamic gmin at every corner.

The stopped charge cell rested on leakage
-----------------------------------------

With pbias and pcasc at VDD, every source stack node (sm, sa, sc) of the charge cell sat between
off devices, and removing gmin moved them by up to 0.9 V, so gmin stepping failed. Fix: stop ties
on sm and sa to VDD and on sc to VSS. With 0.5/0.45 um ties the leakage case of charge_legs with
the source mirror off reached its operating point only through the transient fallback and read
68 pA against a real leakage of femtoamperes, so the ties are 2 um long, which converge by gmin
at every corner and leak under 1 pA at ff and 85 C.

The ratio under mismatch left its band on the drawn cells
---------------------------------------------------------

With the drawn comparator and charge cell, mean plus three sigma of ratio_ba over the 30 samples
rose to 0.2586 against 0.2575 (it was 0.2573 on the schematic). Cause: the comparator delays scale
by about 3.5 between ranges, not 4, which put the nominal ratio at 0.2551, 2% above 0.25, and left
little room for the leg mismatch. Fix: leg 1, the leg that range B keeps, is 2.5% narrower in
source and sink (1.95 um against 2 um), which gave 0.2474 to 0.2540 (mean 0.2507).

The stopped latch still had two floating nodes
----------------------------------------------

One mismatch sample of freq_a at tt reached its stopped operating point only through the
transient fallback. Cause: in stop, MB1 of the latch's reset gate is off, so the inner nodes pb1
and pb2 of that PMOS stack were set by leakage alone. Fix: two 0.5/2 um NMOS ties hold pb1 and pb2
at VSS while stopped, where qi is held low too, so no current flows. The sample's operating point
then converges by dynamic gmin stepping, and latch_logic passes at every corner.

A missed stop point ran freq_a past its range switch
-----------------------------------------------------

After the latch ties were added, freq_a at ss_cold ended with "RANGE must start low and rise
once": the whole 400 us ran in range A. Cause: the deck paused with ``stop when time = X``, which
holds only at a time point placed exactly on X. Between 88 and 90 us the step fell to tens of
picoseconds for several minutes of CPU time, the pause at 90 us was never met, and the run went on
to its end before the deck could switch RANGE. The same deck with the kit's own start-up file
crawled at 86.7 us instead and recovered, so the crawl follows the time-step history, which any
change to the circuit moves. Fix: every whole-circuit deck pauses with ``stop when time > X`` and
clears the previous condition with ``delete all`` first, so a pause needs no time point on X. The
freq_a run at ss_cold then took 190 s with no crawl and gave the same figures as before to five
digits (95122 Hz, ratio_ba 0.25068).

The bias line spikes were not the wiring
----------------------------------------

The third attempt at the bias ripple row moved the bias lines of the drawn comparator and charge
cell beside quiet nets only. Taking every extracted coupling off the bias lines of a scratch copy
of freq_a at tt still left 0.40 of the 0.46 mV, so the spikes that remain are charge from the
charge cell's mirror gates at each steering edge, which layout cannot remove. The reordering did
stop the comparators' local bias copies from being kicked by over 100 mV at every trip (nlocal went
from 149 to 3 mV per trip), because out and d1 no longer run beside them.

Two nets first taken as quiet are not. With dref counted as quiet, nbias was routed beside it
(3.8 fF) and its ripple rose to 1.01 mV at tt, so dref and dump count as moving nets. Reordering
every channel, not only those with a bias line, put q beside qb (2.4 to 10.7 fF) and out beside
tail, which moved the frequency by -0.38% and raised the comparator delay to 296.2 ns. Only the
channels that carry a bias line are reordered, the critical nodes stay next to the devices, and a
quiet spine runs between tail and out.

The model's edge deck ran past each threshold
---------------------------------------------

The first edge deck of the model drove vcap on a fixed ramp that ran 3 us past each threshold,
down to 0.08 V, and read the injection at V_TL as -5.4 fC against about +3 fC implied by the loop.
Fix: vcap follows a copy of the timing capacitor charged by the DC currents of the charge cell, so
it turns round at each q edge as the loop does.

The model ran fast on DC thresholds
-----------------------------------

With the thresholds from the DC operating point and no loads on vcap, the model ran 0.57 to 0.72%
fast at tt. Cause: the comparators kick the follower outputs by 2 to 4 mV, so V_TH sits 0.9 to
1.2 mV high and V_TL up to 0.9 mV low when vcap crosses them, and the charge cell and comparator
inputs add 81 fF to vcap. Fix: the thresholds are taken as vcap crosses them, and the loads' window
charge is added to Ceff. A 0.2 mV trip sweep also gave offsets of exactly half a step, so a second
sweep reads them in 10 uV steps.

The model's edge deck needs the transient fallback at some temperatures
------------------------------------------------------------------------

With its vcap drive held through 1 ohm or 1 mohm, gmin and source stepping of the model's edge deck
fail at some temperatures (tt at 85 C, ss_cold at 20 C) and in some mismatch samples. The fallback
is not harmless: at ss_cold and 20 C it ended with pbias at 1.643 V against 1.738 V in DC, a
reference in another state. The bench therefore refuses such a point, which leaves the yield
record and part of the temperature sweep open. Fix: the deck starts from the stopped state and is
released, as the whole-circuit fixture is (next entry). It then converges at the three corners, in
the ten mismatch samples and at most temperatures. ss_cold from 45 to 75 C, where internal nodes of
the stopped extracted comparators are held by leakage alone, and model_dc at ff_hot and 40 C still
need the fallback, and stay open.

The slow ramp run stopped at a comparator trip at ss_cold
---------------------------------------------------------

In the run of commit 90102b1, startup_ramp at ss_cold stopped with 'timestep too small' at
1.062 ms, at a trip of the upper comparator some 60 us after the ramp's end, with trouble reported
at node vdd. The waveforms up to that point are normal (vcap 0.764 V, just past V_TH, as at every
trip). The step had been 47 ns, and ngspice then failed to converge at every step down to
2.5e-19 s, so this is a Newton failure, not a truncation limit. Raising itl4 to 40 gave the same
stop at the same time, and removing the fixture's 1 nF decoupling moved it to 1.009 ms. Fix: the
run ends at 1.06 ms, six periods past the ramp's end. The measure needs only the last two periods,
and the figures of the three corners, recomputed from that run's waveforms cut at 1.06 ms, are the
same to five digits. The mechanism was found later in the freq_a runs that stop the same way
(``doc/cpu_time.rst``, why the runs stop): one long step taken as a fast transition begins lets
Newton run away in the kit's MOS model, and every shorter retry starts from the runaway iterate. A
trial of this deck with a 50 ns largest step ran to 1.1 ms at ss_cold with the same figures (34554
time points against 13487), but the failed step had been 47 ns, so that may be chance rather than
a remedy. The item stays in the open list.

The model's edge deck drove vcap before the reference had settled
-----------------------------------------------------------------

Started from the stopped circuit and released at 1 us, as the whole circuit starts, the model's
edge deck first drove vcap from 41 us. Its held source current then read 475.9 nA against
468.8 nA in DC at tt and 85 C, and 1.6% off at ss_cold, because the reference settles after the
start-up kick with a time constant of about 7 us. Fix: the drive starts at 90 us, and the bench
fails if the held current still moves by more than 5e-5 over the last 10 us. The comparators' trip
search of plus or minus 4 mV also missed offsets under mismatch (up to 4.9 mV in sample 1), so it
searches plus or minus 20 mV in three stages.

The capacitor bench hid a wrong capacitor behind a void run
-----------------------------------------------------------

tcap_cv compared its own copies of the NMOS and PMOS parts with the cell and quit with an error when
they differed. A capacitor wired in the wrong connection therefore gave no figure at all, and
signoff counts a run with no value as an error, not as a caught fault. Fix: the bench prints the
parts' shortfall against the cell as two figures held by their own rows (between -0.2 and 8%), so
the slope rows measure the wrong capacitor (495 ppm/C against 2550 to 3360 with the PMOS part in
the accumulation connection) and the fault is caught by a row.

The supply measure took the start-up stretch for the corner's own level
-----------------------------------------------------------------------

supply takes each level's frequency from the longest stretch over which the supply stays within
5 mV of it. Once the first step came at 74 us instead of 110 us, the stretch from power-up at the
corner's own level (0 to 74 us at 3.0 V, tt) was longer than that level's step later in the run,
and it held only three rising edges after the 50 us start-up budget, so the measure failed at tt.
Fix: a stretch counts only after the start-up budget, so each level is measured after its own
step, and a test holds a longer start-up stretch at a level whose clock is 10% fast.

The model's trip search needed the transient fallback at one temperature
------------------------------------------------------------------------

In the model's temperature sweep, ``model_dc`` in range B at tt and 65 C solved the first point
of its 10 uV trip sweep only through ngspice's transient fallback, and the bench refused the
point. That sweep started 0.15 mV below the upper comparator's trip point, where the comparator
sits at its highest gain, and its operating point is solved from scratch. The node that ngspice
named, the middle of a steering gate's NMOS stack in the charge cell, floats while q is low, as
in any NAND gate. Fix: the fine sweep starts 1.2 mV from the coarse trip point, straight after
the 1 mV search. With it the point at 65 C needs no fallback, and at 27 C the model gives the
same 96396 Hz in range A as before.

The slow ramp stopped again after the frequency was centred
-----------------------------------------------------------

Shortening the reference resistors from 404 to 392 um, to centre range A on the core's own
extraction, moved the comparator trips of the supply bench's slow-ramp transient. At ss_cold it
then stopped with 'timestep too small' at 1.0057 ms, before its end at 1.06 ms, where it had
stopped only at 1.062 ms before. The cause is the one traced in the CPU time page: a long step
taken as a trip begins lets Newton run away in the kit's MOS model. Fix: the transient takes steps
of at most 0.15 us, which ran through at all three corners (0.1 us stopped at 1.036 ms). This is
a setting found by trial, so the item ramp_crash stays open.

The cascode gate filter floated
-------------------------------

The first gate filter on the source cascodes fed pcgate from pcasc through a PMOS with its gate on
VSS. pcasc sits 0.5 V above VSS at ss_cold and 1.0 V at tt, 2 V under the device's well, so the
body effect held it off and pcgate floated: seven operating points of charge_legs came from the
transient fallback and read 151 nA per leg pair against 398 nA, and core_legs at ss_cold read
0.04 nA. An NMOS with its gate on VDD alone conducts at every corner while running, but pcasc
rests at VDD while stopped, where it is off, so the whole circuit's operating point failed
instead. Fix: pcgate is fed by an NMOS and a PMOS in parallel (MRPC and MRPCP), and every operating
point of charge_legs, core_legs and freq_a at tt, ss_cold and ff_hot converges without the
fallback.

The source mirror off case lost source stepping
-----------------------------------------------

In the leakage case of charge_legs the source mirror is held off with stop low, so the middle
nodes sm1 to sm5 lie between two off unit halves and only femtoamperes set them. gmin stepping
failed there before the filters too, and source stepping found the point. With the filters it
failed as well, because the series devices are off at the low supplies of source stepping, and
the transient fallback read 88 pA against 0.03 pA. A 100 Gohm resistor from each sm to VDD made
gmin stepping converge, which located the node. The chip never holds the mirror off with stop low,
where the stop ties hold these nodes, so the state exists in the bench alone. Fix: charge_legs takes
its two leakage cases at gmin 1e-16 S, where the default 1e-12 S across every junction would carry
a thousand times the leakage measured, and Newton then converges directly at every corner.

Capacitors on pgate slowed the reference
----------------------------------------

The first filter on the source mirror gates carried 200 um2 of MOS capacitor on pgate besides the
mirror gates themselves. The reference then settled more slowly through pbias, and in freq_a at tt
VDD less pbias drifted by 0.47 mV over the window against 0.21 mV before the filters, so the row's
figure stayed at 0.60 mV although the edge spikes fell from 0.27 to 0.10 mV. Fix: pgate carries
the mirror gates alone (about 0.8 pF), which the 0.3/2 um series device settles in 0.1 to 0.2 us,
and the drift fell to 0.27 mV.

The cascode gate ran beside a steering gate
-------------------------------------------

With the NMOS of the pcgate filter at the right of the sink capacitor row, the planner ran pcgate's
Metal4 column from that row up through the steering rows, where it took 0.66 fF from snkr and
0.63 fF from vcap. Each steering edge then stepped pcgate by 4.2 mV, and VDD less pcasc rippled by
2.63 mV at tt against 0.94 mV before. Fix: the NMOS sits at the left end of the row and pcgate's
column runs with the bias columns at the left edge, after which VDD less pcasc is 1.19 mV.

The gate filters left the reference's settling and a comparator step
--------------------------------------------------------------------

The fourth attempt at the bias ripple row put the charge cell's mirror and cascode gates behind gate
filters. In freq_a on the core's own extraction the row's figure fell from 0.606 to 0.371 mV at tt
(0.304 at ss_cold, 0.445 at ff_hot), the edge spikes on VDD less pbias from 0.27 to 0.10 mV and
those on nbias from 0.21 to 0.02 mV, and the nbias ripple is 0.058 to 0.080 mV. The row is still
missed, for two causes that the filters cannot reach. The reference settles with a time constant of
about 6 us and still moves VDD less pbias by 0.21 to 0.34 mV through the window. At each rising CLK
edge VDD less pbias steps by about 0.07 mV and comes back over 1 us. Scratch copies of freq_a at tt
rule out the charge cell, the followers and the supply as its source, which leaves the comparators.
It stays when the charge cell's series devices are fed from ideal copies of pbias and pcasc (edge
spike 0.096 against 0.098 mV), when the threshold followers are fed the same way, and when the
fixture's 1 ohm supply resistor, which dips VDD by 0.5 mV for 3 ns at each edge, is cut to 1 mohm
(0.077 mV). In the core, pbias couples 0.52 fF to t1, the node under comparator H's tail cascode,
and the comparators' tail and pull-up mirrors hang on it directly.

The cascode lines, which the row does not hold, ripple by 1.1 to 2.1 mV. At each steering edge the
sink cascodes' drains (nc) step between dump and vcap and put about 1 fC on ncgate, 2.6 mV at tt,
and the filter passes it on to ncasc within the phase, where the bias leaf takes about 3 us to
restore it. A filter slow enough to hold that charge off ncasc would hold the step on ncgate through
the phase.

The hazard circuit did not pass the whole check
-----------------------------------------------

A supply detector of bounded hysteresis fed from the reference, a kick armed by a level, a
VREF-valid detector, a two-stage Miller threshold follower and benches for brown-outs, EN runts, a
late VREF and slow ramps were built together and met every hazard row that ran at tt, ss_cold and
ff_hot, but a whole ``.ci/run`` of that circuit failed. 22 of the 30 mismatch samples of
``freq_a`` found no operating point in the stopped state (a singular matrix at a NAND node of the
charge cell, with gmin and source stepping and the transient start failing), the drift runs and the
ff runs at 3.0 V and 27 C stopped with 'timestep too small' about 0.25 us after EN rose, and the
two-stage follower raised range A's mismatch from 1.49% to 2.52% over the same 7 samples, against
the 3% row, through its input offset. That circuit is therefore not in the design. Cause: a
stopped state whose operating point depends on the new detector's reference-fed legs, and a
follower input pair too small for its offset. Fix: not yet made; the items stay listed
(``brownout``, ``en_runt``, ``vref_late``, ``kick_loop``, ``dip_runt``, ``threshold_step``).
