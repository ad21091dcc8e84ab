* ring
* ============================================================================
* ring_compare_schematic.spice    three-inverter ring for the net mapping
* ============================================================================

.subckt inv in out vdd vss
xp   out  in   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xn   out  in   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
.ends inv

.subckt ring vbn vbp ring_en clk_ring vdd vss
xa   n1   n2   vdd  vss  inv
xb   n2   n3   vdd  vss  inv
xc   n3   n1   vdd  vss  inv
xct  n1   vss  cap_cmim  w=2u  l=2u
.ends ring
