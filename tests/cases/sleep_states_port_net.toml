# ============================================================================
# sleep_states_port_net.toml    level declared for a port of the cell
# ============================================================================

[ring_stage]
out = "vss"
