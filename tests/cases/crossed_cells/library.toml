[library]
cells = ["alpha", "beta"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "beta"
layout = "layout/beta.gds"
extracted = "extracted/beta.spice"
