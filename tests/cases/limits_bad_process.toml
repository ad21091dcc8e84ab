# Limits file with a process that is not a MOS corner
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "typ"
vdd     = 1.2
temp    = 27
