# Sizer of the wake-up clock

## 1 Design

`titrate size TARGET` turns a target file into the sizes of the ring and the bias generator and
writes them to TARGET with `.sized.toml` for `.toml`. It chooses the starving current, the
inverter width and the timing capacitor so that the supply current at tt and 1.2 V is least while
every binding row holds at every corner and at 1.08, 1.2 and 1.32 V. The netlists, layouts and
sign-off of the block are built from `designs/wakeup_40mhz.sized.toml`.

The sizer keeps the topology of the bias study (Bias study of the wake-up clock, sections 3 to 5)
and scales it. The inverter pmos is twice the inverter nmos, the lengths are the design file's,
and the starving devices run at 8 uA per um at L = 1 um. The bias core is scaled as a whole from
the design file's sizes at 5 uA, so that each current density and ratio inside it holds, and
R_bias equals R_vt. The reference diode, the nmos-to-pmos mirror input and the ring's starving
devices keep separate keys in the sized file.

## 2 Model

The stage delay is

    t_d = Q_node / I_starve,   Q_node = W_inv * q_dev + V_trip * (C_mim + C_wire),   f = 1 / (10 t_d)

where W_inv is the inverter nmos width, C_wire is the design file's wiring_ff (3.2 fF, extracted
on the first layout) and q_dev and V_trip come from simulated stage tables. The stage tables are
126 ngspice runs of the five-stage ring with a fixed current into the reference diode, at the seven
corners, the three supplies, three current densities (2.5, 5 and 10 uA per um of inverter nmos)
and two plates (1.5 and 3 um). At each corner, supply and density the charge Q = I / (10 f) is
fitted as a straight line in C_mim, whose slope is V_trip and whose intercept is the device
charge. V_trip is never taken from a threshold voltage. `titrate size` builds the tables into
build/stage_tables/ when they are older than their generator (about 200 s on 8 workers).

The starving current follows the bias model

    I_ref = (VDD - V_GS0) / R_bias + V_GS1 / R_vt

at each corner and supply, with V_GS0 of the reference diode and V_GS1 of the loop device from the
device tables and the rppd sheet resistance from one ngspice run per corner (257.7 ohm at tt,
280.7 at ss_cold, 289.1 at ss_hot, 229.8 at ff_cold and 236.6 at ff_hot). The supply and
temperature coefficients of the bias are therefore the model's own.

The other rows are modelled as follows.

| Row | Model |
|---|---|
| supply | 5 Q_node / V_trip * VDD * f for the five nodes, 75 fC a period for the tap buffer and logic, 2 I_ref and three loop branches |
| sleep | 10.3 nA plus 6.46 nA per um of inverter nmos, at ff, 27 C and 1.32 V, from `titrate sleep-budget` on the bias study's design with the bias generator, the ring and the clock gate |
| ready | 0.15 us for bias_ok plus 18 periods at the slowest corner |
| headroom | VDS of the starving nmos, with its stage output at VDD / 2 and its input at the rail, less the VDS where its current is 95 % of the saturated value, at ss, -40 C and 1.08 V |
| five-stage gain | `titrate check` on the sized design, after the optimiser |

The device charge of the stage tables is compared once with the device tables. At tt, 1.2 V and
the 40 MHz design's density (4.76 uA per um) the fit gives 12.42 fF per um of inverter nmos,
and the gate and drain capacitances of the tables, with the gate-drain overlap counted twice,
give 12.63 fF per um (test_device_charge_matches_the_tables). The sized file's device_ff is the
latter.

## 3 Rows

The optimiser is scipy's SLSQP over the starving current (4 to 40 uA), the inverter nmos width
(0.3 to 8 um) and the plate (1.2 to 6 um). Its rows are listed in the following table.

| Row | Limit |
|---|---|
| freq_typ | f at tt and 1.2 V equal to the target, so both edges of the 10 % window keep margin |
| freq_corners | f within 30 % of the target at every corner and supply, less 1 % |
| drift | 5 % at every corner, margin to the 8 % row |
| supply | 80 uA at every corner and supply |
| sleep | 19 nA at ff, 27 C and 1.32 V |
| ready | the target's start-up time |
| headroom | 50 mV at ss, -40 C and 1.08 V |
| density | 2.5 to 10 uA per um, the range of the stage tables |

R_bias / R_vt stays at 1. At 1.25 the loop of the 40 MHz design oscillated at ff, -40 C and
1.32 V in the ngspice check, and the bias core scaled to 2.5 uA oscillated at tt, so the starving
current starts at 4 uA.

## 4 Results

The 40 MHz target is met with 4.24 uA a stage, a 0.89/0.4 inverter nmos, a 1.2 um plate (the
smallest allowed) and R_bias and R_vt of 251 kohm at tt (rppd 0.5 um x 493.4 um). Drift at ss_cold and the headroom bind. The
model predicts 23.8 uA at most over the corners and 16.1 nA of sleep current, and the worst stage
gain is 15.6 against 2.47. The prediction against ngspice on the schematic, with 3.2 fF of
wiring lumped on each stage output of the bench, is listed in the following table.

