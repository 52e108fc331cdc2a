SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/vilstrobedll.toml
FIN ?= 800
LOOP_OUT := build/loop/tt_$(FIN)
LOOP_PLOT := $(if $(filter 800,$(FIN)),doc/lock_transient.png,build/loop/lock_transient_$(FIN).png)
LOOP_CORNERS_OUT := build/loop/corners

.PHONY: all deps build layout layout-plot loop loop-corners tuning noise-plot flow datasheet-table test pytest signoff pending blocks delay-line interpolator core-startup clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: deps layout
	mkdir -p build/rtl
	cp tests/cases/loop_program_example.vh build/rtl/loop_program.vh
	iverilog -g2012 -o build/rtl/loop_cosim.vvp -I build/rtl benches/loop_cosim.sv rtl/*.sv
	yosys -q -p "read_slang -top dll_ctrl rtl/*.sv; synth -top dll_ctrl; stat" > build/rtl/synth.log

# phase_interp drawn by its script into build/layout (GDS, never committed)
layout:
	$(PYTHON) layout/phase_interp.py

# the committed picture of the layout, from the GDS through KLayout
layout-plot: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_layout.py build/layout/phase_interp.gds doc/phase_interp_layout.png

# closed loop at tt on transistors (FIN=600 to 800), ended once relock is shown; the run is
# appended to doc/loop_runs.rst whether it passes or fails, and the exit status is signoff's
loop: build
	mkdir -p build/loop
	status=0; SIGNOFF_FIN_MHZ=$(FIN) signoff sim $(CONFIG) loop --corner tt --out $(LOOP_OUT) \
	  | tee build/loop/tt_$(FIN).log || status=$$?; \
	$(PYTHON) benches/loop_record.py $(LOOP_OUT) || status=1; \
	if [ -f $(LOOP_OUT)/spec/loop/tt/loop/waves.txt ]; then \
	  $(PYTHON) benches/plot_lock.py $(LOOP_OUT)/spec/loop/tt/loop $(LOOP_PLOT) || status=1; fi; \
	exit $$status

# the whole 320 cycles at every corner, recorded the same way
loop-corners: build
	mkdir -p build/loop
	status=0; LOOP_CYCLES=320 signoff sim $(CONFIG) loop --corner tt,ss,ff --out $(LOOP_CORNERS_OUT) \
	  | tee build/loop/corners.log || status=$$?; \
	$(PYTHON) benches/loop_record.py $(LOOP_CORNERS_OUT) || status=1; \
	exit $$status

# closed loop at tt with the input's duty at 45 and at 55 %, one run each, recorded as make loop records
LOOP_DUTIES := 45 55
.PHONY: loop-duty
loop-duty: build
	mkdir -p build/loop
	status=0; for duty in $(LOOP_DUTIES); do \
	  SIGNOFF_FIN_MHZ=$(FIN) SIGNOFF_DUTY_PCT=$$duty signoff sim $(CONFIG) loop --corner tt \
	    --out build/loop/tt_$(FIN)_duty$$duty | tee build/loop/tt_$(FIN)_duty$$duty.log || status=$$?; \
	  $(PYTHON) benches/loop_record.py build/loop/tt_$(FIN)_duty$$duty || status=1; \
	done; \
	exit $$status

# delay-line sweep at tt, ss and ff on one core, drawn into doc/tuning_curves.png even when a row
# misses; the exit status is signoff's
tuning:
	mkdir -p build
	status=0; signoff sim $(CONFIG) delay_line --corner tt,ss,ff --samples 0 -j 1 --out build/tuning \
	  | tee build/tuning.log || status=$$?; \
	$(PYTHON) benches/plot_tuning.py build/tuning doc/tuning_curves.png || status=1; \
	exit $$status

# phase noise by source at tt from the noise bench, an estimate from kick sensitivities and .noise
noise-plot:
	signoff sim $(CONFIG) noise --corner tt --out build/noise/tt
	$(PYTHON) benches/plot_noise.py build/noise/tt/spec/noise/tt doc/phase_noise_sources.png

# the logic through the stock OpenROAD flow into build/flow, timing at slow and fast, power from a
# gate-level run in lock; the flow's own make lvs fails as installed and is not called
flow:
	$(PYTHON) benches/flow.py

# the datasheet's results table from the last whole sign-off run in build/signoff (RUN names it)
RUN ?= the last whole run
datasheet-table:
	$(PYTHON) -m vilstrobedll.datasheet $(CONFIG) build/signoff/vilstrobedll doc/results_table.rst "$(RUN)"

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn cells' configurations are short, so they run on two cores beside the main one, each into
# its own log, printed once the main run has ended
SIDE_CORES ?= 2
signoff:
	@mkdir -p build
	@status=0; sides=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  name=$$(basename $$config .toml); sides="$$sides $$name"; rm -f build/signoff_$$name.status; \
	  ( signoff run -j $(SIDE_CORES) $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for name in $$sides; do \
	  cat build/signoff_$$name.log; \
	  [ "$$(cat build/signoff_$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run of $$name failed" >&2; status=1; }; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# block decks and the block benches at one corner (CORNER=tt by default), results in build/
CORNER ?= tt
BLOCK_DECKS := $(wildcard benches/*_test.sp)

blocks:
	mkdir -p build
	@for deck in $(BLOCK_DECKS); do $(PYTHON) benches/run_deck.py $$deck $(CORNER) || exit 1; done | tee build/blocks_$(CORNER).log

delay-line:
	mkdir -p build
	$(PYTHON) benches/run_deck.py --command $(CORNER) $(PYTHON) benches/delay_line.py | tee build/delay_line_$(CORNER).log

interpolator:
	mkdir -p build
	$(PYTHON) benches/run_deck.py --command $(CORNER) $(PYTHON) benches/interpolator.py | tee build/interpolator_$(CORNER).log

core-startup:
	mkdir -p build
	$(PYTHON) benches/run_deck.py --command $(CORNER) $(PYTHON) benches/core_startup.py | tee build/core_startup_$(CORNER).log

clean:
	rm -rf build

# every block's shortest bench at the crossings ss_cold and ff_hot beside tt, into doc/crossing_runs.rst
CROSSING_JOBS ?= 1
.PHONY: crossings
crossings:
	$(PYTHON) benches/crossings.py --jobs $(CROSSING_JOBS)

# mean supply current of each block in a held-code run of the loop deck at tt (FIN=600 to 800),
# schematic phase_interp, table and figures in build/ammeter
.PHONY: ammeter
ammeter:
	mkdir -p build/ammeter
	SIGNOFF_FIN_MHZ=$(FIN) $(PYTHON) benches/run_deck.py --out build/ammeter/tt_$(FIN) --command tt \
	  $(PYTHON) benches/ammeter.py | tee build/ammeter/tt_$(FIN).log
