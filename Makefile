# ============================================================================
# Makefile  Lock-in amplifier benches, tests and sign-off
# ============================================================================

CONFIG  ?= signoff/lia.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := gain noise rectify rectify_range rectify_100k cmrr startup startup_cases startup_dip \
           startup_ripple power highpass transconductor stability_preamp stability_transconductor \
           stability_tia stability_tuning preamp preamp_pair_noise tia bias supply_valid

.PHONY: all test measure-tests signoff lock layout models model layout-picture $(BENCHES) crossings crossings-report crossings-mismatch clean

all: test

# ----------------------------------------------------------------------------
# One bench at one corner while designing (make rectify CORNER=ss_cold)
# ----------------------------------------------------------------------------
$(BENCHES): layout models
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------
test: measure-tests signoff

measure-tests: models
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because lia's fault runs leave cores
# idle; each one's output is printed whole once all have finished.
SIGNOFF_LOGS := build/signoff-logs

signoff: layout models
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; wait
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  rc=$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null); \
	  [ "$$rc" = 0 ] || { echo "== $$config exited $${rc:-without a status}"; status=1; }; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Behavioural models, compiled by OpenVAF into build/models
# ----------------------------------------------------------------------------
MODEL_SOURCES := $(wildcard models/*.va)
MODEL_OBJECTS := $(MODEL_SOURCES:models/%.va=build/models/%.osdi)

models: $(MODEL_OBJECTS)

build/models/%.osdi: models/%.va
	@mkdir -p build/models
	openvaf $< -o $@

model: layout models
	signoff sim $(CONFIG) model --corner $(CORNER)

# ----------------------------------------------------------------------------
# Block layouts, drawn by batch Magic into build/layout/CELL.gds
# ----------------------------------------------------------------------------
MAGICRC      ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/lia_*.tcl))

.PHONY: $(LAYOUT_CELLS:%=layout-%)

layout: $(LAYOUT_CELLS:%=layout-%)

# Each cell is drawn in its own folder, so that cells can be drawn at once.
$(LAYOUT_CELLS:%=layout-%): layout-%:
	rm -rf build/layout/$* build/layout/$*.gds && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds build/layout/$*.gds

# pictures of the preamplifier and the transconductor for the documents
PICTURE_CELLS := lia_preamp lia_transconductor

layout-picture: layout
	for cell in $(PICTURE_CELLS); do \
	  $(PYTHON_EXE) layout/render.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI (make -j4 crossings)
# ----------------------------------------------------------------------------
CROSSING_CONFIG  := crossings/lia_crossings.toml
CROSSING_DIR     := build/crossings/runs
CROSSING_CORNERS := ss_lowrc_cold ss_lowrc_hot ff_lowrc_lowvdd_hot ff_highrc_lowvdd_hot \
                    ff_highrc_cold sf_typical fs_typical
CROSSING_BENCHES := gain highpass transconductor tia bias supply_valid stability_preamp \
                    stability_transconductor stability_tuning stability_tia startup
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(addprefix crossing/$(corner)/,$(CROSSING_BENCHES)))

# The chain's operating point at every static setting and vaj step of the
# chain decks, at the five corners and the seven crossings (make -j4 op-matrix)
MATRIX_RUNS := $(addsuffix /op_matrix,$(addprefix crossing/,tt ss_cold ss_hot ff_cold ff_hot $(CROSSING_CORNERS)))

.PHONY: $(CROSSING_RUNS) $(MATRIX_RUNS) op-matrix op-matrix-report

# A run records its exit status and output, so that every run finishes. The
# report prints what signoff printed of each run, and fails on a run that
# exited non-zero or printed no figures.
$(CROSSING_RUNS) $(MATRIX_RUNS): crossing/%:
	@mkdir -p $(CROSSING_DIR)/$(*D)
	@rm -rf $(CROSSING_DIR)/$* $(CROSSING_DIR)/$*.log $(CROSSING_DIR)/$*.rc
	@echo "signoff sim $(CROSSING_CONFIG) $(*F) --corner $(*D) --out $(CROSSING_DIR)/$*"
	@signoff sim $(CROSSING_CONFIG) $(*F) --corner $(*D) --out $(CROSSING_DIR)/$* \
	  > $(CROSSING_DIR)/$*.log 2>&1; echo $$? > $(CROSSING_DIR)/$*.rc

crossings: $(CROSSING_RUNS)
	@$(MAKE) --no-print-directory crossings-report

op-matrix: $(MATRIX_RUNS)
	@$(MAKE) --no-print-directory crossings-report REPORT_RUNS="$(MATRIX_RUNS)"

REPORT_RUNS = $(CROSSING_RUNS)

crossings-report:
	@status=0; for run in $(REPORT_RUNS:crossing/%=%); do \
	  corner=$${run%/*}; bench=$${run#*/}; \
	  log=$(CROSSING_DIR)/$$run.log; rc=$$(cat $(CROSSING_DIR)/$$run.rc 2>/dev/null); \
	  grep -E "^$$bench $$corner: |^row " $$log; \
	  grep -q "^$$bench $$corner: " $$log || { echo "FAILED: $$run printed no figures"; status=1; }; \
	  [ "$$rc" = 0 ] || { echo "FAILED: $$run (exit $$rc)"; status=1; }; \
	done; exit $$status

