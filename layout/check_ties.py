"""Latch-up ties of a drawn cell: every part of its N+ Activ outside NWell within 20 um of a
substrate tie (the kit's rule LU.b, "any portion"). The kit's deck flags only an N+ Activ shape of
which no part is that near, so a long finger half out of reach passes there; this reads each part.

    klayout -b -r layout/check_ties.py -rd gds=build/layout/pa_power.gds

Prints each N+ Activ shape with parts out of reach (its uncovered box) and exits 1 if there is one;
a GDS with no N+ Activ or no tie fails too. A tie is pSD Activ outside NWell with a contact on it.
"""
import math
import sys

import klayout.db as db

LU_B_UM = 20.0
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)


def region(ly, top, ld):
    return db.Region(top.begin_shapes_rec(ly.layer(*ld))).merged()


def disc(r_dbu, n=64):
    # inscribed in the circle: the reach it gives is never more than the rule's
    return db.Polygon([db.Point(round(r_dbu * math.cos(2 * math.pi * k / n)),
                                round(r_dbu * math.sin(2 * math.pi * k / n))) for k in range(n)])


def main(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    activ, psd, nwell, cont = (region(ly, top, ld) for ld in (ACTIV, PSD, NWELL, CONT))
    nact = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    if nact.is_empty() or ties.is_empty():
        print("check_ties: %s has %d N+ Activ shapes and %d ties: nothing to judge"
              % (path, nact.count(), ties.count()))
        return 1
    reach = ties.minkowski_sum(disc(LU_B_UM / ly.dbu)).merged() + ties
    out = (nact - reach).merged()
    bad = nact.interacting(out)
    for p in bad.each():
        miss = (out & db.Region(p)).bbox().to_dtype(ly.dbu)
        print("LU.b: N+ Activ %s has parts beyond %.1f um of a tie: %s"
              % (p.bbox().to_dtype(ly.dbu), LU_B_UM, miss))
    print("check_ties: %s: %d of %d N+ Activ shapes with parts beyond %.1f um of a tie (ties: %d)"
          % (path, bad.count(), nact.count(), LU_B_UM, ties.count()))
    return 1 if bad.count() else 0


sys.exit(main(gds))  # noqa: F821 (klayout -rd gds=...)
