"""Own layout rule scripts on planted cases."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases" / "rules").glob("*.txt"))
sys.path.insert(0, str(ROOT / "layout" / "rules"))
from layers import default_map, read_map  # noqa: E402


def read_case(path):
    """The script, the expected outcome and figure, and the rectangles of a case."""
    script, expect, rectangles = None, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "run" and len(words) == 2:
            script = words[1]
        elif words[0] == "expect" and len(words) == 4 and words[1] in ("pass", "fail"):
            expect = (words[1], words[2], float(words[3]))
        elif words[0] == "rect" and len(words) == 6:
            rectangles.append((words[1], *map(float, words[2:])))
        else:
            raise ValueError(f"{path.name}:{number}: can't read {line!r}")
    if script is None or expect is None or not rectangles:
        raise ValueError(f"{path.name}: a case needs a run line, an expect line and rectangles")
    return script, expect, rectangles


def write_gds(rectangles, path):
    layer_map = read_map(default_map())
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, left, bottom, right, top_edge in rectangles:
        index = layout.layer(*layer_map[name])
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))


def run(script, *arguments):
    print(f"running {script} {' '.join(map(str, arguments))}")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules" / f"{script}.py"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    print(result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    script, (outcome, figure, value), rectangles = read_case(case)
    gds = tmp_path / f"{case.stem}.gds"
    write_gds(rectangles, gds)
    code, figures = run(script, gds)
    assert code == (0 if outcome == "pass" else 1)
    assert figures[figure] == pytest.approx(value, abs=0.003)


@pytest.mark.parametrize("script", ["lu_b", "wide_space"])
def test_missing_layout_fails(script, tmp_path):
    code, figures = run(script, tmp_path / "none.gds")
    assert code == 2 and not figures


@pytest.mark.parametrize("script", ["lu_b", "wide_space"])
def test_missing_layer_map_fails(script, tmp_path):
    gds = tmp_path / "case.gds"
    write_gds(read_case(CASES[0])[2], gds)
    code, figures = run(script, gds, "--layers", tmp_path / "none.lyp")
    assert code == 2 and not figures


@pytest.mark.parametrize("script", ["lu_b", "wide_space"])
def test_garbled_layout_fails(script, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 4)
    code, figures = run(script, gds)
    assert code == 2 and not figures
