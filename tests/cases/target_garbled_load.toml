# ============================================================================
# target_garbled_load.toml    load written out in words
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "fifty fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
