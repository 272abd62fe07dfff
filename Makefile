# Ribvane: the user's commands. Every simulation goes through the project's sign-off tool,
# `signoff` (it loads the kit's model sections directly and the blocks' netlists).
CORNER ?= tt
# TEMP defaults to the corner's own temperature (27 C at tt); VDD is always the corner's.
TEMP ?=
AT := $(if $(TEMP),--at temp=$(TEMP))
SEEDS ?= 20
CONFIG := signoff/ribvane.toml
PYTHON ?= python3
# The layout script needs the klayout module: the kit tools' Python has it.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: bench trim test pytest layout-gds layout signoff pending datasheet bias-bench input-bench core-bench crossings clean

# Gain, phase margin and settling at one process corner and temperature, 10 kOhm and 30 pF.
bench:
	signoff sim $(CONFIG) ac step --corner $(CORNER) $(AT)

# The tester procedure on SEEDS mismatch samples at typical: each seed's code and offset left.
trim:
	$(PYTHON) -m ribvane.report_trim --config $(CONFIG) --seeds $(SEEDS)

# Everything CI runs: unit tests, the drawn core, the whole sign-off of each configuration in
# signoff/ (the core's DRC, LVS and extraction, then the buffer with the core extracted), then the
# list of what is still open.
test: pytest layout-gds signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/rv_core.toml
	signoff run $(CONFIG)

# The drawn core: layout/rv_core.py writes build/layout/rv_core.gds (devices from the kit's Magic
# generators, placed and wired by the script).
layout-gds:
	$(LAYOUT_PYTHON) layout/rv_core.py

# The core's layout, its DRC, LVS and extraction through the sign-off, and its picture in docs/.
layout: layout-gds
	signoff run signoff/rv_core.toml
	$(LAYOUT_PYTHON) layout/rv_core_png.py docs/rv_core_layout.png

# The datasheet, from the last whole sign-off run (not part of `make test`). ribvane/datasheet.py reads
# RUN (build/signoff/ribvane, left by `signoff run signoff/ribvane.toml`): report.json, spec/table.md,
# spec/values.csv and the benches' run folders (cells.spice; ac's loopgain.dat and step's step.dat at
# tt, ss_hot and ff; the trim bench's codes; the model bench's spec/model/tt*/model.json); the core's
# run build/signoff/rv_core; the model's records build/records/trimmed_offset.json and pm_vs_load.json;
# and the configurations, signoff/pending, ip/ribvane.sp's pins and ribvane/trim.py's procedure. It
# writes docs/datasheet.md, docs/loop_gain.png, docs/step.png, docs/offset_vs_code.png,
# docs/trimmed_offset.png and the README's generated results section; a missing or garbled input fails
# it, naming the file, and nothing is written.
RUN ?= build/signoff/ribvane
datasheet:
	$(PYTHON) -m ribvane.datasheet $(RUN) --core build/signoff/rv_core --records build/records --out docs --readme README.md

pending:
	@echo "---- signoff/pending: open rows and parts not built yet ----"
	@cat signoff/pending

# Each block's own bench at one corner.
bias-bench:
	signoff sim $(CONFIG) bias_op --corner $(CORNER) $(AT)
input-bench:
	signoff sim $(CONFIG) input_op --corner $(CORNER) $(AT)
core-bench:
	signoff sim $(CONFIG) core_op --corner $(CORNER) $(AT) --schematic

# The crossings of the ranges (outside CI; see docs/crossings.md): each block's shortest bench at
# the five crossing corners of crossings/crossings.toml.
CROSSINGS := ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh
CROSSING_BENCHES ?= ac step idd startup follow bias_op input_op trimdac trimwake
crossings:
	for b in $(CROSSING_BENCHES); do signoff sim crossings/crossings.toml $$b --corner $(CROSSINGS) -j 2 || exit 1; done
	signoff sim crossings/crossings.toml core_op --corner $(CROSSINGS) -j 2 --schematic

clean:
	rm -rf build
