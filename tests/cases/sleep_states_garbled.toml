# Sleep levels cut off inside a table name
[ring_stage
np = "vdd"
