# Bias study of the wake-up clock

## 1 Design

At a fixed starving current the frequency of the five-stage ring follows I_starve / VDD, so the
bias generator must make a starving current proportional to the supply. The chosen generator is
the summed bias: R_bias from vdd, behind a pmos switch, and a self-biased threshold-referenced loop
around R_vt both feed the nmos reference diode, so that

    I_ref = (VDD - V_GS0) / R_bias + V_GS1 / R_vt

with R_bias equal to R_vt (215 kohm each, rppd 0.5 um x 419 um) and 5 uA at tt and 1.2 V. The
ring is sized so that its frequency tracks I_ref / VDD at the slow and cold corner too. Its
inverter nmos is 0.4 um long, where the kit's halo implant raises the threshold less than at
0.13 um. On the schematic the worst drift is -3.5 % (ss, -40 C, 1.08 V), the frequency lies
between 32.4 and 46.4 MHz over the seven corners and the three supplies, and it is 39.4 MHz at tt
and 1.2 V (section 4). The threshold-referenced loop has a phase margin of 73.8 degrees or more,
and bias_ok rises exactly once, after the start-up has released, at every corner and supply and
in 40 mismatch samples (section 6). The sleep current of the bias generator, the ring and the
clock gate is 0.50 to 16.7 nA at 27 C, 1.2 and 1.32 V (section 7).

The sizes were held in the design file, `designs/wakeup_40mhz.toml`, under [sizing.ring_stage] and
[sizing.bias] when the runs below were made. That file now holds the [target] table alone, and the
same sizes are the sizer's starting sizes, `titrate/starting_sizes.toml`, which the commands below
take in its place. The template is `bias_core`. Every candidate and attempt below is kept in
`designs/bias_study.toml`.

## 2 Bench

Each run places the five-stage ring of the design file on the schematic (stage 1 a starved NAND on
ring_en, stages 2 to 5 starved inverters with their reset devices, and the tap buffer on stage 5)
with one bias candidate. bias_en rises at 1 ns and ring_en at 300 ns. The transient runs to 1.1 us
with a 50 ps step. The runs use the corners of the locked limits, each with its MOS, rppd and
cap_cmim corner and its temperature, at 1.08, 1.2 and 1.32 V. The figures are defined in the
following table.

| Figure | Definition |
|---|---|
| f | mean frequency of clk_ring from its 4th to its 14th rising edge |
| Drift | the larger change of f at 1.08 V and at 1.32 V against f at 1.2 V, with its sign |
| Supply | mean supply current over the same ten periods, bias generator included |
| Headroom | the smallest VDS - VDSAT of the ten starving devices, each read when its stage output crosses VDD / 2 for the sixth time (falling for nmos, rising for pmos), with VDSAT the model's own vdss. n1 is the nmos of stage 1, p2 the pmos of stage 2 |

Wiring is not in these runs, so the extracted block will run about 15 % slower (3.2 fF of extracted
wiring on each stage output against about 21 fF on the node).

## 3 Ring sizes

The first-cut ring drifted by -9.7 % at ss, -40 C and 1.08 V even under an ideal I = VDD / R, so
the ring itself was sized first. The attempts are listed in the following table, each under an
ideal source of I = VDD / R into a reference diode equal to the starving nmos, at tt and ss_cold
only. Each row was made by `titrate bias-study designs/wakeup_40mhz.toml designs/bias_study.toml
NAME --corners tt,ss_cold`. Sizes are W/L in um.

