# ============================================================================
# target_unknown_unit.toml    frequency with a miscased unit
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 Mhz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
