# Layout of the wake-up clock

## 1 Design

The cell layouts are drawn by `titrate layout DESIGN build/gds` from the sized design, with the
kit's SG13_dev PCells for every device and plain shapes for the wiring. The code is the package
`titrate/layout`, in three layers that each import only from the layers below, as listed in the
following table. A test reads the imports of every module and fails on one that runs back up or
on a module of no layer, and a second test holds every function of a cell module and of the
channel router to 50 lines.

| Layer | Module | Contents |
|---|---|---|
| 0 | `primitives` | canvas, PCell placement, rails, taps, vias, tracks, the guard ring and the resistor pair |
| 0 | `stage_frame` | the rows, inverter, input, np and nn pins and timing capacitor that the three stage cells share, built on `primitives` |
| 0 | `channel` | logic rows routed through a Metal2 channel, built on `primitives` |
| 0 | `floorplan` | the ring's unit order and the stage columns that both banks and the stage row share |
| 1 | `cells/ring_stage`, `cells/nand_stage`, `cells/bank`, `cells/tap_buffer`, `cells/clock_gate`, `cells/bias_core` | one cell each |
| 2 | `ring`, `block` | the ring assembled from its cells, the list of cells written to GDS, and `titrate picture` |

The cells that sign-off judges are ring_stage, ring_stage_high, ring_nand_stage, nmos_bank,
pmos_bank, ring, tap_buffer, clock_gate and bias_core, each through drc, lvs and pex. The block
`wakeup_clock` has no layout yet, and its rows stay in signoff/pending.

## 2 Bias core

### 2.1 Floorplan

The bias core is one logic channel over a resistor array, both inside one guard ring, as shown
in the following picture. The picture is not committed; `make pictures` writes it from the built
GDS with the kit's layer colours.

![bias core](../build/pictures/bias_core.png)

The channel holds a pmos row under the vdd rail and an nmos row over the vss rail, one gate line
a column, with Metal2 tracks between the rows. Its columns run from left to right in three
groups: the enable inverter and the sleep pulls, the threshold-referenced loop and its start-up
device, and the comparator with the bias_ok logic. The reference diode, the nmos-to-pmos mirror
and the pmos diode are units of the ring's mirror banks (section 3). The comparator node ok
carries the difference of two small currents, so its source, its pull-down, the inverter that it
drives and its 28 um sink sit side by side, which keeps its Metal2 track to 4.7 um, and the
source sits next to the loop, which keeps pg short too. The channel router keeps y off the
tracks beside pg and bias_en, and pg off those beside bias_en and en_b, where their spans
overlap (section 5).

R_bias and R_vt are equal rppd resistors of 0.5 um by 497.2 um, each drawn as six segments of
82.865 um. Their segments are interleaved row by row in one array under the vss rail, R_bias on
the even rows and R_vt on the odd ones, with a dummy segment at the top and the bottom, at a row
pitch of 0.68 um. Metal2 jumpers beside the heads join each resistor's segments, and both ends of
each resistor sit at the left heads, where Metal3 risers take rt, vbn and x up to their tracks.
The far end of R_vt and both dummies are tied to the guard ring by Metal1.

The 5 um by 5 um loop capacitor sits over the resistor bodies. Its bottom plate is tied to the
ring's vss through a Metal5 strap, and its top plate reaches the y track through TopMetal1 and a
Metal3 riser placed just past the last device on y, so that the y track stays short.

The guard ring is a 0.78 um ring of Activ with pSD, contacted every 0.36 um and covered by
Metal1, 1 um clear of everything inside it, and the vss rail runs out to it on both sides. The
cell measures 93.5 um by 29.0 um, and the area that sign-off reports (bias_core.area_um2) is
2712.7 um2, in the run `signoff run signoff/wakeup_clock.toml -j 4` of the layout of this
commit.

### 2.2 Ports

The ports are labelled on the metal that carries them, as listed in the following table.

