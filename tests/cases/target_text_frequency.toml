# ============================================================================
# target_text_frequency.toml    frequency spelt out in words
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "forty MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
