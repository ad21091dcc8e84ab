# Benches of the wake-up clock

## 1 Design

The macro `wakeup_clock` holds the bias core, the five-stage ring with its tap buffer and the clock
gate. Its netlist is written by `titrate netlist` from the template `wakeup_clock.sp.j2` into
`build/netlist/wakeup_clock.spice`, with every cell that it instantiates, and its ports are listed
in the following table.

| Port      | Direction | Function |
|-----------|-----------|----------|
| vdd, vss  | supply    | 1.2 V supply |
| bias_en   | input     | starts the bias core |
| ring_en   | input     | releases the ring from its reset state |
| gate_en   | input     | opens the clock gate on the next low phase of clk_ring |
| bias_ok   | output    | high once the threshold-referenced loop carries its current |
| gate_open | output    | the clock gate's latch, high while clk_out follows clk_ring |
| clk_ring  | output    | the ring's clock through the tap buffer |
| clk_out   | output    | the gated clock, 50 fF load |

The starving devices sit inside the stages. The mirror banks of the floorplan come with the
layout, which is not drawn yet, so sign-off holds every row on the schematic (ROW/schematic) and
the missing layout keeps its own pending row.

## 2 Benches

The benches are plain ngspice decks in `benches/`, which instantiate `wakeup_clock` by name and
take the supply from the parameter vdd that sign-off sets. The following table lists them.

| Bench | Stimulus | Figures |
|---|---|---|
| run | The controller runs as the d_cosim model `build/rtl/wakeup_ctrl.so`, with reset_n low until 20 ns. en rises at 30 ns and falls at 1030 ns, and the transient runs to 1150 ns in steps of 100 ps at most. The controller's outputs reach the macro through a d_buffer of the deck parameter ctrl_delay, 0.3 ns. | freq_mhz, ready_us and supply_ua by `.meas`, edge_ns by the post script |
| drift | bias_en rises at 10 ns and ring_en at 100 ns, and gate_en stays low. The transient runs to 500 ns at 1.0, 0.9 and 1.1 times the corner supply in turn. | drift_pct |
| sleep | Every enable is held at 0 V, DC operating point. | supply_na |

The figures are defined in the following table. Levels are read at half the supply.

| Figure | Definition |
|---|---|
| run.freq_mhz | eight periods over the time from the first to the ninth rising edge of clk_out |
| run.ready_us | en rising to clk_ready rising |
| run.supply_ua | charge drawn from vdd from the first to the ninth rising edge of clk_out, over that time |
| run.edge_ns | slowest 10 to 90 % rise or fall of clk_out from half a period before the first rising edge to a quarter period after the ninth (`python -m titrate.post run`) |
| drift.drift_pct | magnitude of the larger change of the clk_ring frequency, eight periods from its third rising edge, at 0.9 and at 1.1 times the corner supply against the corner supply |
| sleep.supply_na | supply current of the DC operating point |

Each kind of figure was compared once with a second measure, in `tests/test_benches.py` at tt,
27 C and 1.2 V unless stated. The comparisons are listed in the following table.

| Figure | Second measure | Test |
|---|---|---|
| freq_mhz | count of rising edges of clk_out in 150 ns of the written waveform, within one edge | test_frequency_matches_a_period_count |
| supply_ua | trapezoid integral of i(vdd) from the written waveform, within 1 %, and above the charge of five 21 fF nodes and 50 fF swung once a period | test_supply_matches_a_hand_integral |
| ready_us | en and clk_ready of the controller's own digital trace (eprvcd), within 1 ns | test_ready_matches_the_controller_trace |
| edge_ns | the same bench at a 20 ps maximum step, within 10 % | test_edge_at_bench_step_matches_a_20_ps_run |
| drift_pct | freq_mhz of the run bench at 1.08, 1.2 and 1.32 V, within 0.3 points | test_drift_matches_the_run_bench_at_three_supplies |
| supply_na | the whole-schematic operating point of `titrate sleep-budget` at ff, 27 C and 1.32 V, within 1 % | test_sleep_matches_the_sleep_budget_schematic |

## 3 Results on the schematic

