# ==================================================================================================
#  test_lef.py
#  LEF abstracts against their GDS, CDL and JSON
# ==================================================================================================
import json
import os
import re

import klayout.db as db
import pytest

from ichor import build, lef
from ichor.build import build_one
from ichor.template import LAYERS

REAL_CELLS = ("c2a_x1", "c2r_x1", "xnr2_x1", "clken_x1", "tap", "fill1")
RAILS      = ("VDD", "VSS")
DIRS       = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def approx(v):
    return pytest.approx(v, abs=1e-9)


# --------------------------------------------------------------------------------------------------
#  LEF reader
# --------------------------------------------------------------------------------------------------

# The reader raises on any statement it does not know, so a LEF line that the tests do not understand is never
# passed over.

def parse_macro(text):
    """Header, pins and OBS of the one MACRO in text, with rects in um as (x0, y0, x1, y1)."""
    lines = [ln.strip() for ln in text.splitlines()]
    lines = [ln for ln in lines if ln and not ln.startswith("#")]
    m = {"pins": [], "obs": []}
    i = 0

    def peek():
        if i >= len(lines):
            raise ValueError("LEF ends inside its MACRO")
        return lines[i]

    def take(pattern):
        nonlocal i
        if i >= len(lines):
            raise ValueError(f"LEF ends where {pattern!r} was expected")
        mm = re.fullmatch(pattern, lines[i])
        if not mm:
            raise ValueError(f"LEF line {lines[i]!r} is not {pattern!r}")
        i += 1
        return mm

    def rects_until(end):
        nonlocal i
        out = []
        take(r"LAYER Metal1 ;")
        while peek() != end:
            r = take(r"RECT (\S+) (\S+) (\S+) (\S+) ;")
            out.append(tuple(float(v) for v in r.groups()))
        i += 1
        return out

    take(r"VERSION 5\.8 ;")
    take(r'BUSBITCHARS "\[\]" ;')
    take(r'DIVIDERCHAR "/" ;')
    name = take(r"MACRO (\w+)").group(1)
    m["name"] = name
    m["class"] = take(r"CLASS (\w+) ;").group(1)
    m["origin"] = tuple(float(v) for v in take(r"ORIGIN (\S+) (\S+) ;").groups())
    f = take(r"FOREIGN (\w+) (\S+) (\S+) ;")
    m["foreign"] = (f.group(1), float(f.group(2)), float(f.group(3)))
    s = take(r"SIZE (\S+) BY (\S+) ;")
    m["size"] = (float(s.group(1)), float(s.group(2)))
    m["symmetry"] = take(r"SYMMETRY ([XY ]+) ;").group(1).split()
    m["site"] = take(r"SITE (\w+) ;").group(1)
    while peek().startswith("PIN "):
        pin = {"name": take(r"PIN (\w+)").group(1), "shape": None}
        pin["direction"] = take(r"DIRECTION (\w+) ;").group(1)
        pin["use"] = take(r"USE (\w+) ;").group(1)
        if peek().startswith("SHAPE"):
            pin["shape"] = take(r"SHAPE (\w+) ;").group(1)
        take(r"PORT")
        pin["rects"] = rects_until("END")
        take(r"END %s" % re.escape(pin["name"]))
        m["pins"].append(pin)
    if peek() == "OBS":
        i += 1
        m["obs"] = rects_until("END")
    take(r"END %s" % re.escape(name))
    take(r"END LIBRARY")
    if i != len(lines):
        raise ValueError(f"LEF goes on after END LIBRARY: {lines[i]!r}")
    return m


def region(rects):
    reg = db.Region()
    for x0, y0, x1, y1 in rects:
        reg.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return reg.merged()


def cdl_of(name):
    return os.path.join(build.ROOT, "cells", name, f"{name}.cdl")


def cdl_ports_and_dirs(name):
    """Ports of the .SUBCKT line and directions of the *.PININFO line under it, read here without lef.py."""
    lines = open(cdl_of(name)).read().splitlines()
    for k, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].upper() == ".SUBCKT" and f[1] == name:
            ports = f[2:]
            info = [l for l in lines[k + 1:] if l.upper().startswith("*.PININFO")][0]
            dirs = dict(item.split(":") for item in info.split()[1:])
            return ports, {p: DIRS[d] for p, d in dirs.items()}
    raise AssertionError(f"no .SUBCKT {name}")


