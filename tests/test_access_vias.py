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

The deck's output is read twice over: the maximal rule set's "Rule NAME: N error(s)" lines with its closing
"Number of DRC errors for maximum rule set: N" line, and the merged results database (the main rule set, which
holds M1.b, V1.b, M2.b and LU.b, prints no counts). A report with no rule lines, no closing line, no results
database, counts that disagree, or an exit status that disagrees with the counts fails.

A planted case, a copy of the block with one extra Via1 moved 0.04 um below track 1 (toward the VSS rail) at
c2r_x1's first access point, must be reported under M1.b.
"""
import glob
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest

from ichor import build, template
from ichor.template import T, LAYERS

RUN_DRC = os.path.join(template.PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
RAILS = ("VDD", "VSS")
TAP = "tap"                          # the template's tie cell; every row of the block starts and ends with it
TOP = "access_vias"
N_ROWS = 3                           # R0, MX (VDD shared with row 0), R0 (VSS shared with row 1)
ORDER = ("R0", "R0", "MY", "R0")     # abutments: right to left, right to right, left to left
# Rules that the results database must name, so that both rule sets are known to have run: the main set's
# Metal1, Via1, Metal2 spacing and latch-up rules and the maximal set's Metal2 area.
REQUIRED_RULES = ("M1.b", "V1.b", "M2.b", "LU.a", "LU.b", "M2.d")

RULE_LINE = re.compile(r"^Rule (\S+): (\d+) error\(s\)\s*$", re.M)
FINAL_LINE = re.compile(r"^Number of DRC errors for maximum rule set: (\d+)\s*$", re.M)


class DeckError(RuntimeError):
    """The deck's report cannot be read as a complete run."""


def um(v):
    return int(round(v * 1000))


# -- the deck's report --------------------------------------------------------------------------------------

