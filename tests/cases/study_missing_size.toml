# Study file whose ideal candidate lacks its mirror sizes
[candidate.ideal]
template = "study/bias_ideal.sp.j2"
about    = "an ideal source without mirror sizes."
r_ideal  = 240e3
diode    = { w = 0.625, l = 1.0 }
