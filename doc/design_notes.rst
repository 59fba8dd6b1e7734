Design notes
============

Each entry is a failure met while the converter was designed, with its cause
and the fix that was kept. Figures are from schematic simulations unless an
entry says that they come from the extracted array.

Ladder taps 18.6 mV apart
-------------------------

With REFP and REFN driven at 1.02 V and 0.70 V through 10 ohm each, the
ladder's 1.2 mA dropped 12 mV in each lead, and the taps came out 18.6 mV
apart instead of 20 mV. The benches now drive the ladder from a bench
reference that servoes the force pins until the Kelvin sense pins REFPS and
REFNS read 1.02 V and 0.70 V, which is how the sense pins are meant to be
used. The taps are then within 0.1 mV of their targets.

Aperture fit off by a few picoseconds
-------------------------------------

A sine fit of a 64-point, 4-bit record finds the aperture delay to within
about 4 ps, which can put a sample on the wrong side of a threshold, so an
ideal quantizer showed 1 LSB of code error. The fit is now refined by
searching 20 ps either side for the delays with the least squared code
error and taking the middle of them.

SR latch with hysteresis
------------------------

The first latch drove the upper NMOS of each NAND from SN and RN, whose gate
load then depended on the latch state. The comparator favoured its previous
decision, and an input alternating by 5 mV about the tap never flipped T.
SN and RN now drive the NMOS next to ground, whose load is the same in both
states.

Tail out of saturation at ss and 125 C
--------------------------------------

With 10 uA per 1u/1u tail unit, the preamp tail's Vdsat at ss and 125 C left
15 mV of headroom at tap 1. The unit current was halved to 5 uA and the tail
given twice the units, which brought the headroom above 50 mV.

Offset search read T too early
------------------------------

The offset search first read T 400 ps after the clock edge, before an ss
decision had finished, which gave offsets of -12 mV. T is now read just
before the next clock edge, because the SR latch holds its state through
the comparator's reset.

ngspice control-language traps
------------------------------

In the offset search, ``>`` inside ``let`` is taken as output redirection,
so comparisons use ``gt``. A vector named like a saved node (``tap1``) was
shadowed by that node in later plots, so stored values have other names.

Start-up branch never shut off
------------------------------

The node that turns the bias start-up on was pulled low by a short 2u/0.5u
device biased near threshold, so it rose with the supply (0.52 V at ss,
-40 C). The start-up device stayed half on and the tail current settled only
2.5 us after a 100 us supply ramp. That device is now a copy of the reference
diode (8u/2u, sinking about 5 uA), which holds the node below 11 mV at every
corner.

Decision bench misread slow decisions
-------------------------------------

Each measure started at a fixed time after a clock edge, so a decision slower
than the cycle matched the previous cycle's crossing and printed a negative
delay. A decision is now timed only if T held its old level just before its
own clock edge and holds the new level 0.95 ns after it. Otherwise it counts
as 1000 ps.

NAND latch waited for the losing input
--------------------------------------

Both StrongARM outputs fall together to about 0.62 V before they separate, and
the latch's second NAND needed the losing output back high, which took 230 to
380 ps. T is now driven by its own NAND of SN and QB outside the loop, with a
dummy gate so that RN sees the same load, and each edge of T waits on one gate
after the winning input. Its series NMOS are 4 um wide, so T can fall while
the losing input is still near 0.7 V.

Slow reset of the StrongARM pair drains
---------------------------------------

Resetting the drains of the comparator's input pair to the supply lengthened
the common-mode discharge at the start of each decision. Without those reset
devices the drains charge through the latch NMOS to about a threshold below
the supply, which saves 25 to 30 ps at ss. No hysteresis appeared in the
alternating-input bench.

CLKD stuck at ss
----------------

A delay pair at 0.5 um length could not pull its output low within half a
period at ss, so CLKD never switched. The delay pair is now 0.25 um long and
CLKD is taken from the first stage of the chain.

Clock edge too slow at ss
-------------------------

A chain tapered by about 3.5 gave 57 ps edges at ss, because inner
transitions at that fanout take 70 to 80 ps there. Each stage is now sized in
favour of the rising edge of CLKA, with the opposing devices enlarged until
CLKA's high time came back to about 0.6 ns.

Tap capacitors sized for the tone alone
---------------------------------------

Cmim sized for the 9 uA that a pair near balance draws at 484 MHz left about
3 mV on tap 8, because the comparators' kickback through the preamp pairs
dominates. The tap capacitors were raised to 3.75 pF.

Encoder reset released a clock late
-----------------------------------

In the first cell netlist the internal reset flop drove 73 flop reset pins
(about 0.37 pF) through a weak output, so reset ended a clock late and the
first sample was captured one edge after the d_cosim encoder. The script that
writes the cell netlist now splits every net driven inside the block with more
than 12 loads across ``sg13g2_buf_4`` buffers, because ABC does not buffer
nets whose loads are flop pins.

Icarus reports known concatenations as unknown
----------------------------------------------

In Icarus 13, ``$isunknown`` on a concatenation returned 1 even when every bit
was known, so the encoder bench's reset test failed on good outputs. The bench
tests ``(^{dout, tout, tstb}) !== 1'bx`` instead.

T loaded twice
--------------

The slice loaded T with 20 fF for its route to the encoder, and the array
loaded the same route again from its floorplan. The slice now carries only its
internal wires, the array the 40 um route, and the encoder wrapper the flop
input. Decision time at ss, -40 C fell from 353 ps to 323 ps.

Tone compressed by slow preamp recovery
---------------------------------------

The converter's codes held only 0.79 of the Nyquist tone's amplitude at
ss_cold. The recovery bench shows the cause on the slice at tap 15. Its
preamp output sits near -435 mV while VIN is 250 mV below the tap, and
crosses zero 178 ps after VIN crosses the tap, against 91 ps from a 10 mV
step. At the tone's peak VIN stays above tap 15 for only about 230 ps, so the
comparator often decides before the output has turned. A faster preamp that
met the recovery row was tried and not kept (see below). The front end was
later resized for the drawn wiring, which mended the tone (see front end too
slow for the drawn wiring).

Pair in triode when fast and hot at low supply
----------------------------------------------

The crossing runs put the conducting pair device at tap 15 into triode at
ff, 125 C and 1.08 V (-130 mV) and at ss, 125 C with fast passives (-52 mV).
The rppd resistor of the constant-gm reference is low there, so the tail
current rises to about 300 uA, and its load drop grows while the supply is
at its lowest. The input load rises to 1.4 to 1.5 pF as a result. This is
not mended yet. The fast and hot case is an own row of the sign-off, and the
passives case is an open item.

Converter run too long for the main command
-------------------------------------------

The converter bench ran 205 clocks, a normal-mode record after 17 clocks of
warm-up and then 123 clocks of test mode, and took 1191 CPU seconds at tt and
1083 at ss_cold. Its 95,100 time points were set by the truncation error
rather than the 5 ps step, which bound only 12% of them, and ngspice had
lowered trtol from 7 to 1 for the whole circuit because the encoder runs in
XSPICE. On the first 30 clocks the run took 193 s with trtol at 1, 110 s with
``set xtrtol=7`` and 106 s with a 20 ps step as well, so the deck keeps the
5 ps step and sets ``xtrtol``.

The encoder's DOUT path (capture, majority, one-hot and OR stages) does not
depend on TEST, and TOUT is loaded with the code that DOUT takes on the same
edge. The record is therefore taken from DOUT inside the test-mode run, from
the first kept sample on, and TEST rises after nine clocks of warm-up. The
run is 131 clocks. The post script fails unless TEST stays high for at least
120 clocks and at least 7 codes are kept, and it compares the m-th kept code
with DOUT of the sample 17m clocks after the first kept one.

The figures below are from the schematic, made by
``signoff sim signoff/rollcheck.toml converter --corner tt`` (and
``--corner ss_cold``) before and after the change, with CPU seconds from
``/usr/bin/time`` while other jobs shared the machine.

================== ============ ============ ============ ============
Figure             tt, before   tt, after    ss_cold,     ss_cold,
                                             before       after
================== ============ ============ ============ ============
enob               3.6693       3.6693       3.2432       3.2432
tone_gain          0.95936      0.95936      0.79021      0.79021
max_code_error     1            1            2            2
aperture_ps        -67.826      -67.831      -70.307      -70.317
test_mismatches    0 (7 kept)   0 (7 kept)   0 (7 kept)   0 (7 kept)
tap_ripple_mv      2.1021       2.1069       1.3582       1.3532
capture_margin_ps  204.18       196.62       18.55        33.37
CPU seconds        1191         432          1083         389
================== ============ ============ ============ ============

The capture margin is set by one slow decision close to its threshold (T15
at tt, T6 at ss_cold), whose time moves from one period of the tone to the
next. In the run before the change the same tone phase gave 204.2 and
198.8 ps at tt, and 18.6, 42.9 and 54.6 ps at ss_cold, so the changes of
the margin stay within that spread. The tap ripple moved by 5 uV, against
2 uV between record windows of one run.

AVDD split by device currents
-----------------------------

The IP has one AVDD pin, so the power bench takes the clock buffer's and
the bias's shares from the static currents that their PMOS sources and bulks
draw from AVDD (the PSP operating-point values ``ise`` and ``ibe``), and the
slices take the rest of the AVDD power. These static currents leave out the
charging current of the devices' own capacitances and, on fast edges, read
high. A single inverter with 30 ps edges showed 11% more static source
current than its supply delivered. In a 12-clock run of the power bench at tt
with the slices' devices summed as well, the three blocks' static currents
came to 12.13 mW against 11.03 mW from AVDD over its last 4 clocks. The
clock buffer's share is therefore an upper estimate and the slices' share a
lower one. If the 1.1 mW excess falls on the blocks in proportion to their
static currents, the clock buffer reads about 0.45 mW high.

Array schematic refused by LVS
------------------------------

The first LVS schematic of the array instantiated the slice subcircuit, which
carries the estimated wire loads of its preamp and comparator outputs as
cparasitic elements. LVS refuses such ideal elements, and the drawn array has
no device to match them. The array netlist now writes each slice out from its
preamp, comparator and SR latch, and the extraction brings the real wiring.

Ladder resistors not recognized
-------------------------------

Magic writes its rppd resistors without the EXTBlock layer (111/0), so the
extraction found no resistor in the ladder or the preamp loads. The layout
target now adds EXTBlock to every resistor cell of the GDS. A first version
grew only the GatPoly heads, which left the resistor body between them
uncovered and the resistors still unrecognized. The block is now the body
and both heads, grown by 0.18 um.

Generator vias too close to the gate strap
------------------------------------------

With gate contacts on top and the gates strapped, Magic's MOS generator ran
the source and drain vias the full finger length. On fingers under 2 um this
put their Metal2 0.105 um from the gate strap, which gave 1035 M2.b errors
(69 in each slice, in the tail row and the small latch devices). Such devices
are now generated with source and drain vias over the lower 60% of the finger.

Small pads below the least metal area
-------------------------------------

The 0.3 um pads of the substrate-tie via stacks (0.09 um2) and the bare
Metal2 pads at the foot of the preamp load resistors (0.133 um2) missed the
least area of 0.144 um2 (M2.d, M3.d). The stack pads are now 0.4 um square,
and each load resistor's foot pad is widened to 0.36 by 0.5 um.

Input and clock feeds too close
-------------------------------

The VIN and CLKA feeds at slice 8 are 0.4 um wide Metal3 lines, and were
drawn 0.2 um apart, against 0.21 um (M3.b). They are now 0.3 um apart.

Clock kicks on the input line
-----------------------------

The first extracted array ran the clock trunk 1 um beside the input trunk
over the whole column, and the two feeds at slice 8 0.3 um apart. Through
the 50 ohm source every clock edge moved VIN by about 35 mV, more than the
5 mV overdrive, so the decision bench saw the same decision on every edge.
The VSS trunk now runs between the input and clock trunks, the feeds are
1.2 um apart, the VIN track of each slice has the VSS track between it and
the clock track, and the capacitor plane stops short of the input trunk.
The kick is now about 19 mV at its peak, and it decays within 100 ps of
the edge.

Tail stubs missed the centred vias
----------------------------------

When the via coverage of a device is reduced, the generator centres the
vias on the finger. The source and drain stubs reached only 0.3 um into the
finger, which missed the vias of 2 um fingers, and LVS found 825 tail
fingers with open sources and drains. The stubs now reach the middle of the
finger. Fingers of 2 um at 1 um length also gave M2.b errors with
full-length vias, so the reduced coverage now applies up to 2 um.

Decision time on the extracted array
------------------------------------

The decision bench of the array configuration steps the one VIN around taps
1, 8 and 15 with a 5 mV square, and drives the clock spine at slice 8
through 50 ohm. On the schematic array, which has no wire loads at all, the
worst decision at ss took 325.6 ps. None of the attempts below met the
350 ps row on the extracted array. Each was run with
``signoff sim signoff/array.toml decision --corner ss``, and the later
layouts are in the sections that follow.

=================================================  ==========================
Attempt                                            Worst decision at ss
=================================================  ==========================
first layout, clock trunk beside the input trunk   none within 1 ns
input trunk shielded, wiring trimmed               none within 1 ns
comparator-node wiring scaled to 0.5 in the deck   454 ps
comparator-node wiring scaled to 0.2 in the deck   355 ps
resized front end (split loads, 0.5 um tail)       none within 1 ns
same with a 46-finger tail and 10 um pair          none within 1 ns
=================================================  ==========================

With the split loads and the 54-finger tail, 6 of the 12 timed edges at ss
decided in 380 to 466 ps and the others not within 1 ns, and at ss_cold one
edge decided (440 ps). With the 46-finger tail and the 10 um comparator
pair, one edge decides at ss (348 ps) and one at ss_cold (323 ps). The
schematic array of that last front end takes 342.0 ps at ss and 320.3 ps at
ss_cold, so the wiring, not the circuit alone, costs the row.

In the extracted array the comparator outputs carry 20 to 22 fF of wire
and the preamp outputs 30 fF, against the 1 fF and 3 fF that the slice
estimates. The losing
comparator output must be recharged from 0 V through the 2 um reset PMOS in
the 420 ps low phase, and with the wire load it reaches only 0.90 to 0.97 V
of 1.08 V. The next decision then starts unbalanced by more than the preamp
output at 5 mV, and regenerates slowly from about 0.5 V. Because even a
fifth of the drawn wiring misses the row, the fix is in the comparator: a
stronger reset and a latch input load that the outputs can recharge within
the low phase. The scaled runs are diagnostic decks only and no row uses
them.

Extracted array too slow for the top level
------------------------------------------

