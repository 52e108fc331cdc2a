# vilstrobedll

vilstrobedll is a semi-digital dual-loop DLL for the read-strobe and data-output timing of a DRAM
interface, on SKY130 at 1.8 V, for a 600 to 800 MHz input clock from -40 to 105 °C. A six-stage
replica-biased differential line is locked to half the input period and gives twelve phases. Two CML
muxes pick an adjacent pair, a current-steered mixer with a 16-unit thermometer DAC interpolates between
them, and a bang-bang detector closes the peripheral loop through a replica of the output path. The
peripheral count is an escalator code, a binary cash plus a three-unit thermometer coin, so the cash bits
keep still while the loop dithers in lock.

```
ckin_p/n ─┬─► delay_line ─ ph0..ph11 ─► phase_mux ×2 ─► phase_mixer ─► cml_to_cmos ─┬─► output_buffer ─► ckout (100 fF)
          │     ▲ vbp vbn   │ ref fb        ▲ sel         ▲ mixer_dac                └─► output_replica ─┐ fb
          │  replica_bias ◄─ loop_filter ◄─ charge_pump ◄─ pfd                                           │
          │                  └─► vctrl_window ─ hi lo quarter ─┐                                        │
          ├─► tspc_div8 ─ clk_ctrl ─────────────────────► dll_ctrl (SystemVerilog) ◄─ late ─ bbpd ◄────┘
ckref_p/n ┴──────────────────────────────────────────────────────────────────────────────────┘
```

The design is described in doc/architecture.rst, its review in doc/design_review.rst and the failures met
while building it in doc/design_notes.rst.

## Results

The closed loop runs on transistors at tt, ss and ff with the logic co-simulated in ngspice's d_cosim
with Icarus Verilog, and the z-domain model, fitted at each corner to the corner's own block runs, runs
with the same RTL under cocotb. phase_interp (both muxes, the DAC and the mixer) is drawn in Magic and
simulated from its extraction, DRC clean and LVS matched, in 2650 um2. Every other block is a schematic.
The logic goes through the kit's stock OpenROAD flow. The figures below come from the CI run of commit
26de943.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| locked on transistors | 1 | 1 | 1 | 1 | loop bench, extracted interpolator |
| static phase error, cycles 32 to 127 | 0.39 ps | 0.93 ps | 2.98 ps | at most 30 ps | loop bench, extracted interpolator |
| deterministic jitter, peak to peak | 16.93 ps | 17.36 ps | 16.02 ps | at most 25 ps | loop bench, extracted interpolator |
| cash changes before the 60 ps step | 0 | 0 | 0 | 0 | loop bench, extracted interpolator |
| code shift after the step (9.2 expected) | 10 | 9 | 9 | at least 6 | loop bench, extracted interpolator |
| supply power, locked | 11.86 mW | | | at most 12 mW at tt | loop bench, extracted interpolator |
| model against transistors, same step | 13.46% | 11.11% | 14.65% | at most 20% | loop bench, model and extracted interpolator |
| lock from reset at 600 MHz | 1.25 µs | 1.19 µs | 1.13 µs | at most 3 µs | model bench, model |
| relock after a 60 ps step at 600 MHz, lock point on the carry | 93 ns | 93 ns | 80 ns | at most 250 ns | model bench, model |
| cash changes over 10,000 locked updates | 0 | 0 | 0 | 0 | model bench, model |
| frequencies of 600 to 800 MHz (1% steps) that fail to lock | 0 | 0 | 0 | 0 | model bench, model |
| lock range of the line (MHz) | 316 to 1202 | 229 to 869 | 488 to 1728 | 600 to 800 | delay-line bench, schematic |
| smallest band overlap, edges at the window's thresholds | 49.4% | 40.9% | 55.7% (15.0% at ff, 105 °C, 1.71 V, passives high) | at least 10% | delay-line bench, schematic |
| phase spacing over 10 seeds, 600 and 800 MHz, line locked by the core | 4.1 to 30.3 ps (8 of 20 over, missed) | | | at most 12 ps | delay-line bench, schematic |
| phase spacing with the input at 47 and 53%, line locked by the core | 2.5, 2.5 ps | 3.3, 1.8 ps | 7.3, 6.3 ps | at most 12 ps | delay-line bench, schematic |
| detector and pump at the input rate, fb 15 to 200 ps early or late | right sign, gain 1.02 to 1.06 | right sign, gain 1.02 to 1.06 | right sign, gain 1.00 to 1.07 | right sign, gain 0.75 to 1.25 | pfd deck, schematic |
| band search from reset on the core, 600 and 800 MHz | locks in band 2, 1 | locks in band 0, 0 | locks in band 3, 2 | vctrl moves the right way, locks in the window | core start-up bench, schematic |
| core start-up with the input at 45 and 55% | settles (2.3 ps static error) | settles (0.7 ps) | settles (6.9 ps) | settles in its band | core start-up bench, schematic |
| interpolator DNL over 10 seeds, 600 and 800 MHz | 0.37, -0.35 | 0.45, -0.49 | 0.49, -0.29 | ±0.6 LSB | interpolator bench, extracted |
| logic: route violations, setup and hold slack | 0, +0.117 ns and +0.376 ns at slow, +0.933 ns and +0.101 ns at fast | | | 0, at least 0 | flow bench, routed logic |
| logic power at 100 MHz, in lock | 1.41 mW | | | | flow bench, gate-level activity |
| whole IP power (goal) | 13.27 mW | | | at most 12 mW (missed) | loop and flow benches |
| random jitter, estimate | 0.68 ps | 0.93 ps | 0.57 ps | at most 2 ps (stretch) | noise bench, sensitivities and .noise |
| jitter with 20 mV of 10 MHz supply ripple | 36.3 ps | 43.1 ps | 32.8 ps | at most 15 ps (stretch, missed) | supply bench, extracted interpolator |

