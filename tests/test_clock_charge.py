"""Charge measures of the clock testbench."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURES = ("clock_supply", "clock_ua", "clka_charge", "clka_window_start", "clka_window_end",
            "clka_load_ff", "charge_ratio")

# A switched stand-in for the buffer, with the bench's clock and sources
STAND_IN = """clock charge measures
.param vdd=1.2
vclock avdd_clock 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
sup avdd_clock clka clk 0 switch
sdown clka 0 0 clk switch_low
.model switch sw vt=0.6 vh=0.01 ron=50 roff=1e12
.model switch_low sw vt=-0.6 vh=0.01 ron=50 roff=1e12
vclka clka clka_pin 0
cload clka_pin 0 500f
"""


def bench_measures():
    """The charge measures of benches/clock.sp, as written there."""
    kept = []
    keeping = False
    for line in (ROOT / "benches" / "clock.sp").read_text().splitlines():
        if line.startswith("+") and keeping:
            kept.append(line)
            continue
        keeping = bool(re.match(r"\.meas tran (%s) " % "|".join(MEASURES), line))
        if keeping:
            kept.append(line)
    assert sum(line.startswith(".meas") for line in kept) == len(MEASURES), "clock.sp lost one of its charge measures"
    return kept


def run(deck, tmp_path):
    path = tmp_path / "charge.sp"
    path.write_text(deck + "\n.tran 1p 6.3n\n" + "\n".join(bench_measures()) + "\n.end\n")
    print(f"running ngspice on {path}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def test_load_alone_gives_its_capacitance(tmp_path):
    figures = run(STAND_IN, tmp_path)
    assert figures["clka_load_ff"] == pytest.approx(500, rel=0.02)
    assert figures["charge_ratio"] == pytest.approx(1.0, rel=0.03)


def test_charge_outside_the_pin_counts_against_the_buffer(tmp_path):
    figures = run(STAND_IN + "cinside clka 0 500f\n", tmp_path)
    assert figures["clka_load_ff"] == pytest.approx(500, rel=0.02)
    assert figures["charge_ratio"] == pytest.approx(2.0, rel=0.03)


def test_missing_pin_source_gives_no_ratio(tmp_path):
    deck = STAND_IN.replace("vclka clka clka_pin 0", "rclka clka clka_pin 1m")
    figures = run(deck, tmp_path)
    assert "clka_load_ff" not in figures
    assert "charge_ratio" not in figures


def test_late_clock_gives_no_load(tmp_path):
    # CLKA still high from the cycle before when the window opens
    deck = STAND_IN.replace("pulse(0 {vdd} 0.2n", "pulse(0 {vdd} 0.75n")
    figures = run(deck, tmp_path)
    assert "clka_charge" in figures
    assert "clka_load_ff" not in figures
    assert "charge_ratio" not in figures
