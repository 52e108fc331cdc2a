Design notes
============

Each entry is a failure met while building the design, with its cause and the fix. Figures are from
schematic simulation at tt unless a corner is named.

Delay line
----------

Too slow at ss
   With loads of w=2.5 the line reached only 708 MHz at ss (1.71 V, 105 C). Loads, pair and tail were
   widened by about 1.25 times (loads w=3.2). The 800 MHz lock at tt moved to vctrl 0.82 V and the
   current at lock barely changed.

Stage 6 about 10 ps slow
   The live converter on stage 6 loads it through its Miller capacitance more than idle dummy gates load
   the other stages. Stages 1 to 5 carry a 3.1 fF kit capacitor each, which brought the spacing error at
   tt from 9.7 ps to 2.0 ps.

Replica short of the fast end
   At vctrl 0.5 V the replica output sits 70 mV high because its input device and tail are in triode.
   This is within the 10% swing rule and was left.

Phase nodes loaded twice
   The first line carried stand-ins for the mux inputs on every phase node, so in the top level, where the
   real muxes connect, each phase saw two mux loads. The stand-ins moved to benches/phase_loads.sp, used
   only by benches without the muxes, and only the input stage keeps its own.

Non-lvt loads
   pfet_01v8 loads barely conduct at a 0.7 V swing (about 1.3 uA/um at 0.7 V against 68 uA/um at 1.3 V),
   so the symmetric loads are pfet_01v8_lvt.

Core loop
---------

Pump up and down mismatch
   Separate l=1 mirrors ran at different drain voltages and gave 10% mismatch. Both sides now come from
   one local 50 uA reference with l=2 sources (3.1% over 0.45 to 1.15 V). The reference nfet is 5% wider
   to bring the output to 250 uA, because its drain sits about 0.3 V below nbias.

Pump charge at zero phase error
   The steering pairs broke before they made, so the pfet source node charged in the gap and dumped
   about 100 ps worth of up charge onto vctrl each cycle. Each side now has one complementary driver with a
   weak cross-coupled pair to align the crossings and a skewed last stage so each pair overlaps. The
   offset is now 4 ps in the block deck.

vctrl driven negative at start-up
   The xhigh_po resistor model's voltage coefficient goes negative far from bias, and the operating point
   solved onto it in the preset divider. The divider and the window ladder use res_high_po.

Window thresholds high and ripple on the line
   Comparator kickback charged 50 fF tap capacitors (thresholds 15 to 35 mV high) and rippled vctrl,
   moving the line by about 15 ps every control clock. The taps have 0.5 pF, and the window's vctrl input
   has a 21 kohm and 0.5 pF filter and a smaller pair.

Bias generator model bin
   A pfet of w=0.42 l=20 in the start-up path falls in a model bin that fails its parameter check at ss.
   It is l=8.

Interpolator
------------

Mixer output too fast
   With only parasitic load the steps ranged from 3.9 to 9.8 ps. A 72 fF kit capacitor on each mixer
   output (about 150 ps time constant) flattened the middle of each interval.

Feedthrough from the pair with no weight
   A pair carrying no current still couples its phase to the output through its gate-drain overlap,
   which made the step at the mux change about +0.5 LSB. Four cross-coupled w=2 dummies cut the shift
   from 2.7 ps to 0.13 ps.

Capacitance on the mixer tails
   A side carrying one unit cannot follow its tail node through the crossing, so the first step of each
   interval was 1.4 times the average. Minimum switches (w=0.42) and a compact 4 by 4 DAC with a 2.5 fF bus
   estimate brought it to +0.10 LSB at tt and 800 MHz. The estimate holds only if the DAC is drawn
   compactly.

First step at ff and 800 MHz (open)
   The first step of each interval depends on the mixer output capacitor in opposite directions at
   different corners. At ff and 800 MHz the smallest DNL is -0.63 LSB against -0.6. No single capacitor
   value meets both ff at 800 MHz and tt at 600 MHz, so the fix needs a change of structure.

Output path and detector
------------------------

Trim switches at the bottom plate
   The floating bottom plate went below vss and turned the off switch on in reverse, so trim steps ran
   from 1.2 to 3.9 ps over corners. The switches are on the top side, as transmission gates, each with a
   local inverter pair and drivers scaled with the switch.

StrongARM outputs stranded
   With full-swing inputs, the low output stopped at 0.7 V once its input turned off. An always-on nfet
   between the two pair drains keeps it moving and shortens resolution.

Detector sampling late on the fb edge
   Sampling starts late on the 50 ps fb edge, so the flip point was more than 40 ps after the fb
   mid-point. An lvt tail and one l=0.17 inverter on each reference input, taken crossed, centre it at
   -0.7 ps at tt. It still moves from -6.8 ps (ff) to +5.0 ps (ss), because fb's edge rate and the
   inverter delay follow the corner differently.

Model bins
   Several finger widths (nfet 0.84 um at ss, pfet 0.84 um at tt, nfet_01v8_lvt at 1 and 2 um at tt and
   ff) fail the kit's bin parameter checks. Those devices use other widths or nf=1.

Loop bench
----------

Lock point placed against the wrong clock
   The first placement took fb against ckin, whose node is loaded differently from ckref, so the
   behavioural loop settled 13 steps away from the carry. The held-code runs now measure fb against
   ckref with no offset, whose node is driven and loaded as in the closed loop.

Detector offset not in the placement
   The first transistor loop at tt settled at positions 121 and 122 rather than 127 and 128, with five
   cash changes, because the detector then flipped about 28 ps away from fb's mid-point. A detector run
   (the output replica clocking the detector against a reference swept by 1 ps a cycle) now measures
   where the decision flips, and the placement subtracts it.

Code loaded too late
   The co-simulation wrapper first loaded the code through the register bus on control-clock edges,
   which with the reset synchroniser took seven edges, so the loop started at position 0. The wrapper now
   runs the reset and the register program on a local clock at time zero, before the first control-clock
   edge.

d_cosim delay
   d_cosim adds 1 ns to every output by default, a whole input cycle at 800 MHz. The model line sets
   delay=10p.

Phase spacing under mismatch (open)
   Without mismatch the spacing error is 2.0 ps at tt, but the 10-seed mismatch run gives 6.5 to 32.4 ps
   against 12 ps, worse at 600 MHz where both band capacitors are switched in. The stage pair (w=3.5
   l=0.15), the lvt loads (w=3.2 l=0.35) and the small band and trim capacitors are all small in area. A
   cure needs larger devices at the same current density, which costs current and the 6% margin at ss and
   800 MHz.

Window thresholds follow vdd
   The window ladder divides vdd, so its thresholds move with the supply (1.045 V for the slow limit at
   ss). The window deck first ramped vctrl around the tt thresholds only and found no crossing at ss and
   ff; its ramps now follow vdd.

Interpolator under mismatch at ff (open)
   With 10 mismatch seeds at ff the first step of an interval reaches -1.24 LSB at 800 MHz and four seeds
   are not monotonic at 600 MHz. The unit current sources (w=1.6 l=1, 20 uA) and the minimum steering
   switches set the unit match, and the first step is already marginal without mismatch.
