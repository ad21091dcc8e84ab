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
| modes | The controller and its delay as in `run`, at ctrl_delay of 0.1 and 3 ns. en is high from 30 to 45 ns (shorter than the bias start), from 120 to 350 ns (dropped during the count), from 480 to 1000.3 ns (a full cycle), and from 1040.4 to 2051.7 ns (a re-enable 40 ns into the stop of that cycle, held 1.0114 us, and the second full cycle). The two falls lie 520.2 and 1011.4 ns after their rises, so at different phases of the clock. The transient runs to 2560 ns. | stopped_na by `.meas`, the other five by the post script |
| drift | bias_en rises at 10 ns and ring_en at 100 ns, and gate_en stays low. The transient runs to 500 ns at 1.0, 0.9 and 1.1 times the corner supply in turn. | drift_pct |
| sleep | Every enable is held at 0 V, DC operating point. | supply_na |

The figures are defined in the following table. Levels are read at half the supply.

| Figure | Definition |
|---|---|
| run.freq_mhz | eight periods over the time from the first to the ninth rising edge of clk_out |
| run.ready_us | en rising to clk_ready rising |
| run.supply_ua | charge drawn from vdd from the first to the ninth rising edge of clk_out, over that time |
| run.edge_ns | slowest 10 to 90 % rise or fall of clk_out from half a period before the first rising edge to a quarter period after the ninth (`python -m titrate.post run`) |
| modes.ready_us | largest time from en rising to clk_ready rising over every enable held 1 us or longer. An enable that never raises clk_ready fails the measure (`python -m titrate.post modes`) |
| modes.ready_glitches | clk_ready edges that depart from one rise an enable that runs and one fall a stop. A rise while en is low or a second rise in one enable, a fall before en has fallen since the last rise, a fall with no rise before it, and a clk_ready high at the end each count once |
| modes.min_pulse_pct | shortest high or low pulse of clk_out inside a burst, over the mean of the clk_out periods that are shorter than 1.5 times their median. A burst ends where clk_out stays low for 1.5 periods |
| modes.stop_v | highest clk_out level 50 ns after each fall of ring_en |
| modes.early_edges | rising edges of clk_out while clk_ready is low |
| modes.stopped_na | mean supply current from 2460 to 2560 ns, 300 ns or more after the last stop (ring_en falls at 2135.6 ns at the latest, ss_hot) |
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
| drift_pct | freq_mhz of the run bench at 1.08, 1.2 and 1.32 V, within 0.3 points, both read from the sign-off run at tt | test_drift_matches_the_run_bench_at_three_supplies |
| supply_na | the whole-schematic operating point of `titrate sleep-budget` at ff, 27 C and 1.32 V, within 1 % | test_sleep_matches_the_sleep_budget_schematic |

## 3 Results on the schematic

