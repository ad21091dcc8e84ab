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

The schematic has the hierarchy of the floorplan. The starving devices of the five stages sit in
two mirror banks, `nmos_bank` and `pmos_bank`, as units beside the reference diode, the nmos
input of the nmos-to-pmos mirror and the pmos diode, which left the bias core. Each stage cell
holds its inverter or NAND pair, its reset device and its timing capacitor, and reaches its
starving units through its internal nodes np and nn, which are ports. The circuit is the same as
before the split. The run bench at 1.2 V gave 46.64214 MHz at tt before and 46.64011 MHz after
(-0.004 %), 44.21927 and 44.21846 MHz at ss_cold, and 43.35879 MHz at ff_hot both times, with a
supply current of 23.648 and 23.675 uA at tt (runs of `titrate.benches.run` on the schematic of
each commit). The block has no layout yet, so sign-off holds every row on the schematic
(ROW/schematic) and the missing layout keeps its own pending row.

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

The figures below were made by the sign-off run of the design re-sized with unit starving and
reference devices ("Sizer of the wake-up clock", section 4), with the controller of rule eight and
the modes bench of section 2 (`signoff run signoff/wakeup_clock.toml -j 6`, on the tree of commit
"Size the spread on measured sensitivities") and read from its
`build/signoff/wakeup_clock/spec/values.csv`. The schematic lacks the 3.2 fF of wiring on each
stage output and the 0.424 fF of route on each internal node that the sizing counts, so its
frequency reads about 20 % high (46.64 MHz at tt against 38.82 MHz with the wiring and the route
lumped in the sizer's check). The frequency, drift, sleep current and the shortest pulse of the run bench at
every corner are listed in the following table.

| Corner  | freq_mhz | drift_pct | supply_na at 27 C, 1.2 V | supply_na at 27 C, 1.32 V | run min_pulse_pct |
|---------|----------|-----------|--------------------------|---------------------------|-------------------|
| tt      | 46.64    | 3.47      | 2.25                     | 2.97                      | 47.51             |
| ss_cold | 44.22    | 3.41      | 0.45                     | 0.64                      | 47.60             |
| ss_hot  | 39.04    | 2.86      | 0.45                     | 0.64                      | 47.47             |
| ff_cold | 53.71    | 3.87      | 11.15                    | 13.86                     | 47.48             |
| ff_hot  | 43.36    | 3.42      | 11.15                    | 13.86                     | 47.77             |
| sf      | 47.15    | 3.62      | 2.27                     | 2.89                      | 46.71             |
| fs      | 46.12    | 3.20      | 3.67                     | 4.81                      | 48.37             |

The run bench's early_edges is 0 at every corner. The rows that run at 1.08, 1.2 and 1.32 V are
listed in the following table.

| Corner  | ready_us          | edge_ns             | supply_ua           |
|---------|-------------------|---------------------|---------------------|
| tt      | 0.391 0.392 0.399 | 0.367 0.307 0.264   | 20.83 23.65 26.67   |
| ss_cold | 0.440 0.416 0.412 | 0.452 0.343 0.294   | 18.53 21.19 23.84   |
| ss_hot  | 0.476 0.472 0.477 | 0.489 0.402 0.345   | 17.92 20.34 22.84   |
| ff_cold | 0.330 0.337 0.345 | 0.295 0.239 0.205   | 24.22 27.52 31.10   |
| ff_hot  | 0.405 0.412 0.420 | 0.342 0.292 0.258   | 23.39 26.81 30.51   |
| sf      | 0.385 0.387 0.395 | 0.408 0.325 0.275   | 21.18 24.04 27.02   |
| fs      | 0.398 0.398 0.404 | 0.407 0.330 0.289   | 20.47 23.30 26.27   |

The modes rows at every corner and both controller delays are listed in the following table.
stop_v is the highest of three levels, one after each fall of ring_en, and stopped_na is measured
at the corners at 27 C, where the row is specified.

| Corner  | Delay  | ready_us | ready_glitches | min_pulse_pct | stop_v   | early_edges | stopped_na |
|---------|--------|----------|----------------|---------------|----------|-------------|------------|
| tt      | 0.1 ns | 0.427    | 0              | 47.48         |  0.09 uV | 0           | 2.50       |
| tt      | 3 ns   | 0.435    | 0              | 47.50         |  0.08 uV | 0           | 2.50       |
| ss_cold | 0.1 ns | 0.456    | 0              | 47.59         |  0.00 uV | 0           |            |
| ss_cold | 3 ns   | 0.463    | 0              | 47.60         |  0.00 uV | 0           |            |
| ss_hot  | 0.1 ns | 0.523    | 0              | 47.42         |  0.82 uV | 0           |            |
| ss_hot  | 3 ns   | 0.531    | 0              | 47.43         |  0.82 uV | 0           |            |
| ff_cold | 0.1 ns | 0.362    | 0              | 47.48         |  0.11 uV | 0           |            |
| ff_cold | 3 ns   | 0.369    | 0              | 47.50         |  0.05 uV | 0           |            |
| ff_hot  | 0.1 ns | 0.454    | 0              | 47.76         | 23.52 uV | 0           |            |
| ff_hot  | 3 ns   | 0.461    | 0              | 47.76         | 23.53 uV | 0           |            |
| sf      | 0.1 ns | 0.422    | 0              | 46.72         |  0.22 uV | 0           | 2.53       |
| sf      | 3 ns   | 0.429    | 0              | 46.72         |  0.24 uV | 0           | 2.52       |
| fs      | 0.1 ns | 0.434    | 0              | 48.32         |  0.04 uV | 0           | 3.89       |
| fs      | 3 ns   | 0.441    | 0              | 48.33         |  0.04 uV | 0           | 3.89       |

min_pulse_pct lies between 46.72 % (sf) and 48.33 % (fs), so neither delay cuts a pulse short.
The drop of en timed from the ring ends its count in STOP at every corner and delay, with no
departure of clk_ready. The re-enable during the first cycle's stop raises clk_ready 0.362 to
0.531 us later.

With 40 mismatch samples at tt the frequency lies between 44.61 and 48.53 MHz and ready_us between
0.379 and 0.408 us. The spread is 2.23 % (sigma over mean), inside the 3 % stretch row. The
sign-off run of the mirror-bank hierarchy (`signoff run signoff/wakeup_clock.toml -j 4`, section
1) drew the same seeds in another instance order and gave 44.64 to 49.11 MHz, 0.375 to 0.408 us
and a spread of 2.36 %. The worst figures of that run stand in signoff/pending. freq_typ
and freq_corners fail on the schematic for the missing wiring alone and stay in signoff/pending
with that reason, and every other row of these benches is met on the schematic.

## 4 Faults

halve_starving_nmos (`tests/faults/halve_starving_nmos.patch`, written by
`tests/faults/halve_starving_nmos.py`) halves the number of each stage's starving nmos units in
`designs/wakeup_40mhz.sized.toml`, from two to one, which leaves the reference diode and the nmos
mirror input alone, and its sign-off entry rebuilds the netlists with `make netlists`. The
frequencies of the clean and the patched schematic are listed in the following table, from the
fault's run in `build/signoff/wakeup_clock/faults/` of the sign-off run of section 3.

| Corner  | Clean     | Patched   |
|---------|-----------|-----------|
| tt      | 46.64 MHz | 29.38 MHz |
| ss_cold | 44.22 MHz | 27.28 MHz |
| ss_hot  | 39.04 MHz | 24.63 MHz |
| ff_cold | 53.71 MHz | 34.25 MHz |
| ff_hot  | 43.36 MHz | 29.17 MHz |
| sf      | 47.15 MHz | 30.33 MHz |
| fs      | 46.12 MHz | 28.44 MHz |

The fault turns ss_cold and ss_hot from passing to failing. The clean schematic already fails
freq_corners at ff_cold, so sign-off cannot count the catch, and the entry stays in
signoff/pending until the extracted netlist meets the row.

ungated_output (`tests/faults/ungated_output.patch`) feeds the output driver of the clock gate from
clk_ring, and unlatched_enable (`tests/faults/unlatched_enable.patch`) feeds gate_en straight to the
gate's NAND. Both patch the clock gate's template, and their entries rebuild the netlists. Each is
judged on the run bench's own rows, quiet_run and min_pulse_run, which the clean schematic meets
at every corner (section 3), so sign-off runs 7 runs of `run` for each in place of 14 runs of
`modes`. The figures of the patched schematic are listed in the following table, from the faults'
runs of the same sign-off run.

| Corner  | ungated_output early_edges | ungated_output min_pulse_pct | unlatched_enable early_edges | unlatched_enable min_pulse_pct |
|---------|----------------------------|------------------------------|------------------------------|--------------------------------|
| tt      | 16                         | 46.97                        | 1                            | 6.40                           |
| ss_cold | 16                         | 47.28                        | 1                            | 6.26                           |
| ss_hot  | 16                         | 46.82                        | 1                            | 5.24                           |
| ff_cold | 16                         | 46.98                        | 1                            | 7.57                           |
| ff_hot  | 16                         | 46.87                        | 1                            | 6.06                           |
| sf      | 16                         | 46.16                        | 1                            | 6.67                           |
| fs      | 16                         | 47.85                        | 1                            | 6.39                           |

Sign-off reports ungated_output as caught by quiet_run (16 early edges at every corner, one for
each clk_ring edge of the count) and unlatched_enable as caught by min_pulse_run (5.24 % at
ss_hot), a short high pulse at the stop. unlatched_enable also gives one early edge, at the
start: gate_en reaches the NAND in the high phase of the 16th edge, and clk_out rises there,
before clk_ready rises on the next fall of clk_ring (388.6 and 398.2 ns at tt in the sign-off run
of the design before the units). The ungated output gives no runt: its min_pulse_pct stays at
46.16 % or more, so that weakness is listed as the miss titrate:miss:ungated_output_no_runt. An
earlier sign-off run, with both faults judged on the modes rows, caught them by quiet (42 to 46
early edges) and min_pulse (5.05 % at ss_hot and the 0.1 ns delay, 17.31 % or more at 3 ns), and
saw the ungated output stay at the supply after two stops at ff_cold and ff_hot with the 0.1 ns
delay.

## 5 Cost

The one-core seconds of one run of each bench at each corner's supply are listed in the following
table, on the design re-sized with unit devices. The run, drift and sleep rows were made by
`titrate bench-cost designs/wakeup_40mhz.sized.toml --bench run --bench drift --bench sleep` and
the modes row by the same command with `--bench modes`, the two at once, each on a core of its
own, while a pytest run held others.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| run | 27.3 | 27.0 | 26.1 | 28.5 | 26.4 | 27.3 | 26.8 |
| drift | 31.3 | 31.6 | 30.2 | 31.7 | 30.8 | 31.1 | 31.0 |
| modes | 58.3 | 57.3 | 55.1 | 60.7 | 55.5 | 57.4 | 56.8 |
| sleep | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |

The architecture's budget is 20 s of one core for one run of `run` (section 4.2), and the bench
takes 26.1 to 28.5 s, over it. On the design before the unit devices the same command gave 23.2
to 25.4 s for `run`, 27.1 to 28.4 s for `drift` and 46.7 to 54.0 s for `modes`, and on the
earlier design of 4.24 uA a stage 13.9 to 15.8 s for `run` and 15.6 to 16.9 s for `drift`. The
rise from 14 to 24 s came before this work: the run bench of the commit "Name the runs behind
the device tables' accuracy and cost", with its own controller, took 24.4 s at tt on the same
day. The misses are listed in signoff/pending as titrate:miss:bench_cost. The edge at the
bench's 100 ps step read 0.1146 ns at tt and 1.2 V against 0.1121 ns at a 20 ps step (2.3 %), and
that run cost 57 s.

The architecture's budget of `modes` is 60 s of one core on the schematic and 90 s on the extracted
netlist (sections 4.2 and 5). A first version of the bench held two full cycles and a separate
re-enable in 3.15 us and took 61.2 to 69.6 s on the otherwise idle machine, over the budget. It was
shortened by letting the re-enable close the second full cycle, to 2.56 us. The drop of en timed
from the ring then took the place of the enable dropped at a fixed 350 ns, and the en raised after
it became the first full cycle, so the bench grew by 90 ns, to 2.65 us, most of it a margin for the
ends of the full cycles, which wait for an edge of the ring. Runs of the former 2.56 us bench
through `titrate.benches` on the design before the unit devices, three at once earlier the same
day, took 50.1 s at tt, 47.7 s at ss_hot and 52.9 s at ff_cold, against 51.7, 46.7 and 54.0 s for
the bench of section 2. On the design with unit devices it takes 55.1 to 60.7 s, 0.7 s over the
budget at ff_cold, so the first extracted netlist will need the bench split in two decks or the
budget of 90 s checked again.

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
during the last four runs, pinned away from the two of the CI run. The last commit adds nine
layout cells to drc, lvs and pex (373 s of the sign-off run on two cores, against 241 s for five),
the banks in every bias bench, and the bias core's ngspice test of its copy diode.

| Commit | Wall time | Core-minutes | Tests end | spec group | faults group |
|---|---|---|---|---|---|
| "Commit the fitted stage tables" | 52 min 35 s | 101 | 29 min | 2192 s | 916 s |
| "Every target field reaches the sizer, device tables with a width axis, and size-check on the whole macro" | 54 min 14 s | 104 | 21 min | 2352 s | 854 s |
| "Judge the gate faults on the run bench's own rows, drop en inside the 16th edge's window in the modes bench, and read the sign-off run's tt run in the tests" | 42 min 26 s | 78 | 21 min | 2030 s | 385 s |
| "Add the guard-ring rule: a closed, contacted substrate ring tied to vss around every device of a cell" | 36 min 48 s | 69 | 21 min | 1774 s | 324 s |
| "Draw the bias core inside its guard ring, run the guard-ring rule in make test, plant the short_bias_resistor fault and compare the extracted bias core with its schematic" | 39 min 55 s | 75 | 25 min | 1951 s | 334 s |
| "Bring the layout and bench documents and the README up to the drawn ring and bias core" | 40 min 44 s | 77 | 26 min | 2007 s | 330 s |

Of the 78 core-minutes of the run of "Judge the gate faults on the run bench's own rows", the
sign-off run took about 50 (the figure of the 5-core
run above), the tests about 16 (a run of `pytest -m "not signoff_output"` without the bench and waveform
tests took 15 core-minutes on this machine), the device tables about 3 (their seven sweeps took
355 s of wall time as four jobs on two cores, against 1.8 core-minutes alone,
"Sizer of the wake-up clock", section 2), and the build, the gain check and the tests after the
sign-off run the rest. That leaves about 17 minutes of the 60. The extracted block will add about
43 core-minutes of benches (the architecture, section 5), about 22 minutes on two cores, so the
margin will then be near 0 again. The extracted ring already shows the scale: in the run of
`titrate.ring_compare` ("Layout of the wake-up clock", section 3.3) one run of `run` took 52.8
to 63.9 s of one core with the extracted ring against 22.8 to 28.3 s on the schematic, and one of
`drift` 61.3 to 79.8 s against 26.7 to 33.7 s.

Two comparisons are run outside CI, and their costs are listed in the following
table, each from the run that the layout document names.

| Run | Runs of ngspice | Wall time | Cost |
|---|---|---|---|
| `python -m titrate.bias_compare`, three corners | 12 | not timed as a whole, 4 runs at once | start-up 4.3 to 21.8 s and step 48.0 to 102.6 s of wall time each |
| `python -m titrate.ring_compare`, run at three corners, drift at seven | 20 | 3 min 12 s on 6 cores | 15.7 core-minutes |

## 6 Runs not made

The jitter bench is not built. The macro has no layout, so sign-off runs no bench on an
extracted netlist and every row stays in signoff/pending with its schematic figure. The run and
drift benches were run once outside CI with the extracted ring in the schematic macro (section 5
and "Layout of the wake-up clock", section 3.3), and the modes and sleep benches were not. The
costs of the bench-cost table were taken on the schematic alone.
