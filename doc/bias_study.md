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
between 32.4 and 46.5 MHz over the seven corners and the three supplies, and it is 39.4 MHz at tt
and 1.2 V (section 4). The sleep current of the bias generator and the ring is 0.7 to 12.7 nA at
27 C and 1.32 V (section 6).

The sizes are held in the design file, `designs/wakeup_40mhz.toml`, under [sizing.ring_stage] and
[sizing.bias]. The template is `bias_core`. Every candidate and attempt below is kept in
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

The candidates below run on the chosen ring at every corner and supply.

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
| tt      |  39.84 |  39.42 |  38.70 |  -1.8 % |  22.3 uA | +172 mV (p2) |
| ss_cold |  36.07 |  37.38 |  37.52 |  -3.5 % |  19.6 uA | +138 mV (p2) |
| ss_hot  |  33.04 |  32.85 |  32.39 |  -1.4 % |  19.1 uA | +144 mV (p2) |
| ff_cold |  46.45 |  45.62 |  44.64 |  -2.1 % |  26.3 uA | +204 mV (p2) |
| ff_hot  |  37.83 |  37.24 |  36.69 |  +1.6 % |  26.0 uA | +212 mV (n1) |
| sf      |  40.06 |  39.57 |  38.82 |  -1.9 % |  22.6 uA | +184 mV (p2) |
| fs      |  39.54 |  39.24 |  38.60 |  -1.6 % |  22.1 uA | +157 mV (p2) |

With R_bias twice R_vt (296 and 148 kohm, rppd 0.5 um x 576 and 288 um), I_ref is flatter against
the supply. That helps ss_cold but tilts every other corner, since the ring's own curve falls with
the supply there. Made by `titrate bias-study designs/wakeup_40mhz.toml designs/bias_study.toml summed_k2`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  41.42 |  39.97 |  38.36 |  -4.0 % |  24.5 uA | +167 mV (p2) |
| ss_cold |  38.46 |  38.95 |  38.23 |  -1.9 % |  22.2 uA | +133 mV (p2) |
| ss_hot  |  35.05 |  33.98 |  32.74 |  -3.7 % |  21.4 uA | +136 mV (p2) |
| ff_cold |  47.25 |  45.28 |  43.37 |  +4.4 % |  28.1 uA | +202 mV (p2) |
| ff_hot  |  38.03 |  36.52 |  35.22 |  +4.1 % |  27.4 uA | +212 mV (n1) |
| sf      |  42.42 |  40.85 |  39.15 |  -4.2 % |  25.1 uA | +177 mV (p2) |
| fs      |  40.36 |  39.08 |  37.62 |  -3.8 % |  23.9 uA | +154 mV (p2) |

The first summed bias on the first-cut ring is kept as the first attempt (R_bias and R_vt of
300 kohm, loop device 0.2/1, follower 4/1, loop pmos 2/1, 4 uA). Made by `titrate bias-study designs/wakeup_40mhz.toml designs/bias_study.toml summed_first_cut`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  40.02 |  41.38 |  41.62 |  -3.3 % |  18.3 uA | +138 mV (p2) |
| ss_cold |  30.86 |  34.50 |  36.59 | -10.6 % |  16.0 uA | +143 mV (p2) |
| ss_hot  |  33.56 |  34.75 |  35.08 |  -3.4 % |  16.5 uA | +100 mV (p2) |
| ff_cold |  48.22 |  49.17 |  48.98 |  -1.9 % |  20.8 uA | +168 mV (p2) |
| ff_hot  |  44.39 |  43.87 |  43.14 |  -1.7 % |  22.0 uA | +170 mV (p2) |
| sf      |  40.35 |  41.71 |  41.93 |  -3.3 % |  18.7 uA | +144 mV (n1) |
| fs      |  39.56 |  40.98 |  41.28 |  -3.5 % |  17.8 uA | +129 mV (p2) |

Three changes took the summed bias from the first attempt to the chosen one. The first was the
ring sizes of section 3, which took ss_cold from -10.6 % to -4.8 %. The second attempt is that
bias scaled to 5 uA on the chosen ring (R_bias and R_vt of 240 kohm, loop device 0.24/1,
follower 4/1, loop pmos 2/1). Made by `titrate bias-study designs/wakeup_40mhz.toml
designs/bias_study.toml summed_before_loop`.

