# ==================================================================================================
#  test_access_vias.py
#  Kit DRC of the Via1 at every access point
# ==================================================================================================
import os

import klayout.db as db

from ichor.kit_drc import nonzero, run_deck
from ichor.template import T, LAYERS

RAILS  = ("VDD", "VSS")
TAP    = "tap"                       # tie cell at both ends of every row
TOP    = "access_vias"
N_ROWS = 3                           # R0, MX (VDD shared with row 0), R0 (VSS shared with row 1)
ORDER  = ("R0", "R0", "MY", "R0")    # abutting right to left, right to right, left to left


def um(v):
    return int(round(v * 1000))


def test_the_tie_cell_is_built(built):
    assert TAP in built[1], f"no tie cell {TAP} among the cells"


def signal_cells(info):
    """Cells with signal pins, every one of which must declare an access point."""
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
    """One row's instances from the left, as (cell, R0 or MY, x of the left side)."""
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


# The block has three rows (R0, MX sharing VDD with the first, R0 sharing VSS with the second), each laid out as
#     tap | cell R0 | cell R0 | cell MY | cell R0 | tap | next cell ... | tap
# so that every cell abuts itself right to left, right to right and left to left, between taps as in a placed
# row. The kit's Via1_XY is drawn at every declared access point of every instance. One Metal2 strip as wide as
# the via's Metal2 pad joins all points on one x, so Metal2 width, space and area are met as a router's wire
# would meet them.
def make_block(gds_dir, info, names, path, extra=()):
    """Writes the test block to path and returns its via points in um, the extra ones last."""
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


# The kit's deck runs on the whole block (FEOL and BEOL, no density) and must report no error at all.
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
    # Deliberate test bug: one extra Via1 is drawn 0.04 um below track 1, at the x of c2r_x1's first declared
    # access point in its first instance of row 0. Its Metal1 pad then ends 0.14 um above the VSS rail, under
    # M1.b (0.18 um), and the deck must report it.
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
