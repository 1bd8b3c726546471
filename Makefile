# ==============================================================================
# Makefile  coaxpga layout, benches, tests and sign-off
# ==============================================================================

PYTHON3   ?= python3
VENV      := .venv
CONFIG    := signoff/coaxpga.toml
BLOCKS    := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
BENCHES   := tran ac noise twotone power stab bias_stab modes headroom powerdown wakeup twotone_z75
CORNERS   := tt,ss_hot,ff_cold,ss_cold,ss_cold_bcs,ss_hot_bcs,tt_hot_lv_bcs
CROSSINGS := ss_cold_lv,ss_cold_hv,ff_hot_lv,ff_cold_wcs,ff_hot_wcs
KLAYOUT   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all results check test model-test layout signoff pending crossings budget iref-range noise-shares \
        characterize datasheet clean

all: results

# ---- Python environment ------------------------------------------------------
$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- Layout ------------------------------------------------------------------
# Each script also redraws its picture in doc/.
GDS := build/gds/core.gds build/gds/match.gds build/gds/buffer.gds build/gds/reference.gds \
       build/gds/bias.gds

layout: $(GDS)

build/gds/core.gds: layout/core.py layout/draw.py cells/gain_stage.spice cells/attenuator.spice
	$(KLAYOUT) -r layout/core.py

build/gds/match.gds: layout/match.py layout/draw.py cells/match.spice
	$(KLAYOUT) -r layout/match.py

build/gds/buffer.gds: layout/buffer.py layout/draw.py cells/buffer.spice
	$(KLAYOUT) -r layout/buffer.py

# One script draws both cells, each its own GDS.
build/gds/reference.gds build/gds/bias.gds &: layout/bias.py layout/draw.py cells/reference.spice \
                                              cells/bias.spice
	$(KLAYOUT) -r layout/bias.py

# ---- Every bench at every corner ---------------------------------------------
# A missed row still leaves its figures, so the table is printed anyway; it fails
# on any figure that a bench did not print, and make check gives the verdict.
results: $(VENV)/.installed layout
	-signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 --out build/results
	@echo
	@$(VENV)/bin/python -m measurement.results --spec build/results/spec --corner $(CORNERS) \
	    --view "every block extracted"

# ---- Test command ------------------------------------------------------------
check: test model-test layout signoff pending

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q tests

# The model's own testbench stops with an error on any failed check.
model-test: model/coaxpga.sv model/tb_coaxpga.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/tb_coaxpga.vvp model/coaxpga.sv model/tb_coaxpga.sv
	vvp -n build/model/tb_coaxpga.vvp

# Every configuration in signoff/: the drawn blocks, each alone, then the whole amplifier.
signoff: $(VENV)/.installed layout
	@status=0; \
	for block in $(BLOCKS); do signoff run $$block || status=1; done; \
	signoff run $(CONFIG) || status=1; \
	echo "Extracted capacitance on the core's nets (fF):"; \
	$(VENV)/bin/python -m measurement.wiring build/signoff/core/netlists/core.spice || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ---- Outside CI --------------------------------------------------------------
# Each bench once at the crossings of the specification's ranges.
crossings: $(VENV)/.installed layout
	-signoff sim sim/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings
	@echo
	@$(VENV)/bin/python -m measurement.results --spec build/crossings/spec --corner $(CROSSINGS) \
	    --view "every block extracted"

# The thin rows with the blocks extracted one at a time, from all schematic to all drawn.
# A missed row still leaves its figures, so only a run without a result stops it.
STAGES := none core core,buffer core,buffer,match core,buffer,match,reference,bias
budget: $(VENV)/.installed layout
	@for stage in $(STAGES); do \
	    defs=$$(echo $$stage | tr ',' ' ' | sed 's/none//' | \
	            awk '{for (i = 1; i <= NF; i++) printf " -D %s=build/gds/%s.gds", $$i, $$i}'); \
	    echo "== extracted: $$stage"; \
	    signoff sim sim/budget.toml ac noise modes --corner ss_cold,tt_hot_lv_bcs $$defs \
	        --out build/budget/$$stage > build/budget.$$stage.log 2>&1; \
	    grep -q '^Not a sign-off' build/budget.$$stage.log || { echo "no result: $$stage"; exit 1; }; \
	    grep -E '^(ac|noise|modes) (ss_cold|tt_hot_lv_bcs):|^row (s11|nf|settling|gain_top_2g5_mismatch)' \
	        build/budget.$$stage.log | cut -c1-160; \
	done

# Every bench at the corners where its rows are worst, at four reference currents, the four
# currents side by side. --corner puts every row of a bench at the listed corners, so a row
# that the configuration holds at other corners (gain_low_1g5 at tt, say) must be read at its
# own corners in build/iref/*/BENCH/spec/values.csv. A run without a result fails the target.
IREF_VALUES := 90e-6 95e-6 105e-6 110e-6
IREF_RUNS   := ac:tt,ff_cold,ss_cold,tt_hot_lv_bcs noise:tt_hot_lv_bcs tran:tt_hot_lv_bcs \
               power:tt stab:ss_hot bias_stab:ff_cold modes:ss_cold headroom:ss_hot \
               powerdown:tt,ss_hot,tt_hot_lv_bcs wakeup:ss_cold twotone:ss_hot \
               twotone_z75:ss_hot model:ss_hot,ff_cold model_steps:ff_cold
iref-range: $(VENV)/.installed layout
	@mkdir -p build/iref
	@for iref in $(IREF_VALUES); do \
	    mkdir -p build/iref/$$iref; \
	    ( for run in $(IREF_RUNS); do \
	        bench=$${run%%:*}; corners=$${run#*:}; out=build/iref/$$iref/$$bench; \
	        signoff sim $(CONFIG) $$bench --corner $$corners --samples 0 --at iref=$$iref -j 2 \
	            --out $$out > $$out.log 2>&1; \
	        grep -q '^Not a sign-off' $$out.log || echo "$$iref no result: $$bench"; \
	      done > build/iref/$$iref.log ) & \
	done; wait
	@for iref in $(IREF_VALUES); do grep -h '^row ' build/iref/$$iref/*.log | sed "s/^/$$iref /"; done
	@! grep -h 'no result' build/iref/*.log

# Noise shares device by device, which need the core's schematic.
noise-shares: $(VENV)/.installed
	signoff sim sim/schematic.toml noise_shares --corner tt --schematic

# Supply current, gain and S11 at all 32 codes, and P1dB in settings 1 and 4.
characterize: $(VENV)/.installed layout
	signoff sim sim/datasheet.toml codes compression --corner tt,ss_hot,ff_cold --samples 0 -j 2 \
	    --out build/characterize

# Datasheet plots and tables, from the sign-off run of make check and from
# make characterize; both must have run first. The layout picture comes from make layout.
datasheet: $(VENV)/.installed layout
	$(VENV)/bin/python doc/figures.py

clean:
	rm -rf build

