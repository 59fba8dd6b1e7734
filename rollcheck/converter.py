"""Converter run figures."""

from types import SimpleNamespace

import numpy

from . import aperture, enob, waves

# Encoder timing
LATENCY = 4          # DOUT of a sample appears after its fourth CLKD edge, the capture edge being the first
STROBE_DELAY = 8     # TSTB toggles this many clocks after each TOUT update
DECIMATION = 17

# Test-mode run, and the kept codes that it holds
TEST_RUN = 120
KEPT = 7

# Flop window from the slow Liberty of sg13g2_dfrbpq_1 at its fastest slews
SETUP = 190e-12
HOLD = 100e-12

# Clock tree from CLKD to the capture flops, earliest and latest branch
# From the routed encoder (flow testbench) with the kit's typical, slow and
# fast Liberty. The kit has no Liberty at ss_cold, so that corner takes the
# typical earliest branch for setup and the slow latest one for hold.
TREE_LATENCY = {
    "tt": (195.5e-12, 198.9e-12),
    "ss": (306.9e-12, 311.6e-12),
    "ss_cold": (195.5e-12, 311.6e-12),
    "ff": (132.9e-12, 135.4e-12),
}

RECORD = 64
TONE_BIN = 31
DOUT = ["dout3", "dout2", "dout1", "dout0"]
TOUT = ["tout3", "tout2", "tout1", "tout0"]
THERMOMETER = [f"t{index}" for index in range(1, 16)]


class RunError(ValueError):
    """The run does not hold what the figures need."""


def first_after(edges, times):
    """Index of the first edge after each time."""
    index = numpy.searchsorted(edges, times, side="right")
    if numpy.any(index >= len(edges)):
        raise RunError("a sample has no capture edge after it")
    return index


def last_before(edges, time):
    index = int(numpy.searchsorted(edges, time, side="left")) - 1
    if index < 0:
        raise RunError("no edge comes before this time")
    return index


def codes_after(table, names, edges, period, level):
    """The bus value half a period after each edge."""
    return waves.bus(table, names, numpy.asarray(edges) + period / 2, level)


def take_record(table, vdd, record=RECORD, tone_bin=TONE_BIN):
    """The normal-mode record of DOUT, with the edges and timing it came from."""
    level = vdd / 2
    time = table["time"]
    for name in ["clk", "clkd", "dclk", "rst_n", "test", "vsrc", "tstb", "tap8", *DOUT, *TOUT, *THERMOMETER]:
        if name not in table:
            raise RunError(f"the run saved no {name}")

    # Find clock edges and the tone
    clocks = waves.crossings(time, table["clk"], level)
    dclks = waves.crossings(time, table["dclk"], level)
    if len(clocks) < record + 8 or len(dclks) < record + 8:
        raise RunError(f"only {len(clocks)} clock edges and {len(dclks)} DCLK edges")
    period = float(numpy.median(numpy.diff(clocks)))
    tone = aperture.sine_fit(time, table["vsrc"], tone_bin / record / period)

    # Check reset and the length of the test-mode run
    resets = waves.crossings(time, table["rst_n"], level)
    tests = waves.crossings(time, table["test"], level)
    if len(resets) != 1 or len(tests) != 1:
        raise RunError(f"RST_N rose {len(resets)} times and TEST {len(tests)} times, not once each")
    if waves.crossings(time, table["test"], level, rising=False).size:
        raise RunError("TEST fell during the run")
    if time[-1] - tests[0] < TEST_RUN * period:
        raise RunError(f"TEST is high for {(time[-1] - tests[0]) / period:.1f} clocks, less than {TEST_RUN}")

    # Map each sample to the DCLK edge that shows it on DOUT
    captures = numpy.searchsorted(dclks, clocks, side="right")
    visible = captures + LATENCY - 1
    sample_of_edge = {int(edge): sample for sample, edge in enumerate(visible)}

    # Find the first kept sample from the first strobe
    strobes = [t for t in waves.changes(time, table["tstb"], level) if t > tests[0]]
    if not strobes:
        raise RunError("TSTB never toggled in test mode")
    first = sample_of_edge.get(last_before(dclks, strobes[0]) - STROBE_DELAY)
    if first is None:
        raise RunError("the first strobe follows no code update")

    # Take the record from the first kept sample on
    last = first + record - 1
    if dclks[captures[first]] < resets[0] + period:
        raise RunError("the record starts before the encoder leaves reset")
    if last >= len(clocks) or visible[last] >= len(dclks):
        raise RunError("the run ends before the last code of the record appears")
    codes = codes_after(table, DOUT, dclks[visible[first:last + 1]], period, level)
    edges = clocks[first:last + 1]
    return SimpleNamespace(
        codes=codes, edges=edges, tone=tone, level=level, period=period, clocks=clocks, dclks=dclks,
        visible=visible, strobes=strobes, first=first, last=last,
    )


