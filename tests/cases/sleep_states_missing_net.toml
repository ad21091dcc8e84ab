# ============================================================================
# sleep_states_missing_net.toml    sleep levels without nn of ring_stage
# ============================================================================

[top]
bias_en  = "vss"
ring_en  = "vss"
vbn      = "vss"
vbp      = "vdd"
bias_ok  = "vss"
clk_ring = "vss"

[bias_core]
en_b = "vdd"
rt   = "vss"
pg   = "vdd"
y    = "vss"
x    = "vss"
sa   = "vdd"
su   = "vss"
ok   = "vss"
ok_b = "vdd"

[ring]
ring_en_b = "vdd"
n1        = "vdd"
n2        = "vss"
n3        = "vdd"
n4        = "vss"
n5        = "vdd"

[ring_nand_stage]
np = "vdd"
ne = "vdd"
nn = "vss"

[ring_stage]
np = "vdd"

[ring_stage_high]
np = "vdd"
nn = "vss"

[tap_buffer]
y  = "vdd"
z  = "vdd"
n1 = "vdd"
n2 = "vdd"
