# Yerix build

NGSPICE ?= ngspice

LOGIC_DIR := build/logic
LOGIC_TOP := yerix_cosim
LOGIC_RTL := rtl/yerix_cosim.sv rtl/yerix_logic.sv rtl/rowcol_decoder.sv rtl/cell_logic.sv
LOGIC_LIBRARY := $(LOGIC_DIR)/$(LOGIC_TOP).so

MODEL_DIR := build/model
MODEL_RUN := $(MODEL_DIR)/model_run
MODEL_SOURCES := model/model_run.sv model/yerix_model.sv rtl/yerix_logic.sv rtl/rowcol_decoder.sv rtl/cell_logic.sv

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/csarray.toml signoff/yerix.toml

# Every bench of both configurations runs, these first and in this order, so a
# bench added to a configuration is never left out of make.
BENCHES := loop refgen_dc load_pair latchdrv setup_hold headroom startup trim linearity model ramp step sine glitch logic flow array
RUNS := build/characterise
PLOTS := build/plots
# cores for each signoff sim, signoff's own choice when empty
JOBS ?=

CROSSING_BENCHES := loop refgen_dc latchdrv headroom
CROSSING_CORNERS := ss_cold_vddd_high,ff_hot_low,ss_res_bcs,ff_res_wcs,ff_hot_vdda_high

.PHONY: all logic model layout flow generated bench-list characterise summary crossings plots doc-plots datasheet test clean model-check

# A failed bench or plot does not stop make. The summary comes last, and make
# then ends non-zero if a bench failed, a plot is missing, or a row missed that
# is not pending.
all:
	@status=0; \
	$(MAKE) --no-print-directory characterise || true; \
	$(MAKE) --no-print-directory plots || status=1; \
	$(MAKE) --no-print-directory summary || status=1; \
	exit $$status

# d_cosim library
logic: $(LOGIC_LIBRARY)

# vlnggen names its library after the first .v file on its command line and
# gets no name from .sv files, so the top is copied in as a .v file and read as
# SystemVerilog.
$(LOGIC_LIBRARY): $(LOGIC_RTL)
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	cp rtl/$(LOGIC_TOP).sv $(LOGIC_DIR)/$(LOGIC_TOP).v
	cd $(LOGIC_DIR) && $(NGSPICE) vlnggen -- +1800-2017ext+v --top-module $(LOGIC_TOP) \
		--build-jobs 2 $(LOGIC_TOP).v $(addprefix $(CURDIR)/,$(filter-out rtl/$(LOGIC_TOP).sv,$(LOGIC_RTL))) \
		< /dev/null > vlnggen.log 2>&1 || { tail -20 $(CURDIR)/$(LOGIC_DIR)/vlnggen.log; exit 1; }
	test -f $@ || { tail -20 $(LOGIC_DIR)/vlnggen.log; exit 1; }

# real-number model, compiled once for the benches that run it
model: $(MODEL_RUN)

$(MODEL_RUN): $(MODEL_SOURCES)
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module model_run \
		-Mdir $(MODEL_DIR)/obj $(MODEL_SOURCES) > $(MODEL_DIR)/verilator.log 2>&1 || { tail -20 $(MODEL_DIR)/verilator.log; exit 1; }
	cp $(MODEL_DIR)/obj/Vmodel_run $@

# source array layout, Magic in batch, written to build/layout only
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/csarray.tcl \
		< /dev/null > magic.log 2>&1 || { tail -20 $(CURDIR)/build/layout/magic.log; exit 1; }
	test -f build/layout/csarray.mag && test -f build/layout/csarray.gds || { tail -20 build/layout/magic.log; exit 1; }
	@grep -h "^csarray: " build/layout/magic.log | sed 's/^/layout: /'; echo "layout: Magic's log is build/layout/magic.log"

# logic through the stock OpenROAD flow, written to build/flow only
flow:
	flow/run.sh

# generated netlists, layout script, stimulus and shipped-trim control lines
generated:
	$(PYTHON) tools/gen_csarray.py cells/csarray.spice layout/csarray.tcl
	$(PYTHON) tools/gen_trimladder.py cells/trimladder.spice
	$(PYTHON) tools/gen_top.py cells/yerix_analog.spice
	$(PYTHON) tools/gen_stimulus.py benches
	$(PYTHON) tools/gen_shipped_trim.py benches
	git diff --exit-code -- cells layout benches/ramp_codes.txt benches/sine_codes.txt benches/tone_codes.txt benches/shipped_trim.inc benches/array_trim.inc

