# ------------------------------------------------------------------------------
# nmos_ref.toml
# signoff LVS of nmos_ref for its area
# ------------------------------------------------------------------------------

# Not a sign-off configuration. The kit-area test reads its area_um2.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["nmos_ref"]
layout = "build/cells/{cell}.gds"
schematic = "build/cells/{cell}.spice"
