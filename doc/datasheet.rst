Rollcheck datasheet
===================

Rollcheck is a 4-bit, 1 GS/s flash ADC macro for on-die droop detection on
IHP SG13G2 with sg13_lv devices. You feed it a divided copy of the processor's
core rail, and it returns a binary code of every sample one clock period
apart. The input range is 0.70 to 1.02 V around 0.86 V, so one LSB is 20 mV.
A production test mode also emits one code in every 17 clocks, which a slow
tester can reorder into the full-rate record of a coherent tone.

Block diagram
-------------

::

   VIN (50 ohm) --+--------+--- ... ---+
                  v        v           v
   REFP -+- ladder, 16 rppd -- tap1 -- tap2 - ... -- tap15 -+- REFN
   REFPS +  units, cmim per tap                             +- REFNS
               slice1   slice2   ...   slice15   (preamp, StrongARM, SR latch)
                  | T1     | T2          | T15
   CLK - clkbuf -+- CLKA -- spine, fed at slice 8
                 +- CLKD (inverted, delayed) --> encoder --> DOUT, TOUT, TSTB, DCLK
   bias (constant-gm, start-up) -- VBN --> every preamp tail

A Kelvin-tapped rppd ladder sets fifteen thresholds 20 mV apart, from 0.72 to
1.00 V. Each slice amplifies VIN against its tap in a resistively loaded NMOS
pair, decides in a StrongARM latch on the rising clock edge and holds the
decision in a NAND SR latch until the next one. The preamp tails come from a
constant-gm reference whose resistor is the same rppd unit as the preamp
loads, so the preamp gain is a ratio of like devices and holds over
temperature. There is no track-and-hold, so the rising edge of CLKA at the
slices is the sampling instant. The encoder captures the thermometer code on
CLKD, corrects bubbles by a three-input majority and encodes the top of the
code.

Pins
----

============  =========  ================  ==============================================
Pin           Direction  Level             Function
============  =========  ================  ==============================================
VIN           in         0.70 to 1.02 V    Input, driven through 50 ohm
REFP, REFN    in         1.02 V, 0.70 V    Ladder force pins
REFPS, REFNS  out                          Kelvin sense of the ladder ends, no current
CLK           in         0 to AVDD         Sample clock, 1 GHz, 50% duty
RST_N         in         DVDD logic        Encoder reset, active low, asynchronous
TEST          in         DVDD logic        Production test mode
DCLK          out        DVDD logic        Encoder clock
DOUT[3:0]     out        DVDD logic        Code of every sample
TOUT[3:0]     out        DVDD logic        Test-mode code, loaded once in 17 clocks
TSTB          out        DVDD logic        Toggles 8 clocks after each TOUT update
AVDD          supply     1.08 to 1.32 V    Slices, clock buffer, bias
DVDD          supply     equal to AVDD     Encoder
VSS           ground     0 V               Common ground and substrate
============  =========  ================  ==============================================

Operating conditions
--------------------

=====================  ===========================================
Condition              Range
=====================  ===========================================
AVDD, DVDD             1.08 to 1.32 V
Temperature            -40 to 125 C
Sample clock           1 GHz, 50% duty, 30 ps edges through 50 ohm
Input source           50 ohm
References             REFP 1.02 V and REFN 0.70 V, forced through 10 ohm
                       and servoed on REFPS and REFNS
=====================  ===========================================

The corners that the figures below are taken at are tt (1.20 V, 27 C), ss
(1.08 V, 125 C, worst-case passives), ss_cold (1.08 V, -40 C) and ff
(1.32 V, -40 C, best-case passives).

Normal operation
----------------

Hold RST_N low while the supplies and the clock start, then release it. The
encoder releases its own reset on a CLKD edge. Every rising CLK edge samples
VIN, and DOUT of that sample appears after the fourth CLKD edge that follows
it. DOUT changes just after DCLK rises, so you capture it on the next rising
edge of DCLK. TOUT and TSTB can change more than one DCLK period after the
edge that loads them, so read TOUT on an edge of TSTB.