# typical characterisation, one bench after another, each in its own folder
# with its log and exit status; a failed bench is recorded and the next runs
# The bench list is written before the builds, so that a failed build leaves
# every bench in the summary as failed.
characterise: bench-list logic model layout
	@set -- $$(cat $(RUNS)/benches.txt); total=$$#; index=0; failed=0; \
	for entry in "$$@"; do \
		index=$$((index + 1)); config=$${entry%%:*}; bench=$${entry#*:}; \
		echo "characterise: bench $$index of $$total, $$bench ($$config), started at $$(date +%H:%M:%S)"; \
		$(SIGNOFF) sim $$config $$bench --corner tt --samples 0 $(if $(JOBS),-j $(JOBS)) --out $(RUNS)/$$bench \
			> $(RUNS)/$$bench.log 2>&1; \
		status=$$?; echo $$status > $(RUNS)/$$bench.status; \
		sed 's/^/    /' $(RUNS)/$$bench.log; \
		if [ $$status -ne 0 ]; then failed=$$((failed + 1)); echo "characterise: $$bench ended with status $$status, see $(RUNS)/$$bench.log"; fi; \
	done; \
	echo "characterise: $$total benches run, $$failed with a non-zero status"; \
	[ $$failed -eq 0 ]

bench-list:
	@rm -rf $(RUNS)
	@mkdir -p $(RUNS)
	@$(PYTHON) tools/summary.py --list $(BENCHES) > $(RUNS)/benches.txt

# figures of the characterisation against the limits and the pending list
summary:
	@$(PYTHON) tools/summary.py $(RUNS)

# each block's shortest bench at the crossing corners, failures kept in the record
crossings: logic layout
	{ echo "make crossings: $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)"; \
	  $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings -j 4 2>&1; \
	  echo "signoff sim exit status $$?"; } > doc/crossings.txt
	cat doc/crossings.txt

# full-scale step with the switch nodes probed, nominal logic delay, no mismatch
.PHONY: probe-step
probe-step: logic layout
	{ echo "make probe-step: $(SIGNOFF) sim benches/probe.toml step_probe --corner ss_hot,ff_cold --samples 0"; \
	  $(SIGNOFF) sim benches/probe.toml step_probe --corner ss_hot,ff_cold --samples 0 --out build/probe_step -j 2 2>&1; \
	  echo "signoff sim exit status $$?"; } > build/probe_step.log
	cat build/probe_step.log

# model and transistors on the sine bench's tone at every corner, no mismatch, record in doc/model_check.txt
MODEL_CHECK_CORNERS := tt,ss_cold,ss_hot,ff_cold

model-check: logic model layout
	$(SIGNOFF) sim benches/model_check.toml model tone --corner $(MODEL_CHECK_CORNERS) --samples 0 -j 4 --out build/model_check \
		> build/model_check.log 2>&1; echo "signoff sim exit status $$?" >> build/model_check.log
	tail -3 build/model_check.log
	$(PYTHON) tools/model_check.py build/model_check doc/model_check.txt \
		--name "make model-check of commit $$(git rev-parse --short HEAD)"

# plots of the characterisation, under build/ only, titled with the commit
plots:
	@$(PYTHON) tools/plots.py $(RUNS) $(PLOTS) "make at tt, no mismatch, commit $$(git describe --always --dirty 2>/dev/null)"

# The datasheet's plots and figures come from one named sign-off run, for
# example make doc-plots datasheet SIGNOFF_RUN=build/signoff RUN="the CI run of commit abc1234".
SIGNOFF_RUN ?= build/signoff

doc-plots:
	@test -n "$(RUN)" || { echo "doc-plots: name the sign-off run with RUN=\"...\""; exit 1; }
	$(PYTHON) tools/plots.py $(SIGNOFF_RUN) doc/plots "$(RUN)"

datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the sign-off run with RUN=\"...\""; exit 1; }
	$(PYTHON) tools/datasheet.py $(SIGNOFF_RUN) "$(RUN)"

# Run at most four simulations at once, fewer on a smaller machine. With eight at once on an 8-core
# machine each ngspice run took about 30% more CPU time for the same iterations
# (linearity, tt, sample 1: 171.7 s in a CI run, 128.1 s alone), and CPU time is
# the sign-off's budget.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

# tests, then the whole sign-off of every configuration
test: logic model layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do echo "sign-off of $$config"; $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || status=1; done; \
	exit $$status

clean:
	rm -rf $(LOGIC_DIR) $(MODEL_DIR) build/signoff build/layout build/flow $(RUNS) $(PLOTS)