| Candidate | Inverter nmos | Inverter pmos | Starving nmos | Starving pmos | Plate (um) | I (uA) | f tt (MHz) | Drift tt | f ss_cold (MHz) | Drift ss_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| `ring_first_cut` | 0.5/0.13 | 1/0.13 | 0.5/1 | 1.5/1 | 2.65 | 4 | 41.16 | -3.6 % | 36.15 | -9.7 % |
| `ring_2x` | 1/0.13 | 2/0.13 | 0.5/1 | 1.5/1 | 2.2 | 4 | 38.49 | -1.1 % | 36.67 | -7.5 % |
| `ring_2x_nmos` | 1/0.13 | 1/0.13 | 0.5/1 | 1.5/1 | 2.4 | 4 | 42.09 | -1.9 % | 38.47 | -8.5 % |
| `ring_2x_pmos` | 0.5/0.13 | 2/0.13 | 0.5/1 | 1.5/1 | 2.4 | 4 | 38.99 | -2.1 % | 35.77 | -8.9 % |
| `ring_4x` | 2/0.13 | 4/0.13 | 0.5/1 | 1.5/1 | 2.65 | 4 | 22.03 | -1.7 % | 21.87 | -5.2 % |
| `ring_2x_6ua` | 1/0.13 | 2/0.13 | 0.75/1 | 2.25/1 | 2.65 | 6 | 49.31 | -2.0 % | 45.32 | -8.7 % |
| `ring_2x_l2` | 1/0.13 | 2/0.13 | 1/2 | 3/2 | 2.2 | 4 | 43.27 | -3.9 % | 42.50 | -6.6 % |
| `ring_3x_l2` | 1.5/0.13 | 3/0.13 | 1/2 | 3/2 | 1.6 | 4 | 40.03 | -4.5 % | 42.26 | -3.9 % |
| `ring_1x_nl` | 0.5/0.4 | 1/0.13 | 0.5/1 | 1.5/1 | 2.65 | 4 | 36.55 | -1.0 % | 34.62 | -5.7 % |
| `ring_nl_p1` | 1/0.4 | 1/0.13 | 0.5/1 | 1.5/1 | 2.2 | 4 | 36.28 | -2.1 % | 36.35 | -3.4 % |
| `ring_nl_075` | 0.75/0.4 | 1.5/0.13 | 0.5/1 | 1.5/1 | 2.2 | 4 | 36.87 | -2.0 % | 36.87 | -3.6 % |
| `ring_2x_nl` | 1/0.4 | 2/0.13 | 0.5/1 | 1.5/1 | 2.2 | 4 | 31.14 | -2.3 % | 31.82 | -2.4 % |
| `ring_2x_nl_5ua` | 1/0.4 | 2/0.13 | 0.625/1 | 1.875/1 | 2.2 | 5 | 39.46 | -2.2 % | 40.05 | -3.1 % |

The starving devices stay in saturation in every attempt (headroom 80 to 230 mV at ss_cold and
1.08 V), so the loss at ss_cold is not the starving stack. A probe of ring_2x at ss_cold
showed the peak current of a starving nmos 4.3 % under I_ref at 1.08 V while the frequency fell
7.5 % from 1.2 V, because the inverter devices sit near threshold at -40 C and 1.08 V and the
stage switches late. Wider
inverter devices help (-5.2 % at four times the width) but their gate and drain capacitance then
sets most of the node, and the frequency falls to 22 MHz. With 2 um starving devices the
channel-length modulation that kept the tt curve flat is gone, and tt falls with the supply
(-3.9 %). The 0.4 um inverter nmos carries 2.4 times the current of a 0.13 um one of the same
width at 0.555 V and tt, for about 1.5 times the gate capacitance by the model's own
capacitances, and ring_2x_nl_5ua keeps 7.3 fF of cap_cmim on a node of about 21 fF.

## 4 Bias candidates

The candidates below run on the chosen ring at every corner and supply. The tables of the
summed candidates were made with the start-up and comparator of section 6, the earlier
candidates with their own sizes of the other devices.

The ideal I = VDD / R is the reference for what the ring allows. Made by `titrate bias-study designs/wakeup_40mhz.toml designs/bias_study.toml ideal`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  40.08 |  39.46 |  38.59 |  -2.2 % |  18.1 uA | +171 mV (p2) |
| ss_cold |  38.82 |  40.05 |  40.06 |  -3.1 % |  16.4 uA | +132 mV (p2) |
| ss_hot  |  38.35 |  38.14 |  37.56 |  -1.5 % |  17.8 uA | +122 mV (p2) |
| ff_cold |  40.81 |  39.82 |  38.80 |  -2.6 % |  18.8 uA | +219 mV (p2) |
| ff_hot  |  36.66 |  35.91 |  35.21 |  +2.1 % |  21.5 uA | +216 mV (n1) |
| sf      |  40.25 |  39.57 |  38.66 |  -2.3 % |  18.1 uA | +183 mV (p2) |
| fs      |  39.82 |  39.34 |  38.54 |  -2.0 % |  18.0 uA | +156 mV (p2) |

R_bias to vdd alone, 146 kohm (rppd 0.5 um x 284 um) behind its switch, gives
I = (VDD - V_GS0) / R_bias, which rises faster than the supply and drifts by -8.1 % at ss_cold.
Made by `titrate bias-study designs/wakeup_40mhz.toml designs/bias_study.toml resistor`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  38.18 |  39.40 |  40.09 |  -3.1 % |  18.0 uA | +177 mV (p2) |
| ss_cold |  31.68 |  34.46 |  36.08 |  -8.1 % |  14.1 uA | +148 mV (p2) |
| ss_hot  |  31.72 |  32.85 |  33.54 |  -3.4 % |  15.5 uA | +150 mV (p2) |
| ff_cold |  45.45 |  46.49 |  47.06 |  -2.2 % |  21.6 uA | +207 mV (p2) |
| ff_hot  |  40.95 |  41.52 |  41.92 |  -1.4 % |  24.1 uA | +201 mV (n1) |
| sf      |  36.93 |  38.22 |  38.98 |  -3.4 % |  17.5 uA | +194 mV (p2) |
| fs      |  39.27 |  40.51 |  41.16 |  -3.1 % |  18.5 uA | +158 mV (p2) |