# --------------------------------------------------------------------------------------------------
#  Cells of the library
# --------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds")
    out = tmp_path_factory.mktemp("lef")
    for name in REAL_CELLS:
        build_one(name, out_dir=str(gds))
        lef.write_lef(name, gds_dir=str(gds), out_dir=str(out))
    return gds, out


def macro(views, name):
    return parse_macro((views[1] / f"{name}.lef").read_text())


def gds_metal1(views, name):
    ly = db.Layout()
    ly.read(str(views[0] / f"{name}.gds"))
    top = ly.cell(name)
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["Metal1"]))).merged()
    labels = {}
    it = top.begin_shapes_rec(ly.layer(*LAYERS["Metal1.text"]))
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
        it.next()
    return m1, labels


@pytest.mark.parametrize("name", REAL_CELLS)
def test_header_size_and_site(views, name):
    m = macro(views, name)
    info = json.loads((views[0] / f"{name}.json").read_text())
    assert m["name"] == name
    assert m["class"] == "CORE"
    assert m["origin"] == (0.0, 0.0)
    assert m["foreign"] == (name, 0.0, 0.0)
    assert m["size"] == (approx(info["width_um"]), approx(2.94))
    assert m["site"] == "ichor7t"
    assert m["symmetry"] == ["X", "Y"]
    text = (views[1] / f"{name}.lef").read_text()
    assert text.startswith(f"# {name}: LEF abstract generated by ichor/lef.py")


@pytest.mark.parametrize("name", REAL_CELLS)
def test_pins_are_the_cdl_ports_with_their_directions(views, name):
    m = macro(views, name)
    ports, dirs = cdl_ports_and_dirs(name)
    assert [p["name"] for p in m["pins"]] == ports
    for p in m["pins"]:
        assert p["direction"] == dirs[p["name"]], p["name"]
        assert p["rects"], p["name"]
        if p["name"] == "VDD":
            assert (p["use"], p["shape"]) == ("POWER", "ABUTMENT")
        elif p["name"] == "VSS":
            assert (p["use"], p["shape"]) == ("GROUND", "ABUTMENT")
        else:
            assert (p["use"], p["shape"]) == ("SIGNAL", None)


