# Limits file cut off inside a table
[[corner]
name = "tt"
