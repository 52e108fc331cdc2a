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

Figures from the closed loop at tt (1.80 V, 25 °C, 800 MHz, 320 input cycles, every analog block as
transistors and the logic co-simulated in ngspice's d_cosim with Icarus Verilog). All are schematic
figures: nothing is drawn or extracted yet, and the model is not built.

| figure | tt | limit | run |
|---|---|---|---|
| locked (code trace and measured phase) | 1 | 1 | loop bench, schematic |
| static phase error, cycles 32 to 127 | 6.5 ps | at most 30 ps | loop bench, schematic |
| deterministic jitter, peak to peak, cycles 32 to 127 | 11.5 ps | at most 25 ps | loop bench, schematic |
| position range, cycles 32 to 127 | 1 step | at most 2 steps | loop bench, schematic |
| cash changes before the step | 0 | 0 | loop bench, schematic |
| code shift after the 60 ps step | 9 steps (9.2 expected) | | loop bench, schematic |
| relocked by cycle 320 | 1, 95.6 ns after the step | 1 | loop bench, schematic |
| supply power, locked | 10.3 mW | at most 12 mW | loop bench, schematic |
| core gain per cycle β | 0.24 (262 µA into 1.23 pF, K_DL 1.11 ns/V) | 0.1 to 0.3 | loop bench fit runs, schematic |

The loop bench (`benches/loop.py`) places the lock point on the binary carry: two runs hold the code
at 127 and 128 (8.6 ps apart at tt), a detector run finds where the decision flips (fb 5.7 ps before
the reference), and the reference is delayed to the midpoint. The loop then starts at cash 126, coin 0
and dithers between 127 and 128 with the cash held. The run at tt took 39 minutes on one ngspice
thread.

![lock transient at tt](doc/lock_transient.png)

The figures of every row at every corner, and what is not met yet, are printed by `make test` (the
sign-off run) and listed in signoff/pending.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up:

```
make loop    # the closed loop at tt on transistors; writes doc/lock_transient.png
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

Both install the Python packages in requirements.txt first. `make delay-line`, `make interpolator`,
`make core-startup` and `make blocks` run the block benches and decks at one corner (CORNER=tt, ss or
ff) and write their results to build/.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Icarus Verilog 13 with libvvp (ivlng) | the logic in the loop and its tests |
| Yosys with read_slang | synthesis check of the logic |
| SKY130 PDK at $PDK_ROOT (sky130A) | device models and sky130_fd_sc_hd cells as transistors |
| Python 3.11 with numpy, scipy, matplotlib, pytest | benches, measurements and tests |
| `signoff` | the sign-off command |

`signoff` is the project's sign-off: `signoff run signoff/vilstrobedll.toml` judges every row of the
specification from the benches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the levels delay_line, dll_core and dll_top |
| rtl/ | escalator_counter, phase_decoder, dll_regs and dll_ctrl in SystemVerilog |
| benches/ | the loop, delay-line, interpolator, core start-up and logic benches, block test decks, the co-simulation wrapper and the behavioural top |
| vilstrobedll/ | measurement library and ngspice helpers used by the benches |
| tests/ | pytest for the measurements and the logic (Icarus) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | architecture, design review, design notes, datasheet and plots |
