# ============================================================================
# size_sizing_beside_target.toml    40 MHz target with a ring stage table
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"

[sizing.ring_stage]
starve_current_ua = 5.0