The summed bias with R_bias equal to R_vt is the chosen generator. The loop device is 1.25/2
and runs below the diode's current density, so V_GS1 is 110 to 190 mV under V_GS0 (0.34 against
0.47 V at tt and 1.2 V) and I_ref rises slightly faster than the supply. Made by `titrate bias-study designs/wakeup_40mhz.toml designs/bias_study.toml summed`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  39.83 |  39.40 |  38.68 |  -1.8 % |  21.4 uA | +172 mV (p2) |
| ss_cold |  36.05 |  37.36 |  37.50 |  -3.5 % |  19.0 uA | +138 mV (p2) |
| ss_hot  |  33.03 |  32.84 |  32.38 |  -1.4 % |  18.5 uA | +144 mV (p2) |
| ff_cold |  46.43 |  45.59 |  44.61 |  -2.1 % |  24.9 uA | +204 mV (p2) |
| ff_hot  |  37.80 |  37.20 |  36.64 |  +1.6 % |  24.7 uA | +213 mV (n1) |
| sf      |  40.04 |  39.56 |  38.80 |  -1.9 % |  21.7 uA | +184 mV (p2) |
| fs      |  39.53 |  39.22 |  38.58 |  -1.6 % |  21.1 uA | +157 mV (p2) |

With R_bias twice R_vt (296 and 148 kohm, rppd 0.5 um x 576 and 288 um), I_ref is flatter against
the supply. That helps ss_cold but tilts every other corner, since the ring's own curve falls with
the supply there. Made by `titrate bias-study designs/wakeup_40mhz.toml designs/bias_study.toml summed_k2`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  41.41 |  39.95 |  38.34 |  -4.0 % |  23.6 uA | +167 mV (p2) |
| ss_cold |  38.44 |  38.93 |  38.21 |  -1.9 % |  21.6 uA | +133 mV (p2) |
| ss_hot  |  35.04 |  33.97 |  32.73 |  -3.7 % |  20.8 uA | +136 mV (p2) |
| ff_cold |  47.23 |  45.26 |  43.34 |  +4.4 % |  26.7 uA | +202 mV (p2) |
| ff_hot  |  38.00 |  36.48 |  35.19 |  +4.2 % |  26.3 uA | +213 mV (n1) |
| sf      |  42.41 |  40.84 |  39.14 |  -4.2 % |  24.3 uA | +177 mV (p2) |
| fs      |  40.35 |  39.07 |  37.60 |  -3.8 % |  22.8 uA | +154 mV (p2) |

The first summed bias on the first-cut ring is kept as the first attempt (R_bias and R_vt of
300 kohm, loop device 0.2/1, follower 4/1, loop pmos 2/1, 4 uA). Made by `titrate bias-study designs/wakeup_40mhz.toml designs/bias_study.toml summed_first_cut`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  40.02 |  41.38 |  41.62 |  -3.3 % |  18.1 uA | +138 mV (p2) |
| ss_cold |  30.86 |  34.50 |  36.59 | -10.6 % |  15.9 uA | +143 mV (p2) |
| ss_hot  |  33.56 |  34.75 |  35.08 |  -3.4 % |  16.4 uA | +100 mV (p2) |
| ff_cold |  48.22 |  49.17 |  48.98 |  -1.9 % |  20.6 uA | +168 mV (p2) |
| ff_hot  |  44.09 |  43.58 |  42.85 |  -1.7 % |  21.7 uA | +171 mV (p2) |
| sf      |  40.35 |  41.71 |  41.93 |  -3.3 % |  18.6 uA | +144 mV (n1) |
| fs      |  39.56 |  40.98 |  41.28 |  -3.5 % |  17.7 uA | +129 mV (p2) |

Three changes took the summed bias from the first attempt to the chosen one. The first was the
ring sizes of section 3, which took ss_cold from -10.6 % to -4.8 %. The second attempt is that
bias scaled to 5 uA on the chosen ring (R_bias and R_vt of 240 kohm, loop device 0.24/1,
follower 4/1, loop pmos 2/1). Made by `titrate bias-study designs/wakeup_40mhz.toml
designs/bias_study.toml summed_before_loop`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  40.26 |  39.49 |  38.46 |  -2.6 % |  22.1 uA | +170 mV (p2) |
| ss_cold |  35.96 |  37.77 |  37.61 |  -4.8 % |  19.8 uA | +138 mV (p2) |
| ss_hot  |  35.15 |  34.62 |  33.78 |  -2.4 % |  20.3 uA | +135 mV (p2) |
| ff_cold |  45.18 |  44.06 |  42.87 |  -2.7 % |  24.7 uA | +208 mV (p2) |
| ff_hot  |  38.44 |  37.46 |  36.59 |  +2.6 % |  25.7 uA | +211 mV (n1) |
| sf      |  41.02 |  40.17 |  39.07 |  -2.7 % |  22.7 uA | +181 mV (p2) |
| fs      |  39.40 |  38.77 |  37.86 |  -2.4 % |  21.4 uA | +157 mV (p2) |

