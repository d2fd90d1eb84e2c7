# Wickstart cold-start macro
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build macro test pytest signoff noise flow clean

all: macro

build: seq

# WHOLE MACRO AT TT
macro: build
	$(SIGNOFF) sim signoff/wickstart.toml macro --corner tt

noise: build
	$(SIGNOFF) sim signoff/wickstart.toml noise --corner tt

# SEQUENCER LAYOUT
flow:
	bash flow/run.sh

# TESTS AND SIGN-OFF
test: build pytest seq-check signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build

include mk/seq.mk
include mk/crossings.mk
