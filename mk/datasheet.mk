# DATASHEET PLOTS, OUTSIDE CI
# The plots read the macro's sign-off run (DATASHEET_RUN, the folder that `make test` leaves) and an
# off-current sweep over temperature and source at the typical and fast corners.
DATASHEET_RUN ?= build/signoff/wickstart
DATASHEET_SWEEP ?= build/datasheet/off_sweep
DATASHEET_JOBS ?= 6
PYTHON_EXE ?= python3

.PHONY: datasheet-sweep datasheet-plots

datasheet-sweep: build
	$(SIGNOFF) sim signoff/wickstart.toml off --corner tt,ff_hot --at temp=0,27,70 --at vsrc=0.12,0.3 \
		-j $(DATASHEET_JOBS) --out $(DATASHEET_SWEEP)

datasheet-plots: layout
	python3 doc/plots.py --run $(DATASHEET_RUN) --sweep $(DATASHEET_SWEEP) --out doc/img
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUT_BLOCKS:%=build/layout/%.gds) --out doc/img
