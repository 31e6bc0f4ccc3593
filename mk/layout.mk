# Drawn cells: the slicer's GDS from its gdstk script, its extracted netlist with the fingers off its
# decision nodes merged (the netlist that signoff/huixt.toml simulates), and its picture for the docs.
.PHONY: layout extracted layout-png

layout: build/layout/rx_slicer.gds

# gdstk and the reduction run in the project's Python environment, which make -j may still be making.
build/layout/rx_slicer.gds: layout/rx_slicer.py | $(VENV)/installed
	@mkdir -p $(@D)
	python3 layout/rx_slicer.py $@

extracted: build/extracted/rx_slicer_reduced.spice

# Devices on the decision nodes (input pair, latch, trim units, resets, first inverters) keep
# their fingers: the offset comes from their mismatch, which a merged device would draw once.
# signoff extract names the nets after the schematic, so a schematic change remakes it too.
build/extracted/rx_slicer_reduced.spice: build/layout/rx_slicer.gds cells/rx_slicer.spice \
		signoff/huixt_slicer.toml huixt/reduce.py | $(VENV)/installed
	signoff extract signoff/huixt_slicer.toml rx_slicer
	python3 -m huixt.reduce build/extracted/rx_slicer.spice $@ --keep XP,XN,OP,ON

layout-png: build/layout/rx_slicer.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$< -rd png=doc/rx_slicer_layout.png -r layout/picture.py
