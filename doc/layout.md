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
| 0 | `channel` | logic rows routed through a Metal2 channel, built on `primitives` |
| 1 | `cells/ring_stage`, `cells/tap_buffer`, `cells/clock_gate`, `cells/bias_core` | one cell each |
| 2 | `block` | the list of cells written to GDS, and `titrate picture` |

The cells that sign-off judges are ring_stage, ring_stage_high, tap_buffer, clock_gate and
bias_core, each through drc, lvs and pex. The block `wakeup_clock` and the ring have no layout
yet, and their rows stay in signoff/pending.

## 2 Bias core

### 2.1 Floorplan

The bias core is one logic channel over a resistor array, both inside one guard ring, as shown
in the following picture. The picture is not committed; `make pictures` writes it from the built
GDS with the kit's layer colours.

![bias core](../build/pictures/bias_core.png)

The channel holds a pmos row under the vdd rail and an nmos row over the vss rail, one gate line
a column, with Metal2 tracks between the rows. Its columns run from left to right in four groups:
the enable inverter and the sleep pulls, the threshold-referenced loop and its start-up device,
the comparator and the bias_ok logic, and the reference diode, the nmos-to-pmos mirror and the
pmos diode as unit devices. The comparator node ok carries the difference of two small currents,
so its source, its 28 um sink and its pull-down sit side by side, which keeps its Metal2 track
to 6.6 um.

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
cell measures 107.9 um by 28.4 um, and the area that sign-off reports (bias_core.area_um2) is
3068.7 um2, in the run `signoff run signoff/wakeup_clock.toml -j 6` of this commit.

### 2.2 Ports

The ports are labelled on the metal that carries them, as listed in the following table.

| Port | Metal | Function |
|---|---|---|
| vbn, vbp | Metal2 | bias voltages of the starving nmos and pmos devices |
| bias_en | Metal2 | enable input |
| bias_ok | Metal2 | high once the loop carries its current |
| vdd, vss | Metal1 | supply rails, vss also on the guard ring |

## 3 Guard-ring rule

`python -m titrate.rules guard-ring GDS...` is the project's own rule, run by `make rules` inside
`make test` on the bias core. It finds every device of the cell (a gate of GatPoly over Activ, an
rppd body on PolyRes and a MIM plate) and the ring pieces (Activ and pSD under Metal1, outside
NWell and GatPoly). A cell passes when every device lies inside the hole of one closed ring piece
without touching it, every point of that ring lies within 1.0 um of a contact, and the ring's
Metal1 joins Metal1 that carries a vss label. A missing layer, a missing or unreadable GDS and a
cell with no device fail. The rule's tests use small GDS cases written by the tests themselves: a
closed ring, a gap one grid step wide, a side with no contacts, a device just outside the ring, a
missing layer and a ring not tied to vss. On the bias core of the sized design it reports 51
devices inside one closed ring.

## 4 Extracted bias core against its schematic

`python -m titrate.bias_compare` runs the schematic and the R-C extracted netlist of the bias core
at tt, ss_cold and ff_hot at 1.2 V. I_ref is read through a copy of the reference diode whose
drain is held at v(vbn), the time to bias_ok from the rise of bias_en, and the loop's overshoot
from a current step of 1 % of the loop current into y, which is made a port of both netlists by
rewriting their `.subckt` lines. A test checks the copy's I_ref against the device current of the
diode units on the schematic at tt, where the two agree within 1 % (4.3441 and 4.3442 uA).

The extracted bias core is compared with its schematic at 1.2 V in the following table, made by
`python -m titrate.bias_compare build/netlist/bias_core.spice build/extracted/bias_core.spice
--workers 6 --markdown` on the layout of this commit, with the extracted netlist written by `signoff
extract` from a configuration that lists the bias core alone. Each of I_ref, the time from bias_en
to bias_ok and the overshoot of v(y) after a current step of 1 % of the loop current must lie within
5 % of the schematic figure. The loop current and the settled step of v(y) are reported only.

| Corner | Figure | Schematic | Extracted | Difference (%) | Result |
|--------|--------|-----------|-----------|----------------|--------|
| tt | i_ref (uA) | 4.3441 | 4.3313 | -0.30 | pass |
| tt | time_ok (ns) | 41.969 | 51.220 | +22.04 | fail |
| tt | overshoot (%) | 3.9112 | 2.2229 | -43.17 | fail |
| tt | loop_current (uA) | 1.3231 | 1.3175 | -0.43 | reported |
| tt | step_size (mV) | 1.1632 | 1.1616 | -0.14 | reported |
| ss_cold | i_ref (uA) | 4.0889 | 4.0780 | -0.27 | pass |
| ss_cold | time_ok (ns) | 48.020 | 58.121 | +21.04 | fail |
| ss_cold | overshoot (%) | 6.7082 | 4.3763 | -34.76 | fail |
| ss_cold | loop_current (uA) | 1.4871 | 1.4816 | -0.37 | reported |
| ss_cold | step_size (mV) | 0.9123 | 0.9112 | -0.12 | reported |
| ff_hot | i_ref (uA) | 4.4581 | 4.4437 | -0.32 | pass |
| ff_hot | time_ok (ns) | 33.918 | 42.667 | +25.79 | fail |
| ff_hot | overshoot (%) | 0.0000 | 0.0116 | +5.21e+13 | fail |
| ff_hot | loop_current (uA) | 0.9598 | 0.9544 | -0.56 | reported |
| ff_hot | step_size (mV) | 1.8002 | 1.7978 | -0.13 | reported |

I_ref meets the 5 % aim at every corner. The time to bias_ok and the overshoot do not, and both
are listed in signoff/pending as misses. Three floorplans were run, with the results listed in
the following table as differences against the schematic at tt and ss_cold. At ff_hot the first
two showed no overshoot on either netlist.

| Floorplan | time_ok | overshoot |
|---|---|---|
| loop capacitor in the middle of the array, comparator at the right end | +42 to +63 % | -51 to -63 % |
| capacitor riser next to the loop | +38 to +61 % | -33 to -40 % |
| and the comparator's source, sink and pull-down side by side | +21 to +26 % | -35 to -43 % |

The time to bias_ok is set by small currents charging ok, ok_d, y and pg, and every fF of
wiring on them adds to it. With every wiring capacitor of the last floorplan dropped from the
extracted netlist the time at tt is 37.45 ns, and dropping the capacitors of one net at a time
shortened it by 4.9 ns (ok), 3.9 ns (y), 3.7 ns (ok_d), 2.9 ns (vbp), 2.7 ns (pg) and 2.0 ns
(vbn), so no single route holds the difference. The overshoot is judged at 5 % of itself, about
0.2 points at tt, while the y route adds about 14 fF, over half of it to the bias_en and vbp
tracks beside it, to a node of the 37.5 fF loop capacitor. At ff_hot the schematic shows no overshoot
and the extracted core 0.0116 %, which no relative aim can judge. Both figures lie far inside
the specification's ready row, which the macro meets on the schematic at 0.477 us at most.

## 5 Fault

short_bias_resistor (`tests/faults/short_bias_resistor.patch`) draws a Metal1 strap from the rt
end of R_bias, left past the risers and up to its vbn end. Its sign-off entry rebuilds the
layouts with `make layouts`, and the sign-off run of section 2.1 reports it caught by lvs, with
one rppd in the layout against two in the schematic and the net rt missing.

## 6 Runs not made

The ring, its mirror banks and the block are not drawn, so the interdigitated banks, the ring's
own guard ring and every extracted row of the block wait for them. The comparison of section 4 is
not part of `make test`, because its six extracted step runs take 80 to 100 s each.