The second change was the loop's headroom. At ss_cold and 1.08 V the loop's pmos diode needs
0.55 V and its loop device 0.51 V, so the follower had 10 mV and the loop pmos 70 mV, and the loop
current fell at 1.08 V. A 6/1 loop pmos and a 1.25/2 loop device give the follower 190 mV and the
loop pmos 220 mV. The third was the sleep current. The 4/1 follower leaked 6.8 nA at ff and
1.32 V, so it is now 2/0.4, and the switch is 1/0.13. With both changes the chosen bias drifts
-3.5 % at ss_cold (the table of the summed bias above).

An early version of the loop had no compensation and a 0.5/0.13 start-up device, which turned on
again whenever the loop current dipped. It oscillated at ff_cold and fs at 1.32 V and drew up to
70 uA. With a 37 fF cap_cmim on the loop's high-impedance node y and a weaker start-up device no
run of this section shows that excess current.

## 5 Bias generator

The bias generator is the template `bias_core`. Its parts are listed in the following table.

| Part | Devices | Function |
|---|---|---|
| R_bias and switch | xrb (rppd), xsw (pmos, gate en_b) | first term, cut at vdd while disabled |
| loop | xm1, xm2, xm3, xm4, xrv (rppd), xcy (cap_cmim) | V_GS1 of xm1 across R_vt, xm2 follows onto R_vt |
| sum | xm5 | copies the loop current into the reference diode |
| reference and mirror | xdn, xmm, xdp | vbn for the starving nmos, vbp through one nmos-to-pmos mirror; now units of the ring's nmos_bank (xdn, xmm) and pmos_bank (xdp) |
| comparator | xok1, xok2, xok3, xob1, xob2 | a copy of the loop current against a sink from vbn, ok high once the copy passes the sink |
| start-up | xsp1, xsp2, xsn1, xsn2, xsu | a NAND of ok_b and bias_en turns on the 0.15/4 pmos xsu, which drives current into y until ok rises |
| bias_ok | xod1, xod2, xob3 to xob8 | ok delayed by the 0.15/8 pmos xod1, then ANDed with the start-up's off state |
| pulls | xpn, xpp, xpg, xpy | vbn, y to vss and vbp, the loop gate to vdd while disabled |

The comparator sets its sink from vbn with a 0.28/28 nmos in the sized design, 0.11 to 0.19 uA
against a loop current of 0.9 to 1.4 uA (section 6). With the loop stuck the copy carries nothing while R_bias
still feeds the sink, so ok and bias_ok stay low. The schematic tests of `tests/test_bias_core.py`
are listed in the following table.

| Test | Check | Result |
|---|---|---|
| test_loop_stays_off_without_start_up | with the gate of xsu tied to vdd, x stays under 20 mV, bias_ok under 50 mV and ok under 10 % of the supply for 400 ns at tt and ss_cold | passes at tt and ss_cold; at ff_hot leakage alone starts the loop, listed as titrate:miss:stuck_loop_ff_hot |
| test_bias_ok_within_150_ns_at_ss_cold_low_supply | bias_ok crosses VDD / 2 within 150 ns of bias_en at ss, -40 C and 1.08 V | passes |
| test_sleep_nodes_on_rails_and_current | with every enable low, every node of the bias generator and the ring within 50 mV of a rail and the supply current under 20 nA, at tt, ss, ff, sf and fs at 27 C and 1.32 V | passes |
| test_only_kit_devices_and_passives | every element is a kit MOS device, rppd or cap_cmim | passes |

In the first sleep runs some stack nodes settled 90 to 200 mV from a rail. np of the low-reset
stages lay between two off pmos devices (1.23 V of 1.32 V), and ne of the NAND stage and n1 of the
tap buffer followed a high node through a conducting nmos to within a threshold of vdd (1.12 and
1.14 V). Each now has a path to a rail in sleep. The low-reset ring stage has a hold nmos from np
to vss on its reset gate, the NAND stage has one on nn gated by ring_en_b with its enable nmos
moved to the output, and the ring_en nmos of each NAND in the tap buffer sits at the output.

## 6 Loop, start-up and bias_ok

