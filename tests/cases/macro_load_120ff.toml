# ============================================================================
# macro_load_120ff.toml    target table with 120 fF on clk_out
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "120 fF"
supply     = "1.2 V"
supply_min = "1.1 V"
supply_max = "1.3 V"
startup    = "1 us"
sleep      = "20 nA"
