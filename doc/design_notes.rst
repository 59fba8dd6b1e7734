Design notes
============

Each entry is a failure met while the converter was designed, with its cause
and the fix that was kept. Figures are from schematic simulations.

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
comparator often decides before the output has turned. The preamp is not
redesigned yet, and the ``recovery`` and ``tone_gain`` rows stay open.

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
