# ============================================================================
# target_extra_key.toml    start-up time under a misspelt key
# ============================================================================

[target]
kit          = "ihp-sg13g2"
frequency    = "40 MHz"
load         = "50 fF"
supply       = "1.2 V"
supply_min   = "1.08 V"
supply_max   = "1.32 V"
startup_time = "1 us"
sleep        = "20 nA"
