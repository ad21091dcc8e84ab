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
vtrip_fraction    = 0.537
device_ff         = 11.05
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

# Predicted rows, the sizer's own model
[prediction]
"freq_typ low" = 4e+07
"freq_typ high" = 4e+07
"freq_corners low" = 3.29656e+07
"freq_corners high" = 4.67409e+07
"drift ff_cold" = 1.80123
"drift ff_hot" = 1.20814
"drift fs" = 1.37589
"drift sf" = 1.76012
"drift ss_cold" = 3.54999
"drift ss_hot" = 1.10363
"drift tt" = 1.61903
"supply" = 2.38409e-05
"sleep" = 1.19599e-08
"ready" = 6.96023e-07
"headroom" = 0.05
"density low" = 3.69295
"density high" = 5.95134
