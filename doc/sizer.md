# Sizer of the wake-up clock

## 1 Design

`titrate size TARGET` turns a target file into the sizes of the ring, the bias generator and the
clock gate's output driver, and writes them to TARGET with `.sized.toml` for `.toml`. It chooses the
starving current, the inverter width, the timing capacitor and the units of the mirror banks so that
the supply current at tt and the typical supply is least while every binding row holds at every
corner and at the target's lowest, typical and highest supply, and the frequency spread from
mismatch, predicted on sensitivities that ngspice measures on the sized design, is 2.2 % or less.
The netlists, layouts and sign-off of the block are built from `designs/wakeup_40mhz.sized.toml`.

A target file holds the `[target]` table alone, as `designs/wakeup_40mhz.toml` does. The sizer
starts from its own starting sizes, `titrate/starting_sizes.toml` in the package, which hold every
device of the ring stage, the logic, the driver and the bias generator, and the starting values of
the optimiser's variables (5 uA, a 1/0.4 inverter nmos and a 2.2 um plate). The mirror devices
there are single units of the bias study's sizes. A target file with
any other table is refused by that table's name, so that no size of an earlier design can reach
the result. The sized file is a whole design: the target, every section of sizes, the measured
sensitivities and the predicted rows.

Every field of the target reaches a row, as listed in the following table. A field that no row
reads is refused by name (`sizer.READS`), and so is a supply outside the tables.

| Field | Read by |
|---|---|
| frequency | freq_typ and freq_corners |
| load | the output driver's width for the edge row, the gate's share of the supply row, and the load of `titrate size-check` and the gate bench |
| supply | the tt point of freq_typ, the centre of each drift, the supply row's objective and the resistors' current |
| supply_min, supply_max | the supplies of every corner of the model and of `titrate size-check`, the headroom (supply_min), the sleep row and its operating point (supply_max) |
| startup | the ready row |
| sleep | the sleep row of the model, and the limit of the sized schematic's operating point |

The supplies must lie within 1.08 to 1.32 V, the supplies of the stage tables and the top of the
device tables. A target outside them is refused before any table is swept, for example
"target.supply_max: 1.4 V lies outside 1.08 to 1.32 V". A missing or garbled field is refused by
the target's own check with the field's name, also before any sweep. Every message gives its
values in the units of the target and its rows (MHz, fF, ns, us, nA, uA and mV), for example
"bound by sleep (19 nA against 19 nA), headroom (50 mV against 50 mV)". `titrate size-check`
refuses a sized file under its own path, for example "tests/cases/sized_supply_over_tables.toml:
target.supply_max: 1.4 V lies outside 1.08 to 1.32 V".

The sizer keeps the topology of the bias study (Bias study of the wake-up clock, sections 3 to 5)
and scales it. The starting sizes are that study's ring (candidate ring_2x_nl_5ua) and summed bias.
The inverter pmos is twice the inverter nmos and the lengths of the logic and inverters are the
starting sizes'. The bias core is scaled as a whole from the starting sizes at their 5 uA of
reference current, so that each current density and ratio inside it holds, and R_bias equals R_vt.

The reference diode, the nmos input of the nmos-to-pmos mirror and the starving nmos of every stage
are drawn from one nmos unit, and the pmos diode and the starving pmos from one pmos unit, so that
the mirror banks of the floorplan can be drawn from units (architecture, section 1.5). The sized
file gives each of these devices the size of one unit and its number of units, as in the
following excerpt of the 40 MHz design.

| Key | Entry | Current |
|---|---|---|
| sizing.ring_stage.starve_nmos | { w = 0.81, l = 3, units = 2 } | I_ref * starve_nmos.units / diode.units |
| sizing.ring_stage.starve_pmos | { w = 0.81, l = 1, units = 2 } | I_ref * mirror_nmos.units / diode.units * starve_pmos.units / mirror_pmos.units |
| sizing.bias.diode | { w = 0.81, l = 3, units = 2 } | I_ref |
| sizing.bias.mirror_nmos | { w = 0.81, l = 3, units = 2 } | I_ref * mirror_nmos.units / diode.units |
| sizing.bias.mirror_pmos | { w = 0.81, l = 1, units = 2 } | the nmos mirror input's current |

Each unit carries 8 uA per square (nmos) or 8/3 uA per square (pmos) of its stage's current, and
each stage has two units of each type, the least that the floorplan allows. The sizer chooses a
plan: the unit lengths of the nmos and the pmos, which must be a plan of the stage tables (2 and
1 um, or 3 and 1 um), and the bias's units over each stage's, 1, 2 or 3 times. More units in the
reference diode and the mirrors lower the spread and cost their current, because the reference
current is then that many times the stage current. Every unit device is its own instance in the
netlist, and the reference diode, the mirror input and the starving devices keep separate keys,
so that a fault can change the stages' units alone.

The output driver keeps the clock gate's ratios, the pmos twice the nmos and the output stage four
times the pre-driver, whose nmos stays at 0.3 um or more. Its width is the least whose slowest
edge over every corner and supply is 0.5 ns, half the 1 ns edge row, which leaves the other half
for the output route and the model's error. A load that needs an output pmos wider than 10 um, the
widest device of the tables, is refused by name.

## 2 Model

The stage delay is

    t_d = Q_node / I_starve,   Q_node = W_inv * q_dev + V_trip * (C_mim + C_wire) + q_int * C_route,
    f = 1 / (5 Q_node (1 / I_down + 1 / I_up))

where W_inv is the inverter nmos width, C_wire is the starting sizes' wiring_ff (3.2 fF, extracted
on the first layout) on each stage output, C_route the route of each internal node, and q_dev,
V_trip and q_int come from simulated stage tables. I_down and I_up are a stage's pull-down and
pull-up currents, equal in every design that the sizer draws. The internal nodes are nn and np,
between a starving device and its inverter. They carry the drains and channels of the starving
units and the route from the bank, and the charge that they share with the output at each edge
speeds the stage and moves with the supply.

The stage tables are 378 ngspice runs of the five-stage ring with a fixed current into the
reference diode: two plans of units (nmos units 2 or 3 um long, pmos units 1 um long, two of each
a stage at the current per square of section 1), the seven corners, the three supplies 1.08, 1.2
and 1.32 V, three current densities (2.5, 5 and 10 uA per um of inverter nmos) and three runs at
each point: plates of 1.5 and 3 um, and the 1.5 um plate with 3 fF added on nn and on np of every
stage. At each plan, corner, supply and density the charge Q = I / (10 f) is fitted as a straight
line in C_mim, whose slope is V_trip and whose intercept is the device charge, and q_int is the
change of Q per farad of the added capacitance. V_trip is never taken from a threshold voltage.
Between the table's supplies every figure is interpolated linearly. The fitted table is committed
as `designs/stage_tables.json`, generated by `titrate.stage_tables.build`. Its key holds the
corners, the grid, the plans, the current per square, the ring's lengths, logic and reset devices
of the starting sizes (never of a target file) and a digest of the generator, and `titrate size`
builds the table again, with its runs under build/stage_tables/runs, when the key no longer
matches. The last build took 1385 s on 5 workers and 5591 s of CPU time, with other jobs on the
machine. The CI run reads the committed table; `test_predicted_stage_delay_matches_a_transient`
still compares the table's prediction at tt and 1.2 V with a fresh transient of the sized stage.

