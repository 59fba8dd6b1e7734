# Rollcheck

Rollcheck is a 4-bit, 1 GS/s flash ADC macro for on-die droop detection, built
on IHP SG13G2 with sg13_lv devices. It digitises a divided copy of a
processor's core rail over 0.70 to 1.02 V (20 mV per LSB) from a 1.08 to
1.32 V supply. A Kelvin-tapped rppd ladder sets fifteen thresholds, and each
of fifteen slices compares the input with its tap in a resistively loaded
NMOS preamp, a StrongARM latch and a NAND SR latch. A tapered inverter chain
clocks every slice, and a SystemVerilog encoder corrects bubbles and emits a
binary code every clock, plus one code in every 17 clocks in production test
mode. There is no track-and-hold, so the rising clock edge at the slices is
the sampling instant.

The preamp tails come from a constant-gm reference whose resistor is the same
rppd unit as the preamp loads. Pair and reference run in weak to moderate
inversion, where the tail current is proportional to absolute temperature, so
the preamp gain is a ratio of like resistors and like transistors and holds
over temperature.

```
 VIN (50 ohm from the bench) --+--------+--- ... ---+
                               v        v           v
 REFP -+- ladder, 16 rppd -- tap1 --- tap2 - ... -- tap15 -+- REFN
 REFPS +  units, cmim per tap                              +- REFNS
                            slice1   slice2   ...   slice15   (preamp, StrongARM, SR latch)
                               | T1     | T2          | T15
 CLK - clkbuf -+- CLKA -- spine, fed at slice 8 ------+
               +- CLKD (inverted, delayed) --> encoder --> DOUT[3:0], TOUT[3:0], TSTB, DCLK
 bias (constant-gm, start-up) - VBN --> every preamp tail
```

## Results

The figures below were made by `.ci/run` of commit 20b3500 in a fresh clone
with an empty HOME on 2026-12-26, which passed in 32.5 minutes with SIGNOFF
OPEN on both configurations. The converter, ramp, power and agreement benches
run the slice array's reduced extraction with the schematic bias and clock
buffer around it, and the array configuration runs its decision bench on the
same extraction. The leaf-cell benches run the schematics, and the model
takes its slices from the schematics at the same corner. The datasheet
(`doc/datasheet.rst`) gives every row at every corner, with its plots. The
rows not met stand with their reasons in `signoff/pending`.

![Slice array with its ladder](doc/array_layout.png)

| Row | Limit | tt | ss | ss_cold | ff | Netlist |
|---|---|---|---|---|---|---|
| ENOB, 64-point record (converter) | at least 3.5 bit | 3.84 | 3.67 | 3.74 | 3.82 | extracted array |
| Tone amplitude in the codes over the source's (converter) | at least 0.95 | 0.971 | 1.009 | 0.996 | 0.961 | extracted array |
| Largest code error at the fitted aperture delay (converter) | at most 1 LSB | 1 | 1 | 1 | 1 | extracted array |
| Test-mode codes differing from DOUT, 7 kept codes (converter) | 0 | 0 | 0 | 0 | 0 | extracted array |
| Capture margin with the routed clock tree (converter) | at least 0 ps | 193 | 60 | 97 | 264 | extracted array |
| Tap 8 ripple with the Nyquist tone (converter) | at most 2 mV | 1.78 | 1.44 | 1.16 | 2.26 | extracted array, missed at ff |
| Missing codes on a slow ramp (ramp) | 0 | 0 | | | | extracted array |
| Power, worse of normal and test mode, encoder with its routed wires (power) | at most 14 mW | 13.76 | | | | extracted array and routed encoder, kit cells extracted |
| Clock buffer charge per cycle over one CLKA rise (clock) | at most 2 | 4.15 | | | | schematic, missed |
| Final tail current of the bias, lower ramp (bias) | at least 100 uA | 204 | 237 | 128 | 189 | schematic |
| Start-up after the supply (bias) | at most 1000 ns | 141 | 604 | 166 | 304 | schematic |
| Decision time at 5 mV, taps 1, 8 and 15 (array decision) | at most 350 ps | | 337.3 | 359.0 | | extracted array, missed at ss and ss_cold (a repeated decision can come out wrong) |
| Decision time at 5 mV (decision) | at most 350 ps | | 334.1 | 344.3 | | slice schematic |
| Offset sigma at taps 1, 8 and 15, 30 samples, each threshold found with the slice deciding once from rest (offset) | at most 4 mV | 2.84, 3.41, 3.24 | 3.06, 3.41, 3.42 | 2.98, 3.29, 3.21 | 2.96, 3.35, 3.31 | schematic |
| Noise referred to VIN, an estimate from .noise (noise) | at most 1000 uV | 337 | 395 | 298 | 290 | schematic |
| Preamp gain and bandwidth (preamp) | at least 4, 3 GHz | | 1.83, 2.28 | 1.85, 2.19 | | schematic, missed |
| Preamp recovery (recovery) | at most 115 ps | 137 | 143 | 149 | 132 | schematic, missed |
| Reordered test-mode record against the full-rate one (model) | 0 codes | 0 | 0 | 0 | 0 | model |
| Model ENOB against the transistors' (agreement) | at most 0.25 bit | 0.09 | | | | model and extracted array |
| Worst model ENOB over 2048-point records, five dies, stretch (model) | at least 3.7 bit | 3.35 | 3.35 | 3.58 | 3.42 | model, missed |
| Logic bench failures (logic) | 0 | 0 | | | | model and encoder RTL |
| Setup and hold slack at slow and fast, 5% derate, route violations (flow) | at least 0 ns, 0 | 0.051, 0.030, 0 | | | | routed encoder |
| DRC errors and LVS of the drawn array (`signoff/array.toml`) | 0, match | 0, match | | | | layout |

