# CROSSED CORNERS, OUTSIDE CI
CROSSING_BENCHES ?= startup osc rise pump pgood lshift off clamp rail

.PHONY: crossings

crossings: build
	bash crossings/run.sh $(CROSSING_BENCHES)