Magic writes every drawn finger as a device, so the array's extraction holds
1425 MOS (the preamp tail alone is 40 units of 1u/1u in each slice), and the
converter could not run on it within CI's time. ``layout/reduce.py`` merges
the fingers of each device into one instance with ``m``. Fingers merge when
their terminals (after a source and drain swap), model, ``w`` and ``l`` are
equal, and the merged device carries the mean of their junction areas and
perimeters, so that ``m`` scales them back to the drawn sums. Devices with all
four terminals on one net are dropped. The array comes down to 480 MOS with
every wiring capacitor kept, and ``make build`` writes it to
``build/extracted/array_reduced.spice``, which both configurations simulate.
The CPU times below are from ``/usr/bin/time`` while other jobs shared the
machine.

================================================  ==============  ==========
Run (extracted array, reduced netlist)            Layout          CPU seconds
================================================  ==============  ==========
array decision bench at ss                        this branch's   75.6
                                                  base
same                                              final           66.9
array decision bench at ss_cold                   final           66.2
converter bench at tt                             capacitors      431
                                                  beside slices
same                                              latch columns   404
                                                  reordered
same                                              2 um clock      391
                                                  trunk
same                                              final           368
ramp bench at tt                                  final           449
power bench at tt                                 final           495
================================================  ==============  ==========

Each run was ``signoff sim CONFIG BENCH --corner C --samples 0``, with the
array configuration for the decision bench and the converter configuration
for the others.

The converter took 432 CPU seconds at tt on the schematic array (see the
converter section above), so the reduced extraction costs no time. Its
figures at tt on the extracted array follow the layouts of the next
sections, with the schematic's from the README. Every run had a largest
code error of 1 LSB, an aperture of -68.5 ps and no test-mode mismatch in
7 kept codes.

=============================================  =====  =========  ===========  ==============
Layout                                         enob   tone_gain  tap_ripple   capture_margin
                                                                 (mV)         (ps)
=============================================  =====  =========  ===========  ==============
schematic array                                3.67   0.959      2.11         197
capacitors beside the slices                   3.54   0.933      2.16         184
clock trunk, pair dummies, two-finger cross    3.53   0.925      2.08         170
pair
vias over 20% of long fingers                  3.64   0.927      2.06         116
latch columns reordered                        3.48   0.925      2.07         79
2 um clock trunk, Metal5 feed                  3.48   0.925      2.11         80
final, latch columns in their first order      3.62   0.931      2.09         80
=============================================  =====  =========  ===========  ==============

On the final layout the ramp bench found no missing code at tt. The power
bench gave 14.16 mW at tt, over the 14 mW row, against 13.65 mW on the
schematic array: the slices took 6.28 mW, the clock buffer 5.06 mW (an
upper estimate), the encoder 2.43 mW, the ladder 0.38 mW and the bias
0.02 mW. The drawn wiring adds to the slices' and the clock buffer's shares.

The reordered latch columns left CMPP 0.7 fF lighter than CMPN. That sped
the falling decisions at ss_cold (see below) but cost 0.16 bit of ENOB at
tt, which fell under the 3.5 bit row, so the latch went back to its first
order.

Tap capacitor plane over the slices
-----------------------------------

The 60 cmim units of the ladder stood over the slices, and their Metal5
bottom plates formed one VSS plane over every riser, track and trunk. The
capacitors now stand beside the slices, and a Metal5 strip at the foot of
each slice ties their plane to the VSS trunk. The figures are from
``make wiring`` and the decision bench at ss on the extracted array.

====================  ==============  =================
Figure                Plane over      Capacitors beside
                      the slices      the slices
====================  ==============  =================
OUTP, OUTN            16.7, 17.1 fF   14.0, 14.1 fF
CMPP, CMPN            10.7, 10.3 fF   9.1, 8.7 fF
CLKA                  282 fF          202 fF
VIN                   188 fF          161 fF
Decision at ss        372.7 ps        333.3 ps
====================  ==============  =================

Clock track across the preamp
-----------------------------

With the clock trunk at the left of the slice, each slice's clock track ran
41 um along channel 2, past the tap and input tracks, to reach the
comparator. It coupled 29 fF of CLKA into the taps over the array. The clock
trunk now runs between the preamp and the comparator, which brought CLKA down
to 158 fF and left about 1 fF between CLKA and each tap, where the tap's
TopMetal1 strip crosses the trunk.

The clock feed at slice 8 became 62.5 um of 0.4 um Metal3 (14 ohm) in front
of the spine, and the clock bench then gave a 56.9 ps edge at tt. The feed
now runs on 1.6 um of Metal5 (3.5 ohm) and the clock trunk is 2 um wide,
which raises CLKA to 188 fF. The clock bench (``signoff sim
signoff/rollcheck.toml clock --corner C --samples 0``) then gave a skew of
2.29 ps and an edge of 36.4 ps at tt, and 2.91 ps and 50.8 ps at ss, where
the edge misses the 40 ps row. The wider trunk also slowed the worst
decision at ss_cold from 410.5 to 423.9 ps, and a narrower feed lower in
the slice gave 424.5 ps, so the trunk's width, not the feed, costs those
13 ps. In a diagnostic copy of the netlist with the couplings between CLKA
and the preamp outputs taken to ground, the decision took 414.9 ps, so the
trunk now narrows to 1 um where the output tracks pass under it, which
gave 421.7 ps. The 2 um trunk was kept for the clock rows, and with the
neck the clock bench gave 2.54 ps of skew and a 36.8 ps edge at tt, and
3.24 ps and 51.3 ps at ss.

Clock coupled into one preamp output
------------------------------------

The comparator's input pair is drawn in common centroid, so both of its
outer devices are on OUTP, and these faced the clocked tail on one side and
the reset PMOS on the other. The extraction showed 0.465 fF between CLKA and
OUTP against 0.197 fF to OUTN. The difference of 0.27 fF moves OUTP
against OUTN at every rising clock edge, which acts as an offset against the
5 mV overdrive. The pair now has a dummy at each end, and the couplings are
0.219 fF and 0.188 fF. The worst decision at ss_cold went from 547.1 to
496.4 ps with this change and the clock trunk of the entry above.

Full-length vias on long fingers
--------------------------------

On fingers over 2 um the generator draws vias and Metal2 over the whole
source and drain columns, which couple each drain to its neighbouring
sources. The preamp pair's drains carried 5.6 fF to the preamp tail this way.
Such fingers now carry vias over 20% of their length, centred, where the
stubs and risers meet them. This took the preamp outputs from 14.4 to 11.9 fF
and the comparator tail from 18.8 to 15.8 fF (``make wiring``).

Slow falling decisions at ss_cold
---------------------------------

At ss the extracted array now meets the row, but at ss_cold the decisions
where T falls (VIN 5 mV below its tap) stay slow, worst at tap 1, while the
rising ones are close to the schematic. The schematic array is balanced
(``signoff sim signoff/array.toml decision --corner ss_cold --samples 0
--schematic``: 323.2 ps rising, 318.0 ps falling). All figures below are
from the extracted array with ``signoff sim signoff/array.toml decision
--corner C --samples 0``.

=================================================  ===============  ===============
Layout                                             ss, worst        ss_cold, worst
                                                   (rising)         (rising)
=================================================  ===============  ===============
base of this branch, capacitors over the slices    372.7 (299.3)    not run
capacitors beside the slices                       333.3 (277.9)    547.1 (311.3)
clock trunk beside the comparator, pair dummies    not run          496.4 (334.6)
cross pair drawn as two fingers about the drain    not run          490.0 (349.4)
vias over 20% of long fingers                      not run          458.9 (343.4)
latch columns reordered                            307.4 (282.1)    410.5 (330.2)
wide clock feed and 2 um clock trunk               308.7 (280.3)    423.9 (333.5)
clock trunk narrowed under the preamp outputs      not run          421.7 (333.8)
latch columns back in their first order            324.5 (278.0)    474.6 (346.2)
=================================================  ===============  ===============

The reordered latch columns were undone because they cost the converter's
ENOB at tt (see the reduction entry above).

Waveforms of slice 1 at ss_cold, saved from a copy of the bench on the
layout with the cross pair in two fingers, show how the wiring acts. When
the clock falls, the comparator output that fell in the previous decision
recharges through its 2 um reset PMOS and is still at 0.87 V 400 ps later,
against 0.95 V on the schematic. Its kick reaches VIN through the preamp
pairs and holds VIN within 2 mV of the tap for about 200 ps after VIN has
stepped 5 mV below it, 50 ps longer than on the schematic. At the next
rising clock edge the preamp outputs are 20.7 mV apart instead of 29.5 mV,
and the decision starts with less overdrive. Why the falling decisions
suffer more than the rising ones, which follow a falling decision in the
same way, is not settled.

To find which wiring costs the row, copies of the extracted netlist with
some capacitors changed were run at ss_cold through ``-D array_netlist=``.
These are diagnostic decks, and no row uses them. On the layout with the
clock trunk and the pair dummies (496.4 ps):

======================================================  =================
Capacitors changed                                      ss_cold, worst
======================================================  =================
every coupling to CLKA taken to ground                  439.3 ps
comparator nodes made symmetric                         455.8 ps
latch nodes made symmetric                              491.3 ps
both, with the preamp outputs and no CLKA coupling      402.2 ps
CMPP and CMPN wiring halved                             328.3 ps
CMPP and CMPN wiring removed                            277.0 ps
every latch node's wiring removed                       338.8 ps
======================================================  =================

The comparator outputs' wiring is therefore what costs the row, and about
half of it would meet it. It could not be halved by routing. Raising the PMOS
row of the comparator and latch by 1.8 um added 0.64 fF to CMPP, and
spreading their columns 0.5 um further apart, which lengthened the CMPP
track by about 3 um, added 0.22 fF. By these rates the tracks, stubs and
risers between the devices hold about 3 fF of the 8.5 to 9.0 fF. The rest
lies at the devices' own terminals: the gate poly and contacts of the 18 um
of gate that each output drives in the comparator and latch, and the drain
columns of its three devices, which the sizes set. The 5 fF that the row
would need can't be reached by drawing alone. The next step is in the
circuit: a stronger reset PMOS, or less latch gate on the comparator
outputs.

Resized front end in the drawing
--------------------------------

The slice now carries the front end of the schematics with two rppd load
units on each preamp output, a bleed of 8 fingers of 0.5u/0.5u on each side
and the trimmed comparator and latch. The size table at the top of
``layout/array.tcl`` is the one place where sizes are entered. The load
units stand in the order OUTN, OUTP, OUTP, OUTN over the preamp pair, and
each is a separate 0.5 by 6.7 um unit like the bias resistor.

With the wider bleed beside the loads, the preamp's PMOS row pushed the clock
trunk and the comparator 12 um to the right and lengthened both output
tracks by as much. The bias diode stays beside the loads, and the two bleed
devices stand past the clock trunk over the comparator's clocked tail and
pair. The OUTP bleed comes first, because its drain stubs cross the OUTN
track, and over the comparator's OUTN gates they would meet their stubs. The
slice is 76.1 by 36.7 um on a 37 um pitch.

The comparator pair is drawn in four 5 um fingers a side, where the
schematic has ten of 2 um. LVS merges them to the same 20u/0.13u devices.
The reason is in the entry on the comparator that kept alternating below.

DRC errors on the small devices
-------------------------------

The new sizes brought four kinds of error, each fixed in the script:

- The 0.25 um finger of the bias diode is narrower than a contact's
  diffusion, so the generator draws dogbone contacts whose Metal1 came
  0.16 um from the gate strap (M1.b, 30 errors). Fingers under 0.3 um are
  now generated with the gate contact 0.08 um further out
  (``gate_to_polycont 0.30``).
- The contacts of the 0.3 um latch PMOS carry less Metal1 than 0.09 um2
  (M1.d, 60 errors). Fingers of 0.3 um and less get a Metal1 extension on
  each column, away from the gate.
- On the 0.5 um latch NMOS the riser's Metal2 reached 0.075 um from the gate
  contact (M2.b, 90 errors). A riser is now anchored at least 0.385 um from
  the gate edge of its finger.
- Tail columns joined by a Metal1 strap (see below) keep only the
  generator's via pad on Metal2, which is below 0.144 um2 (M2.d). Each gets
  a 0.2 by 0.8 um pad.

Comparator that kept alternating at ss
--------------------------------------

On the first extraction of the new front end the decision bench at ss found
no decision within 1 ns at taps 8 and 15, while tap 1 decided in 330 ps. The
schematic array took 304.1 ps at every tap at ss (``signoff sim
signoff/array.toml decision --corner ss --samples 0 --schematic``).
Waveforms of slices 8 and 15 showed that the comparator decided against its
input with 7 to 10 mV at the preamp outputs, and that its decisions
alternated from one clock to the next whatever the input did. In the reset
phase DIP and DIN recharge through M3 and M4 as source followers, and the
side whose output fell last recharges behind the other, because its gate
starts from 0 V. With 12 to 14 fF of wire on DIP and DIN, DIP was still
12 mV below DIN at the next rising edge at ss, 125 C, and that favoured the
opposite decision more than the preamp output did.

Copies of the extracted netlist with the DIP and DIN capacitors scaled were
run through ``-D array_netlist=`` at ss. These are diagnostic decks, and no
row uses them. With the capacitors halved every tap decided (339.4 ps), and
with them removed every tap decided as well (348.3 ps). The drawing was
then changed in the steps of the table. Each decision figure is from
``signoff sim signoff/array.toml decision --corner C --samples 0`` on the
extracted array, and each wiring figure from ``make wiring``.

=========================================  ===========  ===========  =====  ===================  ===========
Layout                                     DIP, DIN     CMPP, CMPN   TAILC  ss, worst            ss_cold,
                                           (fF)         (fF)         (fF)                        worst
=========================================  ===========  ===========  =====  ===================  ===========
first drawing, ten 2 um fingers a side     13.9, 12.8   9.3, 8.9     20.3   taps 8, 15 none      tap 15 none
vias over 20% of the 2 um fingers          12.2, 11.2   9.3, 8.9     17.2   taps 8, 15 none      not run
contacts over 40% of the pair's fingers    10.1, 9.2    9.3, 8.9     13.2   not run              not run
tail columns strapped under the pair       8.9, 8.1     9.3, 8.9     11.6   taps 8, 15 none      not run
empty tracks beside DIP, DIN and TAILC     8.3, 8.2     9.3, 8.9     11.3   taps 8, 15 none      355.1 ps
contacts over 40% on M3 to M8              7.6, 7.5     8.3, 7.8     11.3   tap 15 none          352.5 ps
same on the clocked tail and dummies       7.6, 7.5     8.3, 7.8     10.5   tap 15 none          352.4 ps
same on the preamp pair                    7.6, 7.5     8.3, 7.8     10.5   tap 15 none          not run
four 5 um fingers a side (final)           6.7, 6.9     8.3, 7.8     10.1   337.3 ps             359.0 ps
=========================================  ===========  ===========  =====  ===================  ===========

