* wakeup_clock sleep bench
* ============================================================================
* sleep.sp    supply current of the macro with every enable low
* ============================================================================

vdd    vdd      0  {vdd}
vss    vss      0  0
vbias  bias_en  0  0
vring  ring_en  0  0
vgate  gate_en  0  0
xdut   vdd  vss  bias_en  ring_en  gate_en  bias_ok  gate_open  clk_ring  clk_out  wakeup_clock
cload  clk_out  vss  50f

.control
op
let supply_na = -i(vdd) * 1e9
print supply_na
.endc

.end
