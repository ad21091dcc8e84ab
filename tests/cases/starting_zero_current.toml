# ============================================================================
# starting_zero_current.toml    starting sizes with no starving current
# ============================================================================

[sizing.ring_stage]
starve_current_ua = 0.0
vtrip_fraction    = 0.5
device_ff         = 11.0
wiring_ff         = 3.2

starve_nmos = { w = 0.625, l = 1.0, units = 1 }
starve_pmos = { w = 1.875, l = 1.0, units = 1 }
inv_nmos    = { w = 1.0,   l = 0.4  }
inv_pmos    = { w = 2.0,   l = 0.13 }
reset_nmos  = { w = 0.3,   l = 0.13 }
reset_pmos  = { w = 0.3,   l = 0.13 }
timing_cap  = { w = 2.2,   l = 2.2  }
enable_nmos = { w = 1.0,   l = 0.13 }
enable_pmos = { w = 0.3,   l = 0.13 }

[sizing.logic]
nmos = { w = 0.5, l = 0.13 }
pmos = { w = 1.0, l = 0.13 }

[sizing.driver]
pre_nmos = { w = 0.5, l = 0.13 }
pre_pmos = { w = 1.0, l = 0.13 }
out_nmos = { w = 2.0, l = 0.13 }
out_pmos = { w = 4.0, l = 0.13 }

[sizing.bias]
r_bias        = { w = 0.5,   l = 419.0 }
r_vt          = { w = 0.5,   l = 419.0 }
switch        = { w = 1.0,   l = 0.13 }
loop_nmos     = { w = 1.25,  l = 2.0 }
follower      = { w = 2.0,   l = 0.4 }
loop_pmos     = { w = 6.0,   l = 1.0 }
sum_pmos      = { w = 6.0,   l = 1.0 }
loop_cap      = { w = 5.0,   l = 5.0 }
startup       = { w = 0.15,  l = 4.0 }
release_delay = { w = 0.15,  l = 8.0 }
diode         = { w = 0.625, l = 1.0, units = 1 }
mirror_nmos   = { w = 0.625, l = 1.0, units = 1 }
mirror_pmos   = { w = 1.875, l = 1.0, units = 1 }
ok_source     = { w = 6.0,   l = 1.0 }
ok_sink       = { w = 0.35,  l = 28.0 }
logic_nmos    = { w = 0.5,   l = 0.13 }
logic_pmos    = { w = 1.0,   l = 0.13 }
