# Drawn op-amp: gdstk script to GDS, and its picture for the docs

.PHONY: layout layout_picture

layout: build/layout/bgr_opamp.gds

build/layout/bgr_opamp.gds: layout/bgr_opamp.py
	$(PYTHON) layout/bgr_opamp.py $@

layout_picture: build/layout/bgr_opamp.gds
	$(PYTHON) layout/plot.py $< doc/bgr_opamp_layout.png