Test mode
---------

Raise TEST to enter test mode. The encoder keeps samples k0, k0+17, k0+34 and
so on, where k0 is the sample captured on the third CLKD edge after TEST
rises, and loads TOUT with the code that DOUT takes on the same edge. TSTB
toggles 8 clocks after each update, so you can strobe TOUT on either edge of
TSTB. With the production tone (31/64 of the sample rate, 151 mV) the tone
repeats every 64 samples, and because 17 is coprime with 64 the m-th kept
code belongs at position 17m mod 64 of the record. After 64 kept codes
(1,088 clocks) you hold the whole 64-point record, and
``python3 -m rollcheck.reorder CAPTURE`` writes it from a capture of TOUT.
Lower TEST to leave test mode. The test registers take no clock in normal
mode.

Performance
-----------

The table gives every row that the converter is signed off against, with
its value at each corner. Transistor figures come from the extracted slice
array, with the bias, clock buffer and encoder around it, and the decision
row of the drawn array from its own extraction. Leaf-cell rows (offset,
preamp, bias, clock, recovery, noise) come from the schematics, and the
long records from the real-number model, whose slices are characterised on
the schematics at the same corner. A row marked as listed is not met yet,
and its reason and best figure are in the open items (``signoff/pending``).

The figures below are from the ``.ci/run`` of commit 20b3500 on
2026-12-26. The stretch
row ``model_enob_2048`` is printed as not run, because one of its 24 model
runs (die 2 at ss_cold) stopped in its characterisation. The other 23 gave
worst dies of 3.35, 3.35, 3.58 and 3.42 bit at tt, ss, ss_cold and ff,
against the stretch goal of 3.7 bit, and 3.79, 3.75, 3.77 and 3.86 bit on
the nominal slices. Offset rows are the sigma of 30 mismatch samples, each
threshold found with the slice deciding once from rest. In continuous
clocking the previous decision also moves each threshold, so the spread in
use is wider.

.. include:: results_table.rst

.. figure:: plots/spectrum.png

   Output spectrum of the 64 codes at the Nyquist tone, tt, extracted array.

.. figure:: plots/corners.png

   ENOB and tone gain of the 64-point record at each corner, extracted
   array.

.. figure:: plots/frequency.png

   ENOB of the model's 2048-point records against input frequency, with the
   transistor figure at the Nyquist tone.

.. figure:: plots/linearity.png

   DNL and INL of the model from the sine histogram of its seven records.

You can redraw the plots from the run folders of a sign-off run with
``make plots``. Noise is an estimate from ``.noise`` on the preamp, because
ngspice has no periodic noise analysis, and the model takes it as its
input-referred noise.

Power
-----

The macro draws 13.36 mW at tt in normal mode and 13.76 mW in test mode,
where the decimation registers take their clock. The figures are from the
power bench of the same run, with the slice array extracted, the bias and
clock buffer as schematics and the encoder as the flow's routed netlist,
each kit cell extracted from the kit's layout and every net loaded with its
wire capacitance from the flow's SPEF.

=================  ===========  ===========
Share, mW          Normal mode  Test mode
=================  ===========  ===========
Slices             6.45         6.44
Clock buffer       3.46         3.46
Bias               0.02         0.02
Ladder, net        0.38         0.38
Encoder (DVDD)     3.05         3.47
Total              13.36        13.76
=================  ===========  ===========

The clock buffer's share is the current that its PMOS sources and bulks
draw from AVDD, an upper estimate, and the slices take the rest of AVDD.

Layout
------

.. figure:: array_layout.png

   The slice array with its ladder, drawn by ``layout/array.tcl``.

The fifteen slices are one drawn slice placed on a 37 um pitch. The input
pairs are common-centroid with dummies, the ladder's rppd units stand in one
row with a dummy at each end and Kelvin taps, and the tap capacitors stand
beside the slices. VIN and the clock spine are fed at slice 8, so that both
ends of the array see the same length of line.