The bias generator was assembled with the ring, the tap buffer and the clock gate on the
schematic, with its enables driven by sources, and run at the seven corners. The earlier core
pulled the loop gate pg low through an nmos start-up device until x rose, and bias_ok followed its
comparator through two inverters. At ff, 125 C x overshot to 0.50 V against 0.23 V settled, so
bias_ok rose at 20 ns, fell at 67 ns and rose again at 78 ns (1.2 V). While the start-up device
pulled pg low the copy carried 6 to 8 times its settled current and crossed the sink 20 to 23 ns
after bias_en. At ff, 125 C and 1.32 V the copy carried 1.03 uA against a sink of 1.00 uA, ok
settled at 0.94 V and the inverter behind it drew 8 uA.

The core now drives a small current into y instead. The 0.15/4 pmos xsu conducts while bias_en is
high and ok is low, and stops as soon as the copy passes the sink. The sink is about a tenth of
the loop current, so the kick stops while the loop current is still rising, and the loop settles
from below on its own gain. ok is then delayed by the 0.15/8 pmos xod1, which charges ok_d in 4 to
10 ns, and bias_ok is ok_d AND su_b, so it can rise only once the start-up is off. xod1 is a long
pmos because it is off in sleep, where a long nmos would tunnel through its gate.

### 6.1 Benches

The loop is broken between y and the gate of the follower xm2 (yg) with Tian's probe, a 0 V source
vz from y to yg and a current source iz into yg. Both sources are 0 at DC, so the loop keeps its
operating point. Two AC runs from 1 kHz to 10 GHz, one with vz and one with iz excited, give

    Tv = -v(y) / v(yg),   Ti = i(vz) / (1 - i(vz)),   T = (Tv Ti - 1) / (Tv + Ti + 2)

and the phase margin is 180 degrees plus the phase of T where |T| crosses unity, the least over
every crossing. The figures of the other two benches are defined in the following table. In every
bench bias_en rises at 10 ns with ring_en held low, and the transient runs to 250 ns in steps of
100 ps at most. An earlier run to 400 ns in 50 ps steps gave the same ratios and times within
0.2 ns; the shorter run was taken to bring the CI run under its budget.

| Figure | Definition |
|---|---|
| Loop current | drain current of the loop's pmos diode xm3, mean of the last 50 ns, which must lie within 1 % of the mean of the 50 ns before |
| Release | end of the last sample at which the start-up device xsu carries more than 1 % of the settled loop current |
| Overshoot | peak loop current after release over the settled loop current, less one |
| bias_ok, rises and falls | crossings of VDD / 2 by bias_ok after bias_en |
| Margin | first rise of bias_ok less the release |
| ok | mean of the comparator node over the last 50 ns |
| Copy, sink | currents of xok1 and xok2 with their drains held at VDD / 2 by sources and ok held low until 100 ns after bias_en and high from then on, at 399 ns. Each is read from its source and from its device, which must agree within 1 % |

The limits are a phase margin of 60 degrees or more, an overshoot of 10 % or less, exactly one rise
and no fall of bias_ok with a margin above 0, ok within 10 % of a rail, and a copy of at least twice
the sink. The mismatch samples use the kit's mos_tt_mismatch, res_typ_mismatch and cap_typ_mismatch
sections with ngspice seeds 1 to 40. The start-up bench and the comparator bench each draw their
own samples from the same seeds.

The phase margin was compared once with a transient step at tt, 27 C and 1.2 V, on the 4.24 uA
design that the sizer wrote before its tables had a width axis
(`test_loop_gain_predicts_the_transient_step` in `tests/test_bias_loop.py`). A 1 mV step of vz in
the closed loop moves y by -Tv / (1 + Tv) of the step, which is close to -T / (1 + T) while the
gate of xm2 loads y lightly. The step response of T / (1 + T) was computed from the AC result. The comparison is listed in the following table.

| Figure | From the loop gain (phase margin 76.9 degrees) | Transient step |
|---|---|---|
| Final value | 0.9544 | 0.9543 |
| Overshoot | 0.85 % | 0.79 % |
| 10 to 90 % rise | 7.47 ns | 7.90 ns |

A loop gain of the wrong sign would settle at 1.05 and a factor of 2 in the gain would halve or
double the rise time. The probe's operating point carries the same loop current as the settled
start-up bench, 1.343 uA (`test_probe_keeps_the_dc_point`). The start-up figures agree with
ngspice's own measures of the same run within one time step
(`test_start_up_figures_match_ngspice_measures`).

### 6.2 Attempts

The attempts are listed in the following table. Each was run at the seven corners and three
supplies with scratch decks of the start-up and loop-gain benches above. Those decks were not
kept, and their figures are given as recorded. Only the last row was made by the committed
command (section 6.3).