The figures below were made by `signoff run signoff/wakeup_clock.toml` and read from its
`build/signoff/wakeup_clock/spec/values.csv`. The schematic lacks the 3.2 fF of wiring on each
stage output that the sizing counts, so its frequency reads about 24 % high (49.4 MHz at tt against
39.97 MHz with the wiring in the sizer's check). The frequency, drift and sleep current at every
corner are listed in the following table.

| Corner  | freq_mhz | drift_pct | supply_na at 27 C, 1.2 V | supply_na at 27 C, 1.32 V |
|---------|----------|-----------|--------------------------|---------------------------|
| tt      | 49.39    | 2.58      | 2.35                     | 3.25                      |
| ss_cold | 48.88    | 2.35      | 0.45                     | 0.69                      |
| ss_hot  | 42.19    | 2.16      | 0.45                     | 0.69                      |
| ff_cold | 55.44    | 2.77      | 12.19                    | 15.63                     |
| ff_hot  | 44.51    | 2.08      | 12.19                    | 15.63                     |
| sf      | 49.73    | 2.68      | 2.60                     | 3.35                      |
| fs      | 49.01    | 2.34      | 3.71                     | 5.16                      |

The rows that run at 1.08, 1.2 and 1.32 V are listed in the following table.

| Corner  | ready_us          | edge_ns             | supply_ua           |
|---------|-------------------|---------------------|---------------------|
| tt      | 0.362 0.360 0.363 | 0.138 0.115 0.100   | 21.41 24.35 27.46   |
| ss_cold | 0.389 0.370 0.365 | 0.164 0.128 0.107   | 19.27 21.98 24.75   |
| ss_hot  | 0.434 0.427 0.427 | 0.179 0.149 0.129   | 18.37 20.84 23.61   |
| ff_cold | 0.313 0.316 0.320 | 0.106 0.088 0.076   | 24.70 28.16 31.98   |
| ff_hot  | 0.384 0.386 0.389 | 0.115 0.101 0.089   | 23.70 27.24 31.02   |
| sf      | 0.356 0.356 0.360 | 0.129 0.106 0.092   | 21.68 24.62 27.81   |
| fs      | 0.368 0.365 0.367 | 0.150 0.124 0.107   | 21.08 24.01 27.07   |

With 40 mismatch samples at tt the frequency lies between 44.81 and 55.52 MHz, 6 samples over
the 52 MHz of the window, and ready_us between 0.326 and 0.392 us. The spread is 5.3 % (sigma over
mean), against the 3 % stretch row. freq_typ, freq_corners and freq_mismatch fail on the schematic
for the missing wiring alone and stay in signoff/pending with that reason, and every other row of
these benches is met on the schematic.

## 4 Fault

halve_starving_nmos (`tests/faults/halve_starving_nmos.patch`) halves the width of the starving
nmos of every stage in `designs/wakeup_40mhz.sized.toml`, which leaves the reference diode and the
nmos mirror input alone, and its sign-off entry rebuilds the netlists with `make netlists`. The
frequencies of the clean and the patched schematic are listed in the following table, from the
fault's run in `build/signoff/wakeup_clock/faults/`.

| Corner  | Clean     | Patched   |
|---------|-----------|-----------|
| tt      | 49.39 MHz | 33.28 MHz |
| ss_cold | 48.88 MHz | 28.57 MHz |
| ss_hot  | 42.19 MHz | 27.57 MHz |
| ff_cold | 55.44 MHz | 39.62 MHz |
| ff_hot  | 44.51 MHz | 33.42 MHz |
| sf      | 49.73 MHz | 33.23 MHz |
| fs      | 49.01 MHz | 33.36 MHz |

The fault turns ss_hot from passing to failing. The clean schematic already fails freq_corners at
ff_cold, so sign-off cannot count the catch, and the entry stays in signoff/pending until the
extracted netlist meets the row.

## 5 Cost

The one-core seconds of one run of each bench at each corner's supply are listed in the following
table, made by `titrate bench-cost designs/wakeup_40mhz.sized.toml`.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| run | 14.3 | 14.2 | 13.9 | 15.8 | 14.5 | 14.2 | 14.6 |
| drift | 16.2 | 16.8 | 15.9 | 15.7 | 15.6 | 16.9 | 16.3 |
| sleep | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |

The architecture's budget is 20 s of one core for one run of `run` (section 5). On the schematic
a run takes 14.3 s at tt and 15.8 s at the slowest corner, ff_cold, and `drift`, which runs three
transients of 500 ns, takes 15.6 to 16.9 s. The edge at the bench's 100 ps step read 0.1146 ns at
tt and 1.2 V against 0.1121 ns at a 20 ps step (2.3 %), and that run cost 57 s.

The time of the whole CI run on a clean clone is given in the following paragraph.

## 6 Runs not made

The modes bench, the jitter bench and the other two circuit faults are not built. No bench has
been run on an extracted netlist, because the macro has no layout.
