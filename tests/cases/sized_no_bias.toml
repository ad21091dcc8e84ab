# Sized file without its bias section
[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
startup    = "1 us"
sleep      = "20 nA"

[sizing.ring_stage]
starve_current_ua = 4.236
vtrip_fraction    = 0.5
device_ff         = 11.24
wiring_ff         = 3.2
starve_nmos       = { w = 0.53, l = 1 }
starve_pmos       = { w = 1.59, l = 1 }
inv_nmos          = { w = 0.89, l = 0.4 }
inv_pmos          = { w = 1.78, l = 0.13 }
reset_nmos        = { w = 0.3, l = 0.13 }
reset_pmos        = { w = 0.3, l = 0.13 }
timing_cap        = { w = 1.2, l = 1.2 }
enable_nmos       = { w = 1, l = 0.13 }
enable_pmos       = { w = 0.3, l = 0.13 }

[sizing.logic]
nmos              = { w = 0.5, l = 0.13 }
pmos              = { w = 1, l = 0.13 }

[sizing.driver]
pre_nmos          = { w = 0.5, l = 0.13 }
pre_pmos          = { w = 1, l = 0.13 }
out_nmos          = { w = 2, l = 0.13 }
out_pmos          = { w = 4, l = 0.13 }

# Predicted rows, the sizer's own model, in the rows' units
[prediction]
freq_typ_low_mhz         = 40
freq_typ_high_mhz        = 40
freq_corners_low_mhz     = 32.97
freq_corners_high_mhz    = 46.74
drift_ff_cold_pct        = 1.801
drift_ff_hot_pct         = 1.208
drift_fs_pct             = 1.376
drift_sf_pct             = 1.76
drift_ss_cold_pct        = 3.55
drift_ss_hot_pct         = 1.104
drift_tt_pct             = 1.619
supply_ua                = 23.84
sleep_na                 = 11.96
ready_us                 = 0.696
headroom_v               = 0.05
density_low_ua_per_um    = 3.693
density_high_ua_per_um   = 5.951
