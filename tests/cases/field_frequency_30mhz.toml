# ============================================================================
# field_frequency_30mhz.toml    30 MHz target, the [target] table alone
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "30 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
