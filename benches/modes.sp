* wakeup_clock modes bench
* ============================================================================
* modes.sp    aborted, repeated and re-enabled enables of the wake-up clock
* ============================================================================

.param ctrl_delay = 0.3n

vdd    vdd  0  {vdd}
vss    vss  0  0
xdut   vdd  vss  bias_en  ring_en  gate_en  bias_ok  gate_open  clk_ring  clk_out  wakeup_clock
cload  clk_out  vss  50f

* always-on domain. The enables are, in turn, one shorter than the bias
* start, one dropped during the count, a full cycle whose fall lies 0.3 ns
* past a whole nanosecond, and a re-enable 40 ns into its stop, held for
* 1.0114 us, whose fall lies 0.7 ns past one. The two falls lie 491.2 ns
* apart in the time from their rises, so at a different phase of the clock.
* The bench ends 508 ns after the last fall.
vres   reset_a  0  pwl(0 0 20n 0 20.1n {vdd})
ven    en_a     0  pwl(0 0 30n 0 30.1n {vdd} 45n {vdd} 45.1n 0
+                      120n 0 120.1n {vdd} 350n {vdd} 350.1n 0
+                      480n 0 480.1n {vdd} 1000.3n {vdd} 1000.4n 0
+                      1040.3n 0 1040.4n {vdd} 2051.7n {vdd} 2051.8n 0)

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
tran 50p 2560n 0 100p
meas tran stopped avg i(vdd) from=2460n to=2560n
let stopped_na = -stopped * 1e9
print stopped_na

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata modes_waves.txt v(clk_out) v(vdd) v(en_a) v(clk_ready) v(ring_en)
.endc

.end
