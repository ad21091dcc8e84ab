# Study file cut off inside a table
[candidate.ideal
template = "study/bias_ideal.sp.j2"