The tail strap joins the tail columns of each half of the pair by Metal1
under the devices and leaves by one stub, so that the drain stubs no longer
run between tail stubs. Contacts over 40% of a finger shorten the Metal1 of
every column, which faced its neighbours over the whole finger. The last
step removes most drain stubs and the shared drain columns' junctions, and
is the only one that let tap 15 decide at ss.

At ss_cold the row is still missed by 9 ps, worst where T rises at tap 1
(359.0 ps, against 354.4 ps where it falls). The ten 2 um fingers were 6.6 ps
faster there but did not decide at ss, so the front end has no margin left
at either corner. The comparator's internal nodes carry no wire estimate in
the schematics, because ``spice/slice.spice`` loads only the preamp and
comparator outputs.

Wiring and converter on the final drawing
-----------------------------------------

The table gives the wire capacitance of each slice net in Magic's
extraction (``make wiring``), against the layout before the front end was
resized. The slice's lumped loads in ``spice/slice.spice`` can be set from
the first two rows. DIP, DIN and TAILC are inside the comparator cell and
carry no estimate in the schematics. The latch nodes Q and QB carry 8.1 and
8.3 fF.

==========================  ==============  ==============
Net                         before (fF)     final (fF)
==========================  ==============  ==============
OUTP, OUTN                  11.9, 11.9      11.3, 11.5
CMPP, CMPN                  9.0, 8.5        8.3, 7.8
DIP, DIN                    7.8, 7.8        6.7, 6.9
TAILC                       15.9            10.1
VIN (whole array)           155             144
CLKA (whole array)          186             171
==========================  ==============  ==============

On the extracted array the decision bench takes 337.3 ps at ss and
359.0 ps at ss_cold, and the schematic array 304.1 ps and 322.9 ps
(``--schematic``). The converter bench was run on the extraction with
``signoff sim signoff/rollcheck.toml converter --corner C --samples 0``.
Each run had 7 kept codes and no test-mode mismatch.

==================  ==========  ==========
Figure              tt          ss_cold
==================  ==========  ==========
enob                3.84        3.71
tone_gain           0.971       0.992
max_code_error      1           1
aperture_ps         -36.3       31.5
tap_ripple_mv       1.77        1.17
capture_margin_ps   162.8       -16.3
CPU seconds         599         1196
==================  ==========  ==========

Both runs shared the machine with each other and with other jobs. The
capture margin at ss_cold is negative: at least one thermometer output
changed inside the 190 ps setup or 100 ps hold window of its capture edge.
Decisions closer to a threshold than the decision bench's 5 mV take longer
than its 359.0 ps, so the slow comparator costs this row as well.

The power bench on the same extraction
(``signoff sim signoff/rollcheck.toml power --corner tt --samples 0``, 597
CPU seconds) gave 13.79 mW, within the 14 mW row, against 14.16 mW on the
layout before. The slices took 6.36 mW, the clock buffer 4.60 mW (an upper
estimate), the encoder 2.44 mW, the ladder 0.38 mW and the bias 0.02 mW.

Clock bench on the extracted array
----------------------------------

The clock bench times CLKA at every slice, but in a capacitance-only
extraction the whole spine is one net, and with the array listed as a cell
signoff replaces the bench's array by that extraction. The bench therefore
drives ``spice/array_spine.spice``, a copy of the array that keeps the drawn
spine as resistors and spreads the extracted CLKA wiring over the slices. With
the first drawn spine (1 um trunk, 0.4 um Metal3 feed) it gave a skew of 4.70
ps and an edge of 48.9 ps at tt, against 0.55 ps and 26.9 ps with the former
estimate of a 2 um Metal3 spine and about 28 fF of wiring. The resistors and
the wiring in that copy are typed in from the drawing and from
``make wiring``, so they must be renewed by hand when the spine changes.

Clock buffer duty cycle at ss
-----------------------------

With the clock buffer between the bench clock and the array, CLKA stayed
high for 624 ps and low for 376 ps at ss, 125 C (schematic array, no wire
loads). The comparators could not reset in the short low phase, so every
slice decided the same way at every edge. The decision bench therefore
drives the spine directly through 50 ohm with a 50% duty cycle. The clock
bench now prints CLKA's shortest high and low times over the slices, and the
rows ``clka_high`` and ``clka_low`` hold each of them to at least 450 ps at
every corner (see the clock buffer power below).

Faster preamp recovery tried and not kept
-----------------------------------------

A resized front end was simulated to meet the ``recovery`` row and was not
kept, because it lost rows that the present front end meets. Its preamp load
was two thirds of the bias resistor unit (one unit beside two in series), its
tail 46 to 54 units of 2u/1u or 1u/0.5u, its comparator input pair 10 or
11 um wide with a 16 um clocked tail and 0.2 um latch NMOS, and its clock
buffer's CLKA stages about three quarters of their present width. The
recovery bench gave 102, 105, 112 and 84 ps at tt, ss, ss_cold and ff (at
most 115), so the preamp behaved as its static curve followed by its loaded
pole, and the pole had been the cause of the slow recovery. The table gives
the converter bench on the schematic
(``signoff sim signoff/rollcheck.toml converter --corner C --samples 0``).

============================================ ============= ============= ============= =============
Front end                                    tt            ss            ss_cold       ff
============================================ ============= ============= ============= =============
present, tone gain (ENOB)                    0.959 (3.67)  0.853 (3.61)  0.790 (3.24)  0.945 (3.76)
54 units of 2u/1u, 11 um pair                0.990 (3.77)  0.849 (3.70)  0.847 (3.47)  0.975 (3.86)
54 units of 1u/0.5u                          0.990 (3.77)  0.844 (3.53)  0.839 (3.34)  not run
46 units of 1u/0.5u, 10 um pair              not run       not run       0.813 (3.05)  0.975 (3.88)
============================================ ============= ============= ============= =============

The first of these drew 14.32 mW at tt, over the 14 mW row. The last drew
13.47 mW, but its capture margin fell to -59 ps at ss and -145 ps at ss_cold,
its preamp gain to 2.83 at ss_cold, and its ENOB at ss_cold below the present
one. With the recovery row met, the tone was still compressed at 1.08 V, so
the recovery is not the whole cause. A 48-clock copy of the converter deck
at ss with the nodes of slices 1 and 15 saved showed the rest. At each rising
edge of CLKA the fifteen comparators pull their preamp outputs down by about
95 mV in common mode, and the preamp pairs couple this onto VIN, which only
the 50 ohm source damps. VIN drops by 7 to 23 mV within 30 ps of the edge
while the taps, held by their cmim, barely move. The slow comparator is still
integrating when this reaches its input, and 9 of the 17 decisions within
20 mV of taps 1 and 15 came out wrong.

Three further attempts in that deck did not remove it: 1 um reset PMOS on
DIP and DIN (11 of 17 right, the same VIN drop), a PMOS shorting DIP to DIN
while CLK is low (8 of 17), an 8 um comparator pair (mean drop 11 mV instead
of 15 mV, 8 of 17) and a 24u/0.4u preamp pair (7 of 17). The fix must keep
the comparator's common-mode kick away from VIN, for example with a preamp
whose outputs have a low common-mode impedance, or with a faster latch at
1.08 V. The rows ``recovery``, ``tone_gain``, ``enob`` and
``function_corners`` stayed open on that front end.

Buffered StrongARM outputs tried and not kept
---------------------------------------------

To keep the drawn wire off the regenerating nodes, a variant of the
comparator drove its cross-coupled nodes into a pair of inverters, which
carried the line to a NOR latch, with a PMOS equalizing the nodes while CLK
is low, 0.15 um reset PMOS on DIP and DIN and a 2.2 um cmim from CLK to each
input to return the charge that the pair draws as the tail turns on. On the
schematic with the drawn loads of its layout (30 fF on the preamp outputs,
20 fF on the comparator outputs) it gave a tone gain of 0.849 at ss and 0.808
at ss_cold, a capture margin of -11 and -230 ps, and a decision time of
380.6 ps at ss_cold (at most 350). Its extracted array still made no rising
decision within 1 ns at ss (array decision bench). It was dropped, and the
comparator drives the NAND SR latch directly again.

The same session ran the converter bench at ss_cold on the schematic
(``signoff sim signoff/rollcheck.toml converter --corner ss_cold --samples 0``)
in copies of the project with one change each, to find where the tone is
lost. The buffered variant is the base of the first three rows.

=====================================================  =========  =====  ==============
Change                                                 tone gain  ENOB   capture margin
=====================================================  =========  =====  ==============
none (buffered variant, drawn loads)                   0.808      3.40   -230 ps
tone source of 1 mohm instead of 50 ohm                0.817      3.41   -22 ps
ideal CLKA with 50% duty instead of the clock buffer   0.804      3.27   30 ps
buffered variant with 3 fF and 1 fF loads              0.861      3.49   -257 ps
direct comparator, 3 fF and 1 fF loads                 0.928      3.37   -93 ps
direct comparator, 10 fF and 5 fF loads                0.898      3.69   -108 ps
direct comparator, 10 fF and 3 fF loads                0.913      3.50   -92 ps
direct comparator, 20 fF and 20 fF loads               0.580      2.07   -183 ps
direct comparator, 17 fF and 11 fF loads               0.796      3.48   -82 ps
direct comparator on its extracted array               0.882      3.40   -14 ps
=====================================================  =========  =====  ==============

An ideal source and an ideal clock gained almost nothing, so neither the
kick that reaches VIN through the 50 ohm source nor the clock's duty cycle
is the main loss. The load on the comparator outputs sets most of it.
The lumped loads of the drawn wiring (17 and 11 fF) read lower than the
extracted array itself, because part of each net's capacitance couples to
nets that move with it.

Front end too slow for the drawn wiring
---------------------------------------

With the wiring of the drawn array in the slice (17 fF on each preamp output
and 11 fF on each comparator output), the front end above lost its decision
time and compressed the tone further. The figures below are from the
schematic, made with ``signoff sim signoff/rollcheck.toml BENCH --corner C
--samples 0``.

========================== ============= =============
Figure                     ss            ss_cold
========================== ============= =============
decision time              458 ps        not run
recovery                   197 ps        264 ps
preamp gain                3.63          3.89
preamp bandwidth           1.37 GHz      1.22 GHz
========================== ============= =============

The causes were found with copies of the recovery, decision and preamp decks
outside the project tree, with internal nodes saved.

