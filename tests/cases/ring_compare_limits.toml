# ============================================================================
# ring_compare_limits.toml    three corners and a drift row
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 125
res     = "bcs"
cap     = "bcs"

[[spec]]
name   = "freq_corners"
figure = "run.freq_mhz"
min    = 28
max    = 52

[[spec]]
name   = "drift"
figure = "drift.drift_pct"
max    = 8
unit   = "%"
