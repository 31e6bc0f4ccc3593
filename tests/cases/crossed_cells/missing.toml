[library]
cells = ["alpha", "beta", "gamma"]
schematic = "cells/{cell}.spice"
