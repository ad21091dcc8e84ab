# ============================================================================
# design_text_width.toml    ring stage width given as text
# ============================================================================

[sizing.ring_stage]
starve_current_ua = 4.0
starve_nmos = { w = "wide", l = 1.0 }
starve_pmos = { w = 1.5, l = 1.0  }
inv_nmos    = { w = 0.5, l = 0.13 }
inv_pmos    = { w = 1.0, l = 0.13 }
reset_nmos  = { w = 0.3, l = 0.13 }
reset_pmos  = { w = 0.3, l = 0.13 }
timing_cap  = { w = 3.0, l = 3.0  }