| Attempt | Change | Result |
|---|---|---|
| earlier core | nmos 0.15/0.13 on pg, released when x rises, sink 0.15/2.36 | phase margin 61.9 degrees (ff_cold, 1.32 V) to 73.2 degrees, loop current 3 to 15 times its settled value after release, bias_ok falls again at ff_hot 1.2 and 1.32 V and fs 1.32 V, ok at 0.936 V at ff_hot 1.32 V |
| longer nmos start-up | the same device 2 and 6 um long | overshoot 113 to 430 % |
| pmos into y | pmos 0.15/4 from vdd into y, released by ok, sink 0.3/14 | overshoot up to 20.8 % at ff_hot 1.32 V |
| weaker pmos | pmos 0.15/8, sink 0.3/14 | overshoot up to 24.5 % |
| smaller copy | ok_source 2/1 | overshoot 49 to 52 % |
| longer sink | pmos 0.15/4, sink 0.3/28 | overshoot 0.1 % or less and one rise of bias_ok at every point. With bias_ok gated by a delayed copy of the start-up's gate it rose only 0 to 0.75 ns after release |
| delayed bias_ok | ok through a 0.15/2, 0.15/4 or 0.15/8 pmos, ANDed with su_b | least margin 1.15, 2.1 and 4.2 ns. The 0.15/8 pmos is chosen |
| larger loop cap | xcy 6 by 6 and 7 by 7 um against 5 by 5 um | least phase margin 76.8 and 79 degrees against 73.8. xcy stays 5 by 5 um |

The loop itself was not changed. Its 5 by 5 um cap_cmim on y already gives more than 60 degrees,
and the ringing of the earlier core was the large-signal kick, not the small-signal loop. The sink
(0.28/28 in the sized design) is long so that it carries a tenth of the loop current from vbn at a width the kit
allows.

### 6.3 Results

The tables below were made by one run of `titrate bias-check
designs/wakeup_40mhz.sized.toml`, which exits with status 0 when every figure meets its limit.

The phase margin at every corner and supply is listed in the following table, with the least unity-gain frequency of the three supplies.

| Corner  | 1.08 V | 1.2 V | 1.32 V | Least unity-gain frequency |
|---------|--------|-------|--------|----------------------------|
| tt      |  76.4 |  75.7 |  75.2 | 29.4 MHz |
| ss_cold |  75.1 |  73.8 |  73.1 | 37.8 MHz |
| ss_hot  |  80.0 |  79.3 |  78.9 | 16.7 MHz |
| ff_cold |  73.9 |  73.3 |  72.9 | 44.1 MHz |
| ff_hot  |  85.1 |  84.7 |  84.3 | 15.9 MHz |
| sf      |  76.3 |  75.5 |  74.9 | 31.1 MHz |
| fs      |  76.6 |  76.0 |  75.6 | 27.7 MHz |

The start-up at every corner and supply is listed in the following table. Times are from bias_en, and the overshoot is the loop current's peak after release over its settled value.