def analyse(table, vdd, record=RECORD, tone_bin=TONE_BIN, latency=(0.0, 0.0)):
    """Figures of one run; latency is the earliest and latest delay of the clock tree from CLKD to the capture flops."""
    early, late = latency
    if not 0 <= early <= late:
        raise RunError(f"tree latency of {early * 1e12:.0f} to {late * 1e12:.0f} ps is not an ordered pair")
    taken = take_record(table, vdd, record, tone_bin)
    codes, edges, tone, level, period = taken.codes, taken.edges, taken.tone, taken.level, taken.period
    clocks, dclks, visible, strobes, first, last = (
        taken.clocks, taken.dclks, taken.visible, taken.strobes, taken.first, taken.last
    )
    time = table["time"]

    # Score the record
    delay = aperture.fit_delay(codes, edges, tone)
    errors = aperture.code_errors(codes, edges, tone, delay)
    figures = {
        "enob": enob.enob(codes, tone_bin),
        "max_code_error": aperture.worst_error(errors),
        "aperture_ps": delay * 1e12,
        "tone_gain": aperture.tone_gain(codes, edges, tone),
    }

    # Compare each kept code with DOUT of its sample
    # The m-th strobe must show sample first + 17m, because the tester places
    # kept codes by that spacing. DOUT keeps its own path in test mode, so it
    # gives the normal-mode code of every sample.
    mismatches = kept = 0
    for index, strobe in enumerate(strobes):
        sample = first + DECIMATION * index
        if sample >= len(visible) or visible[sample] >= len(dclks) or dclks[visible[sample]] + period / 2 > strobe:
            break
        held = codes_after(table, TOUT, [strobe], period, level)[0]
        normal = codes_after(table, DOUT, dclks[visible[sample:sample + 1]], period, level)[0]
        mismatches += int(held != normal)
        kept += 1
    if kept < KEPT:
        raise RunError(f"only {kept} kept codes in test mode, fewer than {KEPT}")
    figures["test_mismatches"] = mismatches
    figures["kept_codes"] = kept

    # Measure tap ripple over the record
    window = (time >= edges[0]) & (time <= edges[-1] + period)
    tap = table["tap8"][window]
    figures["tap_ripple_mv"] = float(numpy.abs(tap - tap.mean()).max() * 1e3)

    # Check every thermometer change against its capture window
    # The flops see CLKD through the tree, so setup counts from its earliest
    # branch and hold from its latest.
    clkds = waves.crossings(time, table["clkd"], level)
    margins = []
    for name in THERMOMETER:
        for change in waves.changes(time, table[name], level):
            if change < clocks[first] or change > clocks[last] + period:
                continue
            cycle = last_before(clocks, change)
            capture = int(first_after(clkds, clocks[cycle:cycle + 1])[0])
            if capture == 0:
                raise RunError("a capture edge has no edge before it")
            margins.append(min(clkds[capture] + early - change - SETUP,
                               change - clkds[capture - 1] - late - HOLD))
    if not margins:
        raise RunError("no thermometer output changed during the record")
    figures["capture_margin_ps"] = min(margins) * 1e12
    return figures
