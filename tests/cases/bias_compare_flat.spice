* bias_core
* ============================================================================
* bias_compare_flat.spice    trimmed bias core, ports on one line
* ============================================================================

.subckt bias_core vbn vbp bias_en bias_ok vdd vss

* threshold-referenced loop, the follower gate yg of the probe is not here
xm1   y     x     vss  vss  sg13_lv_nmos  w=1.08u  l=2u    ng=1
xm2   pg    y     x    vss  sg13_lv_nmos  w=1.73u  l=0.4u  ng=1
xrv   x     vss   vss  rppd  w=0.5u  l=497.2u
xm3   pg    pg    vdd  vdd  sg13_lv_pmos  w=5.19u  l=1u    ng=1
xm4   y     pg    vdd  vdd  sg13_lv_pmos  w=5.19u  l=1u    ng=1

* comparator
xok2  ok    vbn   vss  vss  sg13_lv_nmos  w=0.305u  l=28u  ng=1
xok1  ok    pg    vdd  vdd  sg13_lv_pmos  w=5.19u  l=1u    ng=1
xob1  bias_ok  ok  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

.ends bias_core
