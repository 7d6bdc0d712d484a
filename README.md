# himosc

himosc is a two-range relaxation oscillator IP on IHP SG13G2 for an always-on sensor sequencer. It
runs at 100 kHz (range A) or 25 kHz (range B) from a 2.7 to 3.3 V battery rail over -20 to 85 C,
and draws about 2.5 uA. A current charges and discharges a timing capacitor between two thresholds
taken from VREF, and two comparators and an SR latch turn the current around and drive CLK. The
timing capacitor is sg13_hv NMOS gate capacitance biased on the knee of its C-V curve, so that its
capacitance rises with temperature against the PTAT charge current. Every device is sg13_hv.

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
| VREF | input | 1.2 V | threshold reference, 0.84 uA load at typical |
| EN | input | VDD logic | 1 runs; 0 stops once CLK is low, with leakage current only |
| RANGE | input | VDD logic | 0 selects range A (100 kHz), 1 range B (25 kHz) |
| CLK | output | VDD logic | clock, high while the capacitor charges; drives 50 fF and an sg13_hv inverter |

The subcircuit is `himosc VREF EN RANGE CLK VDD VSS` in `spice/himosc.spice`.

## Results

Every figure below is from the schematic (leaf netlists with estimated wire loads), from one run of
`signoff run signoff/himosc.toml`, except the supply row, which comes from
`signoff sim signoff/himosc.toml supply --corner C --samples 0` at each corner after the supply
bench was last changed. The bench and the corner are named in each row. The corners are
tt (3.0 V, 27 C), ss_cold (ss, res and cap wcs, 2.7 V, -20 C) and ff_hot (ff, res and cap bcs,
3.3 V, 85 C).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Range A frequency | 95 to 105 kHz at tt | 100.54 kHz | 105.12 kHz | 101.67 kHz | freq_a | met |
| Range A at 3.0 V, 27 C | within 20% of typical | 100.54 kHz | 105.28 kHz (+4.7%) | 96.99 kHz (-3.5%) | freq_a | met |
| Range B at 3.0 V, 27 C | within 20% of typical | 24.90 kHz | 26.04 kHz (+4.6%) | 24.06 kHz (-3.4%) | range | met |
| Range B over range A | 0.2425 to 0.2575 | 0.2477 | 0.2467 | 0.2486 | range | met |
| Temperature drift, box, range A | 500 ppm/C | 357 | 95 | 875 | drift | missed at ff_hot |
| Supply sensitivity, worse range | 1 %/V | 0.81 | 1.08 | 0.63 | supply | missed at ss_cold |
| Mismatch, sigma over mean | 3% | 2.07% (30 samples) | | | freq_a | met |
| Supply current, range A | 8 uA | 2.53 uA | 1.92 uA | 3.35 uA | freq_a | met |
| Start-up after a 10 us ramp, worse range | 200 us | 81.6 us | 77.0 us | 84.1 us | startup | met |
| Reference start-up, worst of three cases | 40 us | 25.7 us | 27.0 us | 24.8 us | bias_start | met |
| Follower phase margin, upper / lower | 60 deg | 85.7 / 85.6 | 85.7 / 85.6 | 85.8 / 85.5 | follower_ac | met |
| Shortest half period over range A half period | 0.9 | 0.956 | 0.953 | 0.865 | range | missed at ff_hot |
| Duty cycle (stretch) | 48.5 to 51.5% | 52.2% | 52.6% | 52.0% | freq_a | missed |
| VREF current | 1 uA | 0.84 uA | 0.77 uA | 0.93 uA | freq_a | met |

The model row and everything that needs the layout are not built yet. The list of open items is
`signoff/pending`, which CI prints.

## Tools

The project needs the `signoff` command, the project's tested sign-off tool, with ngspice, xschem
and the IHP SG13G2 PDK under `$PDK_ROOT`, as the chip machine image provides them, and Python 3
with NumPy and pytest. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Building and testing

Two commands do all the set-up and checking:

    make          # netlists every leaf into build/netlist and prints the range A frequency at tt
    make check    # the unit tests, then signoff run on every configuration in signoff/

The test command is `make check`, which `.ci/run` calls. A whole `make check` takes about
20 minutes on 8 cores (`doc/cpu_time.rst`). While designing, run one bench at one corner with
`signoff sim signoff/himosc.toml BENCH --corner tt --samples 0`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols; `type_*.py` generate the bias, control, comparator, latch and charge schematics, which say so |
| spice/ | himosc_core and himosc, hand-written SPICE that instantiates leaves |
| benches/ | ngspice decks, the whole-circuit fixture and `clock.py`, which measures the clock |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | unit tests of the measurement code, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design failures, CPU time |