The stretch figures are the worst of the dies that ran, because die 2 at
ss_cold stopped in its characterisation (see `signoff/pending`). The clock,
tail headroom, pair saturation and input load rows are in the datasheet, and
all are met but the charge row.

The power bench runs 40 clocks of the Nyquist tone in normal mode and then
40 in test mode, with each net of the routed encoder loaded by its
capacitance from the flow's SPEF and each kit cell simulated as extracted
from the kit's layout, and the row takes the worse mode. The
split at tt is below. The bench runs at `reltol=1e-3` with KLU, not at the
sign-off's 1e-4, because a run at 1e-4 did not finish within 30 minutes. A
pair of runs of the same deck on an earlier encoder read `power_mw` 0.13%
higher at 1e-3 than at 1e-4 (design notes, power bench with the encoder's
wires and test mode).

| Power at tt, mW | Slices | Clock buffer | Bias | Ladder | Encoder | Total |
|---|---|---|---|---|---|---|
| Normal mode | 6.45 | 3.46 | 0.02 | 0.38 | 3.05 | 13.36 |
| Test mode | 6.44 | 3.46 | 0.02 | 0.38 | 3.47 | 13.76 |

The clock buffer's share is the current that its PMOS sources and bulks draw
from AVDD, an upper estimate. The routed encoder's clock tree holds 9
buffers on CLKD (the flow bench's `clock_buffers`), and its two clock gates
drive their flops without buffers. The decimation ring is a twisted ring of
9 flops behind the test clock gate, and TOUT's four flops take a clock edge
only when they load.

## Commands

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and
d_cosim, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout with its
Python module, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3
with NumPy, matplotlib and pytest, and
the sign-off command `signoff`, which the project needs and does not contain.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the encoder through the stock flow, the layout and its extraction, then runs the converter bench at tt, prints its figures and names the rows that it misses. It fails only when the run prints no figures. On a fresh clone of commit e74068f it took 12.1 minutes on an otherwise idle machine, of which about 3.5 minutes are the build with the flow and the rest the converter run at tt. |
| `make test` | Builds everything, runs the unit tests and the encoder's RTL bench, prints the open items and runs `signoff run` whole on `signoff/rollcheck.toml` and `signoff/array.toml` (this is what CI runs, through `.ci/run`) |
| `make layout` | Draws the slice array with its ladder in Magic (`layout/array.tcl`) and writes `build/layout/array.gds` |
| `make extraction` | Extracts the array with Magic through `signoff extract` (`build/extracted/magic/array.spice`) and merges its parallel fingers into `build/extracted/array_reduced.spice`, the netlist that both sign-off configurations simulate. `make build` runs it. |
| `make wiring` | Prints the wire capacitance of the comparator, latch and preamp nodes, VIN and CLKA in Magic's extraction |
| `make rules` | Runs the project's own substrate-tie (LU.b) and wide-line spacing scripts on the array's GDS. `make test` runs it too. |
| `make plots RUN="..."` | Draws the datasheet's plots with matplotlib (`doc/plots/`) and writes its results table (`doc/results_table.rst`) from the run folders that `make test` leaves in `build/signoff`, with RUN naming that run in the titles |
| `make flow` | Runs the encoder through the stock OpenROAD flow in `build/flow` (`flow/run.sh`), whose routed netlist the power bench simulates. `make build` runs it. |
| `make crossings` | Runs the bias, preamp, decision, clock and offset benches at the crossing corners of `crossings/crossings.toml`, outside CI, with logs in `build/crossings/`. Its results are in `doc/crossings.rst`. Use `make -j5 crossings` to run the benches side by side. |

`signoff sim signoff/rollcheck.toml BENCH --corner tt` runs one bench at one
corner while you work.

`python3 -m rollcheck.reorder CAPTURE` turns a test-mode capture of TOUT
(one code a line in strobe order, at least 64 strobes) into the 64-point
record, one code a line, which `python3 -m rollcheck.enob` then measures.
Strobes past the first 64 must repeat the record, and the command fails on
the first one that doesn't, because that means the tone or the strobe
slipped. It also fails on a blank or garbled line, a short capture, and a
`--decimation` that shares a factor with `--length`.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | in | 0.70 to 1.02 V | Input, driven through 50 ohm |
| REFP, REFN | in | 1.02 V, 0.70 V | Ladder force pins |
| REFPS, REFNS | out | | Kelvin sense of the ladder ends, carrying no current |
| CLK | in | 0 to AVDD | Sample clock, 1 GHz, 50% duty, rising edge samples |
| RST_N | in | DVDD logic | Encoder reset, active low, asynchronous assert, released on the second CLKD edge |
| TEST | in | DVDD logic | Production test mode |
| DCLK | out | DVDD logic | Encoder clock. DOUT changes just after it rises, so you capture DOUT on the next rising edge. TOUT and TSTB can change more than one DCLK period after the edge that loads them, so read TOUT on an edge of TSTB. |
| DOUT[3:0] | out | DVDD logic | Code of every sample, after the fourth CLKD edge that follows its CLK edge |
| TOUT[3:0] | out | DVDD logic | Test-mode code, loaded once in 17 clocks and held |
| TSTB | out | DVDD logic | Toggles 8 clocks after each TOUT update |
| AVDD | supply | 1.08 to 1.32 V | Slices, clock buffer, bias |
| DVDD | supply | equal to AVDD | Encoder |
| VSS | ground | 0 V | Common ground and substrate |

In test mode the encoder keeps samples k0, k0+17, k0+34 and so on, where k0
is the sample captured on the third CLKD edge after TEST rises. TOUT is loaded
with the code that DOUT takes on the same edge. Because 17 is coprime with 64
and the test tone repeats every 64 samples, the m-th kept code belongs at
position 17m mod 64 of the record.

## Logic bench

The logic bench checks the encoder RTL inside the converter model in Icarus.
`python3 -m rollcheck.logic` compiles `rtl/encoder.sv`, `rtl/model.sv` and
`rtl/logic_tb.sv`, runs them on the slice parameters in
`tests/cases/logic/crossed.txt` with temporal noise off, and prints
`checks = N` and `failures = N`. It exits non-zero and prints no count when
the simulation fails or when its counts are missing or garbled. Because no
transistor corner reaches it, the `logic` bench in `signoff/rollcheck.toml`
declares `no_corners` and its row is judged at tt.

The characterisation is made up by `tests/cases/make_logic_cases.py`. Its
slices have crossed thresholds at taps 3 to 5, 7 and 8, and 11 and 12, so the
thermometer code carries bubbles, and slice 14 decides so slowly near its
threshold that its SR latch sometimes keeps the previous bit. Slice 3 decides
above taps 4 and 5, so code 4 never appears. CLKD is CLK delayed by 750 ps.

VIN carries the production tone (bin 31 of 64), except for one triangle ramp
from 0.68 to 1.04 V and back over 360 clocks. The testbench runs these steps
in order:

1. Reset with TEST unknown, then high, and release into test mode.
2. Leave test mode and run 120 clocks in normal mode.
3. Ramp in normal mode.
4. Keep 66 codes of the tone in test mode, then leave it.
5. Enter and leave test mode 17 times, once at each phase of the ring, with
   1 to 4 clocks of normal mode between the runs.
6. Assert reset in test mode between edges, release it with TEST high, then
   assert it again, drop TEST and release it in normal mode.

After every CLKD edge the outputs are compared with what the encoder's
timing predicts:

| Output | Expected |
|---|---|
| DOUT, TOUT, TSTB | Never unknown, from the first edge of reset on and 1 ps after RST_N falls |
| DOUT | The majority-voted, OR-encoded value of THERM as it stood at the CLKD edge three edges earlier, or 0 for a capture before the first edge after reset is released |
| TOUT | Equal to DOUT on the third edge after k0 and every 17 edges after that, and held in between |
| TSTB | Toggles 8 edges after each TOUT update |
| All | 0 while RST_N is low |

Reset is released on the second CLKD edge after RST_N rises. The kept sample
k0 is captured on the third CLKD edge after TEST rises, or after reset is
released with TEST high. When TEST falls, updates and strobes that fall due up
to the third CLKD edge after it still happen, and none happens after that. The
ramp must show the fifteen possible codes, at least one captured code must
hold a bubble, and the test-mode runs after reset and the long run must give
their counts of updates.

One `signoff sim signoff/rollcheck.toml logic --corner tt --samples 0` run of
this version made 11,218 checks over 2,739 CLKD edges with 0 failures (model
with the encoder RTL). The planted fault `tests/faults/test_gate_enable.patch`
opens the test clock gate on test_mode alone, and the same run on a patched
copy gave 2,687 failures.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells (ladder, bias, preamp, comparator, srlatch, clkbuf), each drawn as its circuit with wires |
| `spice/` | Hand-written upper levels (slice, array, rollcheck), the array with its drawn clock spine as resistors for the clock bench, and the encoder's d_cosim wrapper |
| `rtl/` | Encoder and its own testbench, the converter model with its run harness, and the logic testbench around the model |
| `synth/` | Yosys script and the script that puts the routed encoder netlist in the kit's pin order and loads each net with its wire capacitance from the flow's SPEF |
| `flow/` | The encoder's stock OpenROAD flow: its configuration, constraints, the script that resizes the clock tree's leaves and takes the buffers out behind the clock gates, the report script and the script that runs it |
| `benches/` | ngspice decks and their post scripts |
| `rollcheck/` | ENOB, reorder of the test-mode capture, aperture fit, the benches' waveform analysis, and the model and agreement command benches with the slice characterisation |
| `layout/` | Magic script of the slice array, the GDS post-step for rppd, the script that reduces the extraction, the wiring report, the picture script and the rule scripts in `layout/rules/` |
| `signoff/` | Sign-off configurations (the whole converter, and the drawn slice array), the locked limits and the open items |
| `crossings/` | Configuration of the crossing corners, used only by `make crossings` |
| `tests/` | Unit tests, their cases and the planted faults |
| `doc/` | Datasheet with its plots and results table and the scripts that make them, design review, design notes and the crossing runs |

## CPU time

The table gives the time of every bench run in the `.ci/run` of commit
20b3500, taken from the times of each run's folder, from its first file to
its last. Every run is one single-threaded job, except the flow, which runs
on two threads. The two sign-off configurations run side by side and each
starts as many jobs as there are cores, so up to 16 jobs shared the 8 cores,
and a figure can be up to twice that run's CPU time. The whole run took
32.5 minutes, against CI's aim of 30.

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| converter (tt, ss, ss_cold, ff) | 4 | 998, 883, 1877, 1053 | 4812 |
| model (characterisation, noise and eight Icarus runs) | 24 | 48 to 104 | 1978 |
| ramp | 1 | 1867 | 1867 |
| offset | 120 | 7 to 22 | 1383 |
| power (40 clocks in each mode) | 1 | 1271 | 1271 |
| agreement (converter in normal mode, characterisation, one Icarus run) | 1 | 1176 | 1176 |
| array decision, extracted (`signoff/array.toml`) | 2 | 164, 249 | 413 |
| clock | 4 | 80 to 97 | 346 |
| flow (OpenROAD, two threads) | 1 | 171 | 171 |
| preamp | 5 | 21 to 32 | 124 |
| recovery | 4 | 17 to 25 | 79 |
| decision | 2 | 8, 9 | 17 |
| logic (Icarus, encoder in the model) | 1 | 17 | 17 |
| bias | 4 | 3 to 4 | 14 |
| noise | 4 | 1 or less | 2 |
