schematic = "cells/{cell}.spice"
