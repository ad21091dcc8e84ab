# ============================================================================
# sleep_states_unknown_cell.toml    table of a cell outside the netlist
# ============================================================================

[ring_stage_low]
np = "vdd"
nn = "vss"
