# ============================================================================
# mismatch_units_40mhz.toml    40 MHz design with two mirror units a device
# ============================================================================
# The single-unit 40 MHz design with its reference and starving devices
# drawn as two units each, 1.59 um by 3 um for the nmos and 3.18 um by 2 um
# for the pmos. Every other size is kept, so the design is not re-centred,
# and route_ff is 0 as in that design.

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
starve_current_ua = 4
vtrip_fraction    = 0.5
device_ff         = 10.41
wiring_ff         = 3.2
route_ff          = 0
starve_nmos       = { w = 1.59, l = 3, units = 2 }
starve_pmos       = { w = 3.18, l = 2, units = 2 }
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
diode             = { w = 1.59, l = 3, units = 2 }
mirror_nmos       = { w = 1.59, l = 3, units = 2 }
mirror_pmos       = { w = 3.18, l = 2, units = 2 }
ok_source         = { w = 4.8, l = 1 }
ok_sink           = { w = 0.28, l = 28 }
logic_nmos        = { w = 0.5, l = 0.13 }
logic_pmos        = { w = 1, l = 0.13 }

