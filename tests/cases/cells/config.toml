# Cells of encoder.v and the DCLK buffer, taken from the kit's layout
[[cell]]
name = "sg13g2_buf_1"
parasitics = "c"

[[cell]]
name = "sg13g2_buf_4"
parasitics = "c"

[[cell]]
name = "sg13g2_buf_8"
parasitics = "c"

[[cell]]
name = "sg13g2_dfrbpq_1"
parasitics = "c"

[[cell]]
name = "sg13g2_nor4_1"
parasitics = "c"
