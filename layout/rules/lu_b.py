#!/usr/bin/env python3
"""Substrate tie distance (LU.b)."""

import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import command_line, progress, read_layout  # noqa: E402

SCRIPT = "lu_b"
LIMIT_UM = 20.0
NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing"]

# Vertices of the circle that grows the ties. They lie on the circle, so the
# grown ties fall short of the true distance by at most 2 nm at 20 um and the
# figure errs high.
CIRCLE_POINTS = 256


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    """The parts of the N+ area farther than radius (in database units) from every tie."""
    if radius <= 0:
        return nplus.dup()
    return nplus - ties.minkowski_sum(circle(radius))


def derive(regions):
    """N+ active outside NWell, and the substrate ties."""
    activ = regions["Activ.drawing"]
    nwell = regions["NWell.drawing"]
    nactiv = activ - (regions["pSD.drawing"] + regions["nSD.block"])
    pactiv = activ & regions["pSD.drawing"]
    nplus = nactiv - nwell
    ties = (pactiv - nwell - regions["PWell.block"]).interacting(regions["Cont.drawing"])
    return nplus, ties


def worst_distance(nplus, ties):
    """Largest distance from any point of the N+ area to its nearest tie, in database units."""
    if nplus.is_empty():
        return 0
    box = (nplus + ties).bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    if ties.is_empty() or not beyond(nplus, ties, high).is_empty():
        return None
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def main():
    arguments = command_line("Check that every part of an N+ area outside NWell lies within 20 um of a substrate tie.")

    # Read the layout
    layout = read_layout(SCRIPT, arguments, NAMES)
    if layout is None:
        return 2
    dbu, top, regions = layout

    # Derive N+ areas and ties
    nplus, ties = derive(regions)
    progress(SCRIPT, f"{top}: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties with contacts")

    # Measure the worst distance
    worst = worst_distance(nplus, ties)
    far = beyond(nplus, ties, round(LIMIT_UM / dbu)) if not ties.is_empty() else nplus
    far_um2 = far.area() * dbu * dbu
    if worst is None:
        box = nplus.bbox()
        progress(SCRIPT, f"an N+ area has no substrate tie at any distance, near ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um")
        worst_um = math.inf
    else:
        worst_um = worst * dbu
    for box in [polygon.bbox() for polygon in far.each()][:10]:
        progress(SCRIPT, f"N+ beyond {LIMIT_UM:g} um of a tie in ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")

    # Print figures
    print(f"lu_b_worst_um = {worst_um:.3f}")
    print(f"lu_b_far_um2 = {far_um2:.4f}")
    if worst_um > LIMIT_UM or far_um2 > 0:
        progress(SCRIPT, f"violation: N+ lies up to {worst_um:.3f} um from a substrate tie, against at most {LIMIT_UM:g} um")
        return 1
    progress(SCRIPT, f"passed: every N+ area lies within {worst_um:.3f} um of a substrate tie")
    return 0


if __name__ == "__main__":
    sys.exit(main())
