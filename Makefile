# Wickstart cold-start macro
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build macro test pytest signoff noise flow clean

all: macro

build: seq layout

# WHOLE MACRO AT TT
macro: build
	$(SIGNOFF) sim signoff/wickstart.toml macro --corner tt

noise: build
	$(SIGNOFF) sim signoff/wickstart.toml noise --corner tt

# STORED MODEL PARAMETERS
# The sequencer's testbench and the model tests run from this tt set, so it is rewritten whenever a
# block changes the model bench's parameters.
MODEL_PARAMS := tests/cases/model_params_tt.txt
MODEL_PARAMS_RUN := build/model-params

.PHONY: model-params
model-params: build
	$(SIGNOFF) sim signoff/wickstart.toml model --corner tt --out $(MODEL_PARAMS_RUN)
	{ echo "# written by make model-params, from the model bench at tt with the drawn blocks extracted"; \
	  grep -v '^#' $(MODEL_PARAMS_RUN)/spec/model/tt/wickstart_model.params; } > $(MODEL_PARAMS_RUN)/stored.txt
	mv $(MODEL_PARAMS_RUN)/stored.txt $(MODEL_PARAMS)

# SEQUENCER LAYOUT
flow:
	bash flow/run.sh

# TESTS AND SIGN-OFF
# The unit tests and the drawn blocks' own configurations run beside the macro's sign-off, whose
# slow-corner macro run is the longest path of the whole test.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

test: build
	$(MAKE) --no-print-directory -j 4 --output-sync=target pytest seq-check $(SIGNOFF_RUNS)

pytest:
	python3 -m pytest -q tests

signoff: $(SIGNOFF_RUNS)

# The flow and the faults' builds run make themselves, so this make's job server is not passed on.
signoff-%: FORCE
	@echo "== signoff run signoff/$*.toml"
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(SIGNOFF) run signoff/$*.toml

.PHONY: FORCE
FORCE:

clean:
	rm -rf build

include mk/seq.mk
include mk/crossings.mk
include mk/layout.mk
include mk/datasheet.mk
