# CROSSED CORNERS, OUTSIDE CI
CROSSING_BENCHES ?= startup osc rise pgood lshift off clamp rail

.PHONY: crossings

crossings: build
	bash crossings/run.sh $(CROSSING_BENCHES)