The datasheet (doc/datasheet.rst) holds every row at every corner with its margin, generated from that
run, and the rows not met with their attempts. The whole 320-cycle loop at every corner (make
loop-corners) and the loop at 600, 700 and 800 MHz at tt (make loop FIN=...) are recorded, with the date
and commit of each run, in doc/loop_runs.rst.

The lock transient and the tuning curves below are drawn from the CI run of commit 26de943 (schematic
line, extracted interpolator in the loop) by benches/plot_lock.py and benches/plot_tuning.py.

![lock transient at tt](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

![phase noise by source](doc/phase_noise_sources.png)

![phase_interp layout](doc/phase_interp_layout.png)

The figures of every row at every corner, and what is not met yet, are printed by `make test` (the
sign-off run) and listed in signoff/pending.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up:

```
make loop    # the closed loop at tt on transistors; writes doc/lock_transient.png
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

Both install the Python packages in requirements.txt first (cocotb is pinned there). The drawn cell's
configuration (signoff/phase_interp.toml) runs on two cores beside the main one, and its log is printed
once the main run ends. In the CI run of commit 5db201d, `make test` took 26 minutes and 176 CPU
minutes on 8 cores. `make layout` draws
phase_interp into build/layout (every build does), and `make layout-plot` redraws
doc/phase_interp_layout.png. `make loop FIN=600`
runs the loop at another input frequency, and `make loop-corners` runs the whole 320 cycles at tt, ss and
ff, and `make loop-duty` runs the loop at tt with the input at 45 and at 55% duty. All three append
their figures, failures too, to doc/loop_runs.rst. `make ammeter FIN=...` prints the supply current of
each block in a held-code run of the loop deck at tt. `make delay-line`, `make
interpolator`, `make core-startup` and `make blocks` run the block benches and decks at one corner
(CORNER=tt, ss, ff, ss_cold or ff_hot) and write their results to build/. The delay-line, core start-up and loop benches take
the input clock's duty from SIGNOFF_DUTY_PCT (a percentage, 50 when unset). `make crossings` runs every
block's shortest bench at the crossings ss_cold and ff_hot beside tt and writes doc/crossing_runs.rst.
`make flow` runs the logic through the stock OpenROAD flow into build/flow (the flow's own `make lvs`
fails as installed and is not called), `make tuning` and `make noise-plot` redraw doc/tuning_curves.png
and doc/phase_noise_sources.png, and `make datasheet-table` writes doc/results_table.rst from the last
whole sign-off run in build/signoff.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Icarus Verilog 13 with libvvp (ivlng) | the logic in the loop and its tests |
| cocotb 2.1 (PyPI) | the logic closed around the model |
| Yosys with read_slang | synthesis check of the logic |
| OpenROAD flow scripts at $FLOW_HOME with OpenROAD | the logic through the kit's stock flow on sky130hd, its timing and power |
| SKY130 PDK at $PDK_ROOT (sky130A) | device models and sky130_fd_sc_hd cells as transistors |
| Magic 8.3 | draws phase_interp from layout/phase_interp.py and writes its GDS |
| KLayout Python module ($PYTHON_EXE) | the layout picture |
| Python 3.11 with numpy, scipy, matplotlib, pytest | benches, measurements and tests |
| `signoff` | the sign-off command |

`signoff` is the project's sign-off: `signoff run signoff/vilstrobedll.toml` judges every row of the
specification from the benches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the levels phase_interp, delay_line, dll_core and dll_top |
| layout/ | the script that draws phase_interp in Magic, and the script of its picture |
| rtl/ | escalator_counter, phase_decoder, code_select, startup_seq, lock_detect, dll_regs and dll_ctrl in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration, constraints and hooks for dll_ctrl, and its gate-level power testbench |
| benches/ | the loop, supply and model bench, delay-line, interpolator, dither, noise, flow, core start-up, logic and crossing benches, block test decks, the co-simulation wrapper, the cocotb test modules and the behavioural top |
| vilstrobedll/ | measurement library, ngspice helpers, the z-domain model, its fit and the cocotb closed loop |
| tests/ | pytest for the measurements and the logic (Icarus), and the four fault patches |
| signoff/ | the sign-off configurations (vilstrobedll, and phase_interp for the drawn cell), the locked limits and the pending list |
| doc/ | architecture, design review, design notes, datasheet and plots |
