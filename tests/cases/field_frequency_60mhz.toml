# ============================================================================
# field_frequency_60mhz.toml    60 MHz target
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "60 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
