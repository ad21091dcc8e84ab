* wakeup_clock run bench
* ============================================================================
* run.sp    enable, count, run and disable of the wake-up clock
* ============================================================================

.param ctrl_delay = 0.3n

vdd    vdd  0  {vdd}
vss    vss  0  0
xdut   vdd  vss  bias_en  ring_en  gate_en  bias_ok  gate_open  clk_ring  clk_out  wakeup_clock
cload  clk_out  vss  50f

* always-on domain
vres   reset_a  0  pwl(0 0 20n 0 20.1n {vdd})
ven    en_a     0  pwl(0 0 30n 0 30.1n {vdd} 1030n {vdd} 1030.1n 0)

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
tran 50p 1150n 0 100p
let half = v(vdd)[0] / 2

* eight whole periods from the first rising edge of clk_out
meas tran t_en when v(en_a)=$&half rise=1
meas tran t_ready when v(clk_ready)=$&half rise=1
meas tran t_first when v(clk_out)=$&half rise=1
meas tran t_last when v(clk_out)=$&half rise=9
meas tran charge integ i(vdd) from=$&t_first to=$&t_last
let freq_mhz = 8 / (t_last - t_first) / 1e6
let ready_us = (t_ready - t_en) * 1e6
let supply_ua = -charge / (t_last - t_first) * 1e6
print freq_mhz
print ready_us
print supply_ua

eprvcd en clk_ready_d > controller.vcd

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata run_waves.txt v(clk_out) v(vdd) v(en_a) v(clk_ready) i(vdd)
.endc

.end