def test_c2r_x1_directions():
    # written out once, so that the reader above is not the only judge of .PININFO
    _, dirs = cdl_ports_and_dirs("c2r_x1")
    assert dirs == {"A": "INPUT", "B": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


@pytest.mark.parametrize("name", REAL_CELLS)
def test_pin_and_obs_rects_are_the_gds_metal1_exactly(views, name):
    m = macro(views, name)
    m1, _ = gds_metal1(views, name)
    lef_m1 = region([r for p in m["pins"] for r in p["rects"]] + m["obs"])
    assert (lef_m1 ^ m1).is_empty()
    assert lef_m1.area() == m1.area()


@pytest.mark.parametrize("name", REAL_CELLS)
def test_each_pin_is_the_metal1_under_its_label(views, name):
    m = macro(views, name)
    m1, labels = gds_metal1(views, name)
    for p in m["pins"]:
        pin = region(p["rects"])
        assert p["name"] in labels, p["name"]
        for pt in labels[p["name"]]:
            probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
            assert (pin & probe).area() > 0, p["name"]
            assert ((m1.interacting(probe)) ^ pin).is_empty(), p["name"]


@pytest.mark.parametrize("name", REAL_CELLS)
def test_no_obs_touches_a_signal_pin_and_no_pins_touch(views, name):
    m = macro(views, name)
    obs = region(m["obs"])
    pins = {p["name"]: region(p["rects"]) for p in m["pins"]}
    for n, reg in pins.items():
        if n not in RAILS:
            assert obs.interacting(reg).is_empty(), n          # interacting counts a shared edge or corner
    names = sorted(pins)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            assert pins[a].interacting(pins[b]).is_empty(), (a, b)


def test_c2r_x1_abstract_has_obs(views):
    m = macro(views, "c2r_x1")
    assert m["obs"]
    assert [p["name"] for p in m["pins"] if p["name"] not in RAILS] == ["A", "B", "RESET_B", "Q"]


def test_touching_regions_interact():
    # the check above relies on interacting() counting shapes that only share an edge
    a = db.Region(db.Box(0, 0, 100, 100))
    assert not a.interacting(db.Region(db.Box(100, 0, 200, 100))).is_empty()
    assert a.interacting(db.Region(db.Box(101, 0, 200, 100))).is_empty()


# --------------------------------------------------------------------------------------------------
#  Committed views
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", REAL_CELLS)
def test_committed_lef_equals_the_rebuilt_one(views, name):
    committed = os.path.join(build.ROOT, "lef", f"{name}.lef")
    assert os.path.isfile(committed), f"lef/{name}.lef is missing"
    assert open(committed).read() == (views[1] / f"{name}.lef").read_text(), \
        f"lef/{name}.lef differs from a fresh build; run make lef-update"


def test_site_lef_equals_a_fresh_run():
    text = open(os.path.join(build.ROOT, "tech", "ichor7t.lef")).read()
    assert text == lef.site_lef_text()
    body = [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    assert body == ["VERSION 5.8 ;", "SITE ichor7t", "CLASS CORE ;", "SYMMETRY Y ;", "SIZE 0.48 BY 2.94 ;",
                    "END ichor7t", "END LIBRARY"]
    assert text.startswith("# SITE ichor7t: generated by ichor/lef.py")


# --------------------------------------------------------------------------------------------------
#  Reader failures
# --------------------------------------------------------------------------------------------------

def test_the_reader_fails_on_an_unknown_statement(views):
    text = (views[1] / "fill1.lef").read_text().replace("  SITE ichor7t ;\n", "  SITE ichor7t ;\n  PROPERTY x 1 ;\n")
    with pytest.raises(ValueError):
        parse_macro(text)


def test_the_reader_fails_on_a_cut_short_lef(views):
    text = (views[1] / "fill1.lef").read_text()
    with pytest.raises(ValueError):
        parse_macro(text[: text.index("END fill1")])


# --------------------------------------------------------------------------------------------------
#  Inputs that must fail
# --------------------------------------------------------------------------------------------------

def load(views, name="c2r_x1"):
    ly = db.Layout()
    ly.read(str(views[0] / f"{name}.gds"))
    return ly, ly.cell(name)


def save(ly, tmp_path, name="c2r_x1"):
    path = str(tmp_path / f"{name}.gds")
    ly.write(path)
    return path


def move_label(ly, top, label, to):
    li = ly.layer(*LAYERS["Metal1.text"])
    for sh in list(top.shapes(li).each()):
        if sh.is_text() and sh.text.string == label:
            t = sh.text
            t.x, t.y = to.x, to.y
            sh.text = t
            return
    raise AssertionError(f"no label {label}")


def left_edge_point(ly, top, label):
    """A point on the left edge of the Metal1 under label, in dbu."""
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["Metal1"]))).merged()
    li = ly.layer(*LAYERS["Metal1.text"])
    pt = [sh.text for sh in top.shapes(li).each() if sh.is_text() and sh.text.string == label][0]
    pin = m1.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
    left = pin.bbox().left
    for poly in pin.each():
        for trap in poly.decompose_trapezoids(db.Polygon.TD_simple):
            b = trap.bbox()
            if b.left == left and b.height() > 2:
                return db.Point(left, (b.bottom + b.top) // 2), m1
    raise AssertionError("no left edge")


def test_the_unchanged_gds_reads(views, tmp_path):
    ly, top = load(views)
    assert lef.lef_text(save(ly, tmp_path), "c2r_x1", cdl_of("c2r_x1")) == (views[1] / "c2r_x1.lef").read_text()


def test_a_label_on_the_edge_of_its_metal1_reads(views, tmp_path):
    ly, top = load(views)
    pt, _ = left_edge_point(ly, top, "A")
    move_label(ly, top, "A", pt)
    assert "PIN A" in lef.lef_text(save(ly, tmp_path), "c2r_x1", cdl_of("c2r_x1"))


def test_a_label_two_grid_units_off_its_metal1_raises(views, tmp_path):
    ly, top = load(views)
    pt, m1 = left_edge_point(ly, top, "A")
    off = db.Point(pt.x - 2, pt.y)
    assert m1.interacting(db.Region(db.Box(off.x - 1, off.y - 1, off.x + 1, off.y + 1))).is_empty()
    move_label(ly, top, "A", off)
    with pytest.raises(ValueError, match="label A is not on Metal1"):
        lef.lef_text(save(ly, tmp_path), "c2r_x1", cdl_of("c2r_x1"))


def test_a_label_far_from_metal1_raises(views, tmp_path):
    ly, top = load(views)
    far = db.Point(10, 1500)                           # 0.01 um from the left side, between the rails
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["Metal1"])))
    assert m1.interacting(db.Region(db.Box(far.x - 100, far.y - 100, far.x + 100, far.y + 100))).is_empty()
    move_label(ly, top, "Q", far)
    with pytest.raises(ValueError, match="label Q is not on Metal1"):
        lef.lef_text(save(ly, tmp_path), "c2r_x1", cdl_of("c2r_x1"))