| Port | Metal | Function |
|---|---|---|
| vbn, vbp | Metal2 | bias voltages of the starving nmos and pmos devices |
| bias_en | Metal2 | enable input |
| bias_ok | Metal2 | high once the loop carries its current |
| vdd, vss | Metal1 | supply rails, vss also on the guard ring |

## 3 Ring

### 3.1 Floorplan

The ring is drawn as a column of three rows inside its own guard ring: the pmos bank on top, the
row of five stage cells, and the nmos bank at the bottom, so that each stage sits between its two
starving devices. The tap buffer and the ring_en inverter sit right of the ring, outside it, on
the stage row's rails. `make pictures` writes the picture below from the built GDS.

![ring](../build/pictures/ring.png)

Every device of a bank is a unit of the one size that the sizer chose for its type, 0.81 um by
3 um for the nmos units and 0.81 um by 1 um for the pmos units, with two units for each stage.
Each bank is a single row, in the order listed in the following table, with the stage centres
shared by both banks at a pitch of 8.4 um. Five stages cannot split evenly about the reference
units, so stages 1 and 2 lie left of them and stages 3 to 5 right.

| Bank | Unit order, left to right |
|---|---|
| nmos_bank | dummy, stage 1 (2), stage 2 (2), xmm0, xdn0, xdn1, xmm1, stage 3 (2), stage 4 (2), stage 5 (2), dummy |
| pmos_bank | dummy, stage 1 (2), stage 2 (2), xdp0, xdp1, stage 3 (2), stage 4 (2), stage 5 (2), dummy |

A dummy's gate, source and drain sit on its bank's off rail (vss in the nmos bank, vdd in the
pmos bank). The gates of each bank run on one Metal1 line to vbn or vbp, and each stage's drains
join on Metal2 and rise to the stage row at the stage's centre as its port nn1 to nn5 or np1 to
np5.

The stage cells hold the inverter or NAND pair, the reset device, the np hold of the low-reset
stage and the timing capacitor, 5.56 um by 7.53 um each, with np and nn on Metal2 pins over and
under the inverter's sources. Each stage is placed with its nn pin straight over its units, and
a Metal3 drop joins each bank port to its stage pin. The route from the units' active to the
stage pin, read back from the sized design's GDS by the function of the route test, is 4.43 um
for every nn and 3.32 um for every np, under the 5 um of the floorplan. The test itself runs on
the starting sizes, with 4.43 and 4.07 um, and fails a route stretched by moving the stage row. The stage row's vss rail sits 0.4 um over the
nmos bank's, with Metal1 across the split, so that the two rows of ptaps keep their spacing.

The stages pass the clock from output to input on Metal2 at the in and out track, and the fifth
output returns to the first input on a Metal4 line over the row, which also reaches the tap
buffer. ring_en and ring_en_b run on two more Metal4 lines to the stages' reset and enable pins,
each reached by a Metal3 riser beside its stage. vbp joins the nmos mirror input to the pmos
diode through the empty reference slot of the stage row, where no clock net runs beside it, and
vbn leaves the nmos bank at its bottom edge. The column measures 70.2 um by 18.0 um with its
ring, and the ring cell 86.1 um by 18.0 um.

### 3.2 Ports

The ring's ports are listed in the following table.

| Port | Metal | Function |
|---|---|---|
| vbn, vbp | Metal2 | bias voltages, at the nmos bank's reference units |
| ring_en | Metal2 | enable, at the tap buffer |
| clk_ring | Metal2 | the tap buffer's output |
| vdd, vss | Metal1 | the pmos bank's and the nmos bank's rails |

The column of banks and stages is a layout cell of its own, ring_column, which the schematic does
not have, and so is the ring_en inverter, ring_enable. LVS compares the ring flat, 66 devices, and
the guard-ring rule judges ring_column.

### 3.3 Extracted ring against its schematic

