# ==================================================================================================
#  test_pin_sides.py
#  Signal pin Metal1 kept off the cell sides
# ==================================================================================================
import json
import os

import klayout.db as db
import pytest

from ichor import build
from ichor.template import T, LAYERS

RAILS = ("VDD", "VSS")


# --------------------------------------------------------------------------------------------------
#  Side check
# --------------------------------------------------------------------------------------------------

def _region(ly, top, name):
    li = ly.find_layer(*LAYERS[name])
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


def pins_near_side(gds, pins, keep=T.m1_side):
    """(pin, "left" or "right", distance in um) for every pin whose Metal1 is nearer than keep to a side."""
    ly = db.Layout()
    ly.read(gds)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells")
    top = tops[0]
    pr = _region(ly, top, "prBoundary").merged()
    if pr.count() != 1 or not pr.is_box():
        raise ValueError(f"{gds}: {pr.count()} PR boundary shapes (189/4), expected one box")
    side = pr.bbox()

    m1 = _region(ly, top, "Metal1").merged()
    labels = {}
    li = ly.find_layer(*LAYERS["Metal1.text"])
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
            it.next()

    k = int(round(keep / ly.dbu))
    out = []
    for p in pins:
        if p not in labels:
            raise ValueError(f"{gds}: no label {p} on Metal1.text (8/25)")
        metal = db.Region()
        for pt in labels[p]:
            got = m1.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
            if got.is_empty():
                raise ValueError(f"{gds}: label {p} at {pt} is on no Metal1")
            metal += got

        bb = metal.bbox()
        left, right = bb.left - side.left, side.right - bb.right
        if left < k:
            out.append((p, "left", round(left * ly.dbu, 6)))
        if right < k:
            out.append((p, "right", round(right * ly.dbu, 6)))
    return out


def signal_pins(d):
    return [p for p in d["ports"] if p not in RAILS]


# --------------------------------------------------------------------------------------------------
#  Cells of the library
# --------------------------------------------------------------------------------------------------

# Pin metal that reaches a cell's side would short to the next cell's pin metal in a row, and the kit's deck
# sees the two as one shape. Every signal pin's Metal1 must therefore keep M1.b/2 from both sides.
@pytest.mark.parametrize("name", build.all_cells())
def test_signal_pins_keep_half_m1b_from_the_sides(built, name):
    gds_dir, info = built
    assert pins_near_side(os.path.join(gds_dir, name + ".gds"), signal_pins(info[name])) == []


def test_some_cell_has_signal_pins(built):
    # the check above must have pins to look at
    assert any(signal_pins(d) for d in built[1].values())


# --------------------------------------------------------------------------------------------------
#  Planted copies of c2r_x1
# --------------------------------------------------------------------------------------------------

def _copy(built, tmp_path, edit):
    """Path of a copy of c2r_x1's built GDS, changed by edit(layout, top cell)."""
    gds_dir, _ = built
    ly = db.Layout()
    ly.read(os.path.join(gds_dir, "c2r_x1.gds"))
    top = ly.top_cells()[0]
    edit(ly, top)
    path = str(tmp_path / "c2r_x1_planted.gds")
    ly.write(path)
    return path


def _label(ly, top, pin):
    for s in top.shapes(ly.layer(*LAYERS["Metal1.text"])).each():
        if s.is_text() and s.text.string == pin:
            return s.text.x * ly.dbu, s.text.y * ly.dbu
    raise AssertionError(f"no label {pin}")


def _reach(pin, x_to):
    """Edit that adds a 0.16 um tall Metal1 bar from the pin's label to x = x_to."""
    def edit(ly, top):
        x, y = _label(ly, top, pin)
        top.shapes(ly.layer(*LAYERS["Metal1"])).insert(
            db.DBox(min(x, x_to), y - 0.08, max(x, x_to), y + 0.08))
    return edit


def _both(*edits):
    def edit(ly, top):
        for e in edits:
            e(ly, top)
    return edit


def _width(built):
    return built[1]["c2r_x1"]["width_um"]


def _check(built, path):
    return pins_near_side(path, signal_pins(built[1]["c2r_x1"]))


def test_planted_pin_touching_the_left_side(built, tmp_path):
    # Deliberate test bug: pin A's Metal1 is drawn out to x = 0, the cell's left side.
    assert _check(built, _copy(built, tmp_path, _reach("A", 0.0))) == [("A", "left", 0.0)]


