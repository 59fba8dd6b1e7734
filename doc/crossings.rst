Crossing corners
================

The sign-off corners hold the process, supply, temperature and passives in
the usual pairs. The runs below move them apart to the crossings that the
specification's ranges allow, each block on its shortest bench. Every figure
is from the schematic netlists, made on 2026-12-25 by ``make crossings``,
which runs ``signoff sim crossings/crossings.toml BENCH --corner CORNER
--samples 0`` for each bench and corner and keeps the logs in
``build/crossings/``. The bias, preamp, decision and offset runs were made in
a checkout whose bias and slice schematics equal this version's, before the
last resize of the clock buffer, which they do not use. With no mismatch samples,
the offset bench gives the nominal offset of one die, not a sigma. The clock
runs were made on 2026-12-26 with ``signoff sim crossings/crossings.toml
clock --corner CORNER --samples 0``, the command that ``make crossings``
runs for that bench, on this version's clock buffer with 37.4 fF on CLKD
(the routed clock tree's root, the DCLK driver and the route). The bias runs were repeated
with this version's bias bench, which also fails a tail current under half
of its design value, and gave the same start-up times and tail currents.
The encoder is logic and has no transistor bench here, and the whole converter was not run at these corners.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.32 V
     - -40 C
     - wcs

Results
-------

Figures that miss a row of the sign-off are marked with "(missed)".

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Figure
     - ss_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - bias (bias)
     - start-up, ns (at most 1000)
     - 166
     - 583
     - 552
     - 365
   * - bias (bias)
     - tail current, uA (at least 100)
     - 128
     - 319
     - 299
     - 151
   * - preamp (preamp)
     - gain at tap 8 (at least 4)
     - 1.85 (missed)
     - 1.88 (missed)
     - 1.84 (missed)
     - 2.08 (missed)
   * - preamp (preamp)
     - bandwidth, GHz (at least 3)
     - 2.19 (missed)
     - 2.96 (missed)
     - 2.83 (missed)
     - 2.24 (missed)
   * - preamp (preamp)
     - tail headroom at tap 1, mV (at least 50)
     - 127
     - 107
     - 25.2 (missed)
     - 211
   * - preamp (preamp)
     - pair saturation at tap 15, mV (at least 0)
     - 351
     - 57.0
     - 154
     - 480
   * - preamp (preamp)
     - input load of 15 pairs, pF (at most 1.0)
     - 0.68
     - 0.98
     - 0.83
     - 0.72
   * - comparator and SR latch (decision)
     - decision time at 5 mV, ps (at most 350)
     - 344
     - 220
     - 310
     - 143
   * - clkbuf (clock)
     - skew at the slices, ps (at most 5)
     - 1.16
     - 2.11
     - 1.95
     - 1.33
   * - clkbuf (clock)
     - edge at the slices, ps (at most 40)
     - 31.4
     - 28.7
     - 36.4
     - 19.2
   * - clkbuf (clock)
     - CLKA high and low, ps (at least 450)
     - 531, 469
     - 521, 479
     - 532, 468
     - 515, 485
   * - clkbuf (clock)
     - CLKD after CLKA, ps (at least 600 when slow, at most 900 when fast)
     - 674
     - 669
     - 722
     - 595
   * - clkbuf (clock)
     - CLKD after CLK, ps (inside the 1000 ps period)
     - 856
     - 793
     - 905
     - 680
   * - clkbuf (clock)
     - buffer current, uA, and charge ratio (at most 2 at tt)
     - 2317, 4.21
     - 2435, 4.31
     - 2248, 4.41
     - 3055, 4.04
   * - ladder and slices (offset)
     - offset at taps 1, 8 and 15, mV, nominal
     - 0.88, 0.88, 0.88
     - 0.38, 0.38, 0.38
     - 0.63, 0.63, 0.63
     - -0.13, -0.13, -0.13

The slow and cold crossing is the sign-off corner ss_cold itself, so the
crossing configuration adds only the other three corners.

What the crossings show
-----------------------

The preamp is the only block that misses rows at a crossing. Its gain and
bandwidth miss at every corner, as they do at the sign-off corners, because
the load was halved to speed up the output pole (design notes, front end too
slow for the drawn wiring). With slow transistors, a hot die and fast
passives (slow_fast_passives) the constant-gm reference sets a larger tail
current, because the rppd resistor is low, and the tail at tap 1 keeps only
25 mV of headroom against 50 mV. This case stands on the open items, because
a sign-off row can't move the passives apart from the process corner. The
pair at tap 15 now stays in saturation at every crossing, and the input load
stays under 1.0 pF, so the fast and hot rows of the sign-off are met.

The clock buffer meets every clock row at the crossings, with its slowest
edge (36.4 ps) and its latest CLKD (905 ps after CLK) at slow_fast_passives.
Its charge over a CLKA rise is 4.0 to 4.4 times the CLKA charge at every
crossing, as at tt, where the ``clock_charge`` row (at most 2) is open.