The macro is run with its schematic ring and with the R-C extracted ring in the following table,
made by `python -m titrate.ring_compare build/extracted/ring.spice --workers 6 --markdown` on the
layout of this commit, with the extracted ring written by `signoff extract` from a configuration
that lists the ring alone. Both sides keep the schematic bias core and clock gate. Frequency and
supply current come from the run bench at 1.2 V, and the drift from the drift bench at each corner
of the drift row, whose limit is 8 %.

| Corner | Figure | Schematic | Extracted | Change | Change (%) |
|--------|--------|-----------|-----------|--------|------------|
| tt | freq_mhz (MHz) | 46.6401 | 36.9879 | -9.6522 | -20.70 |
| tt | supply_ua (uA) | 23.675 | 22.971 | -0.704 | -2.97 |
| ss_cold | freq_mhz (MHz) | 44.2185 | 34.8539 | -9.3646 | -21.18 |
| ss_cold | supply_ua (uA) | 21.189 | 20.362 | -0.826 | -3.90 |
| ff_hot | freq_mhz (MHz) | 43.3588 | 34.4992 | -8.8596 | -20.43 |
| ff_hot | supply_ua (uA) | 26.805 | 26.650 | -0.155 | -0.58 |
| tt | drift_pct (%) | 3.471 | 2.853 | -0.618 | -17.81 |
| ss_cold | drift_pct (%) | 3.408 | 4.643 | +1.235 | +36.24 |
| ss_hot | drift_pct (%) | 2.861 | 2.163 | -0.698 | -24.40 |
| ff_cold | drift_pct (%) | 3.866 | 3.498 | -0.368 | -9.52 |
| ff_hot | drift_pct (%) | 3.421 | 2.974 | -0.447 | -13.05 |
| sf | drift_pct (%) | 3.616 | 3.018 | -0.599 | -16.56 |
| fs | drift_pct (%) | 3.198 | 2.577 | -0.621 | -19.42 |

The extracted capacitance on each ring net is given in the following table. Each sum holds every
extracted capacitor with a terminal on a piece of the net. Terminals counts the device pins that the
net reaches, which agree with the schematic.

| Net | Found by | Pieces | Capacitors | Terminals | To vdd and vss (fF) | To other nets (fF) | Total (fF) |
|-----|----------|--------|------------|-----------|---------------------|--------------------|------------|
| n1 | label | 7 | 43 | 6 | 2.184 | 2.103 | 4.287 |
| n2 | label | 7 | 47 | 6 | 3.265 | 2.631 | 5.896 |
| n3 | label | 7 | 43 | 6 | 2.208 | 2.253 | 4.461 |
| n4 | label | 7 | 40 | 6 | 2.095 | 2.444 | 4.539 |
| n5 | label | 8 | 74 | 8 | 7.094 | 5.125 | 12.219 |
| nn1 | label | 6 | 36 | 4 | 1.210 | 0.769 | 1.979 |
| nn2 | label | 4 | 38 | 3 | 1.170 | 0.678 | 1.848 |
| nn3 | label | 4 | 33 | 3 | 1.191 | 0.662 | 1.852 |
| nn4 | label | 4 | 34 | 3 | 1.178 | 0.679 | 1.857 |
| nn5 | label | 4 | 28 | 3 | 1.249 | 0.602 | 1.851 |
| np1 | label | 4 | 30 | 3 | 0.941 | 0.747 | 1.688 |
| np2 | label | 6 | 36 | 4 | 1.312 | 1.463 | 2.775 |
| np3 | label | 4 | 32 | 3 | 0.948 | 0.799 | 1.746 |
| np4 | label | 6 | 42 | 4 | 1.261 | 1.499 | 2.760 |
| np5 | label | 4 | 29 | 3 | 1.043 | 0.737 | 1.780 |

