# A hand-written case of the column's configuration: the limits above and one row of its own.
include = "signoff/kamsa_limits.toml"

[library]
cells = ["kamsa_bias", "kamsa_preamp", "kamsa_trimdac", "kamsa_calsw", "kamsa_latch"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "kamsa_preamp"
layout = "build/layout/kamsa_preamp.gds"

[[cell]]
name = "kamsa_bias"
layout = "build/layout/kamsa_bias.gds"

[[cell]]
name = "kamsa_latch"
layout = "build/layout/kamsa_latch.gds"

[[spec]]
name = "band"
figure = "offset.band_uv"
max = 20
unit = "uV"
about = "Band of decision memory"