Each plan of units has its own runs, because the internal nodes cannot be corrected from another
plan. A table of units 3 and 2 um long, corrected for units 2 and 1 um long by the drain
capacitance of the device tables at 0.2 V, predicted the ring within 3.3 % at tt and 1.2 V but
18.7 % fast at ss, -40 C and 1.08 V (a scratch script of five rings at 5 uA and a 1.5 um plate,
not kept). Larger units also widen the drift. On a table of units 3 and 2 um long, its entries at
10 uA per um replaced by an extrapolation from 2.5 and 5 uA per um, the optimiser ended with the
typical frequency at 34.2 MHz and the drift at 5.06 % at ff, 125 C, and no 40 MHz design (a
scratch run, not kept). A fit whose V_trip lies outside 0.25 to 0.9 of the supply, or whose device
charge is not positive, stops the build, because such a ring ran with more than one wavefront. A
first build with units 3 and 2 um long did so at 10 uA per um on the 1.5 um plate at every corner:
at tt and 1.2 V it ran at 436 MHz for 60 periods, about 3.7 times its frequency with one
wavefront.

The route of each internal node is 5 um of Metal1 at its least width, 0.16 um (M1.a), the longest
route that the floorplan allows from a bank to its stage. Its capacitance to the substrate is
read from the kit's extraction rules (the typical style of libs.tech/magic/ihp-sg13g2-extract.tech,
35.015 aF per um2 of area and 39.585 aF per um of edge), 0.424 fF. The sized file holds it as
route_ff, and `titrate size-check` lumps it on nn and np of every stage, as it lumps wiring_ff on
each output.

The design review's run of 3 fF on each internal node moved the frequency at tt by 8.6 % and
widened the drift at tt by 1.2 points, from 5.5 to 6.7 % (design review, finding R3). The model
gives the 40 MHz design 44.22 against 39.97 MHz at tt and 1.2 V (+10.6 %) and a drift at tt of
-4.20 against -2.50 % (1.7 points wider) with 3 fF added to its route (the steps of
`test_internal_node_capacitance_moves_frequency_and_drift_as_the_review_saw` in a scratch script).
The test holds the rise to between half and one and a half times the review's and the widening to
between half and twice the review's.

The starving current follows the bias model

    I_ref = (VDD - V_GS0) / R_bias + V_GS1 / R_vt

at each corner and supply, with V_GS0 of the reference diode's units and V_GS1 of the loop device
from the device tables and the rppd sheet resistance from one ngspice run per corner (257.7 ohm at
tt, 280.7 at ss_cold, 289.1 at ss_hot, 229.8 at ff_cold and 236.6 at ff_hot). The supply and
temperature coefficients of the bias are therefore the model's own.

The device tables (`titrate tables`) hold ID, gm, gds, gmb and the gate and drain capacitances of
sg13_lv_nmos and sg13_lv_pmos at each corner, swept by one ngspice run per corner and device. The
grid holds what the sizer, the mismatch model and their tests read, as listed in the following
table.

| Axis | Values | Reason |
|---|---|---|
| W | 0.3, 0.4, 0.5, 0.7, 1, 1.5, 2.3, 3.6, 6 and 10 um | the 0.3 um reset and driver devices to the 10 um output pmos, the inverter nmos bounds of 0.3 to 8 um inside |
| L | 0.13, 0.4, 1, 2 and 3 um, never interpolated | logic, driver, reset and inverter pmos; inverter nmos; pmos units and loop pmos; nmos units and loop device; nmos units |
| VSB | 0, 0.2, 0.4 and 0.6 V | the inverters' source nodes |
| VDS | 47 values, 1 mV to 1.32 V, finer in triode | |
| VGS | 43 values, 0 to 1.32 V, 0.02 V steps from 0.2 to 0.8 V | |

