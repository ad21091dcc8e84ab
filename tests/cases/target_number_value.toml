# ============================================================================
# target_number_value.toml    frequency as a bare TOML number
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = 40e6
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