def test_planted_pin_one_step_past_the_left_limit(built, tmp_path):
    # Deliberate test bug: pin A's Metal1 ends 0.005 um inside the keep-out at the left side.
    path = _copy(built, tmp_path, _reach("A", T.m1_side - 0.005))
    assert _check(built, path) == [("A", "left", round(T.m1_side - 0.005, 6))]


def test_pin_exactly_at_the_left_limit_passes(built, tmp_path):
    assert _check(built, _copy(built, tmp_path, _reach("A", T.m1_side))) == []


def test_planted_pin_one_step_past_the_right_limit(built, tmp_path):
    # Deliberate test bug: pin Q's Metal1 ends 0.005 um inside the keep-out at the right side.
    path = _copy(built, tmp_path, _reach("Q", _width(built) - T.m1_side + 0.005))
    assert _check(built, path) == [("Q", "right", round(T.m1_side - 0.005, 6))]


def test_pin_exactly_at_the_right_limit_passes(built, tmp_path):
    assert _check(built, _copy(built, tmp_path, _reach("Q", _width(built) - T.m1_side))) == []


@pytest.mark.parametrize("a_left,q_right", [(0.0, T.m1_side - 0.005), (T.m1_side - 0.005, 0.0)])
def test_planted_pins_at_both_sides_both_reported(built, tmp_path, a_left, q_right):
    # Deliberate test bug: A is pushed toward the left side and Q toward the right, by unequal amounts in
    # both orders.
    w = _width(built)
    path = _copy(built, tmp_path, _both(_reach("A", a_left), _reach("Q", w - q_right)))
    assert _check(built, path) == [("A", "left", round(a_left, 6)), ("Q", "right", round(q_right, 6))]


def test_planted_pin_past_the_side_reports_a_negative_distance(built, tmp_path):
    # Deliberate test bug: pin A's Metal1 crosses the left side by 0.1 um.
    assert _check(built, _copy(built, tmp_path, _reach("A", -0.1))) == [("A", "left", -0.1)]


# --------------------------------------------------------------------------------------------------
#  Inputs that must raise
# --------------------------------------------------------------------------------------------------

def _drop_label(pin):
    def edit(ly, top):
        sh = top.shapes(ly.layer(*LAYERS["Metal1.text"]))
        for s in list(sh.each()):
            if s.is_text() and s.text.string == pin:
                sh.erase(s)
    return edit


def _clear(name):
    def edit(ly, top):
        top.shapes(ly.layer(*LAYERS[name])).clear()
    return edit


def _move_label_off_metal(pin):
    def edit(ly, top):
        sh = top.shapes(ly.layer(*LAYERS["Metal1.text"]))
        for s in list(sh.each()):
            if s.is_text() and s.text.string == pin:
                # 0.02 um above the VSS rail at the label's x, where c2r_x1 has no Metal1 under A's label
                s.text = db.Text(pin, db.Trans(s.text.x, int(round((T.rail_w / 2 + 0.02) / ly.dbu))))
    return edit


def test_missing_label_raises(built, tmp_path):
    with pytest.raises(ValueError, match="no label A"):
        _check(built, _copy(built, tmp_path, _drop_label("A")))


def test_missing_pr_boundary_raises(built, tmp_path):
    with pytest.raises(ValueError, match="PR boundary"):
        _check(built, _copy(built, tmp_path, _clear("prBoundary")))


def test_label_on_no_metal_raises(built, tmp_path):
    with pytest.raises(ValueError, match="on no Metal1"):
        _check(built, _copy(built, tmp_path, _move_label_off_metal("A")))


def test_two_top_cells_raise(built, tmp_path):
    def edit(ly, top):
        ly.create_cell("nokit")
    with pytest.raises(ValueError, match="top cells"):
        _check(built, _copy(built, tmp_path, edit))


def test_missing_gds_raises(tmp_path):
    with pytest.raises(RuntimeError):
        pins_near_side(str(tmp_path / "nokit.gds"), ["A"])


def test_garbled_gds_raises(tmp_path):
    p = tmp_path / "garbled.gds"
    p.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(RuntimeError):
        pins_near_side(str(p), ["A"])