* The preamp's own pole. With the comparator's clock held low the recovery at
  ss_cold was still 229 ps, and once VIN had levelled off the output settled
  with a time constant of about 120 ps. Removing the 17 fF raised the
  bandwidth from 1.22 to 1.99 GHz, so the load was about 2.9 kohm (with the
  bleed's output conductance) on about 44 fF. A 120 ps pole alone passes
  0.94 of the tone, and at the tone's peak VIN stays above tap 15 for only
  about 250 ps.
* A slow latch at 1.08 V and -40 C. In the first decks with the halved load,
  both comparator outputs fell together to about 0.6 V within 80 ps of the
  edge, where the 0.13 um latch NMOS (threshold 0.51 V) and PMOS barely
  conduct. Their difference then grew by only 1.3 to 1.6 times every 50 ps.
  Each output also carried 12 um of SR latch gate besides its wire.
* The preamp gain can't be traded for bandwidth at no cost. The pair gives
  1.5 mS at 65 uA a side at ss_cold, and on about 44 fF that is a
  gain-bandwidth product near 5.4 GHz. Gain 4 at 3 GHz needs 12 GHz, which
  takes more tail current or much less wire.

The preamp load was halved and the comparator and latch resized as below.
The bleed was doubled so that the off side of the preamp rests on AVDD at
full switch, which leaves the on side less swing to recover. The 0.18 um
latch NMOS has a threshold 45 mV lower than the 0.13 um device and carries
1.9 times the current at 0.6 V. A wider comparator input pair starts
regeneration from a larger imbalance. The comparator's clocked tail and the
SR latch's input devices were made smaller to keep the slice's supply power
and the clock load down.

=============== ===================================== =====================================
Device          Before                                After
=============== ===================================== =====================================
preamp R1, R2   one rppd unit each (0.5u/6.7u)        same, with R3 and R4 in parallel
preamp MB1, MB2 2u/0.5u, 4 fingers (8 units)          4u/0.5u, 8 fingers (16 units)
preamp MBD      0.5u/0.5u                             0.25u/0.5u
preamp MBN      2u/1u, 2 fingers (two units)          1u/1u (one unit)
comparator M1,2 12u/0.13u, 6 fingers                  20u/0.13u, 10 fingers
comparator M3,4 4u/0.13u                              6u/0.18u, 2 fingers
comparator M5,6 2u/0.13u                              3u/0.13u
comparator M7,8 2u/0.13u                              3u/0.13u
comparator MT   24u/0.13u, 6 fingers                  8u/0.13u, 2 fingers
latch MP1, MP3  4u                                    2.5u
latch MP2, MP4  0.5u                                  0.3u
latch MN1 to 4  1u                                    0.5u
latch MP5, MP7  3u                                    1.5u
latch MP6, MP8  2u                                    0.5u
latch MN5 to 8  4u                                    3u
=============== ===================================== =====================================

The resized front end gives the figures below on the schematic with the
drawn loads. The power and offset figures are from the same command
without ``--samples 0`` (30 mismatch samples for the offset).

============================ ======== ======== ======== ========
Figure                       tt       ss       ss_cold  ff
============================ ======== ======== ======== ========
tone gain                    0.973    0.965    0.984    0.965
ENOB (bit)                   3.84     3.72     3.78     3.82
max code error (LSB)         1        1        1        1
tap ripple (mV)              1.65     1.35     1.07     2.09
capture margin (ps)          127      69.7     17.1     233
decision time (ps)                    334      344
recovery (ps)                137      143      149      132
preamp gain                  1.91     1.83     1.85     2.01
preamp bandwidth (GHz)       2.55     2.28     2.19     2.84
pair saturation (mV)         339      158      351      481
input load (pF)              0.76     0.79     0.68     0.75
============================ ======== ======== ======== ========

The offset sigma of 30 samples lies between 2.84 and 3.06 mV at tap 1,
3.29 and 3.41 mV at tap 8, and 3.21 and 3.42 mV at tap 15 over the four
corners. At ff, 125 C and 1.08 V the pair at tap 15 keeps 57 mV of
saturation and the input load is 0.98 pF. Power at tt is 13.51 mW in all
(power bench), with the slices at 6.22 mW and the clock buffer at 4.47 mW,
against 13.65 mW, 5.89 mW and 4.97 mW in the README run, whose slices
carried 3 fF and 1 fF of wire. The clock bench still meets its rows, with
CLKD 746 ps after CLKA at ss_cold and 623 ps at ff, and the ramp bench at tt
finds no missing code.

Front end rows still missed
---------------------------

Four rows of the front end are still missed with the drawn loads. The
attempts below were made with the copies of the benches described above,
except where a row names the project's bench.

The preamp gain (at least 4) and bandwidth (at least 3 GHz) rows miss
together, because of the gain-bandwidth product above. Figures are at
ss_cold.

========================================================= ====== =========
Preamp                                                    Gain   Bandwidth
========================================================= ====== =========
one load unit, 12 um comparator pair (preamp bench)       3.89   1.22 GHz
load unit of 4.5 um length, 12 um comparator pair         2.82   1.68 GHz
two load units, 12 um comparator pair                     2.18   2.18 GHz
two load units, 6 um comparator pair                      2.18   2.39 GHz
two load units, preamp pair halved to 16 um               1.74   2.61 GHz
final, two load units, doubled bleed (preamp bench)       1.85   2.19 GHz
========================================================= ====== =========

The recovery row (at most 115 ps) is set by the same pole. The lightest
load tried missed the decision row by far.

=========================================================== ========== ==========
Front end                                                   ss         ss_cold
=========================================================== ========== ==========
before, with the drawn loads (recovery bench)               197 ps     264 ps
two load units, 12 um comparator pair                       136 ps     140 ps
two load units, 6 um comparator pair (decision 446, 525 ps) 116 ps     118 ps
final (recovery bench)                                      143 ps     149 ps
=========================================================== ========== ==========

The tap ripple row (at most 2 mV) misses at ff. The comparators' kick
reaches tap 8 through the preamp pairs, and a wider comparator pair kicks
harder. The ripple below was taken from a copy of the converter deck
without the encoder, except where a row names the converter bench.

===================================================================== =======
Front end                                                             ff
===================================================================== =======
before, 3 fF and 1 fF loads (converter bench, README run)             2.66 mV
two load units, 12 um comparator pair (decision 415 ps at ss_cold)    1.96 mV
two load units, 16 um comparator pair                                 2.10 mV
two load units, 20 um pair, 8-unit bleed (converter bench)            2.27 mV
final (converter bench)                                               2.09 mV
===================================================================== =======

``function_corners`` stay open on the present front end.

Clock buffer power over its budget
----------------------------------

The clock buffer drew 3.56 mA at tt in the clock bench (4.3 mW, against the
0.8 mW budget), and the power bench put the converter at 13.92 mW, against
the design target of 12 mW. Its second and third stages (80/50 and 100/170 um,
P/N) carried more gate than the final stage needed. The chain is now 50/10,
62/45, 86/120 and 300/48 um, and the CLKD delay pair is 0.29 um long instead
of 0.28 um. Stages 2 to 4 favour the CLKA rise, and the fall is kept in step
by the strong MP1, MN2 and MP3, so that CLKA stays high for 508 to 520 ps.

Three limits set these sizes, and they leave little to save:

* The 40 ps edge row binds at ss. It needs a final PMOS of about 300 um
  behind a sharp STAGE3 fall.
* The CLKA rise must come no later after CLK than before. CLKD follows
  STAGE1, so a later CLKA rise takes CLKD lag away from the capture margin,
  and more CLKD delay would push CLKD past the next CLK edge (see below).
* CLKA's high and low times must each stay at least 450 ps, so the falling
  path can't be left weak.

The figures below are from the schematic. The clock rows come from
``signoff sim signoff/rollcheck.toml clock --corner C --samples 0``. The
current of each stage at tt, the CLKA rise after CLK and, before the resize,
the CLKD rise after CLK come from a copy of that deck in which each stage had
its own 0 V source in its supply.

================================ ============= ============= ============= =============
Figure, before and after         tt            ss            ss_cold       ff
================================ ============= ============= ============= =============
Buffer supply current, uA        3563, 3204    3132, 2824    3167, 2854    4025, 3605
Edge at the slices, ps           24.0, 26.0    35.3, 38.1    30.5, 33.1    16.8, 18.2
Skew at the slices, ps           0.52, 0.52    0.70, 0.70    0.38, 0.38    0.40, 0.40
CLKA high, ps                    516, 514      523, 520      522, 519      510, 508
CLKA low, ps                     484, 486      477, 480      478, 481      490, 492
CLKA rise after CLK, ps          122, 120      186, 182      183, 180      86, 84
CLKD rise after CLKA, ps         685, 688      792, 796      743, 744      621, 623
CLKD rise after CLK, ps          807, 807      978, 977      926, 924      707, 707
================================ ============= ============= ============= =============

================================ ============= =============
Supply current at tt, uA         before        after
================================ ============= =============
Stage 1 (drives STAGE1)          331           290
Stage 2                          668           521
Stage 3 (drives the MP4 gate)    1015          879
Stage 4 (drives CLKA)            1142          1107
CLKD path                        406           407
================================ ============= =============

The power bench at tt
(``signoff sim signoff/rollcheck.toml power --corner tt --samples 0``) gives
13.49 mW in all, against 13.92 mW before. The slices take 6.36 mW, the clock
buffer 4.37 mW as an upper estimate, the encoder 2.36 mW, the ladder 0.38 mW
and the bias 0.02 mW. The design target of 12 mW is still missed by 1.49 mW.

The rest can't come from the buffer while these limits hold. Stages 3 and 4
draw 1.99 mA of the 3.2 mA at tt, to charge CLKA's load of about 0.6 pF (the
15 clocked tails, the neutralizing capacitors and the spine) and the gate of
MP4. In the copy of the clock bench deck at ss, MP4 20% wider made the edge
1.9 ps faster for 155 uA more, and a 250 um MP4 driven by a 250 um MN3
still took 39.2 ps. With MP4 at 268 um behind a 126 um MN3 the edge took
40.5 ps. A lighter clock load in the comparator is the remaining lever,
because every 10% off the CLKA load also lets MP4 and MN3 shrink.

The converter bench was run again at tt and at ss_cold, the corner with the
least capture margin, with each buffer
(``signoff sim signoff/rollcheck.toml converter --corner C --samples 0``,
schematic). The other corners have not been run with the resized buffer.

================== ============ ============ ============ ============
Figure             tt, before   tt, after    ss_cold,     ss_cold,
                                             before       after
================== ============ ============ ============ ============
enob               3.563        3.541        3.398        3.322
max_code_error     2            2            2            2
aperture_ps        -102.2       -102.5       -100.4       -100.8
tone_gain          0.848        0.844        0.808        0.806
test_mismatches    0 (7 kept)   0 (7 kept)   0 (7 kept)   0 (7 kept)
tap_ripple_mv      1.875        1.868        1.408        1.404
capture_margin_ps  166.9        170.1        -229.6       -39.8
================== ============ ============ ============ ============

The ``capture_margin`` row is missed at ss_cold with either buffer on the
present front end. CLKD's lag after CLKA moved by 1 ps, so the change of
the margin comes from the slow decision that sets it, which moves by tens of
picoseconds from one tone period to the next. The ENOB fell by 0.02 bit at
tt and 0.08 bit at ss_cold. One run at each corner can't show whether the
slower CLKA edge (26.0 against 24.0 ps at tt, 33.1 against 30.5 ps at
ss_cold) or the spread between runs causes this.

CLKD past the next clock edge
-----------------------------

The first resized chain (50/4, 50/30, 46/100 and 320/45 um) drew 3.01 mA at
tt and gave 13.19 mW on the power bench, and it met every clock row at the
four corners. Its weak MN1 evened the duty cycle, but it delayed the CLKA
rise at ss from 186 to 258 ps after CLK. To keep CLKD as far after CLKA as
before, two inverters with 0.2 um pairs were added to the CLKD path, which
put the CLKD rise 1.08 ns after CLK at ss and 1.02 ns at ss_cold, past the
next CLK edge. Longer pairs of 0.45 um had not served, because the path then
drew 21% less current at ss, which suggests that its inner nodes no longer
swung fully within the half period (see CLKD stuck at ss).

The converter bench
(``signoff sim signoff/rollcheck.toml converter --corner ss_cold --samples 0``)
then matched every sample with the DCLK edge of the sample before, and
printed an aperture of -1005 ps and a capture margin of -1098 ps. At ss and
ss_cold DOUT would come one clock later after its CLK edge than at tt and
ff. The kept chain therefore keeps the CLKA rise no later after CLK than
before, at the cost of 0.2 mA at tt. The clock bench now prints the CLKD
rise after the CLK pin (``clkd_after_clk_ps``), which was 0.98 ns at ss
before the resize and still is.

Power bench tolerances
----------------------

The power bench runs with ``reltol=1e-3`` and steps of up to 20 ps, against
the sign-off's ``reltol=1e-4`` and the 5 ps step, to shorten the run. To
check that the looser settings don't move the figures, the deck that
``signoff sim signoff/rollcheck.toml power --corner tt --samples 0`` wrote
was run again in ngspice with ``.option reltol=1e-4`` and
``.tran 5p {40*period} 0 5p``, on the clock buffer before and after its
resize. CPU seconds are from ``/usr/bin/time`` while other jobs shared the
machine. All figures are from the schematic at tt.

============================== ============ ============ ============ ============
Figure                         before,      before,      after,       after,
                               1e-3, 20 ps  1e-4, 5 ps   1e-3, 20 ps  1e-4, 5 ps
============================== ============ ============ ============ ============
power_mw                       13.924       13.896       13.493       13.455
encoder_mw                     2.363        2.332        2.364        2.328
slices_mw                      6.317        6.312        6.360        6.360
clock_mw (upper estimate)      4.849        4.857        4.375        4.372
CPU seconds                    451          1007         410          1033
============================== ============ ============ ============ ============

The looser settings read 0.03 to 0.04 mW high, nearly all of it in the
encoder, and take less than half the CPU time. The difference is far
smaller than the gap to the design target and errs on the safe side of the
14 mW row, so the deck keeps ``reltol=1e-3`` and the 20 ps step.

Clock buffer trimmed for the drawn spine
----------------------------------------

The buffer sized for the former spine estimate (about 28 fF of wiring) gave
a 51.3 ps edge at ss once the clock bench drove the drawn spine of
``spice/array_spine.spice`` with its 186 fF of CLKA wiring. Two changes
closed the row. The chain of the previous section (50/10, 62/45, 86/120 and
300/48 um, P/N) has stronger late stages, and the resized comparator puts
less gate on CLKA (an 8 um clocked tail and two 3 um reset PMOS in each
slice). Together they gave a 38.3 ps edge at ss with room left to trim.

The chain is now 45/9, 52/38, 76/120 and 290/36 um, and the CLKD path is
unchanged. A smaller MN4 puts less gate on STAGE3, which sharpens the STAGE3
fall, so MP4 could shrink by 10 um while the edge stays under 39 ps at ss.
The CLKA rise and the CLKD rise each moved by less than 2 ps against the
CLK pin. CLKA's low time at ss (466 ps against 450 ps) now limits how far
MN4 and the falling path can be cut.

The clock rows come from
``signoff sim signoff/rollcheck.toml clock --corner C --samples 0``. The
extraction could not be built (see below), so signoff fell back to the
schematics, which does not change this bench because it includes
``spice/array_spine.spice`` itself. The stage currents come from a copy of
that deck with each stage on its own 0 V source in its PMOS supply. That
copy gives the same figures as the sign-off deck.

================================ ============= ============= ============= =============
Figure, before and after         tt            ss            ss_cold       ff
================================ ============= ============= ============= =============
Buffer supply current, uA        3083, 2936    2718, 2589    2743, 2613    3480, 3309
Edge at the slices, ps           26.3, 26.7    38.3, 38.8    31.7, 32.2    18.8, 19.0
Skew at the slices, ps           1.73, 1.74    2.31, 2.31    1.27, 1.27    1.34, 1.34
CLKA high, ps                    512, 523      517, 534      516, 532      507, 515
CLKA low, ps                     488, 477      483, 466      484, 468      493, 485
CLKD rise after CLKA, ps         687, 685      796, 793      744, 741      623, 622
CLKD rise after CLK, ps          807, 806      978, 976      924, 922      708, 707
================================ ============= ============= ============= =============

================================ ============= =============
Supply current at tt, uA         before        after
================================ ============= =============
Stage 1 (drives STAGE1)          290           251
Stage 2                          521           485
Stage 3 (drives the MP4 gate)    879           826
Stage 4 (drives CLKA)            987           967
CLKD path                        407           407
================================ ============= =============

Stages 3 and 4 still take 1.79 mA of the 2.94 mA at tt, and the CLKD path
0.41 mA, most of it for the 226 fF of encoder clock pins. In the copy of the
deck at ss, the trial chains ran from a 38.6 ps edge at 2.62 mA to a 39.5 ps
edge at 2.53 mA, so the 40 ps row leaves about 0.1 mA more to take from the
chain. Larger savings must come from the clock load itself.

The power bench at tt on the schematic array
(``signoff sim signoff/rollcheck.toml power --corner tt --samples 0 --schematic``)
gives 12.56 mW in all: slices 5.98 mW, clock buffer 3.75 mW as an upper
estimate, encoder 2.44 mW, ladder 0.38 mW and bias 0.02 mW. The schematic
array has no spine wiring, so the buffer's 2.94 mA on the drawn spine in the
clock bench (3.52 mW at 1.2 V) is the better figure for the buffer. The run
took 589 CPU seconds while other jobs shared the machine. The deck that this
run wrote, with the former chain put back and run in ngspice, gave 12.75 mW
with the clock buffer at 3.95 mW, so the trim saves 0.19 mW at tt.

The converter at ss_cold
(``signoff sim signoff/rollcheck.toml converter --corner ss_cold --samples 0 --schematic``)
met every row with either buffer.

================== ============ ============
Figure             before       after
================== ============ ============
enob               3.858        3.818
max_code_error     1            1
aperture_ps        60.5         60.9
tone_gain          0.998        1.000
tap_ripple_mv      1.204        1.202
capture_margin_ps  33.7         4.9
================== ============ ============

