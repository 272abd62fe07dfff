# Ribvane: the user's commands. Every simulation goes through the project's sign-off tool,
# `signoff` (it loads the kit's model sections directly and the blocks' netlists).
CORNER ?= tt
# TEMP defaults to the corner's own temperature (27 C at tt); VDD is always the corner's.
TEMP ?=
# LP=1 runs the same benches in low-power mode (the decks' parameter lp); full speed by default.
LP ?= 0
AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(filter-out 0,$(LP)),--at lp=$(LP))
SEEDS ?= 20
CONFIG := signoff/ribvane.toml
PYTHON ?= python3
# The layout script needs the klayout module: the kit tools' Python has it.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: bench trim model offset-record pm-record test pytest layout-gds layout layout-png signoff pending datasheet bias-bench input-bench core-bench crossings clean

# The drawn core's GDS: every target that simulates reads the core extracted from it (signoff/ribvane.toml
# names it as rv_core's layout), so each depends on this file. layout/rv_core.py makes it from the kit's
# Magic device generators (the Magic start-up file and its Tcl) and its own placement and wiring.
GDS := build/layout/rv_core.gds
KIT_MAGIC := $(PDK_ROOT)/sky130A/libs.tech/magic

# Gain, phase margin and settling at one process corner and temperature, 10 kOhm and 30 pF.
bench: $(GDS)
	signoff sim $(CONFIG) ac step --corner $(CORNER) $(AT)

# The tester procedure on SEEDS mismatch samples at typical: each seed's code and offset left.
trim: $(GDS)
	$(PYTHON) -m ribvane.report_trim --config $(CONFIG) --seeds $(SEEDS)

# The offset-versus-code model (ribvane/model.py) at one corner: its parameters from the block
# simulations, then the table of codes, model and transistors and err_uv, and the law's low-power
# offset with the full-speed code. At full speed; signoff sim ... model --at lp=1 runs it in low power.
model: $(GDS)
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT)

# Record by the model, outside CI: the trimmed offset of 1,000 dice a corner (ribvane/offset_record.py),
# from the law's parameters at each corner and the 20 dice a corner of the last sign-off run's trim
# bench (build/signoff/ribvane); writes build/records/trimmed_offset.json.
offset-record: $(GDS)
	signoff sim $(CONFIG) offset_record --corner tt,ss,ss_hot,ff -j 2
	$(PYTHON) -m ribvane.offset_record collect build/signoff/ribvane.sim.offset_record build/signoff/ribvane build/records/trimmed_offset.json

# Everything CI runs: unit tests, the drawn core (built when its GDS is missing or older than its
# script), the whole sign-off of each configuration in signoff/ (the core's DRC, LVS and extraction,
# then the buffer with the core extracted), then the list of what is still open. It writes nothing
# in docs/.
test: pytest $(GDS) signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(GDS)
	signoff run signoff/rv_core.toml
	signoff run $(CONFIG)

# The drawn core: layout/rv_core.py writes build/layout/rv_core.gds (devices from the kit's Magic
# generators, placed and wired by the script). The file target runs the script only when the GDS is
# missing or older than what it is made from; layout-gds runs it every time (the planted layout fault
# of signoff/rv_core.toml builds a patched copy with it, whatever the copy's file times say).
$(GDS): layout/rv_core.py $(KIT_MAGIC)/sky130A.magicrc $(KIT_MAGIC)/sky130A.tcl
	$(LAYOUT_PYTHON) layout/rv_core.py
layout-gds:
	$(LAYOUT_PYTHON) layout/rv_core.py

# The core's layout, its DRC, LVS and extraction through the sign-off, and its picture in docs/.
layout: $(GDS)
	signoff run signoff/rv_core.toml
	$(MAKE) --no-print-directory layout-png

# The core's picture, docs/rv_core_layout.png, from its GDS. Not part of `make test`, so CI writes
# nothing in docs/; the picture names no commit, so the same GDS gives the same bytes.
layout-png: $(GDS)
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

# Each block's own bench at one corner. The core's bench runs on the schematics (--schematic) and
# reads no GDS.
bias-bench: $(GDS)
	signoff sim $(CONFIG) bias_op --corner $(CORNER) $(AT)
input-bench: $(GDS)
	signoff sim $(CONFIG) input_op --corner $(CORNER) $(AT)
core-bench:
	signoff sim $(CONFIG) core_op --corner $(CORNER) $(AT) --schematic

# The crossings of the ranges (outside CI; see docs/crossings.md): each block's shortest bench at
# the five crossing corners of crossings/crossings.toml. They are a record, not a verdict: `signoff sim`
# exits 1 when a row is missed, and with LP=1 it judges the full-speed rows (3 MHz, 1 us) against the
# low-power figures too, and the pending rows miss in either mode. So a bench whose every row reads
# "met" or "missed" in its spec/table.md goes on to the next one (the misses are printed); a bench that
# exits non-zero with no table, an empty table or any other status (a crash, a figure not printed)
# stops the target with an error. The benches with no row (bias_op, input_op, trimdac, core_op)
# leave an empty table, so any non-zero exit of theirs stops it.
CROSSINGS := ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh
CROSSING_BENCHES ?= ac step idd startup follow bias_op input_op trimdac trimwake wake modechange
CROSSING_RUNS := build/signoff/ribvane-crossings.sim
crossings: $(GDS)
	for b in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$b --corner $(CROSSINGS) -j 2 $(AT) && continue; \
	  t=$(CROSSING_RUNS).$$b/spec/table.md; \
	  rows=$$(tail -n +3 $$t 2>/dev/null | grep -c .); \
	  other=$$(tail -n +3 $$t 2>/dev/null | grep -c -v -E '\| (met|missed) on [^|]*\|$$'); \
	  if [ -f $$t ] && [ "$$rows" -gt 0 ] && [ "$$other" = 0 ]; then \
	    echo "crossings: $$b misses a row (a record, not a verdict):"; grep -E '\| missed on ' $$t; \
	  else echo "crossings: $$b gave no complete table ($$t): stopped" >&2; exit 1; fi; \
	done
	signoff sim crossings/crossings.toml core_op --corner $(CROSSINGS) -j 2 --schematic $(AT)

# A record by the model (outside CI): phase margin and UGB against load, 10 to 50 pF in 1 pF steps, at
# tt, ss, ss_hot and ff, each at its own temperature and at -40, 27 and 125 C. Each run of the pm_record
# bench simulates the follower's operating point and the transistors' loop gain at 10, 30 and 50 pF;
# the collector keeps each run's pm_record.json (signoff sim empties its folder on the next run) and
# writes build/records/pm_vs_load.json.
PM_RUNS := build/signoff/ribvane.sim.pm_record/spec/pm_record
PM_KEEP := build/records/pm_record
PM_OUT := build/records/pm_vs_load.json
pm-record: $(GDS)
	rm -rf $(PM_KEEP) $(PM_OUT)
	signoff sim $(CONFIG) pm_record --corner tt,ss,ss_hot,ff -j 3
	$(PYTHON) -m ribvane.smallsignal collect $(PM_RUNS) $(PM_KEEP) $(PM_OUT)
	for t in -40 27 125; do \
	  signoff sim $(CONFIG) pm_record --corner tt,ss,ss_hot,ff -j 3 --at temp=$$t || exit 1; \
	  $(PYTHON) -m ribvane.smallsignal collect $(PM_RUNS) $(PM_KEEP) $(PM_OUT) || exit 1; \
	done

clean:
	rm -rf build