| Corner  | f 1.08 V | f 1.2 V | f 1.32 V | Drift | Supply at 1.2 V | Headroom at 1.08 V |
|---------|----------|---------|----------|-------|-----------------|--------------------|
| tt      |  40.28 |  39.50 |  38.48 |  -2.6 % |  23.0 uA | +170 mV (p2) |
| ss_cold |  35.98 |  37.79 |  37.63 |  -4.8 % |  20.4 uA | +138 mV (p2) |
| ss_hot  |  35.16 |  34.63 |  33.79 |  -2.4 % |  20.9 uA | +135 mV (p2) |
| ff_cold |  45.20 |  44.08 |  42.89 |  -2.7 % |  26.0 uA | +207 mV (p2) |
| ff_hot  |  38.66 |  37.67 |  36.80 |  +2.6 % |  27.0 uA | +209 mV (n1) |
| sf      |  41.03 |  40.19 |  39.09 |  -2.7 % |  23.5 uA | +181 mV (p2) |
| fs      |  39.41 |  38.79 |  37.88 |  -2.3 % |  22.4 uA | +157 mV (p2) |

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
| start-up | xsp1, xsp2, xsn1, xsn2, xsu | a NOR of x and en_b pulls the loop gate low while the loop is off and bias_en is high |
| reference and mirror | xdn, xmm, xdp | vbn for the starving nmos, vbp through one nmos-to-pmos mirror |
| bias_ok | xok1, xok2, xok3, xob1 to xob4 | a copy of the loop current against a sink from vbn of about half the loop's nominal current |
| pulls | xpn, xpp, xpg, xpy | vbn, y to vss and vbp, the loop gate to vdd while disabled |

bias_ok compares the loop's own current with a sink of 0.12 times I_ref, about 0.6 uA against a
loop current of 1.5 to 2 uA. With the loop stuck the copy carries nothing while R_bias still feeds
the sink, so bias_ok stays low. The schematic tests of `tests/test_bias_core.py` are listed in the
following table.

| Test | Check | Result |
|---|---|---|
| test_loop_stays_off_without_start_up | with xsu held off, x stays under 20 mV and bias_ok under 50 mV for 400 ns at tt and ss_cold | passes at tt and ss_cold; at ff_hot leakage alone starts the loop, listed as titrate:miss:stuck_loop_ff_hot |
| test_bias_ok_within_150_ns_at_ss_cold_low_supply | bias_ok crosses VDD / 2 within 150 ns of bias_en at ss, -40 C and 1.08 V | passes |
| test_sleep_nodes_on_rails_and_current | with every enable low, every node of the bias generator and the ring within 50 mV of a rail and the supply current under 20 nA, at tt, ss, ff, sf and fs at 27 C and 1.32 V | passes |
| test_only_kit_devices_and_passives | every element is a kit MOS device, rppd or cap_cmim | passes |

In the first sleep runs some stack nodes settled 90 to 200 mV from a rail. np of the low-reset
stages lay between two off pmos devices (1.23 V of 1.32 V), and ne of the NAND stage and n1 of the
tap buffer followed a high node through a conducting nmos to within a threshold of vdd (1.12 and
1.14 V). Each now has a path to a rail in sleep. The low-reset ring stage has a hold nmos from np
to vss on its reset gate, the NAND stage has one on nn gated by ring_en_b with its enable nmos
moved to the output, and the ring_en nmos of each NAND in the tap buffer sits at the output.

## 6 Sleep budget

`titrate sleep-budget DESIGN --corner NAME` sums the current that each device draws from the
supply in its sleep state. Every device is placed alone in one DC run with its terminals at the
levels declared in `titrate/sleep_states.toml`, and the sum is compared with the sleep operating
point of the whole schematic, which must agree within a factor of 1.5. The results at 27 C and
1.32 V are listed in the following table. Each was made by `titrate sleep-budget
designs/wakeup_40mhz.toml --corner NAME` with NAME the corner of that process.

| Process | Sum of devices | Whole schematic | Ratio |
|---|---|---|---|
| tt | 3.26 nA  | 2.94 nA  | 1.11 |
| ss | 0.72 nA  | 0.67 nA  | 1.06 |
| ff | 14.45 nA | 12.65 nA | 1.14 |
| sf | 2.54 nA  | 2.42 nA  | 1.05 |
| fs | 5.79 nA  | 5.02 nA  | 1.15 |

At ff the largest contributors are the follower xm2 (2.6 nA) and the inverter nmos devices of the
ring (1.36 nA each for the three that are on, by gate tunnelling, and 1.19 nA each for the two
that are off), which are 0.4 um long. The sum exceeds the whole schematic by 5 to 15 %, because a
device placed alone sees its full terminal voltages where the schematic stacks some of them.

## 7 Runs not made

The study runs on the schematic without wiring or mismatch. The drift and frequency rows of the
specification are judged on the extracted block, which is not built yet, so the drift row stays in
signoff/pending. Supplies between 1.08 and 1.32 V other than the three listed were not run. The
start-up of the bias generator was run at ss_cold and 1.08 V alone for its 150 ns limit; the other
corners were seen to start in the study's runs, where ring_en rises at 300 ns. The sleep current
at 1.2 V was run at ff alone (9.74 nA for the whole schematic).
