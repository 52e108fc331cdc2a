SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/vilstrobedll.toml
LOOP_RUN := build/signoff/vilstrobedll.sim.loop/spec/loop/tt

.PHONY: all deps build loop test pytest signoff pending blocks delay-line interpolator core-startup clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: deps
	mkdir -p build/rtl
	cp tests/cases/loop_program_example.vh build/rtl/loop_program.vh
	iverilog -g2012 -o build/rtl/loop_cosim.vvp -I build/rtl benches/loop_cosim.sv rtl/*.sv
	yosys -q -p "read_slang -top dll_ctrl rtl/*.sv; synth -top dll_ctrl; stat" > build/rtl/synth.log

# closed loop at tt on transistors, with the lock-transient plot
loop: build
	signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.log
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/loop doc/lock_transient.png

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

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
