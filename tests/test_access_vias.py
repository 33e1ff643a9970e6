"""Design review, D1: the kit's Via1 at every declared access point of every cell passes the kit's DRC deck.

ICHOR architecture, section 3.3: each pin covers an access point (a Metal1 track y = 0.42k crossing a Metal2 track
x = 0.24 + 0.48j) where the Via1 that the router drops (Via1_XY of the kit's technology LEF) fits against the
cell's own metal and the rails. Here every cell with signal pins, built into a temporary folder, is placed in a
test block of three rows (R0, MX sharing VDD with the first, R0 sharing VSS with the second), each row
    tap | cell R0 | cell R0 | cell MY | cell R0 | tap | next cell ... | tap
so that the cell abuts itself right side to left side, right to right and left to left, and every row starts
and ends with the tie cell tap, as a placed row does. At every declared access point of every instance the
kit's Via1_XY is drawn (Metal1 pad, Via1 cut, Metal2 pad), and one vertical Metal2 strip, as wide as the via's
Metal2 pad, joins all points on one x of the block, so that Metal2 width, space and area are met as a router's
wire meets them. The kit's deck (run_drc.py, FEOL and BEOL, --no_density) must report no error at all.

The deck runs serially (--mp=1) and its report is read by ichor/kit_drc.py: every rule table that the deck
asks for must be present in the merged results database, and a logged failure, a traceback, a missing verdict,
report or count, or an exit status that disagrees with the counts fails (design review R3-2; the reader's own
tests and planted cases are tests/test_kit_drc.py).

A planted case, a copy of the block with one extra Via1 moved 0.04 um below track 1 (toward the VSS rail) at
c2r_x1's first access point, must be reported under M1.b.
"""
import os

import klayout.db as db

from ichor.kit_drc import nonzero, run_deck
from ichor.template import T, LAYERS

RAILS = ("VDD", "VSS")
TAP = "tap"                          # the template's tie cell; every row of the block starts and ends with it
TOP = "access_vias"
N_ROWS = 3                           # R0, MX (VDD shared with row 0), R0 (VSS shared with row 1)
ORDER = ("R0", "R0", "MY", "R0")     # abutments: right to left, right to right, left to left


def um(v):
    return int(round(v * 1000))


# -- the test block -----------------------------------------------------------------------------------------

def test_the_tie_cell_is_built(built):
    assert TAP in built[1], f"no tie cell {TAP} among the cells"


def signal_cells(info):
    """Cells with signal pins; each signal pin must declare at least one access point."""
    names = []
    for name, d in sorted(info.items()):
        signal = [p for p in d["ports"] if p not in RAILS]
        if not signal:
            continue
        assert sorted(d["access"]) == sorted(signal), f"{name}: access points for {sorted(d['access'])}, pins {signal}"
        assert all(d["access"][p] for p in signal), f"{name}: a pin without an access point"
        names.append(name)
    return names


def add_via(shapes_of, x, y):
    for name, r in (("Metal1", T.via_m1), ("Via1", T.via_cut), ("Metal2", T.via_m2)):
        shapes_of(name).insert(db.Box(um(x + r[0]), um(y + r[1]), um(x + r[2]), um(y + r[3])))


def row_plan(info, names):
    """The instances of one row, left to right: (cell, orientation R0 or MY, x of the left side)."""
    plan = []
    x = 0.0
    plan.append((TAP, "R0", x))
    x += info[TAP]["width_um"]
    for n in names:
        for o in ORDER:
            plan.append((n, o, round(x, 6)))
            x += info[n]["width_um"]
        plan.append((TAP, "R0", round(x, 6)))
        x += info[TAP]["width_um"]
    return plan


def make_block(gds_dir, info, names, path, extra=()):
    """Writes the test block to path; returns the via points (um), the declared ones and then extra."""
    ly = db.Layout()
    ly.dbu = 0.001
    for n in sorted(set(names) | {TAP}):
        ly.read(os.path.join(gds_dir, n + ".gds"))
    top = ly.create_cell(TOP)
    h = T.row_h
    points = []
    for k in range(N_ROWS):
        row = db.DTrans(0.0, k * h) if k % 2 == 0 else db.DTrans(db.DTrans.M0, 0.0, (k + 1) * h)
        for n, o, x in row_plan(info, names):
            w = info[n]["width_um"]
            t = row * (db.DTrans(x, 0.0) if o == "R0" else db.DTrans(db.DTrans.M90, x + w, 0.0))
            top.insert(db.DCellInstArray(ly.cell(n).cell_index(), t))
            for pts in info[n]["access"].values():
                for px, py in pts:
                    p = t * db.DPoint(px, py)
                    points.append((round(p.x, 6), round(p.y, 6)))
    points += [(round(px, 6), round(py, 6)) for px, py in extra]

    def shapes_of(name):
        return top.shapes(ly.layer(*LAYERS[name]))

    by_x = {}
    for px, py in points:
        add_via(shapes_of, px, py)
        by_x.setdefault(um(px), []).append(py)
    m2 = T.via_m2
    for ix, ys in sorted(by_x.items()):
        x = ix / 1000
        shapes_of("Metal2").insert(db.Box(um(x + m2[0]), um(min(ys) + m2[1]), um(x + m2[2]), um(max(ys) + m2[3])))
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(path, opt)
    return points


def test_every_access_via_in_flipped_abutted_rows_is_drc_clean(built, tmp_path):
    gds_dir, info = built
    names = signal_cells(info)
    assert names, "no cell with signal pins"
    gds = str(tmp_path / "access_vias.gds")
    points = make_block(gds_dir, info, names, gds)
    per_row = sum(len(p) for n in names for p in info[n]["access"].values()) * len(ORDER)
    assert len(points) == N_ROWS * per_row
    run_dir = tmp_path / "drc"
    run_dir.mkdir()
    errors = run_deck(gds, str(run_dir), TOP)
    print("DRC of the access-via block:", len(errors), "rules,", nonzero(errors) or "no errors")
    assert nonzero(errors) == {}


def test_a_via_moved_toward_the_vss_rail_is_caught(built, tmp_path):
    # Deliberate test bug: one extra Via1 on a copy of the test block, 0.04 um below track 1 at c2r_x1's first
    # declared access point in its first instance of row 0. Its Metal1 pad then ends 0.14 um above the VSS
    # rail, under M1.b (0.18 um); the deck must say so.
    gds_dir, info = built
    names = signal_cells(info)
    assert "c2r_x1" in names
    first = next(iter(info["c2r_x1"]["access"].values()))[0]
    x0 = next(x for n, o, x in row_plan(info, names) if n == "c2r_x1" and o == "R0")
    bad = (x0 + first[0], T.m1_tracks[0] - 0.04)
    tmp_gds = str(tmp_path / "access_vias_bad.gds")
    make_block(gds_dir, info, names, tmp_gds, extra=[bad])
    run_dir = tmp_path / "drc"
    run_dir.mkdir()
    errors = run_deck(tmp_gds, str(run_dir), TOP)
    print("DRC of the planted block:", nonzero(errors))
    assert errors["M1.b"] > 0
