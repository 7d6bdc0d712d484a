# himosc

himosc is a two-range relaxation oscillator IP on IHP SG13G2 for an always-on sensor sequencer. It
runs at 100 kHz (range A) or 25 kHz (range B) from a 2.7 to 3.3 V battery rail over -20 to 85 C,
and draws about 4 uA. A current charges and discharges a timing capacitor between two thresholds
taken from VREF (0.40 and 0.75 V), and two comparators and an SR latch turn the current around and
drive CLK. The timing capacitor is sg13_hv gate capacitance, mostly inversion-mode PMOS with a
small NMOS part, biased over the knee of its C-V curve, so that its capacitance rises with
temperature against the PTAT charge current. Every charge and comparator leg is steered, never
switched, and a timer of its own, started by a supply detector that uses no reference, holds the
latch after EN rises or the supply ramps, so that the clock never runs fast. Every device is
sg13_hv.

## Block diagram

    VREF ─► himosc_ladder ──vth_tap──► himosc_follower ──VTH──┐
                          └─vtl_tap──► himosc_follower ──VTL──┤
    EN, RANGE ─► himosc_ctrl ─► enb, stop/stopb, rng/rngb     │
    himosc_bias ─► pbias pcasc nbias ncasc ────────────────────┤
                                                              ▼
          ┌──────────────────────── himosc_core ──────────────────────────┐
          │ comparator H: vcap vs VTH ─► R     comparator L: VTL vs vcap ─► S │
          │ himosc_charge: PMOS source / NMOS sink ─► vcap ◄─ himosc_tcap  │
          └───────────────────────────────────────────────────────────────┘
                  S, R ─► himosc_latch ─► q, qb (switches) and CLK

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.3 V | battery rail |
| VSS | ground | 0 V | |
| VREF | input | 1.2 V | threshold reference, 0.84 uA load at typical (the VREF current under Results), also while stopped |
| EN | input | VDD logic | 1 runs; 0 stops once CLK is low. VDD then draws leakage only, and the ladder still loads VREF as while running. |
| RANGE | input | VDD logic | 0 selects range A (100 kHz), 1 range B (25 kHz) |
| CLK | output | VDD logic | clock, high while the capacitor charges; drives 50 fF and an sg13_hv inverter |

The subcircuit is `himosc VREF EN RANGE CLK VDD VSS` in `spice/himosc.spice`.

## Results

The datasheet, `doc/datasheet.rst`, gives every row with its limit, its figure at each corner,
the netlist that its bench simulated and its run, with plots and the open items. The figures
below are from the run of `.ci/run` on a fresh clone of commit 354431c (`signoff run
signoff/himosc.toml`, SIGNOFF OPEN: the bias ripple and threshold step rows are the failures, and
both are listed). Range A at tt, 100.18 kHz, lies 5.2% inside the 95 kHz edge of the freq_a_typ
row and 4.8% inside its 105 kHz edge.
Each figure is marked by what simulated it:

- schematic, core extracted: a whole-circuit bench with the drawn core (timing capacitor, charge
  cell and both comparators, `layout/himosc_core.tcl`) from its own extraction and the reference,
  control, ladder, followers and latch from their schematics, with the well junction estimates
  one level up. signoff's own table calls these rows "on the schematic", because leaves other
  than the core are schematic. The own extraction is Magic's netlist with the timing
  capacitor's gate area taken out of vcap, which the kit's rules count a second time
  (`signoff/pending`, extracted_frequency).
- schematic: a block bench on schematics.
- model: the behavioural model in `model/`, from block benches at the same corner.

