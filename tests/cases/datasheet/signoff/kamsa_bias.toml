# A hand-written case of a drawn block's configuration.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["kamsa_bias"]
layout = "build/layout/{cell}.gds"

[[spec]]
name = "bias_startup"
figure = "blk.x"
max = 2
unit = "us"
about = "the block's row"
