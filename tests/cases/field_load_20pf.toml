# ============================================================================
# field_load_20pf.toml    40 MHz target into 20 pF, beyond the driver
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "20 pF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
