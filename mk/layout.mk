.PHONY: layout

layout: build/layout/sampler.gds

build/layout/sampler.gds build/layout/sampler_extracted.spice &: layout/sampler.py build/netlists/sampler.spice
	@mkdir -p build/layout
	python3 layout/sampler.py build/netlists/sampler.spice build/layout
