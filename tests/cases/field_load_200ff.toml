# ============================================================================
# field_load_200ff.toml    40 MHz target into 200 fF
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "200 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
