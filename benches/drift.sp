* wakeup_clock drift bench
* ============================================================================
* drift.sp    ring frequency at 0.9, 1.0 and 1.1 times the corner supply
* ============================================================================

.param scale = 1

vdd    vdd      0  {vdd * scale}
vss    vss      0  0
vbias  bias_en  0  pwl(0 0 10n 0 10.1n {vdd * scale})
vring  ring_en  0  pwl(0 0 100n 0 100.1n {vdd * scale})
vgate  gate_en  0  0
xdut   vdd  vss  bias_en  ring_en  gate_en  bias_ok  gate_open  clk_ring  clk_out  wakeup_clock
cload  clk_out  vss  50f

* The ring runs at each supply in turn, eight periods from its third rising
* edge, and the drift is the larger change against the corner supply.
.control
alterparam scale = 1.0
reset
tran 50p 500n 0 100p
let half = v(vdd)[0] / 2
meas tran t_first1 when v(clk_ring)=$&half rise=3
meas tran t_last1 when v(clk_ring)=$&half rise=11

alterparam scale = 0.9
reset
tran 50p 500n 0 100p
let half = v(vdd)[0] / 2
meas tran t_first2 when v(clk_ring)=$&half rise=3
meas tran t_last2 when v(clk_ring)=$&half rise=11

alterparam scale = 1.1
reset
tran 50p 500n 0 100p
let half = v(vdd)[0] / 2
meas tran t_first3 when v(clk_ring)=$&half rise=3
meas tran t_last3 when v(clk_ring)=$&half rise=11

let low_pct = 100 * ((tran1.t_last1 - tran1.t_first1) / (tran2.t_last2 - tran2.t_first2) - 1)
let high_pct = 100 * ((tran1.t_last1 - tran1.t_first1) / (tran3.t_last3 - tran3.t_first3) - 1)
let drift_pct = abs(low_pct)
if abs(high_pct) > drift_pct
  let drift_pct = abs(high_pct)
end
print drift_pct
.endc

.end