| Corner | 1.08 V | 1.2 V | 1.32 V | Drift | Supply at 1.2 V | Worst error |
|---|---|---|---|---|---|---|
| tt | 40.41 / 40.52 | 40.05 / 39.97 | 39.41 / 39.15 | -1.6 / -2.0 % | 19.5 / 18.5 uA | +5.4 % |
| ss_cold | 37.26 / 37.81 | 38.64 / 39.03 | 38.77 / 39.03 | -3.6 / -3.1 % | 18.8 / 16.3 uA | +15.3 % |
| ss_hot | 33.36 / 34.43 | 33.38 / 34.12 | 33.01 / 33.56 | -1.1 / -1.6 % | 16.4 / 15.9 uA | -3.1 % |
| ff_cold | 46.80 / 46.01 | 46.09 / 45.08 | 45.26 / 44.05 | -1.8 / -2.3 % | 22.4 / 21.5 uA | +4.3 % |
| ff_hot | 37.25 / 37.28 | 36.80 / 36.66 | 36.44 / 36.09 | +1.2 / +1.7 % | 18.4 / 21.6 uA | -14.6 % |
| sf | 40.81 / 40.75 | 40.35 / 40.14 | 39.64 / 39.29 | -1.8 / -2.1 % | 19.9 / 18.7 uA | +6.1 % |
| fs | 39.93 / 40.20 | 39.73 / 39.77 | 39.18 / 39.03 | -1.4 / -1.9 % | 19.1 / 18.2 uA | +4.8 % |

On the schematic the sized 40 MHz design meets every binding row that its benches measure: the
frequency lies between 33.6 and 46.0 MHz, 39.97 MHz at tt and 1.2 V, the worst drift is -3.1 %, the
supply current is 21.6 uA at most, the least headroom at 1.08 V is 127 mV, and the sleep operating
point of the bias generator, the ring and the clock gate is 15.6 nA at ff, 27 C and 1.32 V
(`titrate sleep-budget designs/wakeup_40mhz.sized.toml --corner ff_cold`). The model counts three
loop branches, where the bias_ok copy now carries only its sink of about a tenth of the loop
current, so it runs 0.5 to 2.5 uA high at every corner but ff_hot. Two branches would take ss_cold
inside the aim but ff_hot, which the model already puts 3 uA low, further out.

The 20 MHz target (`designs/wakeup_20mhz.toml`, with a start-up of 2 us, because 18 periods at
its slowest corner take longer than 1 us) is met at the 4 uA lower bound with a 2.8 um plate.

| Corner | 1.08 V | 1.2 V | 1.32 V | Drift | Supply at 1.2 V | Worst error |
|---|---|---|---|---|---|---|
| tt | 20.18 / 20.52 | 20.00 / 20.30 | 19.71 / 19.98 | -1.5 / -1.6 % | 17.0 / 17.1 uA | -1.7 % |
| ss_cold | 18.33 / 18.64 | 18.90 / 19.18 | 18.92 / 19.20 | -3.0 / -2.8 % | 16.5 / 15.1 uA | +9.0 % |
| ss_hot | 16.40 / 16.93 | 16.36 / 16.81 | 16.20 / 16.60 | -1.0 / -1.3 % | 14.3 / 14.8 uA | -3.3 % |
| ff_cold | 23.88 / 24.11 | 23.52 / 23.72 | 23.13 / 23.28 | -1.7 / -1.8 % | 19.6 / 19.9 uA | -1.5 % |
| ff_hot | 19.10 / 19.61 | 18.93 / 19.36 | 18.76 / 19.13 | +0.9 / +1.3 % | 16.1 / 20.1 uA | -19.9 % |
| sf | 20.29 / 20.55 | 20.08 / 20.32 | 19.77 / 19.99 | -1.6 / -1.6 % | 17.4 / 17.3 uA | -1.3 % |
| fs | 20.04 / 20.47 | 19.92 / 20.29 | 19.66 / 19.99 | -1.3 / -1.5 % | 16.6 / 16.9 uA | -2.1 % |

The 80 MHz target cannot be met. `titrate size designs/wakeup_80mhz.toml` stops with "45.0 MHz is
the nearest typical frequency, bound by sleep (19 nA) and headroom (50 mV)". A faster ring needs a
higher current density or wider inverter devices, and the first costs headroom and drift at
ss_cold while the second costs sleep current through gate tunnelling of the 0.4 um inverter nmos.

## 5 Misses

Each miss below stays in signoff/pending.

| Row | Figure |
|---|---|
| titrate:sizer:40mhz | supply at ss_cold predicted 18.8 against 16.3 uA (+15.3 %); every frequency within 3.3 % |
| titrate:sizer:20mhz | supply at ff_hot predicted 16.1 against 20.1 uA (-19.9 %); every frequency within 3.3 % |
| titrate:sizer:80mhz | no design, 45.0 MHz at most |
| titrate:miss:extracted_rise_delay_low | the sized low-reset stage rises 26 % faster on its extracted netlist than the charge estimate |

The supply model misses the extra current at ff, 125 C, about 4 uA at 40 MHz, which the 75 fC
term does not follow (the bias study's run gave 206 fC a period there against 70 to 87 fC at the
other corners).

## 6 Runs not made

The comparison runs on the schematic with lumped wiring and without mismatch. The sized design's
start-up row is modelled, not simulated, because the controller is not built. The gain row is
checked once after the optimiser, not inside it. The 80 MHz comparison has no design to run.
