"""Check that every N+ area outside a well lies within 20 um of a substrate tie (LU.b)."""
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
REACH_UM = 20.0


def region(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    active, poly = region(layout, top, ACTIV), region(layout, top, GATPOLY)
    psd, well = region(layout, top, PSD), region(layout, top, NWELL)

    # Split the active area outside wells into N+ and tie diffusion
    outside = active - well
    nplus = outside - psd
    ties = (outside & psd) - poly
    print(f"check_ties: {nplus.count()} N+ areas, {ties.count()} ties in {path}")
    if nplus.is_empty() or ties.is_empty():
        sys.exit("check_ties: no N+ area or no tie found, so nothing was checked")

    # Every part of N+ must fall inside the ties grown by the reach
    reach = round(REACH_UM / layout.dbu)
    far = nplus - ties.sized(reach)
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"check_ties: N+ farther than {REACH_UM} um from a tie at {box}")
    if not far.is_empty():
        sys.exit(1)
    print(f"check_ties: every N+ area lies within {REACH_UM} um of a tie")


if __name__ == "__main__":
    main(sys.argv[1])