# Mismatch at the lowest-gain crossing, at two corners and, if given, at the
# highest-gain crossing. One bench runs after another, because every run
# already simulates its samples in parallel. Rows set at tt alone are not
# judged elsewhere, so their figures are printed for the design notes.
#   make crossings-mismatch WORST=ss_lowrc_hot HIGHEST=ff_highrc_cold
MISMATCH_DIR  := build/crossings/mismatch
MISMATCH_RUNS := $(WORST)/cmrr $(WORST)/rectify_mismatch ss_cold/cmrr ff_hot/cmrr \
                 $(if $(HIGHEST),$(HIGHEST)/cmrr)

crossings-mismatch:
	@test -n "$(WORST)" || { echo "WORST=crossing is needed"; exit 1; }
	@status=0; for run in $(MISMATCH_RUNS); do \
	  corner=$${run%/*}; bench=$${run#*/}; mkdir -p $(MISMATCH_DIR)/$$corner; \
	  rm -rf $(MISMATCH_DIR)/$$run $(MISMATCH_DIR)/$$run.log; \
	  echo "signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 30 --out $(MISMATCH_DIR)/$$run"; \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 30 \
	    --out $(MISMATCH_DIR)/$$run > $(MISMATCH_DIR)/$$run.log 2>&1 || status=1; \
	  grep -E "^[a-z_]+ [a-z_]+( mismatch)?: |^row " $(MISMATCH_DIR)/$$run.log; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Locked limits, copied from the shared lock beside the work tree
# ----------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Datasheet plots, sweeps outside CI (make -j5 plots)
# ----------------------------------------------------------------------------
PLOT_CONFIG := plots/lia_plots.toml
PLOT_DIR    := build/plots
PLOT_RUNS   := plot/gain_sweep/tt plot/noise_sweep/tt plot/highpass_sweep/tt \
               plot/highpass_sweep/ss_hot plot/highpass_sweep/ff_cold
LINEARITY   ?= build/records/linearity.csv

.PHONY: plots $(PLOT_RUNS)

$(PLOT_RUNS): plot/%: layout
	rm -rf $(PLOT_DIR)/$(*D)_$(*F)
	signoff sim $(PLOT_CONFIG) $(*D) --corner $(*F) --out $(PLOT_DIR)/$(*D)_$(*F)

plots: $(PLOT_RUNS)
	$(PYTHON) scripts/plots.py --config $(PLOT_CONFIG) --runs $(PLOT_DIR) \
	  --linearity $(LINEARITY) --output doc --highpass-corners tt ss_hot ff_cold

# ----------------------------------------------------------------------------
# Datasheet from the last sign-off runs and the plot runs
# ----------------------------------------------------------------------------
# one run of its own configuration for each block that the chain draws
CHAIN_RUN   ?= build/signoff/lia
BLOCK_RUNS  ?= $(addprefix build/signoff/,lia_bias lia_preamp lia_highpass lia_transconductor lia_tia)
RECORDS_RUN ?= build/records

.PHONY: datasheet

datasheet:
	$(PYTHON) scripts/datasheet.py --chain $(CHAIN_RUN) $(BLOCK_RUNS:%=--block %) \
	  --plots $(PLOT_DIR) --records $(RECORDS_RUN) --output doc/datasheet.md

# ----------------------------------------------------------------------------
# Long model records, outside CI (make records CORNER=tt)
# ----------------------------------------------------------------------------
RECORD_DIR     := build/records
RECORD_FIT_DIR := $(RECORD_DIR)/fit_$(CORNER)
RECORD_FIT     := $(RECORD_FIT_DIR)/spec/model/$(CORNER)/model_fit.spice
RECORD_SOURCES := $(wildcard models/*.va cells/*.spice modelfit/*.py)
RECORD_NAMES   := linearity reserve sensor

.PHONY: records $(RECORD_NAMES:%=record-%)

# The model bench runs again only when the fit is missing or older than the
# models, cells or fit scripts. A failed bench leaves no fit behind.
$(RECORD_FIT): $(RECORD_SOURCES) $(MODEL_OBJECTS)
	@test -s build/layout/lia_preamp.gds || $(MAKE) --no-print-directory layout
	rm -rf $(RECORD_FIT_DIR)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(RECORD_FIT_DIR) \
	  || { rm -f $@; exit 1; }
	@test -s $@ || { echo "no model fit in $(RECORD_FIT_DIR)"; exit 1; }

$(RECORD_NAMES:%=record-%): record-%: $(RECORD_FIT) $(MODEL_OBJECTS)
	$(PYTHON) -m modelfit.records $* --fit $(RECORD_FIT_DIR) --out $(RECORD_DIR)

# Every record runs even when one fails, and the summary names the failures.
records: $(RECORD_FIT) $(MODEL_OBJECTS)
	@status=0; for name in $(RECORD_NAMES); do \
	  echo "$(PYTHON) -m modelfit.records $$name --fit $(RECORD_FIT_DIR) --out $(RECORD_DIR)"; \
	  $(PYTHON) -m modelfit.records $$name --fit $(RECORD_FIT_DIR) --out $(RECORD_DIR) || status=1; \
	done; \
	echo "== records $(CORNER)"; \
	for name in $(RECORD_NAMES); do \
	  cat $(RECORD_DIR)/$$name.txt 2>/dev/null || echo "$$name $(CORNER): FAILED, no result"; \
	done; exit $$status