def test_a_port_without_a_label_raises(views, tmp_path):
    ly, top = load(views)
    li = ly.layer(*LAYERS["Metal1.text"])
    for sh in list(top.shapes(li).each()):
        if sh.is_text() and sh.text.string == "B":
            top.shapes(li).erase(sh)
    with pytest.raises(ValueError, match="port B has no label"):
        lef.lef_text(save(ly, tmp_path), "c2r_x1", cdl_of("c2r_x1"))


def test_a_gds_without_a_pr_boundary_raises(views, tmp_path):
    ly, top = load(views)
    top.shapes(ly.layer(*LAYERS["prBoundary"])).clear()
    with pytest.raises(ValueError, match="no PR boundary"):
        lef.lef_text(save(ly, tmp_path), "c2r_x1", cdl_of("c2r_x1"))


def test_a_pr_boundary_off_the_origin_raises(views, tmp_path):
    ly, top = load(views)
    top.shapes(ly.layer(*LAYERS["prBoundary"])).transform(db.Trans(db.Vector(5, 0)))
    with pytest.raises(ValueError, match="origin"):
        lef.lef_text(save(ly, tmp_path), "c2r_x1", cdl_of("c2r_x1"))


def test_a_gds_without_the_cell_raises(views, tmp_path):
    ly, top = load(views)
    top.name = "nocell"
    with pytest.raises(ValueError, match="no cell c2r_x1"):
        lef.lef_text(save(ly, tmp_path), "c2r_x1", cdl_of("c2r_x1"))


def test_a_missing_gds_raises(tmp_path):
    with pytest.raises(Exception):
        lef.lef_text(str(tmp_path / "nocell.gds"), "c2r_x1", cdl_of("c2r_x1"))


def cdl_copy(tmp_path, old, new):
    text = open(cdl_of("c2r_x1")).read()
    assert old in text
    path = tmp_path / "c2r_x1.cdl"
    path.write_text(text.replace(old, new))
    return str(path)


def test_a_cdl_without_a_direction_for_a_signal_port_raises(views, tmp_path):
    cdl = cdl_copy(tmp_path, " Q:O", "")
    with pytest.raises(ValueError, match="no .PININFO direction for Q"):
        lef.lef_text(str(views[0] / "c2r_x1.gds"), "c2r_x1", cdl)


def test_a_cdl_without_pininfo_raises(views, tmp_path):
    cdl = cdl_copy(tmp_path, "*.PININFO A:I B:I RESET_B:I Q:O VDD:B VSS:B\n", "")
    with pytest.raises(ValueError, match="no .PININFO direction for A"):
        lef.lef_text(str(views[0] / "c2r_x1.gds"), "c2r_x1", cdl)


def test_a_cdl_with_an_unknown_direction_raises(views, tmp_path):
    cdl = cdl_copy(tmp_path, "Q:O", "Q:X")
    with pytest.raises(KeyError):
        lef.lef_text(str(views[0] / "c2r_x1.gds"), "c2r_x1", cdl)


def test_a_cdl_without_the_subckt_raises(views, tmp_path):
    cdl = cdl_copy(tmp_path, ".SUBCKT c2r_x1 ", ".SUBCKT nocell ")
    with pytest.raises(ValueError, match="no .SUBCKT c2r_x1"):
        lef.lef_text(str(views[0] / "c2r_x1.gds"), "c2r_x1", cdl)
