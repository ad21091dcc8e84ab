# ============================================================================
# sleep_states_bad_level.toml    net level that is not a rail name
# ============================================================================

[ring]
n1 = "vdd"
n2 = "0"
