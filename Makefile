PYTHON ?= python3
CONFIG := signoff/vilstrobedll.toml
LOOP_RUN := build/signoff/vilstrobedll.sim.loop/spec/loop/tt

.PHONY: all deps build loop test pytest signoff pending clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: deps
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/loop_cosim.vvp -I tests/cases benches/loop_cosim.sv rtl/*.sv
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

clean:
	rm -rf build
