# ============================================================================
# field_sleep_tight.toml    40 MHz target with 13.75 nA of sleep current
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "13.75 nA"