The capture margin is set by setup in both runs, by a T1 change 700 ps
after CLK before and a T11 change 727 ps after CLK after the trim. CLKD's
median rise after CLK moved from 923.9 to 922.2 ps, so the fall of the
margin comes from the one slow decision near its threshold, as in the runs
of the previous section, and not from the clock. Hold keeps more than 600 ps
in both runs. If CLKD must move later, the bound is the next CLK edge at
ss, where CLKD rises 976 ps after CLK, which leaves about 24 ps. The
``capture_late`` row at ff would allow 278 ps more (622 against 900 ps).

With the trimmed chain the converter was run at the other corners as well
(same command with ``--corner tt``, ``ss`` and ``ff``).

================== ============ ============ ============
Figure             tt           ss           ff
================== ============ ============ ============
enob               3.942        3.755        3.842
max_code_error     1            1            1
aperture_ps        -4.0         61.0         -37.9
tone_gain          0.986        1.000        0.963
tap_ripple_mv      1.846        1.484        2.390
capture_margin_ps  173.5        230.3        256.8
================== ============ ============ ============

Every row was met except ``tap_ripple`` at ff, which is an open item of
the front end.

Extraction stopped by LVS
-------------------------

``make build`` stops at ``make extraction``, because the drawn array still has
the former preamp sizes, and ``signoff extract`` refuses the layout (for
example ``xpre1/XR1`` is rppd W=1 in the schematic and W=0.5 in the layout).
The figures above are therefore from the schematic array. The extraction
is renewed when the array is redrawn for the new front end.

Encoder clock gated in normal mode
----------------------------------

The power bench put the encoder at 2.44 mW on DVDD at tt, against the plan's
2.0 mW. Each of its 75 flops took every CLKD edge, although in normal mode
the 17 flops of the decimation ring rest at their idle value and TOUT[3:0]
and TSTB hold. These 22 flops are now clocked through the kit's integrated
clock gate ``sg13g2_lgcp_1``, whose latch is transparent while CLKD is low.
Its enable is ``test_mode`` OR ``test_mode`` delayed by one clock, so the
gate opens for the first edge in test mode and stays open for the edge after
test mode ends, on which the ring reloads its idle value as before. The
delay costs one flop.

For Icarus and d_cosim the gate is a latch and an AND in the RTL, and under
``SYNTHESIS`` it is an instance of ``sg13g2_lgcp_1``. The Liberty marks that
cell ``dont_use``, so the synthesis script reads the Liberty as black boxes
before the RTL. A plain latch would have been mapped by ``dfflibmap`` onto
``sg13g2_dlhq_1`` behind an inverter with a separate ``sg13g2_and2_1``, which
no timer treats as a clock gate. The cell netlist writer ends its count of
gate levels at the clock gate as it does at a flop, because the gate latches
its enable. Without that, the path from ``test_mode`` through its fanout
buffer, the OR, the gate and a buffer of the gated clock counted four levels.

The encoder bench (``make rtl-test``) passes its 29,186 checks unchanged.
With the enable reduced to ``test_mode`` alone it fails 139 checks, because
the ring then keeps its last position after test mode.

================================= ============ ============
Synthesis (``make synth``)        before       after
================================= ============ ============
Cells from Yosys                  149          153
``sg13g2_dfrbpq_1``               75           76
``sg13g2_lgcp_1``                 0            1
Area, um2                         4367         4463
Instances in the cell netlist     159          165
Fanout buffers                    9            11
================================= ============ ============

The power figures come from
``signoff sim signoff/rollcheck.toml power --corner tt --samples 0`` on the
extracted array with the encoder as kit cells. The figures before are the
ones recorded in the pending list for the previous commit, and that run was
not repeated. The run after took 613 CPU seconds while other jobs shared the
machine.

================================= ============ ============
Power at tt, mW                   before       after
================================= ============ ============
Slices                            6.43         6.43
Clock buffer (upper estimate)     3.91         3.81
Encoder (DVDD)                    2.44         2.04
Ladder                            0.38         0.38
Bias                              0.02         0.02
Total                             13.17        12.67
================================= ============ ============

The clock buffer's share falls by 0.10 mW, because CLKD now drives 54 flop
clocks and the gate instead of 75 flop clocks. The run above still loaded
CLKD with the 75 flop clocks. The d_cosim wrapper now loads CLKD with 158 fF
(54 flop clocks, the gate and the DCLK buffer, typical Liberty), and the
clock bench with 173 fF including the route, down from 211 and 226 fF. The
lighter load moves CLKD earlier, which takes time from the capture margin at
ss and ss_cold. The figures after that change are in the last CI run
(README).

The gated clock reaches its flops through the gate and one of two
``sg13g2_buf_4`` fanout buffers. The cell netlist was timed once in OpenSTA,
from a script that is not kept in the project, with the kit's Liberty at slow (1.08 V, 125 C), typical and fast (1.32 V, -40 C)
corners, with propagated clocks, 50 ps slews at the inputs, no wire load and
no derate. The worst hold path into the gated flops runs from ``test_mode``
through an AND into a ring flop. The ``tout`` path from the one-hot flops
gains the gate's delay, and its setup at slow, 72 ps short with every flop
on CLKD, is now met.

================================= ============ ============ ============
Gated flops, ns                   slow         typical      fast
================================= ============ ============ ============
Gated clock after CLKD            0.337        0.222        0.154
Worst setup slack                 0.146        0.456        0.651
Worst hold slack                  0.205        0.131        0.087
Gate enable setup slack           0.305        0.555        0.698
Gate enable hold slack            0.417        0.267        0.182
TOUT and TSTB after CLKD, before  0.371        0.244        0.165
TOUT and TSTB after CLKD, after   0.724        0.467        0.314
================================= ============ ============ ============

TOUT and TSTB therefore change up to 0.35 ns later than before, which a
tester that strobes TOUT on a TSTB edge does not see. DOUT is unchanged.

The converter bench at tt
(``signoff sim signoff/rollcheck.toml converter --corner tt --samples 0``,
extracted array, encoder RTL in d_cosim) gives ENOB 3.844, tone gain 0.971,
no test-mode mismatch in 7 kept codes, a code error of at most 1 LSB and a
capture margin of 212.1 ps, as before the change. It took 618 CPU seconds.
The gated cell netlist has not been simulated in test mode, so the gate's
behaviour there rests on the RTL bench and the timing above.

Comparator memory of the last decision
--------------------------------------

The array decision row at ss_cold is still missed (359.0 ps), so the
comparator was resized in copies of the extracted netlist. Each copy was run
through the deck of ``signoff sim signoff/array.toml decision --corner C
--samples 0`` with ngspice directly, because the sign-off refuses an
extraction whose sizes differ from the schematic. These are diagnostic decks
with the drawn wiring and the new sizes, and no row uses them. "None" means
that some tap made no decision within 1 ns.

===================================================  ==========  ==========
Change to the extracted comparator                   ss, worst   ss_cold,
                                                                 worst
===================================================  ==========  ==========
none                                                 337.3 ps    359.0 ps
output reset PMOS 4.5 um (M7, M8)                    not run     392.0 ps
output reset PMOS 1.5 um                             not run     none
latch PMOS MP1, MP3 1.5 um                           not run     391.9 ps
cross PMOS 2 um (M5, M6)                             not run     368.2 ps
cross NMOS 4 um (M3, M4)                             not run     410.1 ps
cross NMOS 8 um                                      none        341.0 ps
cross NMOS 6 um at 0.13 um length                    342.4 ps    415.2 ps
clocked tail 12 um                                   not run     350.1 ps
clocked tail 16 um                                   not run     348.5 ps
cross NMOS 8 um and tail 12 um                       not run     none
1 um PMOS equalizing DIP and DIN                     346.2 ps    357.2 ps
equalizer and cross NMOS 8 um                        340.0 ps    339.7 ps
same, equalizer gate tied to AVDD                    none        not run
same, 3.3 and 3.6 fF more on DIP and DIN             none        not run
equalizer, cross NMOS 10 um                          346.5 ps    none
0.5 um PMOS resetting DIP and DIN to AVDD            364.4 ps    401.8 ps
same with cross NMOS 8 um and tail 12 um             339.1 ps    384.3 ps
===================================================  ==========  ==========

The equalizer with the 8 um cross NMOS was then drawn (a flipped PMOS beside
the output reset, with DIP and DIN taken to it through channel C). LVS
matched and DRC was clean, but the route added 3.3 fF to DIP and 3.7 fF to
DIN (``make wiring``), and the extracted array made no decision at tap 15
at ss and at taps 8 and 15 at ss_cold. The drawing was not kept.

Waveforms of slice 15 at ss show the cause. At the end of the reset phase
DIP and DIN stand about 22 mV apart, because each recharges through its
cross NMOS as a source follower, and the output that fell in the last
decision turns its NMOS on late. The lower node starts ahead, so the
comparator leans towards the opposite of its last decision by more than the
5 mV input gives at the preamp output (1.3 to 1.5 mV in the failing runs).
The 1 um equalizer leaves the 22 mV nearly unchanged, because its gate
overdrive at 0.62 V is small at ss. The decision bench steps its input
every clock, so this lean helps it whenever the comparator is in step with
the input, and the same circuit fails when it locks a clock out of step.
With DIP and DIN reset to AVDD, which removes the lean, the rising
decisions at ss_cold take 384 to 408 ps. The row therefore needs a
comparator whose regeneration starts faster from a balanced state, for
example a double-tail latch with its own reset of the integrating nodes, and
stays listed until then.

Encoder place and route
-----------------------

The encoder goes through the kit's stock OpenROAD flow from its RTL. You
run it with ``make flow``, which places and routes the block in
``build/flow`` and writes the routed cells in the kit's pin order to
``build/flow/encoder_cells.spice`` for the power testbench. The flow
testbench runs the same script (``flow/run.sh``) in its own folder and
prints the figures below. The clock ``clk`` (CLKD) has a 1 ns period, and
both Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), are
timed with a 5% derate on cells and wires, early and late.

The thermometer inputs are constrained by the window in which the converter
testbench saw them change, counted from the CLKD edge at the encoder's pin.
The recorded waveforms on the extracted array put every change between 447
and 599 ps after the previous CLKD edge at tt and between 456 and 846 ps at
ss_cold. The capture margins at ss (75 ps) and ff (212 ps) bound the latest
change at ss to 735 ps and the earliest at ff to 312 ps. The SDC therefore
gives the inputs 0.846 ns late and 0.312 ns early at both corners, and the
timer adds the tree's latency on the capture side. RST_N and TEST pass
through two flops each and have no timed path from outside. TOUT and TSTB
get 8 cycles, because a tester reads TOUT on a TSTB edge.

Clock tree in the capture window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run with the stock clock tree settings failed timing with no
routing violation. Hold on the thermometer inputs was 247 ps short at slow,
and TOUT was 243 ps late at slow. The tree builder had balanced the
ungated flops against the test-clock gate's branch by putting three delay
buffers and a split buffer ahead of them, so the capture flops saw CLKD
0.72 ns after the pin at slow. That edge lies inside the thermometer's
change window (456 to 846 ps at ss_cold), so the capture flops would take a
code in mid-change. The window leaves room for a latency between 36 and
212 ps if every corner is held to the converter's 190 ps setup and 100 ps
hold, with 356 ps as the bound at ss_cold alone.

The fix builds the tree without latency balancing (``-no_insertion_delay``
and ``-delay_buffer_derate 0``) from ``sg13g2_buf_8`` and ``sg13g2_buf_16``
in clusters of 8, the Liberty's fanout limit. The gated branch is then later
than the rest, which the timer covers, and the repair adds hold buffers
where it needs them.

================================= ============ ============
Flow figure                       first run    after fix
================================= ============ ============
Worst setup slack, ns             -0.243       0.021
Worst hold slack, ns              -0.247       0.022
Routing violations                0            0
Clock buffers in the tree         23           14
================================= ============ ============

The figures after the fix are from
``signoff sim signoff/rollcheck.toml flow --corner tt --samples 0``, which
took 131 s and 208 CPU seconds on two cores. The worst setup (21 ps) is at
slow, and the worst hold (22 ps) at fast. The first run's figures are from
the flow's own final report of that run.

The same testbench prints the tree's latency from the ``clk`` pin to the 15
capture flops, without derate, at each Liberty corner.

================================= ============ ============ ============
Latency to the capture flops, ps  slow         typical      fast
================================= ============ ============ ============
Earliest                          312.4        200.4        136.5
Latest                            319.1        207.1        143.2
================================= ============ ============ ============

The converter's capture check now adds these latencies to CLKD, with the
earliest branch on the setup side and the latest on the hold side
(``TREE_LATENCY`` in the converter figures). The kit has no Liberty at
ss_cold, so that corner takes the typical earliest branch and the slow
latest branch, which is the pessimistic pair because the cells at ss_cold
are slower than at tt. When the recorded converter waveforms are analysed
again with the tree, the capture margin at ss_cold changes from -35.6 to
37.0 ps and the one at tt from 212.1 to 140.2 ps. The hold side binds in
both. This reuses the recorded runs, and ss and ff have not been rerun.
The latency table must be renewed by hand whenever the flow's tree changes.

One converter run at tt with the tree counted
(``signoff sim signoff/rollcheck.toml converter --corner tt --samples 0``,
extracted array, encoder RTL in d_cosim) gives a capture margin of 151.1 ps,
with ENOB 3.844, tone gain 0.971 and no test-mode mismatch in 7 kept codes.
The same run without the tree gives 201.2 ps, so the recorded runs above
are of an earlier state, 11 ps apart at tt. The run took 565 CPU seconds.
The converter must be rerun at ss, ss_cold and ff before the capture margin
row can be called met.

Power of the routed encoder
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power testbench now takes the routed cells, clock tree, hold buffers
and dummy loads included, but not their wire capacitance. The DCLK pad
driver, which the RTL lacks, is still added by the cell netlist writer.
The run (``signoff sim signoff/rollcheck.toml power --corner tt --samples 0``,
extracted array) took 825 CPU seconds while other jobs shared the machine,
and misses the 14 mW row.

================================= ============ ============
Power at tt, mW                   synthesised  routed
================================= ============ ============
Slices                            6.43         6.43
Clock buffer (upper estimate)     3.81         3.54
Encoder (DVDD)                    2.04         3.85
Ladder                            0.38         0.38
Bias                              0.02         0.02
Total                             12.67        14.21
================================= ============ ============

The encoder's share rises by 1.81 mW. Its tree has 14 ``sg13g2_buf_16``
and 9 dummy-load inverters that switch on every clock, where the
synthesised netlist had two ``sg13g2_buf_4`` fanout buffers on the clock.
The clock buffer's share falls by 0.27 mW, because CLKD now drives the
tree's root and the DCLK driver instead of 54 flop clocks. A tree of
smaller buffers without dummy loads is the next step, and it must keep the
capture flops' latency inside the window above.

