# ============================================================================
# target_no_table.toml    design file without a target table
# ============================================================================

[sizing.ring_stage]
starve_current_ua = 4.0
