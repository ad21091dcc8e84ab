* wakeup_clock modes bench
* ============================================================================
* modes.sp    aborted, repeated and re-enabled enables of the wake-up clock
* ============================================================================

.param ctrl_delay = 0.3n

vdd    vdd  0  {vdd}
vss    vss  0  0
xdut   vdd  vss  bias_en  ring_en  gate_en  bias_ok  gate_open  clk_ring  clk_out  wakeup_clock
cload  clk_out  vss  50f

* always-on domain. plan holds an enable shorter than the bias start and
* one from 90 ns to 1060.3 ns, which the logic below cuts just before its
* 16th edge and raises again as the first full cycle. The second full
* cycle is a re-enable during the stop of the first, which ends once
* repeat has fallen at 2141.9 ns. The bench ends 508 ns after that fall.
vres    reset_a   0  pwl(0 0 20n 0 20.1n {vdd})
vplan   plan_a    0  pwl(0 0 30n 0 30.1n {vdd} 45n {vdd} 45.1n 0
+                        90n 0 90.1n {vdd} 1060.3n {vdd} 1060.4n 0)
varm    arm_a     0  pwl(0 0 60n 0 60.1n {vdd} 1060.3n {vdd} 1060.4n 0)
vrepeat repeat_a  0  pwl(0 0 1000n 0 1000.1n {vdd} 2141.9n {vdd} 2142n 0)

* system logic that times en from the ring. A ripple counter, cleared while
* ring_en is low, counts rising edges of clk_ring. While arm is high, en
* falls on the fall of clk_ring after the 15th edge, half a period before
* the 16th, and rises 3 ns after the 16th, once. clk_late is clk_ring 3 ns
* late. The first full cycle ends on the first rise of clk_late after plan
* falls, the second starts 40 ns after that and ends on the first fall of
* clk_late after repeat falls, so the two end half a period apart in phase.
* en_a is the en that the controller samples.
asys    [plan_a arm_a repeat_a] [plan arm repeat] adc1
aone    one  high
.model high d_pullup
ainv1   ring_en_q  ring_off    inv
ainv2   clk_ring_d clk_fall    inv
ainv3   arm        disarm      inv
ainv4   clk_late   clk_late_n  inv
ainv5   first      first_n     inv
.model inv d_inverter(rise_delay=10p fall_delay=10p)
alate   clk_ring_d  clk_late  late
.model late d_buffer(rise_delay=3n fall_delay=3n)

* edge count
acnt0   one  clk_ring_d  null  ring_off  count0  count0_n  toggle
acnt1   one  count0_n    null  ring_off  count1  count1_n  toggle
acnt2   one  count1_n    null  ring_off  count2  count2_n  toggle
acnt3   one  count2_n    null  ring_off  count3  count3_n  toggle
.model toggle d_tff(clk_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aall    [count0 count1 count2 count3]  fifteen  and1

* drop before the 16th edge
ahold   [fifteen fallen]  hold  or1
afall   hold    clk_fall    null  disarm  fallen  fallen_n  flop
arise   fallen  clk_late    null  disarm  risen   risen_n   flop
apass   [fallen_n risen]  pass  or1

* first full cycle
akeep   plan    clk_late    null  null    kept    kept_n    flop
awant   [plan kept]  want  or1
acut    [want pass]  first  and1

* second full cycle
aended  [repeat first_n]  ended  and1
aagain  ended   again  gap
.model gap d_buffer(rise_delay=40n fall_delay=40n)
ahold2  repeat  clk_late_n  null  null    held    held_n    flop
asecond [again held]  second  and1

aen     [first second]  en_d  or1
.model flop d_dff(clk_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and1 d_and(rise_delay=10p fall_delay=10p)
.model or1 d_or(rise_delay=10p fall_delay=10p)
aena    [en_d] [en_a] dac1

* controller, its clock-to-output delay and its bridges
aadc   [reset_a en_a bias_ok gate_open clk_ring] [reset_n en bias_ok_d gate_open_d clk_ring_d] adc1
.model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adut   [reset_n en bias_ok_d gate_open_d clk_ring_d] [gate_en_d bias_en_d ring_en_d clk_ready_d] null dut
.model dut d_cosim simulation="$ROOT/build/rtl/wakeup_ctrl.so"
adly1  gate_en_d  gate_en_q  delay1
adly2  bias_en_d  bias_en_q  delay1
adly3  ring_en_d  ring_en_q  delay1
.model delay1 d_buffer(rise_delay={ctrl_delay} fall_delay={ctrl_delay})
adac   [gate_en_q bias_en_q ring_en_q clk_ready_d] [gate_en bias_en ring_en clk_ready] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

.control
tran 50p 2650n 0 100p
meas tran stopped avg i(vdd) from=2550n to=2650n
let stopped_na = -stopped * 1e9
print stopped_na

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata modes_waves.txt v(clk_out) v(vdd) v(en_a) v(clk_ready) v(ring_en) v(clk_ring)
.endc

.end