Clock tree rebuilt for power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The heavy tree came from the clock tree settings. With 55 sinks on
``clk`` and 22 on the gated test clock, the builder makes no leaf clusters
(its log reports no leaf buffers), and every buffer it places takes the
root cell, so the root's ``sg13g2_buf_16`` was used 14 times. The builder
also added 9 dummy-load inverters to even out the branch loads, and they
switch on every clock.

The tree is now built with ``-root_buf sg13g2_buf_8`` and
``-dont_use_dummy_load``, in clusters of 8 and with latency balancing still
off. It has 14 ``sg13g2_buf_8`` and no dummy load. A tree of
``sg13g2_buf_4`` throughout (root and tree buffer) was also run through the
flow outside the project. It failed setup by 30 ps at slow and put the
capture flops 388 to 398 ps behind the ``clk`` pin at slow, so it was not
kept. The ``-tree_buf sg13g2_buf_4`` option left every buffer at the root
cell.

The capture flops' latency must stay inside the window that the SDC's
thermometer comment gives. Setup needs the latest change at ss_cold
(846 ps) plus 190 ps to come before the next edge, so the latency must be at
least 36 ps. Hold needs 100 ps after the earliest change, which bounds the
latency to 212 ps at ff (earliest 312 ps) and to 356 ps at ss_cold
(earliest 456 ps). The new tree gives 134 to 137 ps at fast, and the
ss_cold pair (typical earliest, slow latest) is 198 to 316 ps, so it keeps
40 ps from the ss_cold bound.

================================= ============ ============
Figure                            old tree     new tree
================================= ============ ============
Worst setup slack, ns             0.021        0.028
Worst hold slack, ns              0.022        0.050
Routing violations                0            0
Capture latency at slow, ps       312 to 319   310 to 316
Capture latency at typical, ps    200 to 207   198 to 202
Capture latency at fast, ps       137 to 143   134 to 137
Encoder (DVDD) at tt, mW          3.85         3.17
Clock buffer at tt, mW            3.54         3.52
Power at tt, mW                   14.21        13.52
================================= ============ ============

The flow figures are from
``signoff sim signoff/rollcheck.toml flow --corner tt --samples 0``, which
took 146 s and 231 CPU seconds on two threads. The power figures are from
``signoff sim signoff/rollcheck.toml power --corner tt --samples 0`` after
``make build`` (extracted array, encoder as routed cells without wire
capacitance), which took 896 CPU seconds while a converter run shared the
machine. The slices (6.43 mW), ladder (0.38 mW) and bias (0.02 mW) did not
change. The 14 mW row is met with 0.48 mW to spare, but the encoder stays
1.17 mW over the plan's 2.0 mW and the total over the 12 mW design target.

The flow testbench also prints the load on the ``clk`` pin, which is the
root's input and its route, 16.4 fF at typical. The d_cosim wrapper now
loads CLKD with 20.1 fF (that load and the DCLK buffer's 3.7 fF), and the
clock testbench with 35 fF, which keeps the earlier 15 fF for the route from
the clock buffer to the encoder. The clock testbench has not been rerun with
the new load. ``TREE_LATENCY`` holds the new latencies.

One converter run at tt with the new tree and loads
(``signoff sim signoff/rollcheck.toml converter --corner tt --samples 0``,
extracted array, encoder RTL in d_cosim) gives a capture margin of
189.4 ps, up from 151.1 ps, with ENOB 3.844, tone gain 0.971 and no
test-mode mismatch in 7 kept codes. The run took 620 CPU seconds. The
lighter CLKD load moves CLKD earlier, so ss, ss_cold and ff must be rerun
before the capture margin row can be called met.

The flow script now clears its results before each run, because the stock
flow does not rerun a stage when only the configuration changes, and
``make build`` would otherwise have kept the old tree.

Front-end lag in the converter model
------------------------------------

The model passes each slice's overdrive through a tanh and then one pole, as
the plan asks. Fitted to the preamp's gain, pole and output swing, that
front end lags the Nyquist-slew ramp by less than the schematic slice does.
When the drive saturates, a pole crosses zero about 0.69 of its time
constant after the input crosses the threshold, sooner than the full time
constant of a linear ramp. The schematic preamp recovers from its saturated
swing more slowly, so its own lag runs 74 to 109 ps at tt. The model
therefore samples each slice at its own skew from the clock edge, one for a
rising and one for a falling decision, chosen so that its ramp response
crosses zero when the slice's does. The characterisation finds each skew by
running the model's own equations on the same ramp.

At tt the nominal slices get rising skews from -24.6 to -1.2 ps and falling
skews from -24.6 to -7.7 ps. That spread, not the offsets, costs the model
0.2 bit at D = 1023 against D = 31 (3.79 against 4.00 bit on 2048 points,
model bench, schematic slices). Each ramp crosses a slice at one clock phase
only, so the spread also holds how close that crossing came to a clock edge.

Noise in the converter model
----------------------------

The model's noise figure was first a fixed 0.5 mV. The model bench now takes
it from a second, short ngspice deck through the same corner header and
cells as the characterisation. That deck is the noise bench's circuit: slice
8 on the ladder with the comparator held in reset, the rppd loads noisy and
the 50 ohm source resistor noiseless. Its input is balanced at the slice's
tap plus the offset that the characterisation found. The output noise from
1 MHz to 100 GHz is divided by the preamp's low-frequency gain, so the figure
is an estimate from .noise and not a measured noise of the clocked slice.
Slice 8's figure is written into every slice's ``noise_v``, because in a
trial deck with all fifteen slices at ss_cold the estimates ran from
293 to 304 uV, and that deck cost 17 CPU seconds against under one second
for slice 8 alone.

The deck gives 337, 395, 298 and 290 uV at tt, ss, ss_cold and ff, the
noise bench's figures at those corners (schematic). With it the worst 2048-point model ENOB at ss_cold on the
nominal slices is 3.765 bit, as it was with 0.5 mV (model bench, schematic
slices), because the record at D = 1023 is limited by the sampling skews.

The characterisation stops when the noise line is missing, garbled, not
finite or outside 1 uV to 10 mV, and the SystemVerilog model stops on a
line whose noise field is missing, zero or followed by other text.

Model run time
--------------

One model run took 118.5 CPU seconds at tt (66.3 s of ngspice and 52.3 s of
Icarus), and 135.6 s at ss_cold while other jobs shared the machine. Two
changes brought it to 76.1 s at tt and 77.9 s at ss_cold under the same
sharing (``signoff sim signoff/rollcheck.toml model --corner C --samples 0``):

* The characterisation transients take steps of at most 5 ps instead of
  2 ps. At ss_cold no slice's offset or gain moved, poles moved by 0.08 ps,
  skews by at most 0.21 ps and decision times by at most 1.9 ps.
* The model's VIN is updated every 40 ps instead of 20 ps, and the model
  reads the same step so that it looks back far enough. On the ss_cold
  slices the 2048-point ENOB moved by at most 0.0022 bit at D = 31, 511 and
  1023, with the same noise seeds.

At ss and ff the shortened run took 66.7 s each, so the 24 runs of the model
rows take about 29 CPU minutes.

A sixth bisection step was kept. With five, offsets moved by 0.25 mV and the
decision times at 3 mV by up to 10.7 ps, because the decision drives are
placed from the offsets.

=================== ============ ============ ============ ============
Model bench         before, tt   after, tt    before,      after,
                                              ss_cold      ss_cold
=================== ============ ============ ============ ============
ngspice, s          66.3         39.3         68.1         40.2
Icarus, s           52.3         36.9         67.4         37.7
enob_worst, bit     3.79         3.7915       3.765        3.7651
=================== ============ ============ ============ ============

Model against the transistors
-----------------------------

The agreement bench runs the converter in normal mode on the extracted
array, with the schematic bias and clock buffer and the encoder in
co-simulation, and takes the last 64 codes of DOUT. It then characterises
the schematic slices as the model bench does and runs the model with noise
off on the same tone. The model has no input network, so it is driven with
the sine fitted to the converter's VIN pin (offset, amplitude and phase at
the CLKA edges), and its capture clock follows CLKA by the CLKD delay of the
transistor run. The bench prints both ENOBs and the magnitude of their
difference.

At tt (``signoff sim signoff/rollcheck.toml agreement --corner tt
--samples 0``) the transistor record scored 3.8439 bit and the model
3.7534 bit, an error of 0.0905 bit against the specification's 0.25 bit. VIN
at the pin was 0.8596 V with 149.1 mV of amplitude, against the source's
151 mV, and CLKD rose 676 ps after CLKA. The run took 443 CPU seconds, of
which the converter took 402.5 s while other jobs shared the machine, about
0.6 of the whole converter bench because it stops after the record.

Planted fault in the slice netlist
----------------------------------

The circuit fault for the model is a digit slip in the slice netlist, in
which both preamp output wire loads read 71 fF instead of 17 fF
(``tests/faults/slice_wire_digits.patch``). The drawn array is not changed,
so the fault moves the slice benches and the model's characterisation but
not the transistor converter. Its figures, from runs of a patched copy with
``signoff sim ... --samples 0`` on the schematic slices, are below.

================================= ============ ============
Figure                            clean        with fault
================================= ============ ============
Model pole at tt, slice 1, ps     79.8         135.1
model enob_worst at tt, bit       3.7915       3.6909
model enob_worst at ss_cold, bit  3.7651       3.6854
agreement enob_error at tt, bit   0.0905       0.0849
decision_ps at ss                 334.1        341.9
decision_ps at ss_cold            344.3        357.9
================================= ============ ============

The model's worst ENOB falls by about 0.1 bit, but its stretch row gates
nothing. The agreement figure hardly moves, because the model's ENOB at the
Nyquist tone on 64 points went from 3.7534 to 3.7589 bit. The natural
catcher is therefore the decision row at ss_cold, which the fault misses by
7.9 ps. The same slip typed as 170 fF on one or both outputs, or 71 fF or
117 fF on OUTP alone, left some slices without a decision or a ramp
crossing inside the characterisation's windows, so the model bench failed
instead of giving a figure.

Bench failures in the first CI run with the model and the flow
--------------------------------------------------------------

The first ``.ci/run`` with the model, logic, agreement and flow benches
(commit 539c431) ended SIGNOFF FAIL on ``signoff/rollcheck.toml`` for three
reasons, none of them in a circuit.

=============================  ==============================================  ==============================================
Bench                          Cause                                           Fix
=============================  ==============================================  ==============================================
logic                          The logic case gave every slice a noise sigma   The case generator gives each slice the tt
                               of 0, which the model refuses since it takes    estimate from .noise (337 uV). The bench runs
                               its noise from ``.noise``.                      with noise off, as before.
flow                           ``make test`` runs the sign-off with ``-j2``,   ``flow/run.sh`` clears the make variables
                               and the stock flow inherited the job server,    before it starts the flow.
                               so its stages raced and a floorplan file was
                               missing.
model (tt, die 2)              ngspice's notes on stderr landed inside an      The model bench writes ngspice's stderr to a
                               echoed line of figures, which the parser        file of its own and checks both files for
                               rightly refused.                                errors.
=============================  ==============================================  ==============================================

The next run (commit e74068f) ended SIGNOFF OPEN on both configurations in
27.2 minutes. In it die 2 at ss_cold stopped in its characterisation,
because its slice 8 made no falling decision within the clock period at
3 mV below its measured offset, which fits the comparator's lean described
above. That
run feeds only the stretch row, which gates nothing, and it stays listed.

Start-up figure that passed a dead reference
--------------------------------------------

The bias bench timed each supply ramp's settling against that run's own
final tail current and checked nothing else. A reference that stays at zero
current reads as settled at once, so the ``bias_startup`` row could pass a
reference that never starts. A copy whose VBN mirror (MP3) had its gate on
AVDD, so that no tail current can flow, read 1.47 ns and met the row.

The bench now counts start-up as failed when either ramp ends with a tail
current under half of the 200 uA design value, or when the two ramps end
more than 5% apart. A failed start-up reads as the whole run (102,000 ns),
far above the 1,000 ns limit. The lower final tail current of the two ramps
is printed as ``tail_ua`` and holds the ``bias_tail`` row (at least 100 uA)
at every corner. The same copy now reads 102,000 ns with a tail current of
0.08 nA.

The start-up branch (MS1, MS2 and MS3) was then removed from a copy of the
bias netlist and the bench was run with
``signoff sim signoff/rollcheck.toml bias --corner C --samples 0``. The
reference still leaves its zero-current state by leakage in every run, so
the new rule does not fire, and the settling time tells the two apart only
when cold.

========  ====================  ====================  ===============
Corner    with start-up (ns)    without start-up (ns) tail (uA)
========  ====================  ====================  ===============
tt        140.7                 803.5                 204.0
ss        604.4                 786.1                 237.1
ss_cold   166.3                 9,730.6               127.9
ff        304.2                 758.8                 188.5
========  ====================  ====================  ===============

