# ============================================================================
# field_supply_raised.toml    40 MHz target at 1.26 V, from 1.2 to 1.32 V
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.26 V"
supply_min = "1.2 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
