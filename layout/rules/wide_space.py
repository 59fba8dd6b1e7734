#!/usr/bin/env python3
"""Space beside wide metal lines."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import command_line, progress, read_layout  # noqa: E402

SCRIPT = "wide_space"

# Rules as (figure, layer, line wider than, run above, least space), in um
RULES = [
    ("metal1_wide_space_um", "Metal1.drawing", 0.30, 1.0, 0.22),
    ("metal1_10um_space_um", "Metal1.drawing", 10.0, 10.0, 0.60),
    *[(f"metal{n}_wide_space_um", f"Metal{n}.drawing", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"metal{n}_10um_space_um", f"Metal{n}.drawing", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("topmetal2_wide_space_um", "TopMetal2.drawing", 5.0, 50.0, 5.0),
]

# Spaces up to this many um beyond a rule are reported as the figure
WINDOW_UM = 1.0

# Work at twice the database resolution, so that "wider than" and "above"
# are strict: a line of exactly 0.30 um is not wide, and 0.301 um is.
SCALE = 2


def wide_part(metal, width):
    """The parts of the metal wider than width (scaled database units)."""
    half = width // 2 + 1
    return metal.sized(-half).sized(half) & metal


def spaces(metal, wide, space, run, window):
    """Edge pairs beside a wide part closer than space + window over a run above run."""
    limit = space + window
    pairs = metal.separation_check(wide, limit, False, db.Metrics.Euclidian, None, run + 1)

    # Add notches, which the check against the wide parts misses inside one
    # polygon, where one side lies on the outline of a wide part
    outline = wide.edges() & metal.edges()
    for pair in metal.notch_check(limit, False, db.Metrics.Euclidian, None, run + 1).each():
        if any(not (db.Edges([edge]) & outline).is_empty() for edge in (pair.first, pair.second)):
            pairs.insert(pair)
    return pairs


def check(regions, dbu):
    """{figure: (least space in um or None, violations)} for every rule."""
    magnify = db.ICplxTrans(float(SCALE))
    unit = dbu / SCALE
    results = {}
    for figure, layer, width_um, run_um, space_um in RULES:
        metal = regions[layer].transformed(magnify)
        width, run, space = (round(value / unit) for value in (width_um, run_um, space_um))
        wide = wide_part(metal, width)
        pairs = spaces(metal, wide, space, run, round(WINDOW_UM / unit)) if not wide.is_empty() else db.EdgePairs()
        distances = [pair.distance() for pair in pairs.each()]
        close = [pair for pair in pairs.each() if pair.distance() < space]
        for pair in close[:10]:
            box = pair.bbox()
            progress(SCRIPT, f"{layer} space {pair.distance() * unit:.3f} um beside a line wider than {width_um:g} um,"
                             f" at ({box.left * unit:.3f}, {box.bottom * unit:.3f}) um")
        least = min(distances) * unit if distances else None
        results[figure] = (least, len(close))
        progress(SCRIPT, f"{figure}: {wide.count()} wide parts, {len(close)} spaces under {space_um:g} um")
    return results


def main():
    arguments = command_line("Check the space beside wide lines on Metal1 to Metal5 and TopMetal2.")

    # Read the layout
    names = sorted({rule[1] for rule in RULES})
    layout = read_layout(SCRIPT, arguments, names)
    if layout is None:
        return 2
    dbu, top, regions = layout

    # Check each rule
    progress(SCRIPT, f"checking {top}")
    results = check(regions, dbu)

    # Print figures
    violations = 0
    for figure, layer, width_um, run_um, space_um in RULES:
        least, count = results[figure]
        if least is None:
            progress(SCRIPT, f"{figure}: no space within {space_um + WINDOW_UM:g} um of a line wider than {width_um:g} um, so the window is printed")
            least = space_um + WINDOW_UM
        print(f"{figure} = {least:.3f}")
        violations += count
    print(f"wide_space_violations = {violations}")
    if violations:
        progress(SCRIPT, f"violation: {violations} spaces beside wide lines are under their rule")
        return 1
    progress(SCRIPT, "passed: every space beside a wide line meets its rule")
    return 0


if __name__ == "__main__":
    sys.exit(main())
