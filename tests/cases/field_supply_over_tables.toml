# ============================================================================
# field_supply_over_tables.toml    40 MHz target up to 1.4 V
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.4 V"
startup    = "1 us"
sleep      = "20 nA"
