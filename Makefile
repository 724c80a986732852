# ==============================================================================
# Makefile                   khucap build, main run and tests
# ==============================================================================

BUILD   ?= build
CELLS   := ota bias switches strongarm testmux
NETLIST := $(CELLS:%=$(BUILD)/%.spice)
VVP     := $(BUILD)/rtl/khucap_ctrl.vvp
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
SCRIPTS := scripts
CS      ?=
LAYOUT  := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists schematics layout layout-png rtl gates logic flow venv run convergence \
        load_sweep mismatch crossings linearity_sweep noise_histogram plots tables \
        parasitic_sweep leakage committed test clean

all: netlists layout rtl gates

# ------------------------------------------------------------------------------
# Commit named by the records
# ------------------------------------------------------------------------------

# A record names the commit that made it, so every target that writes one
# depends on committed and refuses a tree whose tracked files differ from HEAD.
COMMIT = $(shell git rev-parse --short HEAD)

committed:
	@git diff --quiet HEAD -- . || { \
	  echo "error: tracked files differ from commit $(COMMIT), so no record can name it:" >&2; \
	  git status --short --untracked-files=no >&2; \
	  echo "commit or stash the changes, then make the record again" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Netlists from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLIST)

# xschem wants a writable ~/.xschem, so each run gets its own home
$(BUILD)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)
	@home=$$(mktemp -d) && mkdir -p $$home/.xschem && \
	  HOME=$$home xschem -n -s -q -x --tcl 'set undo_type memory' \
	    --rcfile xschem/xschemrc -o $(BUILD) $< > $(BUILD)/$*.xschem.log 2>&1; \
	  status=$$?; rm -rf $$home; \
	  if [ $$status -ne 0 ] || [ ! -s $@ ]; then cat $(BUILD)/$*.xschem.log; rm -f $@; exit 1; fi

# ------------------------------------------------------------------------------
# Schematics typed out by their generators
# ------------------------------------------------------------------------------

schematics:
	python3 -B xschem/gen/ota_bias.py xschem
	python3 -B xschem/gen/switches.py xschem
	python3 -B xschem/gen/testmux.py xschem

# ------------------------------------------------------------------------------
# Layout of the OTA and bias, GDS and .mag in build/layout
# ------------------------------------------------------------------------------

layout: $(LAYOUT)/ota.gds

# The script writes both cells, so bias.gds comes with ota.gds.
$(LAYOUT)/ota.gds: layout/core.tcl xschem/gen/core_devices.txt
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	@LAYOUT_DIR=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null \
	    > $(BUILD)/layout.log 2>&1; \
	  status=$$?; \
	  if [ $$status -ne 0 ] || [ ! -s $@ ] || [ ! -s $(LAYOUT)/bias.gds ]; then \
	    cat $(BUILD)/layout.log; rm -f $@; exit 1; fi

# PNG of both cells for the documents; PYTHON_EXE is a Python with KLayout.
layout-png: committed layout
	$(PYTHON_EXE) layout/render.py $(LAYOUT)/ota.gds $(LAYOUT)/bias.gds doc/core_layout.png \
	  "Drawn by layout/core.tcl at commit $(COMMIT), rendered by layout/render.py"

# ------------------------------------------------------------------------------
# Self-test logic
# ------------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): rtl/khucap_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# ------------------------------------------------------------------------------
# Self-test logic as sky130_fd_sc_hd transistors, for the sleep benches
# ------------------------------------------------------------------------------

SC_HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
GATES_LIB  := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
GATES_JSON := $(BUILD)/rtl/khucap_ctrl_gates.json
GATES      := $(BUILD)/rtl/khucap_ctrl_gates.spice

# The flow's own dont-use cells are kept out, and read_liberty -lib gives the
# JSON the pin directions that the generator checks.
GATES_DONT_USE := -dont_use 'sky130_fd_sc_hd__lpflow_*' -dont_use 'sky130_fd_sc_hd__probe*'

gates: $(GATES)