A lookup interpolates in log W, VSB, log VDS and VGS, and it must name one of the five lengths
exactly. A point outside the grid, or a length between the swept lengths, is an error. Lengths are
not interpolated, because the earlier tables of 17 lengths, read at 0.13, 0.18, 0.27, 0.4, 0.65, 1
and 2 um alone, missed ID at the lengths left out by up to 14 % (nmos at 0.22 um, tt and ss_cold, in
a scratch script that was not kept), and no device that the sizer reads has another length. The
widths below 0.3 um and the lengths above 3 um of the design (start-up, release and bias_ok sink
devices) are not read by the sizer, the gain check or the sleep model. The widths end at 10 um,
because the kit's pmos keeps its current per width only to about 16 um a finger: at tt, L = 1 um,
VSG 0.555 V and VSD 0.455 V it carries 1.476 uA per um at 10 um, 1.423 at 16 um, 0.799 at 24 um and
0.411 at 30 um (ngspice operating points, a scratch script, not kept). A bias core scaled above 8.3
uA would need loop and summing pmos wider than 10 um, so its widest device is a row of the sizer
(bias width). At the seven width and length pairs of `test_table_matches_operating_point` (5.085/1,
0.53/1, 0.45/0.4, 1.78/0.13, 2.0/2.0, 0.625/3 and 7.5/3 um, both types, W, VGS, VDS and VSB between
grid points) ID, gm/ID and gds/ID agree with an ngspice operating point within 0.4 % (a scratch run
of the test's points). A scratch comparison with ngspice at 300 random points a device at tt,
ss_cold and ff_hot on the earlier grid of four lengths (W from 0.3 to 10 um, VGS from 0.3 to 1.3 V,
VDS from 10 mV to 1.3 V, VSB from 0 to 0.6 V; its script was not kept) gave a 95th percentile of the
ID error of 0.2 to 1.8 % and a largest error of 2.9 % (pmos at ss_cold).

The cost of the sweep is listed in the following table, from `/usr/bin/time titrate tables
--workers 2` on this machine with every table stale. The seven corners take user and system time
together, and each sweep takes the time that `titrate tables` prints for it. The grid of five
lengths was timed with other jobs on the machine, which lengthens each sweep.

| Grid | One sweep | Seven corners, both types | On disk |
|---|---|---|---|
| 12 widths from 0.15 um, 17 lengths to 12 um (earlier) | 47.5 to 56.1 s | 729 s (12.1 core-minutes) | 488 MB |
| 10 widths from 0.3 um, 4 lengths (earlier) | 7.3 to 8.2 s | 109 s (1.8 core-minutes) | 100 MB |
| 10 widths from 0.3 um, 5 lengths (now) | 14.3 to 23.7 s | 178 s (3.0 core-minutes) | 119 MB |

The other rows are modelled as follows.

| Row | Model |
|---|---|
| supply | 5 Q_node / V_trip * VDD * f for the five nodes, 75 fC a period for the tap buffer and logic, the clock gate's switched capacitance times VDD * f, 2 I_ref and three loop branches |
| edge | for each edge of clk_out, the 10 to 90 % time of the output node driven by one output device with its gate at the rail, plus half that of the pre-driver's node |
| sleep | 7.5 nA plus 6.46 nA per um of inverter nmos, 1.0 nA per um of output nmos and the nmos mirror input's units (1.19 nA per um at 2 um long, 0.82 nA per um at 3 um), at ff, 27 C and 1.32 V, scaled by 0.78 at 1.2 V and linearly between (`titrate sleep-budget` on the macro) |
| ready | 0.15 us for bias_ok plus 18 periods at the slowest corner |
| headroom | VDS of the starving nmos units, with their stage output at VDD / 2 and its input at the rail, less the VDS where a unit's current is 95 % of the saturated value, at ss, -40 C and supply_min |
| spread | sigma over mean of the frequency at tt and the typical supply from `titrate.mismatch.predict`: the kit's mismatch coefficients read from its mismatch library, each device's gm/ID at its operating point and the frequency's sensitivities to the pull-down and pull-up currents and to the inverter gates, measured by ngspice on the sized design (section 3) |
| bias width | the widest device of the scaled bias core |
| five-stage gain | `titrate check` on the sized design, after the optimiser |

The gate's switched capacitance is the load, the drains and gates of the output and pre-driver
stages, and the gates and drains of the latch and NAND logic on clk_ring, clk_b, nd and an, from
the device tables at mid-rail.

The device charge of the stage tables is compared once with the device tables. At tt, 1.2 V and
the 40 MHz design's density (6.9 uA per um) the fit of the plan of 2 and 1 um units gives 11.20 fF
per um of inverter nmos, and the gate and drain capacitances of the tables, with the gate-drain
overlap counted twice, give 12.83 fF per um (test_device_charge_matches_the_tables, within 15 %).
The plan of 3 and 1 um units, whose longer nmos units share more charge with the output, gives
9.44 fF per um. The sized file's device_ff is the tables' figure. These figures were printed by
the test's steps in a scratch script.

The sleep model's mirror term comes from `titrate sleep-budget` at ff, 27 C and 1.32 V on the
40 MHz design of 0.75 um units, with its nmos units 3 um long (0.614 nA in each of the two mirror
units) and with them 0.5 um by 2 um (0.596 nA each). The nmos mirror input holds vdd across it in
sleep, so its leakage grows with its units, while the bias study's single 0.5/1 um device drew
0.768 nA. With the term the model predicts 13.48 nA for the re-sized 40 MHz design against 13.86 nA
on its schematic (the [check] table of `titrate size designs/wakeup_40mhz.toml`); with the single
device's 0.768 nA instead, 12.92 nA.

After the optimiser the sizer runs `titrate sleep-budget`'s operating point of the sized
schematic at ff, 27 C and supply_max, and refuses the design if it draws more than the target's
sleep current. The figure is written to the sized file's `[check]` table.

## 3 Rows

The optimiser is scipy's SLSQP over the stage current (4 to 40 uA), the inverter nmos width (0.3 to
8 um) and the plate (1.2 to 6 um), for one plan of units at a time. Its rows are listed in the
following table.

| Row | Limit |
|---|---|
| freq_typ | f at tt and the typical supply equal to the target, so both edges of the 10 % window keep margin |
| freq_corners | f within 30 % of the target at every corner and supply, less 1 % |
| drift | 5 % at every corner, margin to the 8 % row |
| supply | 80 uA at every corner and supply |
| sleep | the target's sleep current less 5 %, at ff, 27 C and supply_max |
| ready | the target's start-up time |
| edge | 0.5 ns at every corner and supply, met by the driver's width |
| headroom | 50 mV at ss, -40 C and supply_min |
| density | 2.5 to 10 uA per um, the range of the stage tables |
| spread | 2.2 % on measured sensitivities, margin to the 3 % stretch row, whose 40 samples scatter by about 11 % of their sigma |
| bias width | 10 um, the widest device of the device tables |

The optimiser keeps 1 % of each row's limit as margin, the edge row excepted, because the sizes on
the drawing grid (0.005 um) moved the 40 MHz design's drift at ss_cold by 0.5 % of itself. The
first plan (units 2 and 1 um long, as many in the bias as in a stage) is sized without the spread
row, which hardly moves the supply current. From that point every plan is sized with every row,
and the plan that holds them at the least supply current at tt is the result. A plan whose spread
misses at the first plan's point can still hold it with more current a stage, because wider units
match better, and for the 40 MHz design that costs less than more bias units (below). The units
and the inverter width are then put on the grid, the resistors set again for the rounded units,
and the plate alone re-centres the typical frequency on the target, so that the current is never
lowered for it. Every row is evaluated again on those sizes, and the sized file's [prediction]
table, the spread included, is that of the sizes it holds.

R_bias / R_vt stays at 1. At 1.25 the loop of the 40 MHz design oscillated at ff, -40 C and
1.32 V in the ngspice check, and the bias core scaled to 2.5 uA oscillated at tt, so the stage
current starts at 4 uA.

Where no plan holds every row, the sizer reports the typical frequency nearest the target at which
every other row holds, and the rows that bind there. The plans whose spread holds at the first
plan's point are taken first, the fewest bias units and then the least gate area first, then the
others by their spread, three plans at most. From each such plan's end point, or the point nearest
it where the other rows hold, SLSQP pushes the typical frequency towards the target, and the point
is moved back along that step to the last point that still holds the other rows. Where no such
point exists, the rows that the first plan's end point misses are given instead.

### Measured sensitivities

The spread row stands on the frequency's sensitivities to the pull-down and pull-up currents and
to the inverter gates (section 5). The first round sizes the target on the stage model's 0.5 and
0.5, which reads the spread low, and `mismatch.sensitivity_runs` then measures the sensitivities on
the sized schematic at tt and the typical supply, in five runs of the macro. Each further round
sizes the target again with the last measured sensitivities in the spread row and measures them on
its result. The sizes are settled when the spread predicted on the measured sensitivities holds and
none of them lies further than its tolerance from the sensitivities that the round was sized on. A
round on the stage model is therefore always followed by one on measured sensitivities. After four
rounds the sizer stops and names the last figures, for example "no sizes settled in 4 rounds: the
last measured 0.650 and 0.500, inverters -0.70 and -0.40 per V, the spread predicted on them is
2.00 % against 2.2 % and they moved since the round before, pull_down from 0.600 to 0.650
(tolerance 0.02)". A target that no sizes meet on the stage model is refused in the first round.