The extracted ring runs 20 to 21 % slower than its schematic at the three corners, 36.99 MHz at
tt against the typical window of 36 to 44 MHz, because the sizing counts 3.2 fF of wiring on each
stage output and 0.424 fF on each internal node, while the layout carries 4.3 to 5.9 fF on n1 to
n4, 12.2 fF on n5, and 1.7 to 2.8 fF on the internal nodes. n5 is the longest net, from the fifth
stage back over the row to the first and on to the tap buffer. Its Metal4 return first ran beside
the ring_en line, 17.0 fF in all with 8.9 fF of it to ring_en, and 35.32 MHz at tt; it now runs
low over the nmos devices. The drift stays under the row's 8 % at every corner on both sides. The
run took 3 min 12 s of wall time on six cores, 15.7 core-minutes.

## 4 Layout rules

### 4.1 Guard ring

`python -m titrate.rules guard-ring GDS... [--cell CELL]` is the project's own rule, run by
`make rules` inside `make test` on the bias core and on the ring's column (ring_column). It finds
every device of the cell (a gate of GatPoly over Activ, an rppd body on PolyRes and a MIM plate)
and the ring pieces (Activ and pSD under Metal1, outside NWell and GatPoly). A cell passes when
every device lies inside the hole of one closed ring piece without touching that ring, every
point of the ring lies within 1.0 um of a contact, and the ring's Metal1 joins Metal1 that
carries a vss label. A device may lie over a tap strip inside the ring, as each stage's timing
capacitor lies over its vss rail. A missing layer, a missing or unreadable GDS and a cell with no
device fail. The rule's tests use small GDS cases written by the tests themselves: a closed ring,
a gap one grid step wide, a side with no contacts, a device just outside the ring, a capacitor
over a tap strip inside the ring and one reaching past the ring, a missing layer and a ring not
tied to vss. On the sized design it reports 45 devices inside one closed ring for the bias core
and 54 for the ring's column.

### 4.2 Shielding of the bias nets

`python -m titrate.rules shielding GDS...` is run by `make rules` on the ring. It joins the
metals through their vias into nets, names each net by the labels on it, and takes vbn and vbp
as the bias nets, every net that carries a stage's in or out, tap, clk_ring or clk_out as a clock
net, and the vss net as the shield. On each metal, a clock shape closer than 1.0 um to a bias
shape over a projected run longer than 5 um must have a vss shape in the space between them. The
rule reads "beside" as within 1.0 um, about one track pitch of the upper metals, and compares
shapes on the same metal only, so a clock net crossing a bias net on another metal is not
counted. A cell without a bias, clock or vss label cannot be judged and fails. Its tests cover
runs of 5 um and one grid step past it, separations of 0.99 and 1.01 um, a vss line between and
one beside the run, the command line, and a clock line planted 0.5 um beside the ring's vbp
riser, which fails, and passes with a vss line between. On the ring of the sized design it
reports no violation.

## 5 Extracted bias core against its schematic

`python -m titrate.bias_compare` runs the schematic and the R-C extracted netlist of the bias core
at tt, ss_cold and ff_hot at 1.2 V, each beside the schematic ring, whose nmos bank holds the
reference diode. I_ref is read through a copy of the reference diode whose drain is held at
v(vbn), the time to bias_ok from the rise of bias_en, and the loop's overshoot from a current
step of 1 % of the loop current into y, which is made a port of both netlists by rewriting their
`.subckt` lines. A test checks the copy's I_ref against the device current of the diode units on
the schematic at tt, where the two agree within 1 % (4.3441 and 4.3442 uA).

The extracted bias core is compared with its schematic at 1.2 V in the following table, made by
`python -m titrate.bias_compare build/netlist/bias_core.spice build/extracted/bias_core.spice
--workers 4 --markdown` on the layout of this commit, with the extracted netlist written by `signoff
extract` from a configuration that lists the bias core alone. Each of I_ref, the time from bias_en
to bias_ok and the overshoot of v(y) after a current step of 1 % of the loop current must lie within
5 % of the schematic figure. The loop current and the settled step of v(y) are reported only.

