# ============================================================================
# field_startup_short.toml    40 MHz target with a 0.5 us start-up
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "0.5 us"
sleep      = "20 nA"