The tolerances are listed in the following table, with the change of the 40 MHz design's spread
for a change of one tolerance (`sizer.spread_with` on the committed file, in a scratch script).

| Sensitivity | Tolerance | Change of the spread |
|---|---|---|
| pull_down | 0.02 | 0.03 points |
| pull_up | 0.02 | 0.05 points |
| inverter_nmos | 0.1 per V | 0.004 points |
| inverter_pmos | 0.1 per V | 0.001 points |

The sized file records the measured sensitivities and the number of rounds in its [sensitivity]
table, and its spread_pct is predicted on them. `titrate size-check` and every reader of a sized
file refuse one whose table is missing or cannot be read. `sizer.size` can also take the
sensitivities as given, from the committed file, and then sizes once without ngspice and records
zero rounds. The tests of the fields size their cases that way, and
`test_committed_sensitivities_match_a_fresh_measurement` measures the committed design again and
holds the result to the tolerances above.

The rounds of `titrate size designs/wakeup_40mhz.toml` are listed in the following table. In both
rounds the plan of 3 and 1 um units, with two units in the bias, held every row at the least
supply current.

| Round | Sized on | Stage current | Supply at tt | Measured s_n, s_p | Inverter gates | Spread on them |
|---|---|---|---|---|---|---|
| 1 | stage model | 4.0 uA | 21.73 uA | 0.602, 0.498 | -0.67 and -0.42 per V | 2.27 % |
| 2 | round 1 | 4.325 uA | 22.96 uA | 0.607, 0.496 | -0.68 and -0.41 per V | 2.18 % |

Round 1 ended at the sizes of the 40 MHz design before the re-size, which met 2.10 % on the
stage model. The other plans, sized in round 2, held every row at 33.32 uA (3 and 1 um, four units
in the bias) and 36.05 uA (2 and 1 um, two units in the bias), or missed a row. The command took
102 s and 236 s of CPU time, with other jobs on the machine.