| Corner | Figure | Schematic | Extracted | Difference (%) | Result |
|--------|--------|-----------|-----------|----------------|--------|
| tt | i_ref (uA) | 4.3441 | 4.3286 | -0.36 | pass |
| tt | time_ok (ns) | 41.969 | 50.940 | +21.38 | fail |
| tt | overshoot (%) | 3.9113 | 2.8147 | -28.04 | fail |
| tt | loop_current (uA) | 1.3231 | 1.3175 | -0.43 | reported |
| tt | step_size (mV) | 1.1632 | 1.1616 | -0.14 | reported |
| ss_cold | i_ref (uA) | 4.0889 | 4.0750 | -0.34 | pass |
| ss_cold | time_ok (ns) | 48.020 | 57.578 | +19.90 | fail |
| ss_cold | overshoot (%) | 6.7082 | 5.1399 | -23.38 | fail |
| ss_cold | loop_current (uA) | 1.4871 | 1.4815 | -0.38 | reported |
| ss_cold | step_size (mV) | 0.9123 | 0.9112 | -0.12 | reported |
| ff_hot | i_ref (uA) | 4.4581 | 4.4416 | -0.37 | pass |
| ff_hot | time_ok (ns) | 33.918 | 42.662 | +25.78 | fail |
| ff_hot | overshoot (%) | 0.0000 | 0.0000 | -100.00 | fail |
| ff_hot | loop_current (uA) | 0.9598 | 0.9544 | -0.56 | reported |
| ff_hot | step_size (mV) | 1.8002 | 1.7977 | -0.14 | reported |

I_ref meets the 5 % aim at every corner. The time to bias_ok and the overshoot do not, and both
are listed in signoff/pending as misses. Five floorplans were run, with the results listed in the
following table as differences against the schematic, the time at the three corners and the
overshoot at tt and ss_cold.

| Floorplan | time_ok | overshoot |
|---|---|---|
| loop capacitor in the middle of the array, comparator at the right end | +42 to +63 % | -51 to -63 % |
| capacitor riser next to the loop | +38 to +61 % | -33 to -40 % |
| and the comparator's source, sink and pull-down side by side | +21 to +26 % | -35 to -43 % |
| and the reference units moved to the banks, which put y on the track beside pg | +31 to +35 % | -52 to -71 % |
| and y kept off the tracks beside pg and bias_en, pg off those beside bias_en and en_b, and the comparator's source next to the loop | +20 to +26 % | -23 to -28 % |

The time to bias_ok is set by small currents charging y, pg, ok, ok_d and ok_b, and every fF of
wiring on them adds to it. With every wiring capacitor of the last floorplan dropped from the
extracted netlist the time at tt is 37.45 ns, 11 % under the schematic, whose devices carry the
kit's estimated junctions, and dropping the capacitors of one net at a time shortened it by
4.2 ns (y), 4.0 ns (pg and ok_d), 3.9 ns (ok) and 2.8 ns (ok_b), so no single route holds the
difference. The overshoot is judged at 5 % of itself, about 0.2 points at tt, while y carries
about 9 fF of wiring beside a loop capacitor of 37.5 fF. At ff_hot neither netlist overshoots
(under 0.0001 %), which no relative aim can judge. Both figures lie far inside the
specification's ready row, which the macro meets on the schematic at 0.477 us at most.

## 6 Fault

short_bias_resistor (`tests/faults/short_bias_resistor.patch`) draws a Metal1 strap from the rt
end of R_bias, left past the risers and up to its vbn end. Its sign-off entry rebuilds the
layouts with `make layouts`, and the sign-off run of section 2.1 reports it caught by lvs, with
one rppd in the layout against two in the schematic and the net rt missing.

## 7 Runs not made

The block `wakeup_clock` is not drawn, so every row of the specification is still judged on the
schematic. The comparisons of sections 3.3 and 5 are not part of `make test`, because their
extracted runs take 50 to 140 s of one core each, and they were run once each on the layout of
this commit. No check reads the 20 um from an N+ area to a substrate tie or the wide-metal
spacing on these cells.
