# Test input: signoff's LVS of the built nmos_ref alone, for its area figure (tests/handcalc.test,
# kit-area). Not a sign-off configuration.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["nmos_ref"]
layout = "build/cells/{cell}.gds"
schematic = "build/cells/{cell}.spice"
