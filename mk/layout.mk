# Drawn cells: the slicer's GDS from its gdstk script, and its picture for the docs.
.PHONY: layout layout-png

layout: build/layout/rx_slicer.gds

build/layout/rx_slicer.gds: layout/rx_slicer.py
	@mkdir -p $(@D)
	python3 layout/rx_slicer.py $@

layout-png: build/layout/rx_slicer.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$< -rd png=doc/rx_slicer_layout.png -r layout/picture.py