$(GATES_JSON): rtl/khucap_ctrl.sv
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/gates.yosys.log -p "read_liberty -lib $(GATES_LIB); \
	  read_verilog -sv $<; synth -top khucap_ctrl -flatten; \
	  dfflibmap $(GATES_DONT_USE) -liberty $(GATES_LIB); abc $(GATES_DONT_USE) -liberty $(GATES_LIB); \
	  opt_clean -purge; stat -liberty $(GATES_LIB); write_json $@"

$(GATES): $(GATES_JSON) scripts/gates_spice.py
	python3 -B scripts/gates_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

# logic bench around the front-end model, and the reset test
logic: all
	signoff sim signoff/khucap.toml logic --corner tt

# ------------------------------------------------------------------------------
# Stock OpenROAD flow of the self-test logic, figures in build/flow
# ------------------------------------------------------------------------------

flow:
	bash flow/run.sh $(BUILD)/flow

# ------------------------------------------------------------------------------
# Python for tests and plots
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Main run: transfer sweep at typical
# ------------------------------------------------------------------------------

# The sensor value is checked before anything is built. The sweep comes from
# the model, fitted at tt, beside the model bench's conversions on transistors.
# Only that sweep is a record, so only it needs a clean tree.
run: $(if $(strip $(CS)),,committed)
	@python3 $(SCRIPTS)/transfer.py check "$(CS)"
	@$(MAKE) --no-print-directory all venv
ifeq ($(strip $(CS)),)
	signoff sim signoff/khucap.toml model --corner tt --out $(MODEL_OUT)/run
	$(PYTHON) -m model transfer $(MODEL_OUT)/run/spec/model doc/transfer_tt.png \
	  "model at tt, 41 points, and transistors, commit $(COMMIT)"
else
	signoff sim signoff/khucap.toml linearity --corner tt --at cs=$(strip $(CS))p
endif

# ------------------------------------------------------------------------------
# Model records: 41-point linearity sweep and 4096-sample noise histogram
# ------------------------------------------------------------------------------

MODEL_OUT := $(BUILD)/signoff/model_records

linearity_sweep: committed all venv
	signoff sim -j 3 signoff/khucap.toml model --out $(MODEL_OUT)/corners \
	  > $(BUILD)/linearity_sweep.log 2>&1 || { cat $(BUILD)/linearity_sweep.log; exit 1; }
	$(PYTHON) -m model sweep $(MODEL_OUT)/corners/spec/model doc/linearity_sweep.rst \
	  doc/linearity_sweep.png "commit $(COMMIT)"

# The noise row is judged at 85 C, so the model is fitted there.
noise_histogram: committed all venv
	signoff sim -j 3 signoff/khucap.toml model --at temp=85 --out $(MODEL_OUT)/hot \
	  > $(BUILD)/noise_histogram.log 2>&1 || { cat $(BUILD)/noise_histogram.log; exit 1; }
	$(PYTHON) -m model histogram $(MODEL_OUT)/hot/spec/model doc/noise_histogram.rst \
	  doc/noise_histogram.png "commit $(COMMIT)"

# ------------------------------------------------------------------------------
# Datasheet curves from the run folders of a signoff run
# ------------------------------------------------------------------------------

SPEC ?= $(BUILD)/signoff/khucap/spec
RUN  ?= commit $(COMMIT)

RESULTS ?= $(BUILD)/signoff

# Run as a module from the root, so that it finds the model's plotting.
plots: committed venv
	$(PYTHON) -m scripts.plots settling $(SPEC) doc/settling.png "settling bench, $(RUN)"
	$(PYTHON) -m scripts.plots loop $(SPEC) doc/loop.png "loop bench, $(RUN)"

# Electrical tables of the datasheet, from the reports of a whole signoff run
tables: committed venv
	for config in khucap core; do \
	  $(PYTHON) $(SCRIPTS)/results_table.py --rst signoff/$$config.toml $(RESULTS)/$$config/report.json \
	    $(RESULTS)/$$config/spec/values.csv signoff/pending > doc/table_$$config.rst || exit 1; \
	done
	$(PYTHON) -m model table $(RESULTS)/khucap/spec/model doc/table_model.rst "$(RUN)"

