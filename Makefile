# Ribvane: the user's commands. Every simulation goes through the project's sign-off tool,
# `signoff` (it loads the kit's model sections directly and the blocks' netlists).
CORNER ?= tt
# TEMP defaults to the corner's own temperature (27 C at tt); VDD is always the corner's.
TEMP ?=
AT := $(if $(TEMP),--at temp=$(TEMP))
SEEDS ?= 20
CONFIG := signoff/ribvane.toml
PYTHON ?= python3

.PHONY: bench trim test pytest signoff pending bias-bench input-bench core-bench crossings clean

# Gain, phase margin and settling at one process corner and temperature, 10 kOhm and 30 pF.
bench:
	signoff sim $(CONFIG) ac step --corner $(CORNER) $(AT)

# The tester procedure on SEEDS mismatch samples at typical: each seed's code and offset left.
trim:
	$(PYTHON) -m ribvane.report_trim --config $(CONFIG) --seeds $(SEEDS)

# Everything CI runs: unit tests, the whole sign-off, then the list of what is still open.
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: open rows and parts not built yet ----"
	@cat signoff/pending

# Each block's own bench at one corner.
bias-bench:
	signoff sim $(CONFIG) bias_op --corner $(CORNER) $(AT)
input-bench:
	signoff sim $(CONFIG) input_op --corner $(CORNER) $(AT)
core-bench:
	signoff sim $(CONFIG) core_op --corner $(CORNER) $(AT)

# The crossings of the ranges (outside CI; see docs/crossings.md): each block's shortest bench at
# the five crossing corners of crossings/crossings.toml.
CROSSINGS := ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh
CROSSING_BENCHES ?= ac step idd startup follow bias_op input_op core_op trimdac
crossings:
	for b in $(CROSSING_BENCHES); do signoff sim crossings/crossings.toml $$b --corner $(CROSSINGS) -j 2 || exit 1; done

clean:
	rm -rf build
