# A hand-written case of a drawn block's configuration.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["kamsa_latch"]
layout = "build/layout/{cell}.gds"

[[spec]]
name = "latch_t_dec"
figure = "blk.x"
max = 1.5
unit = "ns"
about = "the block's row"