def read_lyrdb(path):
    """(rule names of the categories, {rule: number of items}) of a KLayout results database."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise DeckError(f"{path}: not a results database: {e}") from e
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise DeckError(f"{path}: no categories or no items")
    names = set()
    for c in cats.iter("category"):
        n = c.find("name")
        if n is None or not (n.text or "").strip():
            raise DeckError(f"{path}: a category without a name")
        names.add(n.text.strip().strip("'"))
    counts = {}
    for it in items.findall("item"):
        c = it.find("category")
        if c is None or not (c.text or "").strip():
            raise DeckError(f"{path}: an item without a category")
        n = c.text.strip().strip("'")
        counts[n] = counts.get(n, 0) + 1
    return names, counts


def read_report(rc, text, lyrdbs):
    """{rule: errors} of one deck run from its exit status, its printed output and the results databases it left.

    Raises DeckError when the run is not complete or its parts disagree."""
    lines = RULE_LINE.findall(text)
    if not lines:
        raise DeckError("no 'Rule NAME: N error(s)' line in the deck's output")
    final = FINAL_LINE.findall(text)
    if len(final) != 1:
        raise DeckError(f"{len(final)} 'Number of DRC errors for maximum rule set' lines in the deck's output")
    printed = {}
    for name, n in lines:
        printed[name] = printed.get(name, 0) + int(n)
    if sum(printed.values()) != int(final[0]):
        raise DeckError(f"rule lines add up to {sum(printed.values())}, the closing line says {final[0]}")
    if len(lyrdbs) != 1:
        raise DeckError(f"{len(lyrdbs)} merged results databases (*_full.lyrdb), expected 1")
    names, counts = read_lyrdb(lyrdbs[0])
    missing = [r for r in REQUIRED_RULES if r not in names]
    if missing:
        raise DeckError(f"results database names no rule {missing}: a rule set did not run")
    for name, n in printed.items():
        if counts.get(name, 0) != n:
            raise DeckError(f"{name}: {n} error(s) printed, {counts.get(name, 0)} in the results database")
    errors = {n: 0 for n in names | set(printed)}
    errors.update(counts)
    total = sum(errors.values())
    if (total == 0) != (rc == 0) or rc not in (0, 1):
        raise DeckError(f"deck exit status {rc} with {total} error(s)")
    return errors


def run_deck(gds, run_dir, topcell):
    """Runs the kit's DRC deck (FEOL and BEOL, no density) on gds; {rule: errors}. The output goes to run_dir/deck.out."""
    if not os.path.isfile(RUN_DRC):
        raise DeckError(f"no kit DRC deck at {RUN_DRC}")
    py = os.environ.get("PYTHON_EXE") or sys.executable
    cmd = [py, RUN_DRC, f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={topcell}", "--no_density"]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(run_dir, "deck.out"), "w") as f:
        f.write(p.stdout)
    return read_report(p.returncode, p.stdout, sorted(glob.glob(os.path.join(run_dir, "*_full.lyrdb"))))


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


def nonzero(errors):
    return {k: v for k, v in sorted(errors.items()) if v}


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


# -- the report reader on made-up reports ---------------------------------------------------------------------

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
{cats}
 </categories>
 <cells><cell><name>{top}</name><variant/><references/></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""


def lyrdb(tmp_path, items=(), names=REQUIRED_RULES + ("M1.d",)):
    cats = "\n".join(f"  <category><name>{n}</name><description/><categories/></category>" for n in names)
    its = "\n".join(f"  <item><category>'{n}'</category><cell>{TOP}</cell></item>" for n in items)
    p = tmp_path / "x_full.lyrdb"
    p.write_text(LYRDB.format(cats=cats, top=TOP, items=its))
    return str(p)


GOOD = "Rule M1.d: 0 error(s)\nRule M2.d: 0 error(s)\nNumber of DRC errors for maximum rule set: 0\n"


def test_report_clean(tmp_path):
    e = read_report(0, GOOD, [lyrdb(tmp_path)])
    assert nonzero(e) == {} and set(REQUIRED_RULES) <= set(e)


def test_report_counts_main_set_errors_from_the_database(tmp_path):
    # the main rule set prints no count: an M1.b only in the database is an error
    e = read_report(1, GOOD, [lyrdb(tmp_path, items=["M1.b", "M1.b"])])
    assert nonzero(e) == {"M1.b": 2}


def test_report_counts_maximal_set_errors(tmp_path):
    text = "Rule M1.d: 1 error(s)\nRule M2.d: 0 error(s)\nNumber of DRC errors for maximum rule set: 1\n"
    assert nonzero(read_report(1, text, [lyrdb(tmp_path, items=["M1.d"])])) == {"M1.d": 1}


@pytest.mark.parametrize("text", [
    "",                                                             # nothing printed (a crash)
    "Number of DRC errors for maximum rule set: 0\n",               # no rule line
    "Rule M1.d: 0 error(s)\n",                                      # no closing line
    "Rule M1.d: 1 error(s)\nNumber of DRC errors for maximum rule set: 0\n",   # lines disagree
    "Rule M1.d: 0 error(s)\nNumber of DRC errors for maximum rule set: 1\n",   # lines disagree
    GOOD + GOOD,                                                    # two runs in one output
])
def test_report_garbled_output_fails(tmp_path, text):
    with pytest.raises(DeckError):
        read_report(0, text, [lyrdb(tmp_path)])


def test_report_printed_count_not_in_database_fails(tmp_path):
    text = "Rule M1.d: 1 error(s)\nNumber of DRC errors for maximum rule set: 1\n"
    with pytest.raises(DeckError):
        read_report(1, text, [lyrdb(tmp_path)])


def test_report_without_database_fails(tmp_path):
    with pytest.raises(DeckError):
        read_report(0, GOOD, [])


def test_report_with_two_databases_fails(tmp_path):
    a = lyrdb(tmp_path)
    with pytest.raises(DeckError):
        read_report(0, GOOD, [a, a])


def test_report_garbled_database_fails(tmp_path):
    p = tmp_path / "x_full.lyrdb"
    p.write_text("<report-database><categories>")
    with pytest.raises(DeckError):
        read_report(0, GOOD, [str(p)])


def test_report_missing_database_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_report(0, GOOD, [str(tmp_path / "nokit_full.lyrdb")])


def test_report_database_missing_a_rule_set_fails(tmp_path):
    with pytest.raises(DeckError):
        read_report(0, GOOD, [lyrdb(tmp_path, names=("M1.d", "M2.d"))])


@pytest.mark.parametrize("rc,items", [(1, []), (0, ["M1.b"]), (2, []), (2, ["M1.b"])])
def test_report_exit_status_disagreeing_with_counts_fails(tmp_path, rc, items):
    with pytest.raises(DeckError):
        read_report(rc, GOOD, [lyrdb(tmp_path, items=items)])


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "RUN_DRC", str(tmp_path / "nokit" / "run_drc.py"))
    with pytest.raises(DeckError):
        run_deck(str(tmp_path / "x.gds"), str(tmp_path), TOP)
