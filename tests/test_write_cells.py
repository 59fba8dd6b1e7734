"""Encoder cell netlist writer with the routed wires."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "synth" / "write_cells.py"
CASES = ROOT / "tests" / "cases" / "cells"


def write_cells(tmp_path, spef_text=None, config_text=None):
    """Run the writer on the case, with its SPEF or configuration text replaced if given."""
    spef = CASES / "encoder.spef"
    if spef_text is not None:
        spef = tmp_path / "encoder.spef"
        spef.write_text(spef_text)
    config = CASES / "config.toml"
    if config_text is not None:
        config = tmp_path / "config.toml"
        config.write_text(config_text)
    output = tmp_path / "cells.spice"
    run = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "encoder.v"), str(spef), str(CASES / "cells.spice"),
         str(config), str(output)],
        capture_output=True, text=True)
    wires = {}
    if run.returncode == 0:
        for line in output.read_text().splitlines():
            match = re.fullmatch(r"Xwire_\S+ (\S+) VSS cparasitic c=(\S+)f", line)
            if match:
                wires[match.group(1)] = float(match.group(2))
    return run, wires


def case_text():
    return (CASES / "encoder.spef").read_text()


def config_text():
    return (CASES / "config.toml").read_text()


def test_each_net_gets_its_total_in_femtofarads(tmp_path):
    run, wires = write_cells(tmp_path)
    assert run.returncode == 0, run.stderr
    assert wires["n_clknet_0_clk"] == pytest.approx(12.5, rel=1e-6)
    assert wires["CLKD"] == pytest.approx(2.0, rel=1e-6)
    assert wires["n_000"] == pytest.approx(3.1, rel=1e-6)
    assert len(wires) == 32


def test_aliased_port_takes_the_wire_of_its_net(tmp_path):
    # tstb is assigned from captured[1], whose D_NET is 1.1 fF
    run, wires = write_cells(tmp_path)
    assert run.returncode == 0, run.stderr
    assert wires["TSTB"] == pytest.approx(1.1, rel=1e-6)


def test_femtofarad_unit_is_converted(tmp_path):
    run, wires = write_cells(tmp_path, case_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert run.returncode == 0, run.stderr
    assert wires["n_clknet_0_clk"] == pytest.approx(0.0125, rel=1e-6)


def test_unit_multiplier_is_applied(tmp_path):
    run, wires = write_cells(tmp_path, case_text().replace("*C_UNIT 1 PF", "*C_UNIT 2 PF"))
    assert run.returncode == 0, run.stderr
    assert wires["n_clknet_0_clk"] == pytest.approx(25.0, rel=1e-6)


def test_unknown_unit_fails(tmp_path):
    run, _ = write_cells(tmp_path, case_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"))
    assert run.returncode != 0
    assert "unit" in run.stderr


def test_missing_net_fails(tmp_path):
    # Drop the D_NET of _002_, which two cells use
    text = case_text()
    number = re.search(r"^(\*\d+) _002_$", text, re.M).group(1)
    block = re.search(rf"^\*D_NET {re.escape(number)} .*?^\*END\n", text, re.M | re.S).group(0)
    run, _ = write_cells(tmp_path, text.replace(block, ""))
    assert run.returncode != 0
    assert "missing" in run.stderr and "_002_" in run.stderr


def test_garbled_capacitor_line_fails(tmp_path):
    text = case_text().replace("1 *102:A 0.00625", "1 *102:A 0.00625 pf", 1)
    assert text != case_text()
    run, _ = write_cells(tmp_path, text)
    assert run.returncode != 0
    assert "cannot read" in run.stderr


def test_total_that_disagrees_with_its_capacitors_fails(tmp_path):
    text = case_text().replace("*D_NET *2 0.0125", "*D_NET *2 0.025", 1)
    assert text != case_text()
    run, _ = write_cells(tmp_path, text)
    assert run.returncode != 0
    assert "add up" in run.stderr


def test_net_unknown_to_the_netlist_fails(tmp_path):
    text = case_text().replace("*2 clknet_0_clk", "*2 clknet_9_clk", 1)
    run, _ = write_cells(tmp_path, text)
    assert run.returncode != 0
    assert "clknet_9_clk" in run.stderr


def test_cell_not_taken_from_the_layout_fails(tmp_path):
    text = config_text().replace('name = "sg13g2_nor4_1"\nparasitics = "c"', 'name = "sg13g2_nor4_1"')
    assert text != config_text()
    run, _ = write_cells(tmp_path, config_text=text)
    assert run.returncode != 0
    assert "sg13g2_nor4_1" in run.stderr and "sg13g2_buf_1" not in run.stderr


def test_unlisted_dclk_buffer_fails(tmp_path):
    text = config_text().replace('[[cell]]\nname = "sg13g2_buf_4"\nparasitics = "c"\n', "")
    assert text != config_text()
    run, _ = write_cells(tmp_path, config_text=text)
    assert run.returncode != 0
    assert "sg13g2_buf_4" in run.stderr


def test_garbled_configuration_fails(tmp_path):
    run, _ = write_cells(tmp_path, config_text=config_text().replace("[[cell]]", "[[cell", 1))
    assert run.returncode != 0
    assert "cannot read" in run.stderr
