.PHONY: layout picture

PYTHON_EXE ?= python3

layout: build/layout/sampler.gds

build/layout/sampler.gds build/layout/sampler_extracted.spice &: layout/sampler.py build/netlists/sampler.spice
	@mkdir -p build/layout
	python3 layout/sampler.py build/netlists/sampler.spice build/layout

# the datasheet's picture of the sampler layout, committed
picture: build/layout/sampler.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/sampler.gds doc/sampler_layout.png
