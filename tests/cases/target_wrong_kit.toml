# ============================================================================
# target_wrong_kit.toml    target on a made-up kit
# ============================================================================

[target]
kit        = "nokit"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"