| Corner  | Supply | Loop current | Release | bias_ok | Margin | Overshoot | Rises, falls | ok |
|---------|--------|--------------|---------|---------|--------|-----------|--------------|----|
| tt      | 1.08 V | 1.27 uA | 41.6 ns | 48.7 ns |  7.1 ns | +0.1 % | 1, 0 | 1.074 V |
| tt      | 1.20 V | 1.27 uA | 35.0 ns | 41.1 ns |  6.1 ns | +0.1 % | 1, 0 | 1.194 V |
| tt      | 1.32 V | 1.27 uA | 30.5 ns | 35.8 ns |  5.3 ns | +0.1 % | 1, 0 | 1.313 V |
| ss_cold | 1.08 V | 1.42 uA | 51.4 ns | 58.5 ns |  7.0 ns | +0.1 % | 1, 0 | 1.075 V |
| ss_cold | 1.20 V | 1.43 uA | 41.8 ns | 47.3 ns |  5.5 ns | +0.2 % | 1, 0 | 1.195 V |
| ss_cold | 1.32 V | 1.43 uA | 35.5 ns | 40.1 ns |  4.6 ns | +0.2 % | 1, 0 | 1.314 V |
| ss_hot  | 1.08 V | 1.10 uA | 54.3 ns | 64.8 ns | 10.4 ns | +0.1 % | 1, 0 | 1.074 V |
| ss_hot  | 1.20 V | 1.10 uA | 44.7 ns | 53.6 ns |  8.8 ns | +0.1 % | 1, 0 | 1.193 V |
| ss_hot  | 1.32 V | 1.11 uA | 38.0 ns | 45.8 ns |  7.8 ns | +0.1 % | 1, 0 | 1.313 V |
| ff_cold | 1.08 V | 1.36 uA | 30.5 ns | 35.6 ns |  5.1 ns | +0.0 % | 1, 0 | 1.074 V |
| ff_cold | 1.20 V | 1.37 uA | 26.6 ns | 31.1 ns |  4.5 ns | +0.0 % | 1, 0 | 1.194 V |
| ff_cold | 1.32 V | 1.37 uA | 23.7 ns | 27.9 ns |  4.1 ns | +0.0 % | 1, 0 | 1.313 V |
| ff_hot  | 1.08 V | 0.92 uA | 27.0 ns | 36.1 ns |  9.0 ns | +0.0 % | 1, 0 | 1.072 V |
| ff_hot  | 1.20 V | 0.92 uA | 23.3 ns | 31.6 ns |  8.3 ns | +0.0 % | 1, 0 | 1.192 V |
| ff_hot  | 1.32 V | 0.93 uA | 20.6 ns | 28.3 ns |  7.7 ns | +0.0 % | 1, 0 | 1.311 V |
| sf      | 1.08 V | 1.37 uA | 39.2 ns | 46.3 ns |  7.1 ns | +0.1 % | 1, 0 | 1.075 V |
| sf      | 1.20 V | 1.38 uA | 33.0 ns | 39.2 ns |  6.2 ns | +0.1 % | 1, 0 | 1.194 V |
| sf      | 1.32 V | 1.38 uA | 28.8 ns | 34.2 ns |  5.4 ns | +0.1 % | 1, 0 | 1.314 V |
| fs      | 1.08 V | 1.16 uA | 44.6 ns | 51.7 ns |  7.1 ns | +0.1 % | 1, 0 | 1.074 V |
| fs      | 1.20 V | 1.17 uA | 37.5 ns | 43.5 ns |  6.0 ns | +0.1 % | 1, 0 | 1.194 V |
| fs      | 1.32 V | 1.17 uA | 32.6 ns | 37.9 ns |  5.3 ns | +0.1 % | 1, 0 | 1.313 V |

The comparator's copy and sink at every corner and supply are listed in the following table, with both drains at mid-rail.

| Corner  | Supply | Copy | Sink | Ratio |
|---------|--------|------|------|-------|
| tt      | 1.08 V | 1.282 uA | 0.137 uA | 9.38 |
| tt      | 1.20 V | 1.293 uA | 0.149 uA | 8.66 |
| tt      | 1.32 V | 1.302 uA | 0.162 uA | 8.06 |
| ss_cold | 1.08 V | 1.427 uA | 0.152 uA | 9.40 |
| ss_cold | 1.20 V | 1.443 uA | 0.165 uA | 8.73 |
| ss_cold | 1.32 V | 1.456 uA | 0.178 uA | 8.16 |
| ss_hot  | 1.08 V | 1.113 uA | 0.111 uA | 10.00 |
| ss_hot  | 1.20 V | 1.122 uA | 0.122 uA | 9.23 |
| ss_hot  | 1.32 V | 1.129 uA | 0.132 uA | 8.57 |
| ff_cold | 1.08 V | 1.386 uA | 0.164 uA | 8.44 |
| ff_cold | 1.20 V | 1.400 uA | 0.179 uA | 7.81 |
| ff_cold | 1.32 V | 1.411 uA | 0.194 uA | 7.28 |
| ff_hot  | 1.08 V | 0.942 uA | 0.122 uA | 7.74 |
| ff_hot  | 1.20 V | 0.949 uA | 0.133 uA | 7.11 |
| ff_hot  | 1.32 V | 0.956 uA | 0.145 uA | 6.59 |
| sf      | 1.08 V | 1.393 uA | 0.140 uA | 9.97 |
| sf      | 1.20 V | 1.405 uA | 0.152 uA | 9.22 |
| sf      | 1.32 V | 1.416 uA | 0.165 uA | 8.59 |
| fs      | 1.08 V | 1.174 uA | 0.135 uA | 8.71 |
| fs      | 1.20 V | 1.184 uA | 0.147 uA | 8.04 |
| fs      | 1.32 V | 1.193 uA | 0.159 uA | 7.48 |

With 40 mismatch samples at tt, 27 C and 1.2 V, from the same run, bias_ok rose exactly once in each, 5.6 ns or more after the start-up released, the overshoot was at most 0.1 %, and the copy carried 7.72 to 9.76 times the sink. The least phase margin is 72.9 degrees at ff_cold and 1.32 V, and the least copy over sink is 6.59 at ff_hot and 1.32 V, where the earlier core had 1.03. ok settles within 0.7 % of vdd at every point, and bias_ok rises 28 to 65 ns after bias_en. The run was made on the design that the sizer wrote with its width-axis tables (4.0 uA a stage).

## 7 Sleep budget