The tests of the fields change one field of the 40 MHz target at a time (the cases `field_*.toml`
of tests/cases, each a file of the `[target]` table alone, sized as it stands on the committed
design's sensitivities). Their outcomes are listed in the following table.

| Case | Field changed | Outcome |
|---|---|---|
| field_load_200ff | load 200 fF | output stage 2.435/4.87 um and pre-driver 0.61/1.22 um, against 0.58/1.165 and 0.3/0.6; supply 38.4 against 28.4 uA |
| field_load_20pf | load 20 pF | refused, "target.load: 20000 fF needs an output pmos wider than 10 um for an edge of 0.5 ns" |
| field_supply_raised | supply 1.26 V, from 1.2 to 1.32 V | R_bias and R_vt 530.9 against 497.2 um long, inverter nmos 0.885 against 0.625 um, drift at ss_cold 1.20 against 4.94 %, headroom 179 against 83 mV |
| field_supply_over_tables | supply_max 1.4 V | refused before any sweep, "target.supply_max: 1.4 V lies outside 1.08 to 1.32 V" |
| field_frequency_30mhz | frequency 30 MHz | 4.305 uA, a 1.33/0.4 inverter nmos and a 1.41 um plate; one run of the whole macro at tt and 1.2 V gave 30.63 MHz against 30.00 predicted, 21.8 uA, an edge of 0.30 ns |
| field_frequency_60mhz | frequency 60 MHz | met with 4.342 uA, a 0.585/0.4 inverter nmos and a 1.32 um plate, units 3 and 1 um long, a spread of 2.18 % (section 6 gives the design that `titrate size` measures) |
| field_sleep_tight | sleep 13.75 nA | refused, "no sizes hold the rows besides the frequency, and the nearest, at 42.5 MHz, are bound by drift ss_cold (5.124 % against 5 %), sleep (14.2 nA against 13.06 nA)", because the 40 MHz design sits on its drift row and a narrower inverter nmos widens the drift |
| field_sleep_out_of_reach | sleep 5 nA | refused, no sizes hold the other rows, the nearest bound by drift ss_cold and sleep (13.83 nA against 4.75 nA) |
| field_startup_short | startup 0.5 us | refused, "62.7 MHz is the nearest typical frequency, bound by sleep (19 nA against 19 nA), ready (0.5 us against 0.5 us)" |

The outcomes were read from one run of each case through `sizer.size` with the committed 40 MHz
design's sensitivities taken as given, as the tests size them (a scratch script), on the device
tables of five lengths and the stage tables of two plans. The 30 MHz figures come from one run of
the steps of `test_target_alone_is_sized_and_runs_at_tt` in a scratch script, which runs the macro
bench on that sized case at tt and the typical supply alone. The tests assert the direction of each
change, the words of each refusal and the unit of every value in it.

## 4 Results

The 40 MHz target is met with 4.325 uA a stage, a 0.625/0.4 inverter nmos, a 2.23 um plate, nmos
units 0.81 um by 3 um and pmos units 0.81 um by 1 um (two a stage, two in the reference diode and
in each mirror device), R_bias and R_vt of rppd 0.5 um by 497.2 um, and an output driver of
0.58/1.165 um after a 0.3/0.6 um pre-driver. The stage current sits above the 4 uA lower bound,
because the spread row binds on the measured sensitivities (section 3). The model predicts
22.96 uA at tt and 1.2 V and 28.4 uA at most over the corners and supplies, 13.48 nA of sleep
current, an edge of 0.497 ns, a drift of 4.94 % at ss_cold and a spread of 2.18 % on the measured
sensitivities (0.607 to the pull-down and 0.496 to the pull-up current, -0.68 and -0.41 per V to the
inverter gates), and the worst stage gain is 16.07 against 2.47. The sized schematic's operating
point draws 13.86 nA at ff, 27 C and 1.32 V.
`titrate size-check` runs the whole macro (bias core, ring, tap buffer, clock gate and the target's
50 fF on clk_out, 3.2 fF of wiring lumped on each stage output and 0.424 fF on each internal node)
at every corner and supply, and its comparison with the prediction is listed in the following
table (predicted / simulated, edges the slowest over the three supplies).

| Corner | 1.08 V | 1.2 V | 1.32 V | Drift | Supply at 1.2 V | Edge | Worst error |
|---|---|---|---|---|---|---|---|
| tt | 40.23 / 39.58 | 39.97 / 38.82 | 38.97 / 37.67 | -2.5 / -3.0 % | 23.0 / 22.7 uA | 0.373 / 0.362 ns | +3.4 % |
| ss_cold | 35.04 / 35.28 | 36.86 / 36.76 | 37.18 / 36.76 | -4.9 / -4.0 % | 22.0 / 20.3 uA | 0.457 / 0.446 ns | +8.3 % |
| ss_hot | 32.14 / 32.98 | 32.36 / 32.58 | 31.98 / 31.81 | -1.2 / -2.4 % | 19.1 / 19.5 uA | 0.497 / 0.483 ns | -2.5 % |
| ff_cold | 48.44 / 46.05 | 47.20 / 44.65 | 45.57 / 43.11 | -3.4 / -3.4 % | 26.7 / 26.3 uA | 0.299 / 0.294 ns | +5.7 % |
| ff_hot | 38.80 / 37.26 | 37.88 / 36.18 | 36.92 / 35.23 | -2.5 / +3.0 % | 21.8 / 25.7 uA | 0.342 / 0.333 ns | -15.3 % |
| sf | 40.69 / 40.02 | 40.32 / 39.19 | 39.24 / 37.97 | -2.7 / -3.1 % | 23.4 / 23.0 uA | 0.411 / 0.400 ns | +3.4 % |
| fs | 39.69 / 39.06 | 39.59 / 38.45 | 38.73 / 37.40 | -2.2 / -2.7 % | 22.5 / 22.3 uA | 0.412 / 0.401 ns | +3.5 % |

Every frequency lies within 5.7 % of ngspice (ff_cold at 1.2 V), the drift at ss_cold is -4.9 %
against -4.0 %, and the edge model lies within 3.0 %. The worst simulated drift is 4.0 %, and the
least simulated headroom at 1.08 V is 115 mV. The supply current at ff, 125 C is predicted 21.8
against 25.7 uA (-15.3 %), over the 15 % aim, so `titrate size-check` fails and the miss is listed
in section 7. At ff, 125 C the model's drift is -2.5 % and ngspice's +3.0 %: the frequency at
1.08 V is the highest of the three supplies in the model and the lowest in ngspice. Both lie
inside the 5 % of the sizer's row.

The spread of the sized design is predicted by the mismatch model at tt and 1.2 V, and 100
mismatch samples of the schematic gave 2.21 % (90 % interval 1.98 to 2.50 %) against the 2.18 %
predicted (section 5).

On the design before the units the supply current at ff, 125 C was predicted 20.9 against 24.1 uA
(-13.4 %), and one run a corner at 1.2 V with a separate supply source for each cell of the macro
(a scratch deck built from the size check's deck, not kept) gave the split listed in the following
table against the model's terms. The split was not run again on the re-sized design.

| Part | tt, model / ngspice | ff_hot, model / ngspice |
|---|---|---|
| bias core (2 I_ref and three loop branches) | 11.81 / 10.88 uA | 10.84 / 10.70 uA |
| ring stages and tap buffer (five nodes and 75 fC a period) | 6.73 / 7.01 uA | 6.85 / 10.23 uA |
| clock gate, driver and load | 3.43 / 3.28 uA | 3.22 / 3.21 uA |

The whole error at ff, 125 C lies in the ring. Of its 10.23 uA the tap buffer draws 3.55 uA
against 1.66 uA at tt, and the five stages 6.68 against 5.35 uA, at a lower frequency. At ff and
125 C the thresholds are lowest, so on each slow edge of a starved node both devices of the next
stage and of the tap buffer's first gate conduct for longer, and that crowbar charge is not in the
fixed 75 fC. The bias_ok crowbar of the earlier bias core is gone (the bias core draws 10.70 uA
against 10.84 predicted). At tt and ss_cold the model counts three loop branches where the bias_ok
copy carries only its sink, so it runs 0.9 uA high there.

The 20 MHz target (`designs/wakeup_20mhz.toml`, with a start-up of 2 us, because 18 periods at
its slowest corner take longer than 1 us) is met with 4.27 uA a stage, a 1.32/0.4 inverter nmos, a
3.04 um plate, units 0.8 um by 3 um and 0.8 um by 1 um in the plan of the 40 MHz design and the
same driver. Its rounds settled in two, on measured sensitivities of 0.607 and 0.490 and -0.72 and
-0.47 per V. It predicts a spread of 2.17 % (the first round's sizes, made on the stage model, gave
2.25 % on their measured sensitivities) and 19.60 uA at tt and 1.2 V, and the sized schematic draws
17.01 nA. Its comparison is listed in the following table.

| Corner | 1.08 V | 1.2 V | 1.32 V | Drift | Supply at 1.2 V | Edge | Worst error |
|---|---|---|---|---|---|---|---|
| tt | 20.47 / 20.85 | 19.99 / 20.31 | 19.41 / 19.73 | -2.9 / -2.9 % | 19.6 / 20.3 uA | 0.373 / 0.363 ns | -3.3 % |
| ss_cold | 18.98 / 19.51 | 19.31 / 19.75 | 19.06 / 19.46 | -1.7 / -1.5 % | 19.1 / 18.3 uA | 0.457 / 0.446 ns | +4.5 % |
| ss_hot | 16.67 / 17.30 | 16.41 / 16.91 | 16.04 / 16.48 | -2.3 / -2.5 % | 16.5 / 17.5 uA | 0.497 / 0.484 ns | -6.1 % |
| ff_cold | 24.07 / 24.25 | 23.29 / 23.51 | 22.58 / 22.81 | +3.3 / +3.1 % | 22.6 / 23.5 uA | 0.299 / 0.290 ns | -3.6 % |
| ff_hot | 18.77 / 19.16 | 18.36 / 18.71 | 18.00 / 18.34 | +2.2 / +2.4 % | 18.4 / 23.1 uA | 0.342 / 0.332 ns | -20.3 % |
| sf | 20.69 / 21.04 | 20.15 / 20.46 | 19.54 / 19.86 | -3.0 / -2.9 % | 20.0 / 20.6 uA | 0.411 / 0.403 ns | -2.7 % |
| fs | 20.25 / 20.66 | 19.83 / 20.18 | 19.30 / 19.63 | -2.7 / -2.7 % | 19.2 / 19.9 uA | 0.412 / 0.402 ns | -3.7 % |

Every frequency lies within 3.6 % of ngspice (ss_hot at 1.08 V) and every drift within 0.2 points.
At 20 MHz the ring's crowbar at ff, 125 C weighs more, because the larger plate makes each edge
slower, and the supply there is predicted 18.4 against 23.1 uA (-20.3 %), over the aim.

The tables above were made by `titrate size-check designs/wakeup_40mhz.sized.toml` and
`titrate size-check designs/wakeup_20mhz.sized.toml` after `titrate size` of each target, on the
device tables of five lengths and the stage tables of two plans. The sizes that they simulated are
the sizes of the files now committed. Each size check took 4 to 6 minutes on 4 workers.

## 5 Mismatch model

`titrate.mismatch` predicts the spread of the ring frequency at one corner and supply, the sigma
over the mean of the frequency over mismatch samples. It sums the independent errors of the
groups of devices that set the starving currents, each a sigma times the weight with which it
moves ln f. `titrate mismatch-check SIZED` compares the prediction with fixed-seed mismatch
samples of the schematic.

### Coefficients

The coefficients are read from the kit's mismatch libraries on every run and are never written
into the code. A missing library, a missing or repeated parameter and a line that cannot be read
are refused with the file's and the parameter's name. The MOS model is also checked for the law
by which it draws each parameter, so that a kit that scales a draw another way is refused rather
than misread. The installed kit gives the values in the following table.

| Device | Draw | Coefficient | Scaling |
|---|---|---|---|
| sg13_lv_nmos | threshold (delvto) | 3.9 mV um | 1 / sqrt(W L) |
| sg13_lv_nmos | current factor (factuo) | 0.5 % um | 1 / sqrt(W L) |
| sg13_lv_pmos | threshold (delvto) | 2.2 mV um | 1 / sqrt(W L) |
| sg13_lv_pmos | current factor (factuo) | 0.33 % um | 1 / sqrt(W L) |
| both MOS types | width and length (w, l) | 4 nm and 2 nm | each instance |
| rppd | sheet resistance | 1.5 % um | 1 / sqrt(W L) |
| rppd | width and length | 0.01 um^1.5 each | 1 / sqrt(L) and 1 / sqrt(W) |
| cap_cmim | capacitance | 1 % um | 1 / sqrt(W L) |

The relative current error of n parallel unit devices of width W and length L is

    sigma^2 = [(gm/ID)^2 sigma_VT^2 + sigma_beta^2 + (sigma_W / W)^2 + (sigma_L / L)^2] / n

with sigma_VT and sigma_beta the coefficients over sqrt(W L). A raised threshold lowers the
current at a fixed gate voltage, and a wider or shorter device raises it. The model leaves out
velocity saturation, which lowers the current-factor term of short devices, the draws' effect on
the device capacitances and the offset between drawn and effective width.

The gm/ID of each device is read from the device tables at its operating point. The reference
diode and the starving nmos sit at the diode's gate voltage with VDS equal to VGS, the nmos
mirror input at the pmos diode's level, the pmos diode and the starving pmos at the pmos diode's
gate voltage, and the loop devices at the loop current. The split of the reference current
between R_bias and the loop follows the bias model of section 2, at the rppd sheet resistance
that carries the given current. More units of one size at the same current lower the current of
each unit and raise its gm/ID, so the spread falls by less than the square root of the number
of units. With the stage model's sensitivity the model gives 1.92 % for one 1.59 um by 3 um nmos
and 3.18 um by 2 um pmos unit a mirror device and 1.78 % for two.

### Weights

A group's weight is the change of ln f for a relative error of one in the group's current. The
sensitivities s_n and s_p are d ln f / d ln I of all five starving nmos and all five starving
pmos together. An error of the reference diode moves its gate by the error over gm/ID, and
R_bias takes back the part 1 / (1 + G) of it, where G is the diode's gm times R_bias. The
threshold-referenced loop passes the errors of its own devices with the gain
a = 1 / (gm/ID V_GS1 - 1) of the loop device. The weights are listed in the following table,
with k = G / (1 + G), r the ratio of a driven device's gm/ID to its mirror input's,
B = s_n r_n + s_p r_p r_m and l the loop's share of the reference current.

| Group | Devices | Weight |
|---|---|---|
| reference diode | xdn | k B |
| nmos mirror input | xmm | s_p r_p r_m |
| pmos diode | xdp | s_p r_p |
| starving nmos | xmns of the five stages | s_n / sqrt(5) |
| starving pmos | xmps of the five stages | s_p / sqrt(5) |
| loop pmos | xm3, xm4 | k B l sqrt((1 + a)^2 + a^2) |
| summing pmos | xm5 | k B l |
| loop device | xm1 | k B l a |
| bias resistor | R_bias | k B (1 - l) |
| loop resistor | R_vt | k B l (1 + a) |
| timing capacitors | the five plates | (C_mim / C_node) / sqrt(5) |
| inverter nmos, inverter pmos | xmni, xmpi of the five stages | s_inv / sqrt(5), per V of threshold |

The starving devices of one stage move one edge of ten and each plate the two edges of its own
node, so five independent stages give the factor 1 / sqrt(5). An inverter device's error is
taken as a threshold error alone. The rppd and cap_cmim draws enter as groups. Together they
hold 0.04 % of the predicted variance of the present design and 0.3 % of the unit design's
below, so they stay in because they cost nothing to carry. The other devices (reset, enable,
logic, follower, start-up, bias_ok, tap buffer and clock gate) are left out, and drawn alone
they moved the present design by 0.04 %.

The stage model of section 2 takes each edge as its node charge over its own current. It gives
s_n = I_p / (I_n + I_p) and s_p = I_n / (I_n + I_p), 0.5 each for equal currents, and has no
term for the inverter devices. `mismatch.sensitivity_runs` measures all four sensitivities in
eight runs of the macro at the corner and supply: one nominal, one with every starving nmos or
every starving pmos gate driven harder by a source in series with it (2 % of current at the
table's gm/ID), one with every inverter nmos or pmos gate driven 10 mV harder, and one with each
of the reference diode, the nmos mirror input and the pmos diode 2 % wider. The starving devices
are stepped at the gate rather than by width, because a width step reads the sensitivity too
high where a starving device leaves saturation during its edge. A first form of the runs with
width steps gave 0.88 for s_n of the unit design below, against 0.82 by the gate. The bias
groups' width runs check the weights of the chain, and the sizer's rounds leave them out and make
five runs. A stronger inverter device slowed the ring in every design. The figures are listed in
the following table, for the designs of the comparison below.

| Figure | Present design | Two units a device | Sized 40 MHz design |
|---|---|---|---|
| ring frequency at tt and 1.2 V | 39.69 MHz | 57.77 MHz | 38.82 MHz |
| s_n, stage model / ngspice | 0.500 / 0.576 | 0.500 / 0.820 | 0.500 / 0.607 |
| s_p, stage model / ngspice | 0.500 / 0.456 | 0.500 / 0.520 | 0.500 / 0.496 |
| inverter nmos gates, ngspice | -0.69 per V | -1.97 per V | -0.68 per V |
| inverter pmos gates, ngspice | -0.39 per V | -1.17 per V | -0.41 per V |
| weight of the reference diode, predicted / width run | -0.922 / -0.888 | -1.231 / -1.235 | -0.992 / -0.948 |
| weight of the nmos mirror input, predicted / width run | +0.451 / +0.443 | +0.505 / +0.557 | +0.490 / +0.486 |
| weight of the pmos diode, predicted / width run | -0.456 / -0.453 | -0.520 / -0.564 | -0.496 / -0.485 |

Every weight lies within 10 % of its width run, with its sign. `mismatch.predict` takes the
stage model's sensitivity when it is given none. That serves the present design but reads low
for the unit design (1.78 against 2.60 % sampled) and for the sized design (2.01 against 2.21 %),
so the sizer's spread row stands on the sensitivities of the sized design's own runs (section 3).

### Comparison with samples

`titrate mismatch-check SIZED` makes the sensitivity runs and 100 mismatch samples (seeds 1 to
100) of the macro at tt and the target's typical supply, with the kit's `mos_tt_mismatch`,
`res_typ_mismatch` and `cap_typ_mismatch` sections and the design's wiring on each stage
output and route on each internal node, as `titrate size-check` lumps them. The macro runs with
its gate closed, as in the drift bench, and the frequency is read on `clk_ring` over eight
periods. The frequency is set by the bias core and the ring alone, so
the controller of the run bench is left out. A sample takes 12 s of one core at a 100 ps step,
half the time at 50 ps, and the 100 ps step moved a sample's frequency by 25 ppm (one seed at
both steps, in a scratch run whose script was not kept). `--group-samples N` adds N samples of
each group drawn alone, with the kit's `mm_ok=0` on every other device, and `--bench run` takes
the samples from the run bench instead. The command fails when the prediction with the measured
sensitivities lies outside the samples' 90 % interval, the chi-square interval of sigma over
mean.

The present design is the sized 40 MHz design before the unit banks, one unit a mirror device.
The unit design is the same design with two 1.59 um by 3 um nmos units and two 3.18 um by 2 um
pmos units for each mirror device, not re-centred. The sized 40 MHz design is the committed
`designs/wakeup_40mhz.sized.toml`, sized on its measured sensitivities. They gave the figures in
the following table.

| Figure | Present design | Two units a device | Sized 40 MHz design |
|---|---|---|---|
| sample mean | 39.664 MHz | 57.970 MHz | 38.917 MHz |
| sample sigma | 2.019 MHz | 1.509 MHz | 0.860 MHz |
| sigma over mean | 5.09 % | 2.60 % | 2.21 % |
| 90 % interval | 4.56 to 5.77 % | 2.33 to 2.95 % | 1.98 to 2.50 % |
| predicted, stage model's sensitivity | 5.06 % | 1.78 % | 2.01 % |
| predicted, ngspice's sensitivities | 5.12 % | 2.41 % | 2.18 % |

The prediction with the measured sensitivities lies inside every interval. The sized design's
samples gave 2.21 %, 0.01 points over the 2.2 % that the spread row holds for the prediction and
well inside the 3 % stretch row. The same command on the 40 MHz design before the re-size (0.75 um
units at 4 uA, sized on the stage model) gave 2.30 % (90 % interval 2.07 to 2.61 %) against 2.10 %
on the stage model's sensitivity and 2.27 % on the measured ones, which is why the spread row now
stands on the measured sensitivities. The sign-off run's spread row gave 5.45 % over its 40
samples of the run bench for the present design, on the schematic without the stage wiring. The
run bench's own 100 samples were not run.

The mirror banks moved the starving units and the reference devices into two bank cells and
added two dummy units to each, without changing the circuit. Runs without mismatch gave the same
figures as before to the last printed digit (the sensitivity runs, 38.82095 MHz at tt, and the
predictions of 2.01 and 2.18 %). The samples moved, because ngspice draws each device's
mismatch in instance order and the banks changed that order: 40 samples of the sized design
(seeds 1 to 40, the macro with its gate closed) gave 38.919 MHz and 2.20 % (90 % interval 1.86
to 2.71 %) before the banks and 38.969 MHz and 2.33 % (1.97 to 2.88 %) after, both intervals
holding the 2.18 % prediction.

Each group of the present design drawn alone gave the figures in the following table, against
its part of the prediction with the measured sensitivities.

| Group | Predicted | Sampled, 40 samples | 90 % interval |
|---|---|---|---|
| reference diode | 4.34 % | 3.80 % | 3.21 to 4.68 % |
| nmos mirror input | 2.10 % | 1.88 % | 1.59 to 2.32 % |
| pmos diode | 0.66 % | 0.60 % | 0.50 to 0.74 % |
| starving nmos | 1.21 % | 1.16 % | 0.98 to 1.43 % |
| starving pmos | 0.29 % | 0.28 % | 0.24 to 0.35 % |
| loop pmos | 0.71 % | 0.64 % | 0.55 to 0.79 % |
| summing pmos | 0.54 % | 0.49 % | 0.41 to 0.60 % |
| loop device | 0.31 % | 0.26 % | 0.22 to 0.32 % |
| bias resistor | 0.08 % | 0.08 % | 0.06 to 0.09 % |
| loop resistor | 0.05 % | 0.05 % | 0.04 to 0.06 % |
| timing capacitors | 0.05 % | 0.05 % | 0.04 to 0.06 % |
| inverter nmos | 0.21 % | 0.22 % | 0.18 to 0.27 % |
| inverter pmos | 0.08 % | 0.16 % | 0.13 to 0.20 % |
| other devices | 0 | 0.04 % | 0.04 to 0.05 % |

Every group but the inverter pmos lies inside its interval, most of them above the sampled
figure by up to 19 %, while the predicted sum matches the samples of the whole design. The
sampled groups add up to 4.54 %, just under the whole design's interval. The inverter pmos
reads half its sampled figure. Its current-factor and length draws, which the model
leaves out for the inverters, are large for a 0.13 um device (1.5 % from the length draw alone),
and the group holds 0.1 % of the sampled variance.

The reference diode, the nmos mirror input and the pmos diode hold 90 % of the predicted
variance of the present design, the starving devices 6 % and the loop and resistors 3.5 %. In
the unit design they hold 64 %, 5 % and 23 %, and the inverters 7 %. There the loop's devices
alone (pmos of 4.8 um by 1 um, loop device of 1 um by 2 um) give 1.16 % of the 2.41 %. In the
sized design they hold 73 %, 6 % and 19 %, and the inverters 1.4 %, and the loop's devices
(pmos of 5.19 um by 1 um, loop device of 1.08 um by 2 um) give 0.96 % of the 2.18 %.

The figures of the present design were made by `titrate mismatch-check
tests/cases/mismatch_present_40mhz.toml --group-samples 40`, those of the unit design by
`titrate mismatch-check tests/cases/mismatch_units_40mhz.toml`, and those of the sized design by
`titrate mismatch-check designs/wakeup_40mhz.sized.toml` (5 minutes 53 s on 4 workers), and its
groups' shares were printed by `mismatch.spread_table` of the committed file's prediction in a
scratch script. The first case keeps the sizes
of the sized 40 MHz design before the unit banks. The same samples and groups were first run on
that design file and gave the same figures, with the inverters then counted among the other
devices (0.27 % together).

## 6 Reach above 40 MHz

Before the units, the sizer found no design above 50.7 MHz, bound by sleep and headroom. With the
units it meets 60 MHz (the case field_frequency_60mhz) with 4.661 uA a stage, a 0.64/0.4 inverter
nmos, a 1.38 um plate and units 0.875 um by 3 um and 0.875 um by 1 um, settled in two rounds on
measured sensitivities of 0.627 and 0.498 and -0.90 and -0.52 per V. It predicts a spread of
2.14 %, drifts of 4.95 % at ff_cold and 4.82 % at ss_cold, 27.44 uA at tt and 1.2 V, and draws
14.26 nA on the sized schematic. The units' internal nodes share charge with the outputs, so the
device charge per um of inverter nmos is lower (at tt, 1.2 V and 6.9 uA per um, 9.44 fF per um
with units 3 and 1 um long against 11.88 fF per um in the earlier stage tables of single devices
1 um long), and a faster ring needs less inverter width, which was what drew the sleep current and
set the inverter's share of the headroom. The 60 MHz
design's comparison with ngspice (`titrate size` of the case and `titrate size-check` of its sized
file, both written to a scratch folder, not committed) is listed in the following table.

| Corner | 1.08 V | 1.2 V | 1.32 V | Drift | Supply at 1.2 V | Edge | Worst error |
|---|---|---|---|---|---|---|---|
| tt | 61.24 / 58.90 | 59.99 / 56.95 | 57.51 / 54.55 | -4.1 / -4.2 % | 27.4 / 26.5 uA | 0.373 / 0.363 ns | +5.4 % |
| ss_cold | 54.01 / 54.38 | 56.75 / 56.17 | 56.65 / 55.47 | -4.8 / -3.2 % | 26.4 / 24.0 uA | 0.457 / 0.447 ns | +9.9 % |
| ss_hot | 49.38 / 50.62 | 49.75 / 49.32 | 48.60 / 47.51 | -2.3 / -3.7 % | 22.9 / 23.0 uA | 0.497 / 0.481 ns | -2.5 % |
| ff_cold | 71.63 / 66.10 | 68.45 / 63.21 | 65.06 / 60.35 | -5.0 / +4.6 % | 31.7 / 30.4 uA | 0.299 / 0.292 ns | +8.4 % |
| ff_hot | 56.74 / 52.65 | 54.40 / 50.58 | 52.33 / 48.84 | +4.3 / +4.1 % | 25.7 / 29.4 uA | 0.342 / 0.332 ns | -12.7 % |
| sf | 62.20 / 59.81 | 60.78 / 57.67 | 58.10 / 55.12 | -4.4 / -4.4 % | 28.0 / 26.9 uA | 0.411 / 0.403 ns | +5.4 % |
| fs | 60.05 / 57.84 | 59.11 / 56.18 | 56.92 / 54.02 | -3.7 / -3.9 % | 26.9 / 26.0 uA | 0.412 / 0.402 ns | +5.4 % |

Every figure lies within the 15 % aim, the worst error being the supply current at ff, 125 C
(-12.7 %). The simulated ring runs 56.95 MHz at tt and 1.2 V, 5.1 % under the prediction and inside
the 54 to 66 MHz of a 60 MHz target's typical window, the corners span 47.51 to 66.10 MHz, the
worst simulated drift is 4.6 % (ff_cold, where the model gives -5.0 % and ngspice +4.6 %) and the
least simulated headroom at 1.08 V is 88 mV.

The 80 MHz target is not met. `titrate size designs/wakeup_80mhz.toml` stops with "78.7 MHz is the
nearest typical frequency, bound by density high (10 uA/um against 10 uA/um), bias width (10 um
against 10 um)". At 80 MHz the plate sits at its least (1.2 um) and the 3.2 fF of output wiring
and the route stay, so the stage current per um of inverter nmos reaches 10 uA per um, the top of
the stage tables, and the bias core, scaled with the reference current, reaches loop and summing
pmos of 10 um at 8.3 uA, the widest device of the device tables. The refusal comes in the first
round, on the stage model, and `titrate size` gave the same words after the change to measured
sensitivities. Design changes within the plan were tried before that change, each in a scratch
script that changed the sizer as listed and ran its optimiser on the 80 MHz target (not kept), so
their spreads are those of the stage model. Their outcomes are listed in the following table.

| Attempt | Change | Outcome |
|---|---|---|
| 1 | the plate's lower bound at 1.14 um, the kit's least MIM width (MIM.a) | 79.7 MHz, bound by density high and bias width |
| 2 | bias devices wider than 10 um drawn as fingers of at most 10 um, read at 10 um a finger | 76.0 MHz, bound by drift at ss_cold and supply (80 uA against 80 uA) |
| 3 | stage tables of the 2 and 1 um plan extended to 16 uA per um (63 more runs, each fit with one wavefront) | 79.4 MHz, bound by drift at ss_cold and bias width |
| 1 to 3 together | | 80 MHz met with 8.31 uA, a 1.035/0.4 inverter nmos, the 1.14 um plate and units 2 and 1 um long; 54.9 uA at most, a spread of 1.93 %, drift at ss_cold 4.95 % |

Attempt 2 ends below the sizer as it stands, although it only lifts a row, so the optimiser's
reach there is a local optimum and the figure is a lower bound of what attempt 2 allows. No single
change meets 80 MHz. Together they meet it in the model alone: the combination needs a bias core
template that draws its wide pmos as fingers, stage tables to 16 uA per um and the lower plate
bound, none of which is in the package, and no ngspice run checked it. The 80 MHz target stays a
miss with 78.7 MHz.

## 7 Misses

Each miss below stays in signoff/pending.

| Row | Figure |
|---|---|
| titrate:sizer:40mhz | supply at ff_hot predicted 21.8 against 25.7 uA (-15.3 %), over the 15 % aim; every frequency within 5.7 % |
| titrate:sizer:20mhz | supply at ff_hot predicted 18.4 against 23.1 uA (-20.3 %), over the 15 % aim; every frequency within 3.6 % |
| titrate:sizer:80mhz | no design, 78.7 MHz at most, bound by the stage tables' density range and the bias core's 10 um width; three changes together met 80 MHz in the model alone |
| titrate:miss:stage_fall_faster_than_charge_estimate | with two 0.81 um by 3 um starving nmos units the stage falls 35 % faster than C_node * VDD/2 / I_starve on the schematic and 27 to 29 % on the extracted cell; the rises, of the extracted low-reset stage too, lie within the test's 25 % |

## 8 Runs not made

The comparisons run on the schematic with the wiring and the route lumped, and without mismatch.
The stage tables and device charges are taken at the kit's default pre_layout=1, not at the
pre_layout=0 that the read-back of extracted wiring needs (architecture, section 3.4). The sized
design's start-up row is modelled, and the run bench of the sign-off run measures it on the
schematic with the controller. The gain row is checked once after the optimiser, not inside it.
The combination of the 80 MHz attempts was not run on ngspice. The fields' cases are sized by the
tests on the committed design's sensitivities, not on their own, and of them only the 30 MHz case
runs on ngspice, once at tt and the typical supply. Of the targets, the 20, 40 and 60 MHz designs
ran through `titrate size-check`, and the 40 MHz design alone through `titrate mismatch-check`. The
loop devices and bias units beyond the plans were not tried for the spread, because the plan of
3 and 1 um units holds it on the measured sensitivities. The fault halve_starving_nmos was not run
on the re-sized design here; its patch was written again from the re-sized file.