The corners are tt (3.0 V, 27 C), ss_cold (ss, res and cap wcs, 2.7 V, -20 C) and ff_hot (ff, res
and cap bcs, 3.3 V, 85 C).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Range A frequency | 95 to 105 kHz at tt | 100.18 kHz | 98.82 kHz | 100.25 kHz | freq_a | schematic, core extracted | met |
| Range A at 3.0 V, 27 C | within 20% of typical | 100.18 kHz | 100.70 kHz (+0.5%) | 99.77 kHz (-0.4%) | freq_a | schematic, core extracted | met |
| Range B at 3.0 V, 27 C | within 20% of typical | 25.14 kHz | 25.31 kHz (+0.7%) | 25.00 kHz (-0.6%) | range | schematic, core extracted | met |
| Range B over range A | 0.2425 to 0.2575 | 0.2510 | 0.2511 | 0.2510 | range | schematic, core extracted | met |
| Range B over range A, mismatch | mean +-3 sigma in 0.2425 to 0.2575 | 0.2476 to 0.2547 (30 samples) | | | freq_a | schematic, core extracted | met |
| Temperature drift, box, range A | 500 ppm/C | 94 | 178 | 170 | drift | schematic, core extracted | met |
| Supply sensitivity, worse range | 1 %/V | 0.272 | 0.268 | 0.263 | supply | schematic, core extracted | met |
| Mismatch, sigma over mean | 3% | 2.38% (30 samples) | | | freq_a | schematic, core extracted | met |
| Supply current, range A | 8 uA | 4.09 uA | 3.08 uA | 5.39 uA | freq_a | schematic, core extracted | met |
| Model frequency against the transistors | 1% | 0.080% | 0.134% | 0.062% | model | model | met |
| Start-up after a 10 us ramp, worse range | 200 us | 145.2 us | 152.3 us | 143.2 us | startup | schematic, core extracted | met |
| Start-up on a 1 ms ramp, from the ramp's start | 1200 us | 908.1 us | 1021 us | 905.2 us | supply | schematic, core extracted | met |
| Shortest period after start-up over settled | 0.9 | 0.994 | 0.996 | 0.994 | freq_a, startup, supply | schematic, core extracted | met |
| Shortest half period with EN toggled | 0.9 | 0.992 | 0.994 | 0.992 | enable_toggle | schematic, core extracted | met |
| Last period in the frequency window over the window's mean | 1000 ppm | 176 ppm | 140 ppm | 187 ppm | freq_a | schematic, core extracted | met |
| Shortest half period after a RANGE switch | 0.9 | 0.9989 | 0.9992 | 0.9987 | range | schematic, core extracted | met |
| Reference start-up, worst of three cases | 40 us | 25.3 us | 26.3 us | 23.9 us | bias_start | schematic | met |
| Follower phase margin, upper / lower | 60 deg | 85.8 / 85.5 | 85.7 / 85.6 | 85.8 / 85.5 | follower_ac | schematic | met |
| Capacitor slope, -20 to 27 C / 27 to 85 C | 2550 to 3360 / 2650 to 3410 ppm/C | 2802 / 3258 | 2602 / 3407 | 2686 / 2908 | tcap_cv | schematic | met |
| Bias line ripple, worse of VDD less pbias and nbias | 0.06 mV | 0.37 mV | 0.30 mV | 0.44 mV | freq_a | schematic, core extracted | missed |
| Threshold step across a CLK edge, worse of V_TH and V_TL | 0.35 mV | 3.10 mV | 2.45 mV | 3.23 mV | freq_a | schematic, core extracted | missed |
| Duty cycle (stretch) | 48.5 to 51.5% | 49.9% | 50.0% | 49.9% | freq_a | schematic, core extracted | met |
| Drift (stretch) | 200 ppm/C | 94 | 178 | 170 | drift | schematic, core extracted | met |
| VREF current | | 0.84 uA | 0.77 uA | 0.93 uA | freq_a | schematic, core extracted | printed |

The slow-ramp run, the first of the supply bench's two transients, ends at 1.06 ms and takes
steps of at most 0.15 us, because at ss_cold ngspice stopped with 'timestep too small' at a
comparator trip with other steps (`doc/cpu_time.rst`, open item ramp_crash). In the same CI run
the model bench gives errors of 0.080 / 0.134 / 0.062% with no transient fallback.