# ------------------------------------------------------------------------------
# Solver convergence: settling and nonlinearity at reltol 1e-6
# ------------------------------------------------------------------------------

TIGHT := $(BUILD)/reltol6.toml

convergence: all venv
	sed 's/reltol=1e-5/reltol=1e-6/' signoff/khucap.toml > $(TIGHT)
	grep -q 'reltol=1e-6' $(TIGHT)
	for bench in linearity settling; do \
	  signoff sim signoff/khucap.toml $$bench > $(BUILD)/convergence_$$bench.log 2>&1 & \
	  signoff sim $(TIGHT) $$bench > $(BUILD)/convergence_tight_$$bench.log 2>&1 & \
	done; wait
	$(PYTHON) $(SCRIPTS)/convergence.py $(BUILD)/signoff/khucap.sim.linearity/spec/values.csv \
	  $(BUILD)/signoff/reltol6.sim.linearity/spec/values.csv
	$(PYTHON) $(SCRIPTS)/convergence.py $(BUILD)/signoff/khucap.sim.settling/spec/values.csv \
	  $(BUILD)/signoff/reltol6.sim.settling/spec/values.csv

# ------------------------------------------------------------------------------
# Load sweep: settling, slew and noise at ss_cold against a bench capacitor at
# vout, with the MIM load taken out of switches (doc/load_sweep.rst)
# ------------------------------------------------------------------------------

LOADS ?= 0 4 8 10 12 14

load_sweep: all
	@tmp=$$(mktemp -d) && home=$$(mktemp -d) && mkdir -p $$home/.xschem && \
	  KHUCAP_LOAD_UNITS=0 python3 -B xschem/gen/switches.py $$tmp && \
	  HOME=$$home xschem -n -s -q -x --tcl 'set undo_type memory' \
	    --rcfile xschem/xschemrc -o $(BUILD) $$tmp/switches.sch > $(BUILD)/switches.xschem.log 2>&1; \
	  ! grep -q '^XCl' $(BUILD)/switches.spice && \
	  python3 $(SCRIPTS)/load_sweep.py --corner ss_cold --temp -20 $(LOADS) > $(BUILD)/load_sweep.rst; \
	  status=$$?; rm -rf $$tmp $$home; rm -f $(BUILD)/switches.spice; \
	  $(MAKE) --no-print-directory netlists; cat $(BUILD)/load_sweep.rst; exit $$status

# ------------------------------------------------------------------------------
# Mismatch at tt and the two extreme corners
# ------------------------------------------------------------------------------

SIM_JOBS     ?= 2
MISMATCH     := $(BUILD)/mismatch.toml
MISMATCH_OUT := $(BUILD)/signoff/mismatch

# The record is written whether or not the runs pass; it fails on missing figures.
mismatch: committed all venv
	cat signoff/khucap.toml benches/mismatch.toml > $(MISMATCH)
	start=$$(date +%s); commit="$(COMMIT)"; \
	  signoff sim -j $(SIM_JOBS) $(MISMATCH) offset selftest --corner tt,ss_cold,ff_hot \
	    --out $(MISMATCH_OUT) > $(BUILD)/mismatch.log 2>&1; \
	  signoff sim -j $(SIM_JOBS) $(MISMATCH) comparator --corner tt,ss_cold,ff_hot \
	    --out $(MISMATCH_OUT)_comparator > $(BUILD)/mismatch_comparator.log 2>&1; \
	  $(PYTHON) $(SCRIPTS)/mismatch.py $(MISMATCH) $$(( $$(date +%s) - start )) "$$commit" \
	    $(MISMATCH_OUT) $(BUILD)/mismatch.log \
	    $(MISMATCH_OUT)_comparator $(BUILD)/mismatch_comparator.log > doc/mismatch.rst