The figures below were made by the sign-off run of the re-sized design (`signoff run
signoff/wakeup_clock.toml`) and read from its `build/signoff/wakeup_clock/spec/values.csv`. The
schematic lacks the 3.2 fF of wiring on each stage output that the sizing counts, so its frequency
reads about 25 % high (49.6 MHz at tt against 39.70 MHz with the wiring in the sizer's check). The
frequency, drift and sleep current at every corner are listed in the following table.

| Corner  | freq_mhz | drift_pct | supply_na at 27 C, 1.2 V | supply_na at 27 C, 1.32 V |
|---------|----------|-----------|--------------------------|---------------------------|
| tt      | 49.64    | 2.55      | 2.10                     | 2.90                      |
| ss_cold | 48.96    | 2.50      | 0.41                     | 0.62                      |
| ss_hot  | 42.35    | 2.12      | 0.41                     | 0.62                      |
| ff_cold | 55.78    | 2.77      | 10.72                    | 13.74                     |
| ff_hot  | 44.83    | 2.08      | 10.72                    | 13.74                     |
| sf      | 49.97    | 2.67      | 2.21                     | 2.88                      |
| fs      | 49.25    | 2.32      | 3.39                     | 4.68                      |

The rows that run at 1.08, 1.2 and 1.32 V are listed in the following table.

| Corner  | ready_us          | edge_ns             | supply_ua           |
|---------|-------------------|---------------------|---------------------|
| tt      | 0.359 0.358 0.361 | 0.366 0.309 0.267   | 19.71 22.45 25.37   |
| ss_cold | 0.388 0.368 0.363 | 0.452 0.347 0.293   | 17.65 20.23 22.80   |
| ss_hot  | 0.430 0.424 0.424 | 0.490 0.401 0.344   | 16.92 19.25 21.85   |
| ff_cold | 0.311 0.313 0.318 | 0.296 0.239 0.206   | 22.78 26.02 29.60   |
| ff_hot  | 0.380 0.383 0.386 | 0.339 0.290 0.256   | 21.98 25.34 29.03   |
| sf      | 0.354 0.354 0.357 | 0.407 0.325 0.275   | 19.97 22.74 25.75   |
| fs      | 0.366 0.363 0.364 | 0.408 0.336 0.286   | 19.38 22.14 25.08   |

The modes rows at every corner and both controller delays are listed in the following table.
stop_v is the highest of three levels, one after each fall of ring_en.

| Corner  | Delay  | ready_us | ready_glitches | min_pulse_pct | stop_v   | early_edges |
|---------|--------|----------|----------------|---------------|----------|-------------|
| tt      | 0.1 ns | 0.390    | 0              | 48.94         |  0.08 uV | 0           |
| tt      | 3 ns   | 0.383    | 0              | 48.96         |  0.08 uV | 0           |
| ss_cold | 0.1 ns | 0.393    | 0              | 49.03         |  0.00 uV | 0           |
| ss_cold | 3 ns   | 0.406    | 0              | 49.05         |  0.00 uV | 0           |
| ss_hot  | 0.1 ns | 0.469    | 0              | 49.03         |  0.82 uV | 0           |
| ss_hot  | 3 ns   | 0.458    | 0              | 49.02         |  0.82 uV | 0           |
| ff_cold | 0.1 ns | 0.328    | 0              | 48.85         |  0.04 uV | 0           |
| ff_cold | 3 ns   | 0.341    | 0              | 48.85         |  0.17 uV | 0           |
| ff_hot  | 0.1 ns | 0.420    | 0              | 49.05         | 23.52 uV | 0           |
| ff_hot  | 3 ns   | 0.411    | 0              | 49.05         | 23.52 uV | 0           |
| sf      | 0.1 ns | 0.380    | 0              | 48.10         |  0.22 uV | 0           |
| sf      | 3 ns   | 0.393    | 0              | 48.08         |  0.22 uV | 0           |
| fs      | 0.1 ns | 0.381    | 0              | 49.85         |  0.04 uV | 0           |
| fs      | 3 ns   | 0.394    | 0              | 49.85         |  0.04 uV | 0           |

stopped_na is 2.36 nA at tt, 2.49 nA at sf and 3.61 nA at fs, the corners at 27 C where the row is
specified, from runs at the deck's own delay of 0.3 ns. min_pulse_pct lies between 48.08 % (sf) and
49.85 % (fs), so neither delay cuts a pulse short, and the re-enable 40 ns into the first full
cycle's stop raises clk_ready 0.328 to 0.469 us later. ring_en falls for the last time at
2135.6 ns at the latest (ss_hot), 324.4 ns before the window of stopped_na. The figures come from
the sign-off run of the re-sized design.

With 40 mismatch samples at tt the frequency lies between 44.90 and 55.97 MHz, 7 samples over
the 52 MHz of the window, and ready_us between 0.323 and 0.391 us. The spread is 5.5 % (sigma over
mean), against the 3 % stretch row. freq_typ, freq_corners and freq_mismatch fail on the schematic
for the missing wiring alone and stay in signoff/pending with that reason, and every other row of
these benches is met on the schematic.

## 4 Faults

halve_starving_nmos (`tests/faults/halve_starving_nmos.patch`) halves the width of the starving
nmos of every stage in `designs/wakeup_40mhz.sized.toml`, which leaves the reference diode and the
nmos mirror input alone, and its sign-off entry rebuilds the netlists with `make netlists`. The
frequencies of the clean and the patched schematic are listed in the following table, from the
fault's run in `build/signoff/wakeup_clock/faults/`.

| Corner  | Clean     | Patched   |
|---------|-----------|-----------|
| tt      | 49.64 MHz | 33.59 MHz |
| ss_cold | 48.96 MHz | 28.67 MHz |
| ss_hot  | 42.35 MHz | 27.73 MHz |
| ff_cold | 55.78 MHz | 40.15 MHz |
| ff_hot  | 44.83 MHz | 33.84 MHz |
| sf      | 49.97 MHz | 33.47 MHz |
| fs      | 49.25 MHz | 33.74 MHz |

The fault turns ss_hot from passing to failing. The clean schematic already fails freq_corners at
ff_cold, so sign-off cannot count the catch, and the entry stays in signoff/pending until the
extracted netlist meets the row.

ungated_output (`tests/faults/ungated_output.patch`) feeds the output driver of the clock gate from
clk_ring, and unlatched_enable (`tests/faults/unlatched_enable.patch`) feeds gate_en straight to the
gate's NAND. Both patch the clock gate's template, and their entries rebuild the netlists. The
figures of the patched schematic are listed in the following table, from the faults' runs in
`build/signoff/wakeup_clock/faults/`. Sign-off counts both as caught, because the clean schematic
meets quiet and min_pulse at every corner and delay.

| Corner  | Delay  | ungated_output early_edges | ungated_output stop_v | ungated_output min_pulse_pct | unlatched_enable min_pulse_pct |
|---------|--------|----------------------------|-----------------------|------------------------------|--------------------------------|
| tt      | 0.1 ns | 44                         | 0.08 uV               | 48.78                        | 5.83                           |
| tt      | 3 ns   | 44                         | 0.08 uV               | 48.80                        | 20.52                          |
| ss_cold | 0.1 ns | 44                         | 0.00 uV               | 48.83                        | 5.88                           |
| ss_cold | 3 ns   | 44                         | 0.00 uV               | 48.84                        | 19.95                          |
| ss_hot  | 0.1 ns | 42                         | 0.82 uV               | 48.76                        | 5.05                           |
| ss_hot  | 3 ns   | 42                         | 0.82 uV               | 48.77                        | 17.31                          |
| ff_cold | 0.1 ns | 46                         | 1.200 V               | 48.65                        | 6.67                           |
| ff_cold | 3 ns   | 46                         | 232.62 uV             | 48.65                        | 23.04                          |
| ff_hot  | 0.1 ns | 44                         | 1.200 V               | 48.76                        | 5.20                           |
| ff_hot  | 3 ns   | 43                         | 23.52 uV              | 48.78                        | 18.53                          |
| sf      | 0.1 ns | 44                         | 0.22 uV               | 47.86                        | 6.11                           |
| sf      | 3 ns   | 44                         | 1.44 uV               | 47.87                        | 20.78                          |
| fs      | 0.1 ns | 44                         | 0.04 uV               | 49.72                        | 5.53                           |
| fs      | 3 ns   | 44                         | 0.04 uV               | 49.73                        | 20.24                          |

Sign-off reports ungated_output as caught by quiet (46 early edges at ff_cold, 0.1 ns) and
unlatched_enable as caught by min_pulse (5.05 % at ss_hot, 0.1 ns). unlatched_enable fails
min_pulse at the 3 ns delay too, at 17.31 % or more. At tt and 0.1 ns its shortest pulses are
high pulses of 1.17 and 1.20 ns at the stops of the two enables that ran. The ungated output gives
no runt: its min_pulse stays at 47.86 % or more, so that weakness is listed as the miss
titrate:miss:ungated_output_no_runt. It also stays at the supply after two stops, at ff_cold and
ff_hot with the 0.1 ns delay, where the ring halts with its output high, so it would fail stop_low
as well. The figures come from the sign-off run of the re-sized design.

## 5 Cost

The one-core seconds of one run of each bench at each corner's supply are listed in the following
table, made by `titrate bench-cost designs/wakeup_40mhz.sized.toml`. The modes row comes from a
later run of the same command with `--bench modes` on one core, while a CI run held two others
(that CI run was stopped when it ran over its budget, see below) and the rest were idle. These
costs were measured on the earlier design of 4.24 uA a stage and were not measured again for the
re-sized design.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| run | 14.3 | 14.2 | 13.9 | 15.8 | 14.5 | 14.2 | 14.6 |
| drift | 16.2 | 16.8 | 15.9 | 15.7 | 15.6 | 16.9 | 16.3 |
| modes | 59.0 | 56.2 | 54.2 | 59.8 | 56.4 | 56.7 | 59.6 |
| sleep | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |

The architecture's budget is 20 s of one core for one run of `run` (section 4.2). On the schematic
a run takes 14.3 s at tt and 15.8 s at the slowest corner, ff_cold, and `drift`, which runs three
transients of 500 ns, takes 15.6 to 16.9 s. The edge at the bench's 100 ps step read 0.1146 ns at
tt and 1.2 V against 0.1121 ns at a 20 ps step (2.3 %), and that run cost 57 s. The
architecture's budget of `modes` is 60 s of one core on the schematic and 90 s on the extracted
netlist (sections 4.2 and 5). A first version of the bench held two full cycles and a separate
re-enable in 3.15 us and took 61.2 to 69.6 s on the otherwise idle machine, over the budget. The
bench was shortened by letting the re-enable close the second full cycle, which keeps every
sequence of section 4.2 and every row, and its 2.56 us now take 54.2 to 59.8 s, 59.8 s at
ff_cold. That leaves almost no margin, so the first extracted netlist will need the bench split
in two decks or the budget of 90 s checked again.

A full `signoff run signoff/wakeup_clock.toml` of the first version on the 8 cores of this machine,
with nothing else running, took 18 min 30 s of wall time and 110 core-minutes, against the 30
minutes of the architecture's CI budget (section 5). Its spec group took 535 s and its faults
group 574 s. The shortened bench was run in sign-off only on 6 cores beside a CI run on the other
two, where it took 19 min 29 s of wall time and 99 core-minutes; the run on 8 idle cores was not
repeated.

A first CI run of this work on a clean clone (empty HOME, `taskset -c 0,1`), beside the 6-core
sign-off run above, was stopped after 52 minutes with 102 core-minutes spent, its tests half done
and its sign-off run still in the spec group. The largest share of its tests was the 126 runs of
the stage tables, which a clean clone built again (54 core-minutes on 8 workers). The fitted table
is now committed ("Sizer of the wake-up clock", section 2), the bias loop's runs in the tests end
at 250 ns in steps of 100 ps ("Bias study of the wake-up clock", section 6), and the test of the
study's chosen bias runs at tt and ss_cold.

The CI run of that version (commit "Commit the fitted stage tables") on a clean clone, with an
empty HOME, under `taskset -c 0,1` and with the machine otherwise idle, passed in 52 min 35 s of
wall time and 101 core-minutes, against the 60 minutes of the budget. Its tests ended after
29 minutes, beside the sign-off run, whose spec group took 2192 s and faults group 916 s. The
margin of about 7 minutes will not hold once the benches run on extracted netlists, so the next
costs to cut are the tests' own bench runs that the sign-off run already makes.

The device tables with their width axis cost 111 s of one core a corner against 51 s
("Sizer of the wake-up clock", section 2), and the test of the drift against the run bench now
reads the sign-off run's own benches. The CI run of the re-sized design (commit "Every target
field reaches the sizer, device tables with a width axis, and size-check on the whole macro"),
under the same conditions, passed in 54 min 14 s of wall time and 104 core-minutes, with its
tests ending after 21 minutes and the sign-off run's spec group at 2352 s and faults group at
854 s. That leaves about 6 minutes of the 60.

## 6 Runs not made

The jitter bench is not built. No bench has been run on an extracted netlist, because the macro
has no layout, so every row stays in signoff/pending with its schematic figure. The bench costs
were taken on the schematic alone, and the cost on the first extracted netlist is still to be
recorded.
