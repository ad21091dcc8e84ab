# Sized file cut off inside a table
[sizing.ring_stage
starve_current_ua = 4.0