# ------------------------------------------------------------------------------
# Corner crossings
# ------------------------------------------------------------------------------

CROSSINGS     := $(BUILD)/crossings.toml
CROSSINGS_OUT := $(BUILD)/signoff/crossings
CROSS_CORNERS := ss_hot,ff_cold,ff_hot_low_vdd,ss_low_rc,ff_high_rc
CROSS_BENCHES := ota_dc loop settling linearity comparator testmux power psr

crossings: committed all venv
	grep -q '^echo "m1_vsd_v' benches/ota_dc.spice
	cp signoff/khucap.toml $(CROSSINGS)
	cat benches/crossings.toml >> $(CROSSINGS)
	start=$$(date +%s); commit="$(COMMIT)"; \
	  signoff sim -j $(SIM_JOBS) $(CROSSINGS) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 \
	    --out $(CROSSINGS_OUT) > $(BUILD)/crossings.log 2>&1; \
	  $(PYTHON) $(SCRIPTS)/crossings.py $(CROSSINGS) $(BUILD)/crossings.log \
	    $$(( $$(date +%s) - start )) "$$commit" $(CROSS_CORNERS) > doc/crossings.rst

# ------------------------------------------------------------------------------
# Sense-plate parasitic at ss_cold
# ------------------------------------------------------------------------------

comma := ,
empty :=
space := $(empty) $(empty)

PARASITICS    ?= 0.5 1 2 3 4 5
PARASITIC_OUT := $(BUILD)/signoff/parasitic_sweep

# signoff sim exits 1 when a row fails, which is a result here; the record
# fails on a missing figure or a failed run instead.
parasitic_sweep: committed all venv
	start=$$(date +%s); commit="$(COMMIT)"; \
	  signoff sim -j $(SIM_JOBS) signoff/khucap.toml settling noise --corner ss_cold \
	    --at csns=$(subst $(space),$(comma),$(PARASITICS:%=%p)) \
	    --out $(PARASITIC_OUT) > $(BUILD)/parasitic_sweep.log 2>&1; \
	  $(PYTHON) $(SCRIPTS)/parasitic_sweep.py signoff/khucap.toml $(PARASITIC_OUT)/spec/values.csv \
	    $(BUILD)/parasitic_sweep.log $$(( $$(date +%s) - start )) "$$commit" ss_cold $(PARASITICS) \
	    > $(BUILD)/parasitic_sweep.rst
	cp $(BUILD)/parasitic_sweep.rst doc/parasitic_sweep.rst

# ------------------------------------------------------------------------------
# Leaking sensor at tt
# ------------------------------------------------------------------------------

LEAKS       ?= 1g 100meg
LEAKAGE     := $(BUILD)/leakage.toml
LEAKAGE_OUT := $(BUILD)/signoff/leakage

# vexc = vcm takes the charge before the ph2 edge out, for the formula's check.
leakage: committed all venv
	cat signoff/khucap.toml benches/leakage.toml > $(LEAKAGE)
	start=$$(date +%s); commit="$(COMMIT)"; \
	  signoff sim -j $(SIM_JOBS) $(LEAKAGE) leakage --corner tt \
	    --at rleak=$(subst $(space),$(comma),$(strip $(LEAKS))) --at vexc=0.6,0.8 \
	    --out $(LEAKAGE_OUT) > $(BUILD)/leakage.log 2>&1; \
	  $(PYTHON) $(SCRIPTS)/leakage.py $(BUILD)/leakage.log $$(( $$(date +%s) - start )) "$$commit" tt \
	    > $(BUILD)/leakage.rst
	cp $(BUILD)/leakage.rst doc/leakage.rst

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Every configuration is run, and the target fails if any of them did.
test: all venv
	$(PYTHON) -m pytest -q tests
	@status=0; \
	  for config in $(CONFIGS); do \
	    echo "signoff run $$config"; signoff run $$config || status=1; \
	  done; \
	  echo "signoff/pending:"; cat signoff/pending; \
	  exit $$status

clean:
	rm -rf $(BUILD)
