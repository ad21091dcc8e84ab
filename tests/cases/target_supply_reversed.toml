# ============================================================================
# target_supply_reversed.toml    supply_min above supply_max
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.32 V"
supply_max = "1.08 V"
startup    = "1 us"
sleep      = "20 nA"
