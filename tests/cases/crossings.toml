# Two made-up crossings for the report tests
[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"

[[corner]]
name = "cold"  # a trailing comment
process = "ff"
vdd = 1.08
temp = -40
res = "bcs"

[[bench]]
name = "conv"
cell = ["lo_buffer", "gm_core"]
