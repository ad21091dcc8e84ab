# ============================================================================
# sized_supply_over_tables.toml    40 MHz sized file with supply_max at 1.4 V
# ============================================================================

[target]
kit        = "ihp-sg13g2"
frequency  = "40 MHz"
load       = "50 fF"
supply     = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.4 V"
startup    = "1 us"
sleep      = "20 nA"

[sizing.ring_stage]
starve_current_ua = 4
vtrip_fraction    = 0.5
device_ff         = 10.41
wiring_ff         = 3.2
route_ff          = 0.424
starve_nmos       = { w = 0.5, l = 1, units = 1 }
starve_pmos       = { w = 1.5, l = 1, units = 1 }
inv_nmos          = { w = 0.82, l = 0.4 }
inv_pmos          = { w = 1.64, l = 0.13 }
reset_nmos        = { w = 0.3, l = 0.13 }
reset_pmos        = { w = 0.3, l = 0.13 }
timing_cap        = { w = 1.2, l = 1.2 }
enable_nmos       = { w = 1, l = 0.13 }
enable_pmos       = { w = 0.3, l = 0.13 }

[sizing.logic]
nmos              = { w = 0.5, l = 0.13 }
pmos              = { w = 1, l = 0.13 }

[sizing.driver]
pre_nmos          = { w = 0.3, l = 0.13 }
pre_pmos          = { w = 0.6, l = 0.13 }
out_nmos          = { w = 0.58, l = 0.13 }
out_pmos          = { w = 1.165, l = 0.13 }

[sizing.bias]
r_bias            = { w = 0.5, l = 522.3 }
r_vt              = { w = 0.5, l = 522.3 }
switch            = { w = 1, l = 0.13 }
loop_nmos         = { w = 1, l = 2 }
follower          = { w = 1.6, l = 0.4 }
loop_pmos         = { w = 4.8, l = 1 }
sum_pmos          = { w = 4.8, l = 1 }
loop_cap          = { w = 5, l = 5 }
startup           = { w = 0.15, l = 4 }
release_delay     = { w = 0.15, l = 8 }
diode             = { w = 0.5, l = 1, units = 1 }
mirror_nmos       = { w = 0.5, l = 1, units = 1 }
mirror_pmos       = { w = 1.5, l = 1, units = 1 }
ok_source         = { w = 4.8, l = 1 }
ok_sink           = { w = 0.28, l = 28 }
logic_nmos        = { w = 0.5, l = 0.13 }
logic_pmos        = { w = 1, l = 0.13 }

# The sensitivities of the sized 40 MHz design, for the table to read
[sensitivity]
pull_down                = 0.6074
pull_up                  = 0.4961
inverter_nmos            = -0.6758
inverter_pmos            = -0.4067
rounds                   = 2

# Predicted rows, the sizer's own model, in the rows' units
[prediction]
freq_typ_low_mhz         = 40
freq_typ_high_mhz        = 40
freq_corners_low_mhz     = 32.82
freq_corners_high_mhz    = 47.03
drift_ff_cold_pct        = 1.827
drift_ff_hot_pct         = 1.251
drift_fs_pct             = 1.252
drift_sf_pct             = 1.604
drift_ss_cold_pct        = 3.749
drift_ss_hot_pct         = 1.005
drift_tt_pct             = 1.475
supply_ua                = 27.14
sleep_na                 = 14.18
ready_us                 = 0.6984
edge_ns                  = 0.4973
headroom_v               = 0.0571
density_low_ua_per_um    = 3.779
density_high_ua_per_um   = 6.132

# Simulated by the sizer on the sized schematic
[check]
sleep_na                 = 13.74
