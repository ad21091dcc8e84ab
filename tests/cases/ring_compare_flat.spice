* ring
* ============================================================================
* ring_compare_flat.spice    extracted three-inverter ring, nets in pieces
* ============================================================================

.subckt ring vbn vbp ring_en clk_ring vdd vss
X0 n2__a_1_2t0 n1 vdd__label5xt0 vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 n2 n1__a_3_4t1 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 vdd n2 n3 vdd sg13_lv_pmos w=1u l=0.13u
X3 n3 n2__a_1_2t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
X4 n1__a_3_4t1 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
X5 n1 n3 vss__label4xt2 vss sg13_lv_nmos
+ w=0.5u l=0.13u
X6 n1 vss cap_cmim l=2u w=2u
R0 n1 n1__a_3_4t1 12.5
R1 n2 n2__a_1_2t0 8.25
R2 vdd vdd__label5xt0 1.5
R3 vss vss__label4xt2 2
C0 n1 vss 1.5f
C1 n1__a_3_4t1 vdd__label5xt0 250a
C2 n1 n2 0.002p
C3 n1__a_3_4t1 n3 1e-15
C4 n2__a_1_2t0 vss 3e-18
C5 n2 n3 0.5F
C6 n3 vdd 4.5e-16
.ends ring
