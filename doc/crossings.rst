Crossing corners
================

The sign-off corners hold the process, supply, temperature and passives in
the usual pairs. The runs below move them apart to the crossings that the
specification's ranges allow, each block on its shortest bench. Every figure
is from the schematic netlists, made by ``make crossings`` on 2026-12-24,
which runs ``signoff sim crossings/crossings.toml BENCH --corner CORNER
--samples 0`` for each bench and corner and keeps the logs in
``build/crossings/``. The offset bench therefore gives the nominal offset of
one die, not a sigma. The encoder is logic and has no transistor bench here,
and the whole converter was not run at these corners.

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
     - tail current, uA
     - 128
     - 319
     - 299
     - 151
   * - preamp (preamp)
     - gain at tap 8 (at least 4)
     - 3.89 (missed)
     - 3.30 (missed)
     - 3.59 (missed)
     - 4.40
   * - preamp (preamp)
     - bandwidth, GHz (at least 3)
     - 1.79 (missed)
     - 2.73 (missed)
     - 2.43 (missed)
     - 1.84 (missed)
   * - preamp (preamp)
     - tail headroom at tap 1, mV (at least 50)
     - 124
     - 95.6
     - 15.3 (missed)
     - 208
   * - preamp (preamp)
     - pair saturation at tap 15, mV (at least 0)
     - 231
     - -130 (missed)
     - -52.4 (missed)
     - 343
   * - preamp (preamp)
     - input load of 15 pairs, pF (at most 1.0)
     - 0.85
     - 1.54 (missed)
     - 1.41 (missed)
     - 0.93
   * - comparator and SR latch (decision)
     - decision time at 5 mV, ps (at most 350)
     - 323
     - 222
     - 308
     - 121
   * - clkbuf (clock)
     - skew at the slices, ps (at most 5)
     - 0.35
     - 0.81
     - 0.66
     - 0.46
   * - clkbuf (clock)
     - edge at the slices, ps (at most 40)
     - 34.7
     - 28.1
     - 38.0
     - 19.5
   * - clkbuf (clock)
     - CLKD after CLKA, ps (600 to 900)
     - 816
     - 744
     - 847
     - 656
   * - ladder and slices (offset)
     - offset at taps 1, 8 and 15, mV, nominal
     - 0.88, 0.88, 0.88
     - 0.63, 0.38, -0.38
     - 0.63, 0.63, 0.63
     - -0.13, -0.13, -0.13

The slow and cold crossing is the sign-off corner ss_cold itself, so the
crossing configuration adds only the other three corners.

What the crossings show
-----------------------

The preamp is the only block that stops meeting its rows at a crossing. With
a hot die and fast passives (fast_hot_low and slow_fast_passives) the
constant-gm reference sets a larger tail current, because the rppd resistor
is low, while the supply is at its lowest. The larger load drop pushes the
conducting pair device at tap 15 into triode (-130 mV and -52 mV), which also
raises the input load to 1.54 pF and 1.41 pF, and the tail at tap 1 keeps
only 15 mV of headroom when the transistors are slow. These cases are not
mended yet. The fast and hot case at low supply is kept as own rows of the
sign-off (``pair_saturation_fast_hot`` and ``input_load_fast_hot``), and the
passives crossings stand on the open items, because a sign-off row can't move
the passives apart from the process corner.
