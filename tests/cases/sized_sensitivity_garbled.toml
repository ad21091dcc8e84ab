# ============================================================================
# sized_sensitivity_garbled.toml    40 MHz sized file with a pull_down in text
# ============================================================================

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
starve_current_ua = 4.325
vtrip_fraction    = 0.5
device_ff         = 8.02
wiring_ff         = 3.2
route_ff          = 0.424
starve_nmos       = { w = 0.81, l = 3, units = 2 }
starve_pmos       = { w = 0.81, l = 1, units = 2 }
inv_nmos          = { w = 0.625, l = 0.4 }
inv_pmos          = { w = 1.25, l = 0.13 }
reset_nmos        = { w = 0.3, l = 0.13 }
reset_pmos        = { w = 0.3, l = 0.13 }
timing_cap        = { w = 2.23, l = 2.23 }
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
r_bias            = { w = 0.5, l = 497.2 }
r_vt              = { w = 0.5, l = 497.2 }
switch            = { w = 1, l = 0.13 }
loop_nmos         = { w = 1.08, l = 2 }
follower          = { w = 1.73, l = 0.4 }
loop_pmos         = { w = 5.19, l = 1 }
sum_pmos          = { w = 5.19, l = 1 }
loop_cap          = { w = 5, l = 5 }
startup           = { w = 0.15, l = 4 }
release_delay     = { w = 0.15, l = 8 }
diode             = { w = 0.81, l = 3, units = 2 }
mirror_nmos       = { w = 0.81, l = 3, units = 2 }
mirror_pmos       = { w = 0.81, l = 1, units = 2 }
ok_source         = { w = 5.19, l = 1 }
ok_sink           = { w = 0.305, l = 28 }
logic_nmos        = { w = 0.5, l = 0.13 }
logic_pmos        = { w = 1, l = 0.13 }

# Measured by ngspice on these sizes at tt and 1.2 V, per unit of ln I of the
# starving currents and per V of the inverter gates
[sensitivity]
pull_down                = "0.6074"
pull_up                  = 0.4961
inverter_nmos            = -0.6758
inverter_pmos            = -0.4067
rounds                   = 2

# Predicted rows, the sizer's own model, in the rows' units
[prediction]
freq_typ_low_mhz         = 39.97
freq_typ_high_mhz        = 39.97
freq_corners_low_mhz     = 31.98
freq_corners_high_mhz    = 48.44
drift_ff_cold_pct        = 3.444
drift_ff_hot_pct         = 2.526
drift_fs_pct             = 2.183
drift_sf_pct             = 2.685
drift_ss_cold_pct        = 4.944
drift_ss_hot_pct         = 1.171
drift_tt_pct             = 2.503
supply_ua                = 28.39
sleep_na                 = 13.48
ready_us                 = 0.7128
edge_ns                  = 0.4973
headroom_v               = 0.08343
density_low_ua_per_um    = 5.405
density_high_ua_per_um   = 8.638
spread_pct               = 2.182
bias_width_um            = 5.19

# Simulated by the sizer on the sized schematic
[check]
sleep_na                 = 13.86