At ss_cold, the coldest corner with the least leakage, the copy without
start-up reads 9,730.6 ns and misses the row. The planted start-up fault
(MS3's gate on VSS) reads 8,507.3 ns there and 800.1 ns at tt, so it is
caught at ss_cold only. Note that a reference without its start-up branch
meets the row at the warm and fast corners, because leakage there starts it
within 1 us.

Power bench with the encoder's wires and test mode
--------------------------------------------------

The power bench now runs the converter for 40 clocks in normal mode and then
40 clocks in test mode, with TEST raised through 50 ohm at 40.2 ns. Each
mode is averaged over its last 32 clocks (8 to 40 ns and 48 to 80 ns), so
the test clock gate, which opens on the third CLKD edge after TEST rises, is
open for the whole test-mode average. The deck checks that TEST is low in the
first window and high in the second, prints the power and its split
(slices, clock buffer, bias, ladder, encoder) for each mode, and gives the
worse mode as ``power_mw``. The clock buffer's PMOS devices, whose currents
make its share, are listed once near the top of the deck.

The encoder is the flow's routed netlist in the kit's pin order, and every
routed net is now loaded with its total capacitance from the flow's SPEF
(``cparasitic`` to VSS, as in the other decks). ``synth/write_cells.py``
reads the ``*D_NET`` totals in the unit of ``*C_UNIT``, maps the names
through ``*NAME_MAP`` and checks each total against the sum of its
``*CAP`` lines. It stops on a line that it cannot read, on a net of the
netlist that has no ``*D_NET``, and on a SPEF net that the netlist lacks.
The routed encoder of this version carries 0.477 pF of wire on 225 nets.

The deck runs at ``reltol=1e-3`` instead of the sign-off's 1e-4, because
the 80 clocks at 1e-4 did not finish within the sign-off's 30-minute limit
for a run. The pair below shows what that costs. Both runs are of the deck
that ``signoff sim signoff/rollcheck.toml power --corner tt --samples 0``
wrote for the encoder as it stood before the changes of the next section
(extracted array, schematic bias and clock buffer, encoder as routed kit
cells with wires), run again in ngspice with KLU and 20 ps steps at most,
once with each reltol. CPU seconds are from ``/usr/bin/time`` while other
jobs shared the machine.

=================================== ============ ============ ============ ============
Power at tt, mW, old tree and RTL   normal,      normal,      test,        test,
                                    1e-4         1e-3         1e-4         1e-3
=================================== ============ ============ ============ ============
Slices                              6.444        6.447        6.429        6.431
Clock buffer (upper estimate)       3.530        3.534        3.530        3.534
Encoder (DVDD), with wires          3.304        3.310        4.372        4.385
Ladder                              0.375        0.375        0.376        0.376
Bias                                0.020        0.020        0.020        0.020
Total                               13.673       13.685       14.727       14.745
CPU seconds, both modes             3482         1724
=================================== ============ ============ ============ ============

The looser tolerance reads ``power_mw`` 0.019 mW (0.13%) high, well within
1%, and takes half the CPU time, so the deck keeps ``reltol=1e-3``. The
same run with the sign-off's Sparse solver at 1e-4 was stopped by the
sign-off at 30 minutes. On a short deck of the routed encoder alone (24
clocks, not kept), Sparse and KLU gave the same power in both modes to seven
digits, and KLU took 267 s against 307 s.

The wires add 0.14 mW to the old encoder in normal mode (3.17 mW without
them), and test mode adds 1.07 mW more, so the old encoder missed the
14 mW row in test mode.

Two traps were met while the deck was written. An ngspice ``if`` that
compares a loop variable with a word (``if $mode eq normal``) took the
``else`` branch every time without an error, so both modes were averaged
over the test-mode window. The windows are now picked by an index into
lists. The SPEF writer rounds each capacitor to six digits, so a net's total
and the sum of its capacitors differ by up to a few parts in a million, and
the check first failed on a good file. It now allows 1e-4 of the total.

Encoder power cut
-----------------

The routed encoder drew 3.17 mW at tt without wires in normal mode, and its
clock tree was 14 ``sg13g2_buf_8``. Two changes were kept.

* The eight leaf buffers of the CLKD tree are resized to ``sg13g2_buf_2``
  after the tree is built (``flow/cts_leaves.tcl``, which the flow runs
  after its clock tree step), and setup and hold are repaired again. The
  tree builder offers no way to do this itself. It caps its clusters at the
  Liberty's fanout of 8 whatever ``-sink_clustering_size`` asks, and it gives
  every buffer the root cell. The root stays ``sg13g2_buf_8``. It now drives
  smaller leaf inputs, so the capture flops' latency moves by less than
  2 ps.
* The decimation ring of 17 one-hot flops is replaced by a twisted ring of
  9 flops with 17 states, whose feedback is the NOR of its two top bits. The
  update and strobe of TOUT and TSTB are registered from the phase before
  the one they mark. The gated domain therefore holds 16 flops instead of
  22. The encoder's function and latency are unchanged, and so are
  ``make rtl-test`` (29,186 checks, 0 failures) and
  ``python3 -m rollcheck.logic`` (11,218 checks, 0 failures). The planted
  fault ``tests/faults/test_gate_enable.patch`` still applies and gives
  2,688 failures in the logic bench.

The other attempts are in the table. Each ran the flow script on a copy of
the project outside it, with the figures of ``flow/report.tcl``.

=================================================== ========= ========= ============ ================================
Attempt                                             Setup, ns Hold, ns  Tree         Outcome
=================================================== ========= ========= ============ ================================
Clusters of 16 in 60 um, or 30 in 100 um            0.028     0.050     14 buf_8     same tree, clusters stay at 8
Root ``sg13g2_buf_16``, clusters of 64              0.023     0.022     14 buf_16    no fewer buffers
Code stage of 4 flops, binary phase count (A)       -0.255    0.071     12 buf_8     phase decode too slow at slow
A with registered flags, ``sg13g2_buf_2`` leaves    -0.330    0.073     12           code stage too slow at slow
One-hot stage kept, binary count, ``buf_2`` leaves  -0.082    0.027     12           count's carry too slow at slow
Twisted ring, every leaf ``sg13g2_buf_2``           0.024     -0.004    14           hold from test_mode
Twisted ring, every leaf ``sg13g2_buf_4``           0.054     -0.013    14           hold from test_mode
Twisted ring, gated leaves ``sg13g2_buf_4``         0.024     -0.008    14           hold from test_mode
Twisted ring, gated leaves kept                     0.024     0.002     14           kept
=================================================== ========= ========= ============ ================================

In the code stage of attempt A, majority, one-hot and OR encoding share the
third stage, which then holds the 4-bit code instead of 16 one-hot flops,
and the fourth stage only delays it. In the last three rows the CLKD leaves
are ``sg13g2_buf_2``.

The hold failures are all on the path from ``test_sync[1]`` through one AND
gate to a phase flop, at the fast corner and, with ``sg13g2_buf_4`` leaves,
at the slow one, because the gated clock reaches the phase flops about
0.2 ns after CLKD reaches ``test_sync``. The repair
reports that it cannot meet its 50 ps margin there with any tree, and the
kept tree meets hold by 2.2 ps only. Smaller gated leaves need that path
fixed first, for example with a delay cell placed by hand.

The flow figures of the kept encoder are from
``signoff sim signoff/rollcheck.toml flow --corner tt --samples 0``
(routed encoder, typical, slow and fast Liberty), which took 300 s and
447 CPU seconds on two threads. Setup slack is 24 ps at slow, hold slack
2.2 ps at fast and 19 ps at slow, and the router reports no violation. The
bench now prints the tree's buffer count (``clock_buffers = 14``). The tree
is a ``sg13g2_buf_8`` root with eight ``sg13g2_buf_2`` leaves on CLKD and a
``sg13g2_buf_8`` root with four ``sg13g2_buf_8`` leaves behind the clock
gate.

================================= ============ ============ ============
Latency to the capture flops, ps  slow         typical      fast
================================= ============ ============ ============
Earliest                          312.3        199.2        135.4
Latest                            316.9        202.4        137.8
================================= ============ ============ ============

The power figures are from one run of
``signoff sim signoff/rollcheck.toml power --corner tt --samples 0`` after
``make build`` (extracted array, schematic bias and clock buffer, encoder as
routed kit cells with wires, ``reltol=1e-3``), which took 1758 CPU seconds.
The figures before are the 1e-3 column of the pair above.

================================= ============ ============ ============ ============
Power at tt, mW                   normal,      normal,      test,        test,
                                  before       after        before       after
================================= ============ ============ ============ ============
Slices                            6.45         6.45         6.43         6.43
Clock buffer (upper estimate)     3.53         3.54         3.53         3.53
Encoder (DVDD), with wires        3.31         2.89         4.38         3.78
Ladder                            0.38         0.38         0.38         0.38
Bias                              0.02         0.02         0.02         0.02
Total                             13.69        13.26        14.75        14.14
================================= ============ ============ ============ ============

The encoder falls by 0.42 mW in normal mode and 0.61 mW in test mode, but
test mode still misses the 14 mW row by 0.14 mW, and the encoder stays over
the plan's 2.5 mW in both modes. The gated registers and their tree of five
``sg13g2_buf_8`` cost 0.89 mW in test mode. Both misses stand in
``signoff/pending``.

The latencies stay inside the window of the section on the rebuilt tree
(at least 36 ps, at most 212 ps at fast and 356 ps at ss_cold), and
``TREE_LATENCY`` holds them. The load on the ``clk`` pin is now 18.4 fF at
typical, so the d_cosim wrapper loads CLKD with 22.1 fF, up from 20.1 fF.
The clock testbench still loads CLKD with 35 fF and has not been changed
here.

One converter run at ss with the new latencies and load
(``signoff sim signoff/rollcheck.toml converter --corner ss --samples 0``,
extracted array, schematic bias and clock buffer, encoder RTL in d_cosim)
gives a capture margin of 61.5 ps, against 64 ps in the last CI run, with
ENOB 3.671, tone gain 1.009, a code error of at most 1 LSB, an aperture of
34.3 ps, tap ripple of 1.44 mV and no test-mode mismatch in 7 kept codes.
It took 935 CPU seconds. The converter was not rerun at tt, ss_cold or ff.

Clock buffer against its measured load
--------------------------------------

The clock testbench now measures the load on CLKA and weighs the buffer's
charge against it. The array's clock pin sits behind its own 0 V source
(``vclka``), and the testbench integrates that source's current from 4.2 to
4.7 ns, a window that holds one whole CLKA rise. That charge over the supply
is printed as ``clka_load_ff``. It takes in the drawn wire, the gates of the
15 clocked tails and 30 reset PMOS, and the coupling of those gates to the
comparator nodes as they switch. The measure fails when CLKA is not settled
low at 4.2 ns and high at 4.7 ns, because the window would then cut an edge.
``charge_ratio`` is the buffer's supply charge per cycle, the CLKD path
included, over the charge of one CLKA rise. The row ``clock_charge`` holds it
to at most 2 at tt, and it is missed. The tests in
``tests/test_clock_charge.py`` run these measures on a switched 500 fF load.

Load on the spine copy and on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench measures the load on ``spice/array_spine.spice``, whose slices
are schematics. To check it once against the extraction, a copy of the
testbench deck was run at tt with ``build/extracted/array_reduced.spice`` in
place of the spine copy. The spine copy reads the load 15% heavy. Its
schematic devices carry the kit's pre-layout estimate of their own wiring
(``pre_layout=1``, a longer gate overlap and a fringe capacitance), and its
slices carry the whole 171 fF of drawn CLKA wire as well. With
``pre_layout=0`` on the three clocked devices of each comparator, the spine
copy reads 421 fF. Tying every coupling capacitor of CLKA in the extraction
to ground moves its load by 9 fF only, so the coupling to switching nodes
adds little.

============================================== ============ ============ ============
Copy of the clock testbench at tt              CLKA load,   Buffer       charge_ratio
                                               fF           current, uA
============================================== ============ ============ ============
Spine copy, former chain                       528          2682         4.23
Spine copy, trimmed chain (not kept)           528          2512         3.96
Extracted array, former chain                  460          2598         4.71
Extracted array, trimmed chain (not kept)      460          2428         4.40
Extracted array, couplings grounded, former    451          2588         4.78
Spine copy, ``pre_layout=0`` on CLKA, former   421          2546         5.04
============================================== ============ ============ ============

Because the spine copy reads the load heavy, its edge and skew figures err on
the safe side, while its charge ratio reads about 10% low against the
extraction.

Why the ratio stays near 4
~~~~~~~~~~~~~~~~~~~~~~~~~~

The former chain drew 2.68 mA at tt, 4.23 times the charge of a CLKA rise.
The 40 ps edge row at ss sets the last two stages, which draw most of it.
With the former stages ahead of it, a 290 um MP4 gave a 37.8 ps edge at ss
and a 200 um MP4 gave 44.4 ps, so MP4 must be about 260 um wide or more.
Stage 4 draws 1.50 times the CLKA charge at tt, since it also charges its
own drains, and stage 3 another 1.30 times to charge the gate of MP4. These
two stages take 2.80 times the CLKA charge before stage 1, stage 2 and the
CLKD path draw anything.

Three smaller chains were run on a copy of the testbench deck with each
stage on its own 0 V supply source (spine copy, schematic). Each misses the
edge row at ss, and even the chain with a 140 um MP4 stays above a ratio of 3.

========================================= ======== =========== ========= ========== ========
Chain, P/N um of stages 1 to 4            Edge at  CLKA high,  Current   Stages 3   charge
                                          ss, ps   low at ss,  at tt,    and 4 at   ratio
                                                   ps          uA        tt, uA     at tt
========================================= ======== =========== ========= ========== ========
Taper of four: 4/2, 14/6, 25/50, 265/30   48.0     700, 300    1965      646, 904   3.19
200 um MP4: 45/9, 52/38, 76/120, 200/30   44.4     523, 477    2416      636, 871   3.81
140 um MP4: 45/9, 52/38, 40/60, 140/24    55.9     541, 459    1951      425, 812   3.08
========================================= ======== =========== ========= ========== ========

The taper of four also breaks the duty cycle, because its small third stage
raises STAGE3 slowly and CLKA falls late (633 ps high and 367 ps low at tt).
With the 140 um MP4, stages 3 and 4 alone take 1.95 times the CLKA charge, so
a ratio of 2 needs a final stage smaller still, with an edge well past
56 ps at ss. Meeting the ratio and the 1.5 mW budget of the clock buffer and
spine therefore needs a lighter CLKA load or a slower edge row, and both
stay open.


Trimmed chain tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A trim of what the clock rows leave free met every clock row at every corner
and saved 170 uA at tt, but it broke the capture margin of the converter at
ss_cold, so the chain keeps its former sizes. The trim cut MN3 and MP3 to
102 and 65 um, cut stage 1 to 32/6 um, sized the CLKD path for the 35 fF
that it drives now (MP7/MN7 2/1 um and MP8/MN8 4/2 um), and lengthened the
CLKD delay pairs to 0.35 and 0.36 um to hold CLKD after CLKA. The sizes were
searched on a copy of the deck with the array as 15 lumped capacitors, which
reads the edge about 1 ps fast, and the figures below come from the full
deck. The clock figures are from
``signoff sim signoff/rollcheck.toml clock --corner C --samples 0``
(schematic slices on the spine copy), and the former chain's load and ratio
from the copy of that deck with each stage on its own source.

================================ ============= ============= ============= =============
Figure, former and trimmed       tt            ss            ss_cold       ff
================================ ============= ============= ============= =============
Buffer supply current, uA        2682, 2512    2340, 2191    2363, 2211    3059, 2866
CLKA load, fF                    528, 528      505, 503      509, 507      539, 539
charge_ratio                     4.23, 3.96    4.29, 4.04    4.29, 4.04    4.30, 4.03
Edge at the slices, ps           26.0, 26.5    37.8, 38.5    31.4, 31.9    18.6, 19.0
Skew at the slices, ps           1.59, 1.59    2.11, 2.11    1.16, 1.16    1.24, 1.24
CLKA high, ps                    523, 518      533, 525      531, 525      515, 511
CLKA low, ps                     477, 482      466, 475      469, 475      485, 489
CLKA rise after CLK, ps          120, 135      183, 207      181, 202      85, 95
CLKD rise after CLKA, ps         642, 636      720, 721      675, 665      595, 588
CLKD rise after CLK, ps          762, 771      903, 928      856, 867      680, 683
================================ ============= ============= ============= =============

================================ ============= =============
Supply current at tt, uA         former        trimmed
================================ ============= =============
Stage 1 (drives STAGE1)          251           240
Stage 2                          485           425
Stage 3 (drives the MP4 gate)    826           798
Stage 4 (drives CLKA)            948           945
CLKD path                        172           105
================================ ============= =============

The CLKD figures in the earlier sections were taken with 226 fF on CLKD.
With the present 35 fF, CLKD rises 642, 720, 675 and 595 ps after CLKA at
tt, ss, ss_cold and ff, and the trim held those within 10 ps.

The converter ran with the trimmed chain at tt, ss_cold and ff
(``signoff sim signoff/rollcheck.toml converter --corner C --samples 0``,
extracted array). The former chain at ss_cold comes from a copy of the
ss_cold deck that this command wrote, with the former chain put back and run
in ngspice. The run at ss was stopped unfinished.

================== ============ ============ ============ ============
Figure             ss_cold,     ss_cold,     tt,          ff,
                   former       trimmed      trimmed      trimmed
================== ============ ============ ============ ============
enob               3.744        3.678        3.830        3.758
max_code_error     1            1            1            1
aperture_ps        31.8         61.8         -4.4         -41.0
tone_gain          0.996        1.003        0.971        0.955
test_mismatches    0 (7 kept)   0 (7 kept)   0 (7 kept)   0 (7 kept)
tap_ripple_mv      1.161        1.161        1.777        2.254
capture_margin_ps  95.7         -166.4       195.2        267.1
================== ============ ============ ============ ============

The trimmed chain's worst captures are both on T12, at the same sample of
each 64-sample tone period. T12 rose 948 and 964 ps after CLK, although VIN
was about 70 mV below tap 12 at the sampling instant, and fell again 117 and
148 ps after the next CLK. One capture therefore missed setup (-89.1 ps)
and the next missed hold (-166.4 ps).
The trim moves the CLKA rise 21 ps later after CLK at ss_cold, which moves
every sampling instant against the tone and the slices' recovery, and the
fitted aperture moved by 30 ps. The former chain at ss_cold keeps 95.7 ps,
the figure of the last CI run, and its worst capture is a T1 change on the
setup side. At ff the trimmed chain's ENOB fell to 3.758 from the 3.82 of
the last CI run. A trim of the clock chain must therefore be judged by the
converter at every corner, not by the clock rows alone.

The chain of this version is therefore the former one, and its clock rows
are unchanged. With the new measures,
``signoff sim signoff/rollcheck.toml clock --corner C --samples 0`` gives
these loads and ratios (schematic slices on the spine copy).

================================ ============= ============= ============= =============
Figure                           tt            ss            ss_cold       ff
================================ ============= ============= ============= =============
Buffer supply current, uA        2682          2340          2363          3059
CLKA load, fF                    528           505           509           539
charge_ratio                     4.23          4.29          4.29          4.30
================================ ============= ============= ============= =============

The buffer draws 3.22 mW at 1.2 V against the 1.5 mW budget of the clock
buffer and spine. The chain was also run at the crossing corners
(``signoff sim crossings/crossings.toml clock --corner C --samples 0``), and
the figures are in the crossing corners document.

Hold delay into the gated registers
-----------------------------------

The gated tree kept ``sg13g2_buf_8`` leaves, four of them for 16 flops,
because smaller leaves put the test clock later and the path from
``test_sync[1]`` through one AND gate into a phase flop then failed hold by
4 ps at fast. The flow's repair could not fix it, since the same net also
feeds the clock gate's enable and ``test_mode_last``.

The mode now passes a kit delay cell (``sg13g2_dlygate4sd1_1``, instance
``test_delay``) on its way into the phase flops only. The cell is
instantiated in the RTL under ``SYNTHESIS``, like the clock gate, and
``flow/keep_delay.tcl`` marks it dont-touch before the floorplan, because
the flow's buffer removal took out the first version of it and the netlist
then met hold only by chance. With the cell in place every leaf of both
trees is ``sg13g2_buf_2``. The repair then left the OR-encoding path into
``dout[1]`` 2.9 ps short of setup at slow, so the flow repairs setup with a
30 ps margin (``SETUP_SLACK_MARGIN``).

================================= ============ ============
Flow figure                       before       after
================================= ============ ============
Worst setup slack, ns             0.024        0.016
Worst hold slack, ns              0.002        0.053
Routing violations                0            0
Tree buffers                      14           14
Gated leaves                      4 buf_8      4 buf_2
Capture latency at slow, ps       312 to 317   311 to 318
Capture latency at typical, ps    199 to 202   198 to 203
Capture latency at fast, ps       135 to 138   135 to 138
Load on the clk pin, fF           18.4         18.9
================================= ============ ============

The figures are from ``flow/run.sh`` run twice, once in the working tree
and once in a fresh clone, which gave the same routed netlist byte for
byte. ``make rtl-test`` (29,186 checks) and ``python3 -m rollcheck.logic``
(11,218 checks) still pass with 0 failures, since the delay is a plain
assignment outside synthesis. ``TREE_LATENCY`` and the CLKD loads of the
d_cosim wrapper (22.6 fF) and the clock testbench (38 fF) hold the new
figures.

One run of ``signoff sim signoff/rollcheck.toml power --corner tt --samples 0``
on this encoder (extracted array, schematic bias and clock buffer, encoder as
routed kit cells with wires, ``reltol=1e-3``), which took 1,678 s of wall
time while other runs shared the machine, gives the figures below.

================================= ============ ============ ============ ============
Power at tt, mW                   normal,      normal,      test,        test,
                                  before       after        before       after
================================= ============ ============ ============ ============
Slices                            6.45         6.45         6.43         6.43
Clock buffer (upper estimate)     3.54         3.54         3.53         3.54
Encoder (DVDD), with wires        2.89         2.89         3.78         3.56
Ladder                            0.38         0.38         0.38         0.38
Bias                              0.02         0.02         0.02         0.02
Total                             13.26        13.27        14.14        13.93
================================= ============ ============ ============ ============

The lighter gated tree takes 0.22 mW from test mode, so the 14 mW row is now
met in both modes, by 0.07 mW in test mode. The encoder stays over the
plan's 2.5 mW, and the total over the 12 mW design target.

Converter at ss_cold past the sign-off's time-out
-------------------------------------------------

The first ``.ci/run`` of commit 4bb925d ended SIGNOFF FAIL on
``signoff/rollcheck.toml``, with every failed row but one on the open list.
The converter at ss_cold had not finished after the sign-off's 30 minutes,
so the rows that it feeds (``enob``, ``tone_gain``, ``function_corners``,
``testmode_codes``, ``capture_margin`` and ``tap_ripple``) had no value
there. The same run had taken 1,426 s in the CI run of commit e74068f. This
time the power run of 40 clocks in each mode (1,719 s) and the ramp run
(1,113 s) shared the machine with it, and the two configurations, which run
side by side, each start a job for every core. The converter at tt, ss and
ff took 1,290, 1,023 and 1,441 s.

The converter, ramp and power benches now have an hour each (``minutes``
in ``signoff/rollcheck.toml``). The run itself was not shortened, so the CI
run stays over its 30-minute aim (open item ``ci_time``).

Power with the kit cells' own wiring
------------------------------------

The power bench simulated the routed encoder on the kit's SPICE cells, which
carry their devices' junctions but none of the wiring inside each cell, and
the flow's SPEF holds only the routes between cells. Test mode read
13.93 mW against the 14 mW row. Every kit cell that the encoder uses is now
a ``[[cell]]`` of ``signoff/rollcheck.toml`` with ``parasitics = "c"``, so
the sign-off simulates each one as Magic extracts it from the kit's layout.
``synth/write_cells.py`` reads that list and stops when the routed netlist
uses a cell that is not on it. On the former circuit,
``signoff sim signoff/rollcheck.toml power --corner tt --samples 0`` then
gave 13.51 mW in normal mode and 14.20 mW in test mode, so the row was
missed by 0.20 mW.

The encoder's share was split on a deck outside the project, which drives
the routed encoder alone with the tone's thermometer code from ideal sources
for 40 clocks in normal mode and 40 in test mode, averaged over the power
bench's windows, with each group of cells on its own 0 V source in its
supply. It ran in ``signoff sim`` at tt with ``reltol=1e-3``. The extracted
cells add 0.25 mW in normal mode and 0.28 mW in test mode (2.92 and
3.60 mW on the kit's SPICE cells, 3.16 and 3.88 mW extracted). In test mode
the test clock gate and the five buffers of its tree drew 0.26 mA, against
0.33 mA for the 16 flops that they clocked.

Four changes were kept.

* The buffers that the tree builder puts behind each clock gate are removed
  after the tree is built (``flow/cts_leaves.tcl``). Each gate drives at most
  a dozen flop clocks, which the gate's own output does at 1 GHz.
* TOUT loads through a clock gate of its own (``load_gate`` in
  ``rtl/encoder.sv``), enabled by the update flag, so its four flops take an
  edge once in 17 clocks. The gate takes CLKD, because a gate behind the test
  gate put the load edge 1.27 ns after CLKD at slow and failed hold by
  0.21 ns against code_next. The loaded code is masked by the update flag,
  because unmasked, the toggling inputs of the four idle flops drew 0.03 mA
  in normal mode. TSTB stays behind the test gate.
* The flow buffers the outputs only (``BUFFER_PORTS_ARGS = -outputs``), since
  each thermometer bit comes from a slice's own driver and feeds one flop.
* The CLKD path of the clock buffer is sized for the 37.4 fF that it
  drives now (MP7/MN7 2/1 um, MP8/MN8 6/3 um, P/N), and its delay pairs are
  0.34 um long instead of 0.29 um, which holds CLKD within 7 ps of its former
  place after CLKA. The CLKA chain is unchanged.

The clock figures come from
``signoff sim signoff/rollcheck.toml clock --corner C --samples 0``
(schematic slices on the spine copy), before the change with 38 fF on CLKD
and after it with the 37.4 fF of the present tree. The CLKA edge, skew, high
and low times are unchanged to 0.1 ps.

================================ ============= ============= ============= =============
Figure, before and after         tt            ss            ss_cold       ff
================================ ============= ============= ============= =============
Buffer supply current, uA        2686, 2630    2343, 2295    2366, 2317    3062, 2997
charge_ratio                     4.24, 4.15    4.30, 4.21    4.30, 4.21    4.30, 4.21
CLKD rise after CLKA, ps         643, 641      722, 728      676, 674      596, 593
CLKD rise after CLK, ps          763, 762      905, 912      857, 856      681, 677
================================ ============= ============= ============= =============

The attempts that were not kept are in the table. Each ran the flow script
in the working tree, and the power figures come from the deck of the
encoder alone with extracted cells.

=================================================== ========= ========= ===================================
Attempt                                             Setup, ns Hold, ns  Outcome
=================================================== ========= ========= ===================================
Gate behind the test gate for TOUT and TSTB         0.040     -0.212    load edge too late to hold
The same with the gated trees unbuffered            -0.028    -0.047    reset recovery and hold of TOUT
One gate on CLKD for TOUT and TSTB                  -0.070    0.032     update reaches the load mux late
``sg13g2_dfrbpq_2`` not used                        0.025     0.029     0.02 mW saved, setup margin lost
TOUT gate on CLKD, code not masked                  0.033     0.019     normal mode 0.04 mW higher
=================================================== ========= ========= ===================================

================================= ========== ========== ========== ==========
Encoder alone at tt, mW           normal,    test,      normal,    test,
                                  before     before     after      after
================================= ========== ========== ========== ==========
Kit SPICE cells                   2.92       3.60       2.85       3.23
Cells extracted from the layout   3.16       3.88       3.09       3.50
================================= ========== ========== ========== ==========

================================= ========== ========== ========== ==========
Encoder alone, extracted, mA      normal,    test,      normal,    test,
                                  before     before     after      after
================================= ========== ========== ========== ==========
CLKD tree                         0.530      0.531      0.531      0.532
Gates and gated trees             0.014      0.263      0.029      0.099
Capture and resolve flops         1.158      1.152      1.152      1.146
One-hot and DOUT flops            0.483      0.482      0.488      0.489
Ring, update and strobe flops     0.000      0.238      0.000      0.237
TOUT and TSTB flops               0.000      0.096      0.000      0.027
Input buffers                     0.060      0.060      none       none
Other cells                       0.389      0.411      0.374      0.390
================================= ========== ========== ========== ==========

The other cells are the synchronisers, the logic with its repair buffers,
the output buffers and the DCLK buffer.

With the kept changes the flow bench
(``signoff sim signoff/rollcheck.toml flow --corner tt --samples 0``) gives
50.6 ps of setup slack at slow and 30.4 ps of hold slack, no routing
violation and 9 tree buffers, all on CLKD. The worst hold path is now a
thermometer input into its capture flop, against the earliest arrival in
``flow/encoder.sdc``, because no input buffer delays it. The capture flops'
latency is 195.5 to 198.9 ps at typical, 306.9 to 311.6 ps at slow and
132.9 to 135.4 ps at fast, which ``TREE_LATENCY`` now holds.
``make rtl-test`` (29,186 checks) and ``python3 -m rollcheck.logic``
(11,218 checks) pass with 0 failures, and the planted fault
``tests/faults/test_gate_enable.patch`` gives 2,687 failures in the logic
bench.

The same power command on the kept circuit gives the figures below. It
took 19 minutes of wall time.

================================= ========== ========== ========== ==========
Power at tt, mW                   normal,    test,      normal,    test,
                                  before     before     after      after
================================= ========== ========== ========== ==========
Slices                            6.45       6.43       6.45       6.44
Clock buffer (upper estimate)     3.54       3.54       3.46       3.46
Encoder (DVDD), extracted cells   3.13       3.84       3.05       3.47
Ladder                            0.38       0.38       0.38       0.38
Bias                              0.02       0.02       0.02       0.02
Total                             13.51      14.20      13.36      13.76
================================= ========== ========== ========== ==========

The row is met by 0.24 mW in test mode. The encoder stays over the plan's
2.5 mW and the total over the 12 mW design target.

The converter was run again at ss and ss_cold, the corners with the least
capture margin (``signoff sim signoff/rollcheck.toml converter --corner C
--samples 0``, extracted array). Every figure is within 0.3 ps or 0.001 of
the last CI run: ENOB 3.671 and 3.744, tone gain 1.009 and 0.996, capture
margin 60.4 and 97.0 ps, tap ripple 1.444 and 1.163 mV.
