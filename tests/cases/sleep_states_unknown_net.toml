# ============================================================================
# sleep_states_unknown_net.toml    level of a net the cell does not have
# ============================================================================

[ring_stage]
nx = "vss"
