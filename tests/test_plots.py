"""Datasheet plots."""

import math
import sys
from pathlib import Path

import numpy
import pytest
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402


def quantized_records(thresholds):
    records = {}
    for tone_bin in plots.MODEL_BINS:
        codes = []
        for n in range(plots.MODEL_POINTS):
            volts = plots.TONE_CENTRE + plots.TONE_AMPLITUDE * math.sin(2 * math.pi * tone_bin * n / plots.MODEL_POINTS + 0.3)
            codes.append(sum(volts >= level for level in thresholds))
        records[tone_bin] = codes
    return records


IDEAL = [plots.FIRST_THRESHOLD + plots.LSB * code for code in range(15)]


def test_ideal_quantizer_is_linear():
    levels, dnl, inl, total = plots.transition_levels(quantized_records(IDEAL))
    assert total == 7 * plots.MODEL_POINTS
    assert max(abs(value) for value in dnl) < 0.05
    assert max(abs(value) for value in inl) < 0.05
    assert levels[7] == pytest.approx(IDEAL[7], abs=0.001)


def test_moved_threshold_shows_in_both_neighbours():
    moved = list(IDEAL)
    moved[7] += 0.5 * plots.LSB
    _, dnl, inl, _ = plots.transition_levels(quantized_records(moved))
    assert dnl[6] == pytest.approx(0.5, abs=0.08)
    assert dnl[7] == pytest.approx(-0.5, abs=0.08)
    assert inl[7] == pytest.approx(0.5, abs=0.08)


def test_missing_code_fails():
    merged = list(IDEAL)
    merged[8] = merged[7]
    with pytest.raises(plots.PlotError):
        plots.transition_levels(quantized_records(merged))


def test_model_run_without_records_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.model_records(tmp_path, "tt")


def test_tone_level_in_dbfs():
    codes = plots.enob.read_record(Path(__file__).parent / "cases" / "enob" / "sine_bin31.txt")
    levels = plots.spectrum_levels(codes)
    # A 0.151 V tone against an 8 LSB full-scale amplitude of 0.16 V
    assert levels[31] == pytest.approx(20 * math.log10(0.151 / 0.16), abs=0.3)
    assert levels.min() >= plots.FLOOR_DBFS


# Run folders for the drawing tests
NAME = "CI run of commit 0123abc"
VALUES = [("enob", "tt", 3.84), ("tone_gain", "tt", 0.971), ("enob", "ss", 3.42), ("tone_gain", "ss", 1.009)]


def write_values(run, rows):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,schematic" for row, where, value in rows]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    from test_converter import VDD, synthetic_run

    folder = tmp_path_factory.mktemp("rollcheck")
    print(f"test_plots: writing a run folder in {folder}")
    write_values(folder, VALUES)

    # Write the converter's waveforms, deck and netlist at tt
    converter_folder = folder / "spec" / "converter" / "tt"
    converter_folder.mkdir(parents=True)
    table, _ = synthetic_run()
    names = list(table)
    with open(converter_folder / "converter.txt", "w") as stream:
        stream.write(" ".join(names) + "\n")
        numpy.savetxt(stream, numpy.column_stack([table[name] for name in names]), fmt="%.9g")
    (converter_folder / "run.sp").write_text(f"* converter\n.param dvdd={VDD}\n")
    (converter_folder / "cells.spice").write_text("* extracted array, reduced\n")

    # Write the model's records at tt
    model_folder = folder / "spec" / "model" / "tt"
    model_folder.mkdir(parents=True)
    for tone_bin, codes in quantized_records(IDEAL).items():
        (model_folder / f"enob_{tone_bin}_record.txt").write_text("".join(f"{code}\n" for code in codes))
    return folder


def check_png(path):
    with Image.open(path) as image:
        assert image.format == "PNG"
        assert image.width <= 800 and image.height <= 500
        assert NAME in image.text["Title"]
    assert path.stat().st_size < 100_000


def test_spectrum_is_drawn(run, tmp_path):
    out = tmp_path / "spectrum.png"
    plots.spectrum_plot(run, "tt", out, NAME)
    check_png(out)
    with Image.open(out) as image:
        assert "extracted array" in image.text["Title"]


def test_corners_are_drawn_from_the_command_line(run, tmp_path):
    out = tmp_path / "corners.png"
    assert plots.main(["--name", NAME, "corners", str(run), "--out", str(out)]) == 0
    check_png(out)


def test_frequency_is_drawn(run, tmp_path):
    out = tmp_path / "frequency.png"
    plots.frequency_plot(run, [run], "tt", out, NAME)
    check_png(out)


def test_linearity_is_drawn(run, tmp_path):
    out = tmp_path / "linearity.png"
    plots.linearity_plot(run, "tt", out, NAME)
    check_png(out)


def test_run_without_waveforms_fails(tmp_path):
    write_values(tmp_path, VALUES)
    with pytest.raises(plots.PlotError):
        plots.spectrum_plot(tmp_path, "tt", tmp_path / "spectrum.png", NAME)
    assert not (tmp_path / "spectrum.png").exists()


def test_deck_without_supply_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* converter\n.param avdd=1.2\n")
    with pytest.raises(plots.PlotError):
        plots.corner_dvdd(tmp_path / "run.sp")


def test_spectrum_without_enob_row_fails(run, tmp_path):
    write_values(run, [("tone_gain", "tt", 0.971)])
    try:
        with pytest.raises(plots.PlotError, match="no enob row"):
            plots.spectrum_plot(run, "tt", tmp_path / "spectrum.png", NAME)
    finally:
        write_values(run, VALUES)


def test_run_without_values_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.corners_plot([tmp_path], tmp_path / "corners.png", NAME)
    assert plots.main(["corners", str(tmp_path), "--out", str(tmp_path / "corners.png")]) == 1


def test_frequency_without_transistor_row_fails(run, tmp_path):
    write_values(tmp_path, [("tone_gain", "tt", 0.971)])
    with pytest.raises(plots.PlotError, match="no enob row"):
        plots.frequency_plot(run, [tmp_path], "tt", tmp_path / "frequency.png", NAME)


def test_short_model_record_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    for tone_bin, codes in quantized_records(IDEAL).items():
        (folder / f"enob_{tone_bin}_record.txt").write_text("".join(f"{code}\n" for code in codes[:-1]))
    with pytest.raises(plots.PlotError):
        plots.linearity_plot(tmp_path, "tt", tmp_path / "linearity.png", NAME)
