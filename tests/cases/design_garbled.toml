[sizing.ring_stage
starve_current_ua = 4.0
