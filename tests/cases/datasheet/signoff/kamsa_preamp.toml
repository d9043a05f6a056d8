# A hand-written case of a drawn block's configuration.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["kamsa_preamp"]
layout = "build/layout/{cell}.gds"

[[spec]]
name = "preamp_gain"
figure = "blk.x"
min = 10
max = 20
unit = "V/V"
about = "the block's row"
