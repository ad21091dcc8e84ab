# Study file whose candidate names no template
[candidate.broken]
about  = "a candidate without its template."
r_ideal = 300e3
