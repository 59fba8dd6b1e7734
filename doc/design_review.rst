Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and read only the specification and the plan. They worked
concrete cases through it by reading and arithmetic. The first schematic
landing was then read as a design review of its own, with its netlists,
benches and waveforms, which added cases 11 to 14. The landing with the
drawn array, the model and the flow was read the same way, with a short
probe run of held inputs on the slice schematic, which added cases 15 to 19.
A second reading of the plan added cases 20 to 22. Each finding below
changed the plan, and no
requirement was eased. The last column names the test or run that covers the
case, or the open item in ``signoff/pending`` where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Encoder at 1 GHz on the slow Liberty (1.08 V, 125 C). Clock-to-Q plus
       setup of the kit's flops takes 0.47 to 0.58 ns, so a half-cycle hop
       fails with no logic between the flops.
     - serious
     - One clock (CLKD, CLKA inverted and delayed) for every encoder
       register. Capture at least 0.6 ns after CLKA at ss and at most 0.9 ns
       at ff. Whole-cycle stages of at most three gate levels.
     - rows ``capture_margin`` (converter), ``capture_early`` and
       ``capture_late`` (clock); rows ``flow_setup_slack`` and
       ``flow_hold_slack`` (flow bench, routed encoder)
   * - 2
     - Reorder row with model noise. A kept code lies up to 1,071 clocks from
       its place in the full-rate record, so independent noise flips codes
       near thresholds and a correct design fails.
     - serious
     - The reorder figure is taken with temporal noise off and a tone made
       from n mod 64. Noise stays on for the ENOB figures.
     - row ``testmode_reorder`` (model bench, ``reorder_mismatches`` with
       noise off, every corner); ``tests/test_reorder.py``
   * - 3
     - max_code_error against a quantizer sampled at the CLK edge. The slices
       see VIN 50 to 200 ps later, which at 0.46 mV/ps reads as 2 to 5 LSB.
     - serious
     - The bench fits the aperture delay alone to the known tone and compares
       with the ideal quantizer at that delay. The 1 LSB limit stands.
     - converter ``aperture_ps``; ``tests/test_aperture.py`` recovers a known
       delay
   * - 4
     - Tap disturbance at the Nyquist tone. Pairs near balance push 9 to
       19 uA into their taps, and a 640 ohm ladder with no decoupling moves
       the middle tap by several millivolts.
     - serious
     - Ladder of at most 320 ohm with cmim on each tap, pairs in weak to
       moderate inversion, and a 2 mV limit on tap ripple.
     - row ``tap_ripple`` (converter)
   * - 5
     - Input load moving with the signal. Fifteen pairs load VIN with 0.40 to
       0.85 pF depending on how many conduct, which is 20 to 40 ps of delay
       modulation through 50 ohm.
     - serious
     - The conducting device stays saturated at full switch. The input
       budget is 1.0 pF and the aperture spread between slices at most 10 ps.
     - rows ``pair_saturation`` and ``input_load`` (preamp); converter
       ``aperture_ps``
   * - 6
     - A preamp pole of about 1.6 GHz passes 96% of the tone, so the model
       would read up to 0.27 bit high.
     - serious
     - Preamp pole at least 3 GHz at ss. The model takes each slice's gain
       and pole from characterisation.
     - preamp ``bandwidth_ghz`` row; row ``model_agreement`` (agreement
       bench at tt)
   * - 7
     - Constant-gm bias with a square-law pair. Beta falls 3.65 times from
       -40 to 125 C, so at ss and 125 C the tail loses headroom at tap 1 and
       the pair at tap 15 enters triode.
     - serious
     - Pair and reference in weak to moderate inversion, where the tail
       current is PTAT. Headroom and saturation are budgeted at ss and
       ss_cold.
     - preamp ``tail_headroom_mv`` and ``pair_saturation_mv`` rows at ss and
       ss_cold; offset rows for taps 8 and 15
   * - 8
     - An offset sigma of 3.0 mV gives a median worst-of-five-dies ENOB of
       3.76 bit and misses 3.7 at some corners.
     - minor
     - Target 2.5 mV with pairs of about 10 um2.
     - offset rows; stretch row ``model_enob_2048`` (model bench, five
       dies at each corner)
   * - 9
     - The rows cause 159 runs, not four, and the power deck holds about
       2,300 standard-cell transistors.
     - serious
     - CPU minutes of each bench run are recorded in the README, the power
       run is 40 clocks in each mode, and one deck characterises the 15
       slices of a die.
     - CPU table in the README; CI run time
   * - 10
     - TSTB toggled on the same edge as TOUT, so a tester that strobes on TSTB
       latches old or mixed bits.
     - minor
     - TSTB toggles 8 clocks after each TOUT update.
     - ``rtl/encoder_tb.sv``; converter ``test_mismatches`` reads TOUT at
       TSTB edges
   * - 11
     - The Nyquist tone is compressed in the codes (0.96, 0.85, 0.79 and 0.95
       of the source's amplitude at tt, ss, ss_cold and ff), so ss_cold
       misses the ENOB row. The preamp recovers from its saturated output
       swing about 200 ps after VIN crosses the tap at ss_cold.
     - serious
     - Redesign the preamp so that its output recovers within a fraction of
       the dwell time at the tone's peak. The converter runs of one change
       each showed that the load on the comparator outputs and the preamp's
       own pole set the loss, not the kick on VIN or the clock's duty cycle.
       The preamp load is now two bias-resistor units in parallel, the
       comparator pair 20 um with a lighter SR latch behind it, and the
       converter keeps at least 0.95 of the tone at every corner on the
       extracted array. The recovery row is still missed (132 to 149 ps),
       and the preamp gain and bandwidth rows with it.
     - rows ``tone_gain``, ``enob`` and ``function_corners`` (converter on
       the extracted array, every corner); row ``recovery`` (recovery
       bench), open
   * - 12
     - The leaf schematics are grids of devices joined only by labels, and
       four were typed out by a script, so the topology can't be read.
     - minor
     - Each leaf cell is drawn as its circuit, with wires, pins on its
       ports, a few named inner nodes and the reason for each size beside
       its device. The generator is deleted.
     - the schematics in ``xschem/``; their netlists were compared device
       by device with the generated ones and are equal
   * - 13
     - Power stands at 13.65 of 14 mW at tt, and the clock buffer alone draws
       3.7 mA, so any current added to mend case 11 breaks the power row.
     - serious
     - Cut the clock load first and print the power split. The comparator's
       clocked tail went from 24 to 8 um and the clock buffer was resized for
       the drawn spine, so the buffer draws 2.94 mA at tt. The split is
       printed. The design target of 12 mW is still missed.
     - row ``power`` (power bench on the extracted array); open items
       ``budget_clock_power`` and ``power_split``
   * - 14
     - The encoder's cell netlist takes its fan-out and clock buffers from
       the project's own script, so the power run and the capture timing rest
       on a tree that no flow built or timed.
     - minor
     - The power bench takes the flow's routed netlist, and the script keeps
       only the kit's pin order.
     - row ``power`` (power bench with the routed encoder cells); flow
       bench
   * - 15
     - The comparator remembers its last decision. DIP and DIN end the reset
       phase about 22 mV apart, so with VIN held 2 mV from tap 1 or tap 15
       at ss_cold T alternates on every clock, and a slow ramp at tt on the
       extracted array steps back 7 times.
     - serious
     - Reset or equalise every internal node of the StrongARM, so that the
       thresholds after a run of ones and after a run of zeros differ by at
       most 0.5 mV at VIN. Not built yet.
     - open item ``budget_memory`` (the hold bench and the ramp's
       ``steps_down`` row are not built yet)
   * - 16
     - The decision row is missed on the extracted array at ss_cold
       (359.0 ps), and every flip that the decision benches time follows an
       opposite decision, so the memory of case 15 helps it. The preamp's
       gain-bandwidth product is about 4.2 GHz at the slow corners.
     - serious
     - Spend the power that case 17 frees in the front end, with a preamp
       gain-bandwidth product of at least 8 GHz and a lighter SR latch.
       Not built yet.
     - row ``decision_time`` of ``signoff/array.toml``, open; open items
       ``rollcheck:spec:preamp_gain``, ``rollcheck:spec:preamp_bandwidth``
       and ``model_enob_stretch``
   * - 17
     - The power row was met on an encoder without its routed wires and in
       normal mode only, with a loosened reltol, and the clock buffer drew
       2.2 pF of charge each cycle for a load of about 0.5 pF.
     - serious
     - The power bench gives every routed net of the encoder its capacitance
       from the flow's SPEF and runs 40 clocks in normal and 40 in test
       mode, reporting the worse. The encoder's tree and test registers
       were made lighter. The clock bench prints the buffer's charge per
       cycle over the charge of a CLKA rise. No smaller chain met both the
       40 ps edge row and the capture at ss_cold, so the chain is unchanged.
     - row ``power`` and its split (power bench);
       ``tests/test_write_cells.py``; row ``clock_charge`` (clock bench at
       tt) and ``tests/test_clock_charge.py``, open
   * - 18
     - The start-up figure passed a reference that never starts, because
       each ramp was timed against its own final current.
     - serious
     - A ramp whose final tail current is under half the 200 uA design
       value, or two ramps that end more than 5% apart, read as no start-up.
       The final tail current has a row of its own.
     - rows ``bias_startup`` and ``bias_tail`` (bias bench, every corner);
       the planted start-up fault; a copy with a dead VBN mirror (design
       notes, start-up figure that passed a dead reference)
   * - 19
     - The model is characterised on the slice netlist with estimated wire
       loads that differ from the drawing (none on DIP and DIN), the
       agreement compares ENOB alone, and die 2 at ss_cold gave no value, so
       the stretch figure is the worst of the dies that ran.
     - minor
     - Take the slice's wire loads from the drawing, print the codes that
       differ between model and transistors, give each timed decision at
       least 1 ns, and fail a die that can't be characterised. Not built
       yet.
     - open item ``model_wire_loads``
   * - 20
     - The d_cosim encoder has no clock tree. A routed tree adds about 0.3 ns
       at ss, so the real flops may capture after slices with large overdrive
       already show the next sample.
     - serious
     - Capture at the flop, tree included, is bounded on both sides at every
       corner, and the thermometer inputs get measured arrival windows in the
       flow's constraints.
     - row ``capture_margin`` (converter, with the routed tree's latency at
       each corner); the thermometer arrival window in the flow's
       constraints (``flow/encoder.sdc``)
   * - 21
     - The only sign-off configuration is for schematics, so an array layout
       with an LVS error, or with long wires that slow the decision, would
       never be gated.
     - serious
     - A configuration of kind analog for the drawn array, with DRC, LVS and
       extraction, and the converter, ramp and power benches on the
       extracted array.
     - ``signoff/array.toml`` (DRC, LVS, the planted layout fault and the
       array decision bench on the extraction); the array ``[[cell]]`` of
       ``signoff/rollcheck.toml``, whose reduced extraction the converter,
       ramp and power benches simulate
   * - 22
     - A metastable thermometer bit at tap 8 feeds the one-hot terms of both
       codes 7 and 8, so the output can read 15 or 0.
     - serious
     - The captured code is registered a second time before the majority
       stage, which adds one clock of latency.
     - ``rtl/encoder.sv`` resolve stage; ``rtl/encoder_tb.sv``
   * - 23
     - The power bench left out the wiring inside the kit cells. Extracted,
       test mode read 14.20 mW.
     - minor
     - Extracted cells. Gated trees unbuffered, a TOUT load gate, no input
       buffers, a lighter CLKD path.
     - row ``power``; ``tests/test_write_cells.py``
