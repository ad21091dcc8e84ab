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
| run | The controller runs as the d_cosim model `build/rtl/wakeup_ctrl.so`, with reset_n low until 20 ns. en rises at 30 ns and falls at 1030 ns, and the transient runs to 1150 ns in steps of 100 ps at most. The controller's outputs reach the macro through a d_buffer of the deck parameter ctrl_delay, 0.3 ns. | freq_mhz, ready_us and supply_ua by `.meas`, edge_ns, early_edges and min_pulse_pct by the post script |
| modes | The controller and its delay as in `run`, at ctrl_delay of 0.1 and 3 ns. en is high from 30 to 45 ns (shorter than the bias start), and from 90 ns until logic in the deck drops it just before the 16th rising edge of clk_ring (an enable dropped during the count, inside the window of the controller's eighth rule). The logic raises en again 3 ns after that edge, and the raised en is the first full cycle, which ends 3 ns after the first rising edge of clk_ring after 1060.3 ns. 40 ns after that fall en rises again, during the stop of the first cycle, and this second full cycle ends 3 ns after the first falling edge of clk_ring after 2141.9 ns. The transient runs to 2650 ns. | stopped_na by `.meas`, the other five by the post script |
| drift | bias_en rises at 10 ns and ring_en at 100 ns, and gate_en stays low. The transient runs to 500 ns at 1.0, 0.9 and 1.1 times the corner supply in turn. | drift_pct |
| sleep | Every enable is held at 0 V, DC operating point. | supply_na |

The modes bench times its drop of en and the ends of its two full cycles from the ring itself,
because the ring's period differs by corner and a fixed instant cannot land in the same phase of
it at all seven. The logic is made of XSPICE digital primitives, since a second d_cosim library in
the same run crashed ngspice-45. A ripple counter of four toggle flops, cleared while ring_en is
low, counts rising edges of clk_ring. While a source named arm is high (60 to 1060.3 ns), one flop
drops en on the fall of clk_ring after the 15th edge, and a second flop raises it on the 16th edge
delayed by 3 ns. Both then hold until arm falls, so the drop comes once. The planned end of each
full cycle waits in a flop for the next rising or falling edge of clk_ring delayed by 3 ns, and a
40 ns delay starts the re-enable from the first cycle's fall. The en that the controller's bridge
samples is the node en_a, which the bench writes.

In 14 runs of the bench through `titrate.benches` (seven corners at ctrl_delay 0.1 and 3 ns, with
the controller of commit "Controller rule eight"), en fell 8.6 to 11.4 ns before the 16th edge,
0.47 to 0.49 of the ring period, and rose 3.1 to 3.2 ns after it, so it was low for 0.62 to 0.65 of
a period. The first full cycle's en fell 0.13 to 0.18 of a period after a rising edge of clk_ring,
and the second's 0.64 to 0.69. The re-enable came 21 to 44 ns before ring_en fell at the end of the
first cycle's stop, and it was held 1.033 to 1.057 us. With the controller before that commit, the
drop raised clk_ready while en was low, 10.8 ns after en fell at tt and 12.6 ns at ss_hot, for 50.7
and 59.4 ns, and ready_glitches read 2 at both (ctrl_delay 0.3 ns).

The figures are defined in the following table. Levels are read at half the supply.

| Figure | Definition |
|---|---|
| run.freq_mhz | eight periods over the time from the first to the ninth rising edge of clk_out |
| run.ready_us | en rising to clk_ready rising |
| run.supply_ua | charge drawn from vdd from the first to the ninth rising edge of clk_out, over that time |
| run.edge_ns | slowest 10 to 90 % rise or fall of clk_out from half a period before the first rising edge to a quarter period after the ninth (`python -m titrate.post run`) |
| run.early_edges | rising edges of clk_out while clk_ready is low, over the whole bench |
| run.min_pulse_pct | shortest high or low pulse of clk_out inside a burst over the whole bench, over the mean of the eight measured periods. A burst ends where clk_out stays low for 1.5 periods |
| modes.ready_us | largest time from en rising to clk_ready rising over every enable held 1 us or longer. An enable that never raises clk_ready fails the measure (`python -m titrate.post modes`) |
| modes.ready_glitches | clk_ready edges that depart from one rise an enable that runs and one fall a stop. A rise while en is low or a second rise in one enable, a fall before en has fallen since the last rise, a fall with no rise before it, and a clk_ready high at the end each count once. A rise while en is low does not count when en fell after the 16th rising edge of clk_ring of its enable, counted from the last rise of ring_en before the fall, and the rise comes within t_w of that fall, where t_w is half the mean clk_ring period plus 3 ns. The fall that ends such a rise does not count either |
| modes.min_pulse_pct | shortest high or low pulse of clk_out inside a burst, over the mean of the clk_out periods that are shorter than 1.5 times their median. A burst ends where clk_out stays low for 1.5 periods |
| modes.stop_v | highest clk_out level 50 ns after each fall of ring_en |
| modes.early_edges | rising edges of clk_out while clk_ready is low |
| modes.stopped_na | mean supply current from 2550 to 2650 ns, 300 ns or more after the last stop (ring_en fell at 2234.3 ns at the latest, ss_hot, in the runs above and those of section 5) |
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
| run.min_pulse_pct, run.early_edges | shortest interval between sign changes of clk_out about half the supply in the written waveform, over the eight measured periods, within 1 point, and clk_ready read at each rising change | test_run_pulse_and_early_edges_match_a_plain_reading |
| drift_pct | freq_mhz of the run bench at 1.08, 1.2 and 1.32 V, within 0.3 points, both read from the sign-off run at tt | test_drift_matches_the_run_bench_at_three_supplies |
| supply_na | the whole-schematic operating point of `titrate sleep-budget` at ff, 27 C and 1.32 V, within 1 % | test_sleep_matches_the_sleep_budget_schematic |

## 3 Results on the schematic

The figures below were made by the sign-off run of the re-sized design with the controller of rule
eight and the modes bench of section 2 (`signoff run signoff/wakeup_clock.toml -j 5`, on the
commit "Size a target file that holds the [target] table alone") and read from its
`build/signoff/wakeup_clock/spec/values.csv`. The schematic lacks the 3.2 fF of wiring on each
stage output that the sizing counts, so its frequency reads about 25 % high (49.6 MHz at tt
against 39.70 MHz with the wiring in the sizer's check). The frequency, drift, sleep current and
the shortest pulse of the run bench at every corner are listed in the following table.

| Corner  | freq_mhz | drift_pct | supply_na at 27 C, 1.2 V | supply_na at 27 C, 1.32 V | run min_pulse_pct |
|---------|----------|-----------|--------------------------|---------------------------|-------------------|
| tt      | 49.64    | 2.55      | 2.10                     | 2.90                      | 48.95             |
| ss_cold | 48.96    | 2.50      | 0.41                     | 0.62                      | 49.02             |
| ss_hot  | 42.35    | 2.12      | 0.41                     | 0.62                      | 49.02             |
| ff_cold | 55.79    | 2.77      | 10.72                    | 13.74                     | 48.84             |
| ff_hot  | 44.83    | 2.08      | 10.72                    | 13.74                     | 49.05             |
| sf      | 49.97    | 2.67      | 2.21                     | 2.88                      | 48.11             |
| fs      | 49.25    | 2.32      | 3.39                     | 4.68                      | 49.85             |

The run bench's early_edges is 0 at every corner. The rows that run at 1.08, 1.2 and 1.32 V are
listed in the following table. ready_us is about 10 ns later than before rule eight, because
clk_ready now rises on the fall of clk_ring after the 16th edge.

| Corner  | ready_us          | edge_ns             | supply_ua           |
|---------|-------------------|---------------------|---------------------|
| tt      | 0.369 0.368 0.371 | 0.368 0.309 0.266   | 19.70 22.44 25.40   |
| ss_cold | 0.398 0.379 0.373 | 0.452 0.347 0.294   | 17.65 20.26 22.77   |
| ss_hot  | 0.442 0.437 0.437 | 0.490 0.401 0.345   | 16.92 19.24 21.84   |
| ff_cold | 0.320 0.322 0.327 | 0.296 0.240 0.204   | 22.81 26.06 29.62   |
| ff_hot  | 0.391 0.394 0.397 | 0.342 0.290 0.258   | 21.93 25.37 29.02   |
| sf      | 0.364 0.364 0.368 | 0.407 0.325 0.276   | 19.97 22.71 25.77   |
| fs      | 0.376 0.373 0.375 | 0.408 0.336 0.292   | 19.37 22.15 25.08   |

The modes rows at every corner and both controller delays are listed in the following table.
stop_v is the highest of three levels, one after each fall of ring_en, and stopped_na is measured
at the corners at 27 C, where the row is specified.

| Corner  | Delay  | ready_us | ready_glitches | min_pulse_pct | stop_v   | early_edges | stopped_na |
|---------|--------|----------|----------------|---------------|----------|-------------|------------|
| tt      | 0.1 ns | 0.399    | 0              | 48.94         |  0.08 uV | 0           | 2.35       |
| tt      | 3 ns   | 0.407    | 0              | 48.97         |  0.08 uV | 0           | 2.36       |
| ss_cold | 0.1 ns | 0.410    | 0              | 49.03         |  0.00 uV | 0           |            |
| ss_cold | 3 ns   | 0.418    | 0              | 49.03         |  0.00 uV | 0           |            |
| ss_hot  | 0.1 ns | 0.481    | 0              | 49.02         |  0.82 uV | 0           |            |
| ss_hot  | 3 ns   | 0.488    | 0              | 48.99         |  0.82 uV | 0           |            |
| ff_cold | 0.1 ns | 0.346    | 0              | 48.84         |  0.04 uV | 0           |            |
| ff_cold | 3 ns   | 0.353    | 0              | 48.84         |  0.04 uV | 0           |            |
| ff_hot  | 0.1 ns | 0.434    | 0              | 49.05         | 23.71 uV | 0           |            |
| ff_hot  | 3 ns   | 0.441    | 0              | 49.05         | 23.52 uV | 0           |            |
| sf      | 0.1 ns | 0.395    | 0              | 48.08         |  0.23 uV | 0           | 2.49       |
| sf      | 3 ns   | 0.403    | 0              | 48.09         |  0.22 uV | 0           | 2.48       |
| fs      | 0.1 ns | 0.405    | 0              | 49.84         |  0.04 uV | 0           | 3.61       |
| fs      | 3 ns   | 0.412    | 0              | 49.85         |  0.04 uV | 0           | 3.61       |

min_pulse_pct lies between 48.08 % (sf) and 49.85 % (fs), so neither delay cuts a pulse short.
The drop of en timed from the ring ends its count in STOP at every corner and delay, with no
departure of clk_ready. The re-enable during the first cycle's stop raises clk_ready 0.346 to
0.488 us later.

With 40 mismatch samples at tt the frequency lies between 44.90 and 55.97 MHz, 7 samples over
the 52 MHz of the window, and ready_us between 0.332 and 0.402 us. The spread is 5.5 % (sigma over
mean), against the 3 % stretch row. freq_typ, freq_corners and freq_mismatch fail on the schematic
for the missing wiring alone and stay in signoff/pending with that reason, and every other row of
these benches is met on the schematic.

## 4 Faults

halve_starving_nmos (`tests/faults/halve_starving_nmos.patch`) halves the width of the starving
nmos of every stage in `designs/wakeup_40mhz.sized.toml`, which leaves the reference diode and the
nmos mirror input alone, and its sign-off entry rebuilds the netlists with `make netlists`. The
frequencies of the clean and the patched schematic are listed in the following table, from the
fault's run in `build/signoff/wakeup_clock/faults/` of the sign-off run of section 3.

| Corner  | Clean     | Patched   |
|---------|-----------|-----------|
| tt      | 49.64 MHz | 33.59 MHz |
| ss_cold | 48.96 MHz | 28.67 MHz |
| ss_hot  | 42.35 MHz | 27.73 MHz |
| ff_cold | 55.79 MHz | 40.15 MHz |
| ff_hot  | 44.83 MHz | 33.84 MHz |
| sf      | 49.97 MHz | 33.47 MHz |
| fs      | 49.25 MHz | 33.74 MHz |

The fault turns ss_hot from passing to failing. The clean schematic already fails freq_corners at
ff_cold, so sign-off cannot count the catch, and the entry stays in signoff/pending until the
extracted netlist meets the row.

ungated_output (`tests/faults/ungated_output.patch`) feeds the output driver of the clock gate from
clk_ring, and unlatched_enable (`tests/faults/unlatched_enable.patch`) feeds gate_en straight to the
gate's NAND. Both patch the clock gate's template, and their entries rebuild the netlists. Each is
judged on the run bench's own rows, quiet_run and min_pulse_run, which the clean schematic meets
at every corner (section 3), so sign-off runs 7 runs of `run` for each in place of 14 runs of
`modes`. The figures of the patched schematic are listed in the following table, from the faults'
runs of the same sign-off run.

| Corner  | ungated_output early_edges | ungated_output min_pulse_pct | unlatched_enable early_edges | unlatched_enable min_pulse_pct |
|---------|----------------------------|------------------------------|------------------------------|--------------------------------|
| tt      | 16                         | 48.69                        | 1                            | 6.98                           |
| ss_cold | 16                         | 48.79                        | 1                            | 6.88                           |
| ss_hot  | 16                         | 48.65                        | 1                            | 5.93                           |
| ff_cold | 16                         | 48.55                        | 1                            | 7.90                           |
| ff_hot  | 16                         | 48.46                        | 1                            | 6.29                           |
| sf      | 16                         | 47.77                        | 1                            | 7.15                           |
| fs      | 16                         | 49.61                        | 1                            | 6.82                           |

Sign-off reports ungated_output as caught by quiet_run (16 early edges at every corner, one for
each clk_ring edge of the count) and unlatched_enable as caught by min_pulse_run (5.93 % at
ss_hot), a high pulse of 1.4 ns at the stop at tt. unlatched_enable also gives one early edge,
at the start: gate_en reaches the NAND in the high phase of the 16th edge, and clk_out rises there
(388.6 ns at tt), before clk_ready rises on the next fall of clk_ring (398.2 ns). The ungated output gives no runt: its min_pulse_pct stays at 47.77 % or more, so that
weakness is listed as the miss titrate:miss:ungated_output_no_runt. An earlier sign-off run, with
both faults judged on the modes rows, caught them by quiet (42 to 46 early edges) and min_pulse
(5.05 % at ss_hot and the 0.1 ns delay, 17.31 % or more at 3 ns), and saw the ungated output stay
at the supply after two stops at ff_cold and ff_hot with the 0.1 ns delay.

## 5 Cost

The one-core seconds of one run of each bench at each corner's supply are listed in the following
table, all on the re-sized design. The run, drift and sleep rows were made by `titrate bench-cost
designs/wakeup_40mhz.sized.toml --bench run --bench drift --bench sleep`, one run at a time on one
core while a CI run held two others. The modes row is the bench of section 2, with its drop of en
timed from the ring. It was made by three runs at once of `titrate bench-cost
designs/wakeup_40mhz.sized.toml --bench modes`, each with a limits file that held two or three of
the seven corners, while other work held up to three more cores.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| run | 24.6 | 24.1 | 23.2 | 25.4 | 23.3 | 25.1 | 24.2 |
| drift | 27.7 | 27.8 | 27.1 | 28.4 | 27.9 | 27.9 | 27.5 |
| modes | 51.7 | 52.0 | 46.7 | 54.0 | 50.6 | 52.2 | 51.3 |
| sleep | 0.4 | 0.4 | 0.5 | 0.4 | 0.4 | 0.4 | 0.4 |

The architecture's budget is 20 s of one core for one run of `run` (section 4.2), and the bench
takes 23.2 to 25.4 s on the re-sized design, over it. On the earlier design of 4.24 uA a stage the
same command gave 13.9 to 15.8 s for `run` and 15.6 to 16.9 s for `drift`. The rise is not this
work's: the run bench of the commit before it ("Name the runs behind the device tables' accuracy
and cost", with its own controller) took 24.4 s at tt on the same day, and two runs at tt with the
controller before and after rule eight took 24.3 and 24.4 s. The miss is listed in
signoff/pending as titrate:miss:run_bench_cost. The edge at the bench's 100 ps step read
0.1146 ns at tt and 1.2 V against 0.1121 ns at a 20 ps step (2.3 %), and that run cost 57 s.

The architecture's budget of `modes` is 60 s of one core on the schematic and 90 s on the extracted
netlist (sections 4.2 and 5). A first version of the bench held two full cycles and a separate
re-enable in 3.15 us and took 61.2 to 69.6 s on the otherwise idle machine, over the budget. It was
shortened by letting the re-enable close the second full cycle, to 2.56 us. The drop of en timed
from the ring then took the place of the enable dropped at a fixed 350 ns, and the en raised after
it became the first full cycle, so the bench grew by 90 ns, to 2.65 us, most of it a margin for the
ends of the full cycles, which wait for an edge of the ring. Runs of the former 2.56 us bench
through `titrate.benches` on the re-sized design, three at once earlier the same day, took 50.1 s
at tt, 47.7 s at ss_hot and 52.9 s at ff_cold, against 51.7, 46.7 and 54.0 s now. The largest
figure, 54.0 s at ff_cold, leaves 6 s of the budget, so the first extracted netlist will still need
the bench split in two decks or the budget of 90 s checked again.

The sign-off run now shares its runs among the rows. The frequency rows run at 1.2 V, where
ready, edge and supply run too, the stopped row shares the modes runs at both controller delays,
and the faults ungated_output and unlatched_enable are judged on the run bench's rows quiet_run
and min_pulse_run. The runs that one sign-off run makes are listed in the following table.

| Bench | Runs | Of which |
|---|---|---|
| run | 82 | 21 at the seven corners and 1.08, 1.2 and 1.32 V, 40 mismatch samples at tt, and 7 at 1.2 V for each of the three faults |
| modes | 14 | the seven corners at controller delays of 0.1 and 3 ns |
| drift | 7 | one a corner, each three transients |
| sleep | 14 | the seven corners at 27 C, 1.2 and 1.32 V |

Before this change the same run made 75 runs of `run`, seven of them for the frequency rows at
1.2 V beside the 21 of the other rows, and 45 of `modes`, three for stopped and 28 for the two
gate faults. `signoff run signoff/wakeup_clock.toml -j 5` of this change (commit "Judge the gate
faults on the run bench's own rows", on 5 cores with other work beside it) took 11 min 29 s of
wall time and 50 core-minutes, with its spec group at 512 s and its faults group at 176 s.

The time of `.ci/run` on a clean clone, with an empty HOME and under `taskset -c 0,1`, is listed
in the following table for each commit that was timed. Other work ran on the remaining six cores
during the last run, pinned away from the two of the CI run.

| Commit | Wall time | Core-minutes | Tests end | spec group | faults group |
|---|---|---|---|---|---|
| "Commit the fitted stage tables" | 52 min 35 s | 101 | 29 min | 2192 s | 916 s |
| "Every target field reaches the sizer, device tables with a width axis, and size-check on the whole macro" | 54 min 14 s | 104 | 21 min | 2352 s | 854 s |
| "Judge the gate faults on the run bench's own rows, drop en inside the 16th edge's window in the modes bench, and read the sign-off run's tt run in the tests" | 42 min 26 s | 78 | 21 min | 2030 s | 385 s |

Of the 78 core-minutes of the last run, the sign-off run took about 50 (the figure of the 5-core
run above), the tests about 16 (a run of `pytest -m "not signoff_output"` without the bench and waveform
tests took 15 core-minutes on this machine), the device tables about 3 (their seven sweeps took
355 s of wall time as four jobs on two cores, against 1.8 core-minutes alone,
"Sizer of the wake-up clock", section 2), and the build, the gain check and the tests after the
sign-off run the rest. That leaves about 17 minutes of the 60. The extracted block will add about
43 core-minutes of benches (the architecture, section 5), about 22 minutes on two cores, so the
margin will then be near 0 again.

## 6 Runs not made

The jitter bench is not built. No bench has been run on an extracted netlist, because the macro
has no layout, so every row stays in signoff/pending with its schematic figure. The bench costs
were taken on the schematic alone, and the cost on the first extracted netlist is still to be
recorded.