`titrate sleep-budget DESIGN --corner NAME --supply VDD` sums the current that each device of the
macro draws from the supply in its sleep state. The macro contains the bias core, the ring with its
tap buffer and the clock gate, with bias_en, ring_en and gate_en held at 0 V. Every device is
placed alone in one DC run with its terminals at the levels declared in
`titrate/sleep_states.toml`, and the sum is compared with the DC operating point of the whole
schematic. The two must agree within a factor of 1.5, and the whole schematic must stay under the
sleep row of 20 nA. The results at 27 C are listed in the following table. Each was made by
`titrate sleep-budget designs/wakeup_40mhz.toml --corner NAME --supply VDD` with the NAME and VDD
of its row. The command takes the process of the corner NAME and runs it at 27 C.

| Process | NAME    | VDD    | Sum of devices | Whole schematic | Ratio |
|---------|---------|--------|----------------|-----------------|-------|
| tt      | tt      | 1.2 V  | 2.90 nA        | 2.57 nA         | 1.13  |
| tt      | tt      | 1.32 V | 3.88 nA        | 3.54 nA         | 1.10  |
| ss      | ss_cold | 1.2 V  | 0.54 nA        | 0.50 nA         | 1.08  |
| ss      | ss_cold | 1.32 V | 0.80 nA        | 0.76 nA         | 1.06  |
| ff      | ff_cold | 1.2 V  | 14.88 nA       | 13.07 nA        | 1.14  |
| ff      | ff_cold | 1.32 V | 18.67 nA       | 16.74 nA        | 1.12  |
| sf      | sf      | 1.2 V  | 2.84 nA        | 2.72 nA         | 1.04  |
| sf      | sf      | 1.32 V | 3.64 nA        | 3.52 nA         | 1.04  |
| fs      | fs      | 1.2 V  | 4.90 nA        | 4.13 nA         | 1.18  |
| fs      | fs      | 1.32 V | 6.52 nA        | 5.70 nA         | 1.14  |

The whole schematic draws most at ff and 1.32 V, 16.74 nA, which is 3.26 nA under the sleep row.
There the ring draws 8.49 nA of the sum, the bias core 6.09 nA and the clock gate 4.09 nA (22 %).
The largest contributors at that point are listed in the following table.

| Device         | Cell        | Sleep state                                               | Current      |
|----------------|-------------|-----------------------------------------------------------|--------------|
| xbias.xm2      | bias_core   | follower, off                                             | 2.58 nA      |
| xgate.xmp11    | clock_gate  | output pmos (4 um), off                                   | 1.51 nA      |
| xring.xsN.xmni | ring stages | inverter nmos of xs1, xs2 and xs4, on, by gate tunnelling | 1.36 nA each |
| xring.xsN.xmni | ring stages | inverter nmos of xs3 and xs5, off                         | 1.19 nA each |
| xbias.xmm      | bias_core   | nmos-to-pmos mirror, off                                  | 0.89 nA      |

The table is of the design and hierarchy of that run. The nmos-to-pmos mirror input is now
xring.xnb.xmm0 and xmm1 in nmos_bank.

Of the clock gate's 4.09 nA, the off output pmos xmp11 draws 1.51 nA, the off pmos devices xmp4
and xmp9 of the latch output and the AND inverter 0.50 nA each, and the on output nmos xmn11
0.49 nA. The clock gate's share of the sum is 14 to 17 % at tt and ss, 22 to 23 % at ff, 34 to
36 % at sf, where the pmos devices are fast, and 9 to 10 % at fs. The sum exceeds the whole
schematic by 4 to 18 %, because a device placed alone sees its full terminal voltages where the
schematic stacks some of them.

In sleep every node of the macro lies within 50 mV of a rail at the five processes and 1.32 V
except a2 of the clock gate, which lies 180 to 182 mV under vdd (1.138 to 1.140 V). a2 sits
between xmn3, whose gate clk_b is high, and the off xmn2 (gate gate_en), so it follows the high
open_b only to a threshold below clk_b. b2 and a3, each between two off nmos devices, rest at
45 to 50 mV (49.9 mV at ff). The a2 case is listed as titrate:miss:clock_gate_a2_off_rail.

## 8 Runs not made

The frequency runs of sections 3 and 4 are made on the schematic without wiring or mismatch. The drift and frequency rows of the
specification are judged on the extracted block, which is not built yet, so the drift row stays in
signoff/pending. Supplies between 1.08 and 1.32 V other than the three listed were not run. The
150 ns limit of bias_ok is tested at ss_cold and 1.08 V alone, and the start-up bench of section 6
gives bias_ok 29 to 68 ns after bias_en at every corner and supply. Mismatch of the loop and the
comparator was run at tt, 27 C and 1.2 V alone, 40 samples. The loop gain, the start-up and the
comparator were run on the schematic only, so the wiring of the bias core is not in them.