The timing capacitor, the charge cell and the comparator are drawn (layout/) and sign off on
their own (`signoff run` of each configuration in the same CI run), each with zero DRC errors, an
LVS match and rows on its extracted netlist: the capacitor's hot-half slope and the sum of its
parts (`signoff/himosc_tcap.toml`), the range B over range A source current
(`signoff/himosc_charge.toml`), and the range A decision at V_TH
(`signoff/himosc_comparator.toml`). The core places and wires the three cells
(`layout/himosc_core.tcl`, `doc/core_layout.rst`, pictured in `doc/himosc_core_layout.png`) and
signs off as one block (`signoff/himosc_core.toml`) with zero DRC errors, an LVS match and the
same source current ratio through the core. Every whole-circuit bench simulates the core's own
extraction (`make extraction`). On Magic's netlist of the core as it comes, in which the
capacitor's gate area is counted twice on vcap, range A at tt is 96.90 kHz against 100.18 kHz on the own extraction (`make freq`, which
runs freq_a at tt, 3.0 V and 27 C on both netlists side by side, and `make check`). The crossed
corners were run outside CI (`doc/crossed_corners.rst`), and the model's records (temperature
sweep, jitter, yield) are in `doc/model.rst`. The list of open items is `signoff/pending`, which
CI prints.

## Tools

The project needs the `signoff` command, the project's tested sign-off tool, with ngspice, xschem
and the IHP SG13G2 PDK under `$PDK_ROOT`, as the chip machine image provides them, and Python 3
with NumPy, pytest and the klayout module, and Magic for the layouts. `make plots` also needs
matplotlib (`python3 -m pip install matplotlib`). The last line of `signoff run` is its verdict.
Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Building and testing

Two commands do all the set-up and checking:

    make          # netlists every leaf, draws the layouts into build/gds and prints the range A frequency at tt
    make check    # the unit tests, the own LU.b and wide-metal spacing checks, then signoff run on every configuration in signoff/

`make` runs freq_a at tt, 3.0 V and 27 C without the mismatch samples, on the core's own
extraction and on Magic's netlist side by side (about 2 minutes on two cores), and ends with a
line that gives range A on each and what was simulated. It prints every row that the first run
touches, the listed misses among them, and exits 0 whenever both runs gave a frequency, because
the rows are judged by `make check`.

The test command is `make check`, which `.ci/run` calls. A whole `make check` takes
about 30 minutes on 8 cores (30.4 in the CI run of 354431c, `doc/cpu_time.rst`). While designing, run one bench at one corner with
`signoff sim signoff/himosc.toml BENCH --corner tt --samples 0`.

Records too long for CI are make targets written up in `doc/model.rst`: `make model-sweep`
(frequency every 5 C from the model), `make model-yield` and `make model-jitter`. After a full
run, `make datasheet RUN=build/signoff/himosc COMMIT=...` and `make plots RUN=... COMMIT=...`
regenerate the datasheet's table and plots from the run folder.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, edited as sources, except the charge cell, which `type_charge.py` generates and which says so; the stop ties and the supply detector are connected by net labels |
| spice/ | himosc_core and himosc, hand-written SPICE that instantiates leaves, and the well junction estimates himosc_well and himosc_comparator_well, which himosc places |
| layout/ | Magic scripts of the drawn cells and of the core, `rows.tcl` (the comparator's row planner), `compact.tcl` (the charge cell's row planner, which wires each row over its own devices), `rules.py`, the own LU.b and wide-metal spacing checks, `core_extraction.py`, which writes the core's own extraction (`make extraction`), and `plot_layout.py`, which draws the layout pictures in doc/ (`make pictures`) |
| benches/ | ngspice decks, the whole-circuit fixture, `clock.py`, which measures the clock, and the model's command benches (`model.py`, `model_params.py`, `model_noise.py`) |
| model/ | the behavioural model: the period equations, the parameter files, the block decks that measure the parameters, the jitter estimate and the records |
| signoff/ | the configurations (the whole circuit, each drawn cell and the core), the copy of the locked limits, the pending list, and in crossed/ the configuration of the crossed corners, which CI does not run |
| tests/ | unit tests of the measurement code, the model and the datasheet generator, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet with its table and plot generators, the model, design review, design failures, CPU time, the crossed corners, the core layout and the layout pictures |
