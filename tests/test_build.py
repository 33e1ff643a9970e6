# ==================================================================================================
#  test_build.py
#  Cell builder on the library and a test inverter
# ==================================================================================================
import json
import os

import klayout.db as db
import pytest

from ichor import build
from ichor.build import Built, Source, build_one
from ichor.pcells.common import RuleError
from ichor.template import T, LAYERS, r5

R          = T.rule
REAL_CELLS = ("c2a_x1", "c2r_x1", "xnr2_x1", "clken_x1", "tap", "fill1")
RAILS      = ("VDD", "VSS")


def approx(v):
    return pytest.approx(v, abs=1e-9)


def cdl_ports(path, name):
    """The port names on the .SUBCKT line of a CDL, read here without ichor.build."""
    for line in open(path):
        f = line.split()
        if len(f) >= 2 and f[0].upper() == ".SUBCKT" and f[1] == name:
            return f[2:]
    raise AssertionError(f"{path}: no .SUBCKT {name}")


# --------------------------------------------------------------------------------------------------
#  Cells of the library
# --------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    for name in REAL_CELLS:
        build_one(name, out_dir=str(out))
    return out


def test_the_real_cells_are_sources():
    assert set(REAL_CELLS) <= set(build.all_cells())


@pytest.mark.parametrize("name", REAL_CELLS)
def test_cell_builds_with_its_json(built, name):
    gds = built / f"{name}.gds"
    assert gds.is_file()
    ly = db.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == [name]
    info = json.loads((built / f"{name}.json").read_text())
    assert info["cell"] == name
    assert isinstance(info["sites"], int) and info["sites"] >= 1
    assert info["width_um"] == approx(info["sites"] * 0.48)
    assert info["height_um"] == approx(2.94)
    assert info["area_um2"] == approx(info["width_um"] * 2.94)
    # ports in the order of the CDL's .SUBCKT line
    cdl = os.path.join(build.ROOT, "cells", name, f"{name}.cdl")
    assert info["ports"] == cdl_ports(cdl, name)
    # PR boundary from the origin, cell width by row height
    pr = db.Region(ly.top_cells()[0].begin_shapes_rec(ly.layer(*LAYERS["prBoundary"])))
    assert pr.bbox() == db.Box(0, 0, round(info["width_um"] * 1000), 2940)


@pytest.mark.parametrize("name", REAL_CELLS)
def test_every_signal_pin_has_access_points_on_the_tracks(built, name):
    info = json.loads((built / f"{name}.json").read_text())
    signal = [p for p in info["ports"] if p not in RAILS]
    assert sorted(info["access"]) == sorted(signal)
    xs = [r5(0.24 + j * 0.48) for j in range(info["sites"])]         # Metal2 tracks, half a site in
    ys = [r5(k * 0.42) for k in range(1, 7)]                          # Metal1 tracks inside the row
    for p in signal:
        assert len(info["access"][p]) >= 1, p
        for x, y in info["access"][p]:
            assert x in [approx(v) for v in xs] and y in [approx(v) for v in ys], (p, x, y)


def test_c2r_x1_area(built):
    info = json.loads((built / "c2r_x1.json").read_text())
    assert info["area_um2"] == approx(info["sites"] * 0.48 * 2.94)
    assert set(info["access"]) == {"A", "B", "RESET_B", "Q"}


def test_template_cells_keep_their_widths(built):
    assert json.loads((built / "tap.json").read_text())["sites"] == T.tap_sites
    assert json.loads((built / "fill1.json").read_text())["sites"] == 1


# --------------------------------------------------------------------------------------------------
#  Test inverter and rule breaks
# --------------------------------------------------------------------------------------------------

# The inverter has three columns (diffusion Y/Y, a gate on net A, diffusion VSS/VDD). Y also runs along row N1
# over the gate column, so the gate column keeps a lane (Cnt.a + M1.b) from the VSS/VDD column as well as from
# the Y column. The columns then sit at x = 0.38, 0.72 and 1.06 in a three-site cell, and the Metal2 tracks at
# x = 0.24 and 1.20 reach the Metal1 of Y and A.
CDL = """\
* inv: test inverter for tests/test_build.py (ICHOR ichor7t, IHP SG13G2)
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS inv
"""

COLUMNS = "Y/Y I:A VSS/VDD"
ROWS = {
    "P2": ".  .  VDD",
    "P1": "Y  .  .",
    "H":  "Y  .  .",
    "L":  "Y  A  A",
    "N2": "Y  .  .",
    "N1": "Y  Y  VSS",
}


def source_text(wn=0.74, wp=0.72, columns=COLUMNS, rows=None, frame=None):
    r = dict(ROWS)
    r.update(rows or {})
    lines = [f"WN = {wn!r}", f"WP = {wp!r}", f"COLUMNS = {columns!r}", "METAL1 = {"]
    lines += [f"    {k!r}: {v!r}," for k, v in r.items()]
    lines.append("}")
    if frame is not None:
        lines.append(f"FRAME = {frame!r}")
    return "\n".join(lines) + "\n"


def mirrored(rows, columns):
    """The same source drawn right to left."""
    r = dict(ROWS)
    r.update(rows or {})
    return {k: " ".join(v.split()[::-1]) for k, v in r.items()}, " ".join(columns.split()[::-1])


def write_source(tmp_path, text, cdl=CDL, name="inv"):
    d = tmp_path / "src"
    d.mkdir()
    (d / f"{name}.py").write_text(text)
    (d / f"{name}.cdl").write_text(cdl)
    return Source(name, path=str(d / f"{name}.py"), cdl=str(d / f"{name}.cdl"))


def build_inv(tmp_path, cdl=CDL, **kw):
    """Builds the changed inverter into tmp_path/out and returns the Built and the folder."""
    out = tmp_path / "out"
    b = Built(write_source(tmp_path, source_text(**kw), cdl=cdl)).build()
    b.write(str(out))
    return b, out


def refused(tmp_path, rule, cdl=CDL, **kw):
    """Asserts that the changed source stops with RuleError for rule and writes nothing."""
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(RuleError) as e:
        Built(write_source(tmp_path, source_text(**kw), cdl=cdl)).build().write(str(out))
    assert e.value.rule == rule
    assert str(e.value).startswith(rule + ":"), str(e.value)
    assert list(out.iterdir()) == []
    assert sorted(p.name for p in (tmp_path / "src").iterdir()) == ["inv.cdl", "inv.py"]
    return str(e.value)


def test_the_inverter_builds(tmp_path):
    b, out = build_inv(tmp_path)
    assert sorted(p.name for p in out.iterdir()) == ["inv.gds", "inv.json"]
    info = json.loads((out / "inv.json").read_text())
    assert info["sites"] == 3
    assert info["width_um"] == approx(1.44)
    assert info["area_um2"] == approx(1.44 * 2.94)
    assert info["ports"] == ["A", "Y", "VDD", "VSS"]
    assert b.xs == [approx(0.38), approx(0.72), approx(1.06)]
    assert info["access"]["A"] == [[approx(1.20), approx(1.26)]]
    assert [approx(0.24), approx(1.26)] in [[approx(x), approx(y)] for x, y in info["access"]["Y"]]


def test_a_pin_wire_on_the_first_column_keeps_off_the_side(tmp_path):
    # Y's Metal1 runs up the first column, at least SIDE from the left side. It is a contact (Cnt.a) wide, so
    # it keeps SIDE - Cnt.a/2 from the side, more than M1.b/2.
    b, _ = build_inv(tmp_path)
    assert build.SIDE == approx(0.18 + 0.07 + 0.08)             # max(Act.b/2, pSD.c) + Cnt.c + Cnt.a/2
    assert b.xs[0] >= build.SIDE - 1e-9
    left = min(box.left for box in b.m1["Y"])
    assert left == approx(b.xs[0] - 0.08)
    assert left >= build.SIDE - 0.08 - 1e-9
    assert build.SIDE - 0.08 > T.m1_side


def test_the_mirrored_inverter_builds(tmp_path):
    rows, cols = mirrored(None, COLUMNS)
    b, _ = build_inv(tmp_path, columns=cols, rows=rows)
    assert b.access["A"] == [(approx(0.24), approx(1.26))]


# widest NMOS

def test_wn_above_the_rows_maximum_is_nw_d(tmp_path):
    assert T.wn_max == approx(0.74)
    msg = refused(tmp_path, "NW.d", wn=r5(T.wn_max + R["grid"]))
    assert "0.745" in msg


def test_wn_off_the_grid_is_grid(tmp_path):
    refused(tmp_path, "grid", wn=0.742)


# narrowest device
# A contact on N1 needs 0.325 um of NMOS, so this source has no NMOS contact (column Y/Y keeps its NMOS
# uncontacted and the right column is -/VDD). Y reaches row P2 over the gate column to keep the lane there.
ACT_ROWS    = {"P2": "Y  Y  VDD", "N2": ".  .  .", "N1": ".  .  ."}
ACT_COLUMNS = "Y/Y I:A -/VDD"


def test_wn_just_under_act_a_is_refused(tmp_path):
    msg = refused(tmp_path, "Act.a", wn=0.145, columns=ACT_COLUMNS, rows=ACT_ROWS)
    assert "0.145" in msg


def test_wn_at_act_a_builds(tmp_path):
    assert R["Act.a"] == approx(0.15)
    b, out = build_inv(tmp_path, wn=0.15, columns=ACT_COLUMNS, rows=ACT_ROWS)
    assert (out / "inv.gds").is_file()
    assert b.access["A"] and b.access["Y"]


# gate contacts
# A gate is contacted on row L where its net runs there, else on row H.

def test_a_gate_whose_net_is_on_neither_l_nor_h_is_cnt_d(tmp_path):
    msg = refused(tmp_path, "Cnt.d", columns="Y/Y I:B VSS/VDD")
    assert "net B" in msg


def test_a_gate_whose_net_is_on_both_l_and_h_is_contacted_on_l_only(tmp_path):
    b, _ = build_inv(tmp_path, rows={"H": "Y  A  ."})
    conts = [s.bbox().center() for s in b.top.shapes(b.ly.layer(*LAYERS["Cont"])).each()]
    x = round(b.xs[1] * 1000)
    assert db.Point(x, 1260) in conts and db.Point(x, 1680) not in conts


# Metal1 of two nets

def test_two_nets_metal1_touching_is_m1_b(tmp_path):
    # The tap's NWell tie Metal1 (VDD, from y = 2.32 up to the rail over x = 0.245..0.505) overlaps a Y
    # contact on row P2 in the first column (x = 0.30..0.46, y up to 2.62).
    msg = refused(tmp_path, "M1.b", frame={"ties": True}, rows={"P2": "Y  .  VDD"})
    assert "VDD and Y touch" in msg


def test_two_nets_metal1_closer_than_m1_b_is_m1_b(tmp_path):
    # The same tie Metal1 and Y's P1 contact (top 2.23) are 0.09 apart.
    msg = refused(tmp_path, "M1.b", frame={"ties": True})
    assert "VDD and Y closer than M1.b" in msg


def test_two_gates_side_by_side_sit_a_pad_pitch_apart(tmp_path):
    # Two gates with no diffusion between them, at the bare gate pitch (0.31), would leave their contact pads
    # 0.15 apart in Metal1 and 0.01 apart in GatPoly. The builder places them the pad width plus Gat.b apart.
    cdl = CDL.replace(".SUBCKT inv A Y", ".SUBCKT inv A B Y")
    src = write_source(tmp_path, source_text(columns="Y/Y I:A J:B VSS/VDD",
                                             rows={"P2": ". . . VDD", "P1": "Y . . .", "H": "Y . B B", "L": "Y A A .",
                                                   "N2": "Y . . .", "N1": "Y Y Y VSS"}), cdl=cdl)
    b = Built(src).build()
    assert b.xs[2] - b.xs[1] == approx(T.gate_pitch_pad) == approx(0.30 + 0.18)


def test_a_rail_net_off_a_rail_contact_is_m1_b(tmp_path):
    refused(tmp_path, "M1.b", rows={"N2": "Y  .  VSS"})


# runs of Activ

def test_a_gate_at_the_end_of_a_run_is_act_c(tmp_path):
    refused(tmp_path, "Act.c", columns="Y/Y VSS/VDD I:A")


def test_a_gate_at_the_start_of_a_run_is_act_c(tmp_path):
    refused(tmp_path, "Act.c", columns="I:A Y/Y VSS/VDD")


def test_two_diffusion_columns_without_a_gate_are_act_b(tmp_path):
    refused(tmp_path, "Act.b", columns="Y/Y VSS/VDD",
            rows={"P2": ". VDD", "P1": "Y .", "H": "Y .", "L": "Y .", "N2": "Y .", "N1": "Y VSS"})


def test_a_break_after_a_gate_is_act_b(tmp_path):
    refused(tmp_path, "Act.b", columns="Y/Y I:A | VSS/VDD")


# contacts on the Activ
# VDD's contact on P2 needs the PMOS Activ to reach Cnt.c below it.

def p2_wp_min():
    return r5(T.pmos_top_max - (T.levels["P2"] - R["Cnt.a"] / 2 - R["Cnt.c"]))


def test_a_pmos_contact_on_p2_with_wp_too_small_is_cnt_c(tmp_path):
    # drawn right to left, so VDD's column with the P2 contact is placed first
    rows, cols = mirrored(None, COLUMNS)
    msg = refused(tmp_path, "Cnt.c", columns=cols, rows=rows, wp=r5(p2_wp_min() - R["grid"]))
    assert "contact on P2" in msg


def test_a_p2_contact_at_its_wp_limit_builds(tmp_path):
    # Y's PMOS contact on P1 needs more Activ, so it is taken out and the P2 contact sets the limit.
    assert p2_wp_min() == approx(2.64 - (2.49 - 0.08 - 0.07)) == approx(0.30)
    rows, cols = mirrored({"P1": ".  .  ."}, COLUMNS)
    build_inv(tmp_path, columns=cols, rows=rows, wp=p2_wp_min())


def test_the_p2_contact_one_step_under_its_wp_limit_is_cnt_c(tmp_path):
    rows, cols = mirrored({"P1": ".  .  ."}, COLUMNS)
    msg = refused(tmp_path, "Cnt.c", columns=cols, rows=rows, wp=r5(p2_wp_min() - R["grid"]))
    assert "contact on P2" in msg


def n2_wn_min():
    # N2 contact needs nmos_bot_min + WN >= N2 + Cnt.a/2 + Cnt.c
    return r5(T.levels["N2"] + R["Cnt.a"] / 2 + R["Cnt.c"] - T.nmos_bot_min)


def test_an_n2_contact_at_its_wn_limit_builds(tmp_path):
    assert n2_wn_min() == approx(0.84 + 0.08 + 0.07 - 0.27) == approx(0.72)
    build_inv(tmp_path, wn=n2_wn_min())


def test_an_nmos_contact_on_n2_with_wn_too_small_is_cnt_c(tmp_path):
    msg = refused(tmp_path, "Cnt.c", wn=r5(n2_wn_min() - R["grid"]))
    assert "contact on N2" in msg


# loose Metal1

def test_a_lone_metal1_node_is_m1_d(tmp_path):
    msg = refused(tmp_path, "M1.d", rows={"H": "Y  .  Y"})
    assert "lone Metal1 of Y at column 2 row H" in msg


def test_a_gate_pad_with_no_wire_is_under_m1_d(tmp_path):
    # The gate's Metal1 pad alone is 0.16 x 0.26 = 0.042 um2.
    msg = refused(tmp_path, "M1.d", rows={"L": "Y  A  ."})
    assert "smaller than M1.d" in msg


# pins

# With N1 ". . VSS" the gate column is only a gate-to-contact step (0.255) from the VSS/VDD column. The columns
# sit at x = 0.42, 0.76 and 1.015, and the Metal1 of A ends at 1.095, short of the cut of a Via1 on the track
# at 1.20, so pin A has no access point (V1.c).
def test_an_input_pin_off_every_metal2_track_has_no_access_point(tmp_path):
    first = tmp_path / "positions"
    first.mkdir()
    b = Built(write_source(first, source_text(rows={"N1": ".  .  VSS"})))
    with pytest.raises(RuleError):
        b.build()
    assert b.xs == [approx(0.42), approx(0.76), approx(1.015)]
    msg = refused(tmp_path, "V1.c", rows={"N1": ".  .  VSS"})
    assert "pin A" in msg


def test_a_port_with_no_metal1_is_refused(tmp_path):
    refused(tmp_path, "Cnt.h", cdl=CDL.replace(".SUBCKT inv A Y", ".SUBCKT inv A Y Z"))


# --------------------------------------------------------------------------------------------------
#  Garbled sources and schematics
# --------------------------------------------------------------------------------------------------

def garbled(tmp_path, text, cdl=CDL):
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(ValueError) as e:
        Built(write_source(tmp_path, text, cdl=cdl)).build().write(str(out))
    assert not isinstance(e.value, RuleError), str(e.value)
    assert list(out.iterdir()) == []
    return str(e.value)


def test_a_columns_token_that_is_not_a_column_fails(tmp_path):
    assert "'I-A'" in garbled(tmp_path, source_text(columns="Y/Y I-A VSS/VDD"))


def test_a_metal1_row_with_too_few_tokens_fails(tmp_path):
    assert "row H has 2 tokens for 3 columns" in garbled(tmp_path, source_text(rows={"H": "Y  ."}))


def test_a_metal1_row_with_too_many_tokens_fails(tmp_path):
    assert "row N1 has 4 tokens for 3 columns" in garbled(tmp_path, source_text(rows={"N1": "Y  Y  VSS  ."}))


def test_a_metal1_row_that_is_not_a_row_fails(tmp_path):
    text = source_text() + 'METAL1["M"] = ".  .  ."\n'
    assert "'M'" in garbled(tmp_path, text)


def test_a_cdl_without_the_subckt_fails(tmp_path):
    msg = garbled(tmp_path, source_text(), cdl=CDL.replace(".SUBCKT inv", ".SUBCKT vni"))
    assert "no .SUBCKT inv" in msg


def test_a_missing_cdl_fails(tmp_path):
    d = tmp_path / "src"
    d.mkdir()
    (d / "inv.py").write_text(source_text())
    with pytest.raises(OSError):
        Source("inv", path=str(d / "inv.py"), cdl=str(d / "nocell.cdl"))


def test_a_missing_source_fails(tmp_path):
    (tmp_path / "inv.cdl").write_text(CDL)
    with pytest.raises(OSError):
        Source("inv", path=str(tmp_path / "nocell.py"), cdl=str(tmp_path / "inv.cdl"))


# --------------------------------------------------------------------------------------------------
#  Wide PMOS
# --------------------------------------------------------------------------------------------------

# A gate contacted on row L leaves the PMOS room down to NW.c above the NWell edge.

def test_with_every_gate_on_row_l_the_pmos_may_be_the_rows_widest(tmp_path):
    # The inverter's gate is on row L (1.26), where Cnt.e and Gat.d hold below a PMOS from 2.64 - 1.01 = 1.63.
    b, _ = build_inv(tmp_path, wp=T.wp_max)
    act = db.Region(b.top.begin_shapes_rec(b.ly.layer(*LAYERS["Activ"]))).merged()
    assert any(p.bbox().bottom == 1630 and p.bbox().top == 2640 for p in act.each())
    assert b.access["A"] and b.access["Y"]


def test_a_gate_on_row_h_under_a_wide_pmos_is_cnt_e(tmp_path):
    msg = refused(tmp_path, "Cnt.e", wp=T.wp_max, rows={"L": "Y  .  .", "H": "Y  A  A"})
    assert "row H" in msg


def test_a_pmos_one_step_past_the_rows_widest_is_nw_c(tmp_path):
    msg = refused(tmp_path, "NW.c", wp=r5(T.wp_max + R["grid"]))
    assert "1.015" in msg


# --------------------------------------------------------------------------------------------------
#  Notch fill
# --------------------------------------------------------------------------------------------------

# A gate pad beside a strap of its own net leaves a notch between them, which the builder fills.

NOTCH_ROWS = {"H": "Y  .  A", "L": "Y  A  A", "N1": "Y  .  VSS"}


def test_a_pad_beside_its_own_nets_strap_has_its_notch_filled(tmp_path):
    # A's gate pad (x 0.68..0.84, y 1.13..1.39) and A's strap up the third column (x from 0.935) are joined by
    # the row-L wire (y 1.155..1.365). Above the wire, between pad and strap, a notch 0.095 wide and 0.025 tall
    # is left.
    b = Built(write_source(tmp_path, source_text(rows=NOTCH_ROWS)))
    b._pins = lambda: None                # A has no access point in this source, and only Metal1 is judged
    b.build()
    assert b.xs == [approx(0.42), approx(0.76), approx(1.015)]
    fills = [bx for bx in b.m1["A"] if bx.left == approx(0.84) and bx.right == approx(0.935)]
    assert len(fills) == 1
    assert (fills[0].bottom, fills[0].top) == (approx(1.365), approx(1.39))


def test_the_same_notch_unfilled_is_m1_b(tmp_path):
    b = Built(write_source(tmp_path, source_text(rows=NOTCH_ROWS)))
    b._pins = lambda: None
    b._fill_notches = lambda: None
    with pytest.raises(RuleError) as e:
        b.build()
    assert e.value.rule == "M1.b" and "notch" in str(e.value)


# poly-joined gates
# Two fingers of one inverter, I1 and I2, share a poly strip, so only I1 carries a gate contact.
CDL2 = """\
* inv2: two-finger test inverter for tests/test_build.py (ICHOR ichor7t, IHP SG13G2)
.SUBCKT inv2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=0.69u l=0.13u
.ENDS inv2
"""

JOINED = {
    "P2": ".  .  VDD .  .",
    "P1": "Y  Y  Y   Y  Y",
    "H":  "Y  A  A   .  Y",
    "L":  "Y  A  A   .  Y",
    "N2": "Y  .  .   .  Y",
    "N1": ".  .  VSS .  .",
}


def joined_source(join=("I1 I2",), columns="Y/Y I1:A VSS/VDD I2:A Y/Y", rows=None):
    r = dict(JOINED)
    r.update(rows or {})
    # 0.2 um before I1 puts A's Metal1 under the Metal2 track at x = 1.20
    lines = ["WN = 0.74", "WP = 0.69", "SPACE = {1: 0.2}", f"COLUMNS = {columns!r}", f"JOIN = {list(join)!r}", "METAL1 = {"]
    lines += [f"    {k!r}: {v!r}," for k, v in r.items()]
    return "\n".join(lines + ["}"]) + "\n"


def build_joined(tmp_path, **kw):
    return Built(write_source(tmp_path, joined_source(**kw), cdl=CDL2, name="inv2")).build()


def joined_refused(tmp_path, rule, **kw):
    with pytest.raises(RuleError) as e:
        build_joined(tmp_path, **kw)
    assert e.value.rule == rule
    return str(e.value)


def test_joined_fingers_share_one_gate_contact_and_a_strip(tmp_path):
    b = build_joined(tmp_path)
    gate_conts = [s.bbox().center() for s in b.top.shapes(b.ly.layer(*LAYERS["Cont"])).each()
                  if s.bbox().center().y in (1260, 1680)]
    assert gate_conts == [db.Point(round(b.xs[1] * 1000), 1260)]
    poly = db.Region(b.top.begin_shapes_rec(b.ly.layer(*LAYERS["GatPoly"]))).merged()
    assert poly.count() == 1
    strip_y = round((T.levels["L"] + T.levels["H"]) / 2 * 1000)
    assert poly.interacting(db.Region(db.Box(round(b.xs[2] * 1000) - 1, strip_y - 1, round(b.xs[2] * 1000) + 1, strip_y + 1))).count() == 1


def test_a_source_without_join_draws_no_strip(tmp_path):
    b = Built(write_source(tmp_path, source_text())).build()
    assert b.src.groups == []


def test_a_join_of_two_nets_is_gat_b(tmp_path):
    msg = joined_refused(tmp_path, "Gat.b", columns="Y/Y I1:A VSS/VDD I2:B Y/Y")
    assert "different nets" in msg


def test_a_join_across_another_gate_is_gat_b(tmp_path):
    cols = "Y/Y I1:A VSS/VDD I3:A Y/Y"
    msg = joined_refused(tmp_path, "Gat.b", join=("I1 I2",), columns=cols)
    assert "I2" in msg


def test_a_join_out_of_column_order_is_gat_b(tmp_path):
    assert "column order" in joined_refused(tmp_path, "Gat.b", join=("I2 I1",))


def test_a_join_with_no_gate_contact_is_cnt_d(tmp_path):
    msg = joined_refused(tmp_path, "Cnt.d", rows={"L": "Y  .  .   .  Y", "H": "Y  .  .   .  Y", "N1": ".  A  VSS .  ."})
    assert "JOIN group" in msg


def test_a_gate_with_no_contact_outside_a_join_is_cnt_d(tmp_path):
    assert "gate I2" in joined_refused(tmp_path, "Cnt.d", join=())


# PMOS widths by gate column
# Finger I1 is contacted on row L and takes the 1.01 um PMOS, I2 on row H keeps 0.69 um. The wide Activ reaches
# Act.c past I1's gate, so I2 needs 0.005 um more than the closest pitch to keep its pad Gat.d from it.
CDL3 = CDL2.replace("MP1 Y A VDD VDD sg13_lv_pmos w=0.69u", "MP1 Y A VDD VDD sg13_lv_pmos w=1.01u")

MIXED = {
    "P2": ".  .  VDD .  .",
    "P1": "Y  Y  Y   Y  Y",
    "H":  "Y  .  A   A  Y",
    "L":  "Y  A  A   .  Y",
    "N2": "Y  .  .   .  Y",
    "N1": ".  .  VSS .  .",
}


def mixed_source(space3=0.005, wp_gates=None):
    wp_gates = {"I1": 1.01} if wp_gates is None else wp_gates
    lines = ["WN = 0.74", "WP = 0.69", f"WP_GATES = {wp_gates!r}", f"SPACE = {{1: 0.1, 3: {space3!r}}}",
             "COLUMNS = 'Y/Y I1:A VSS/VDD I2:A Y/Y'", "METAL1 = {"]
    lines += [f"    {k!r}: {v!r}," for k, v in MIXED.items()]
    return "\n".join(lines + ["}"]) + "\n"


def build_mixed(tmp_path, **kw):
    return Built(write_source(tmp_path, mixed_source(**kw), cdl=CDL3, name="inv2")).build()


def activ_bottom(b, x):
    act = db.Region(b.top.begin_shapes_rec(b.ly.layer(*LAYERS["Activ"]))).merged()
    probe = db.Region(db.Box(round(x * 1000) - 1, 1500, round(x * 1000) + 1, 2000))
    return min(p.bbox().bottom for p in (act & probe).each()) / 1000


def test_a_wide_finger_beside_a_narrow_one_builds(tmp_path):
    b = build_mixed(tmp_path)
    assert activ_bottom(b, b.xs[1]) == approx(T.pmos_top_max - 1.01)
    assert activ_bottom(b, b.xs[3]) == approx(T.pmos_top_max - 0.69)
    # the wide Activ ends Act.c past I1's gate edge, beyond the shared contact column
    assert activ_bottom(b, b.xs[1] + T.gate_l / 2 + 0.23 - 0.002) == approx(T.pmos_top_max - 1.01)
    assert activ_bottom(b, b.xs[1] + T.gate_l / 2 + 0.23 + 0.002) == approx(T.pmos_top_max - 0.69)


def test_the_narrow_pad_one_grid_step_closer_is_gat_d(tmp_path):
    with pytest.raises(RuleError) as e:
        build_mixed(tmp_path, space3=0.0)
    assert e.value.rule == "Gat.d" and "pad of I2" in str(e.value)


def test_a_wide_pmos_contacted_on_row_h_is_refused(tmp_path):
    with pytest.raises(RuleError) as e:
        build_mixed(tmp_path, wp_gates={"I1": 1.01, "I2": 1.01})
    assert e.value.rule in ("Cnt.e", "Gat.d")


def test_wp_gates_naming_no_gate_column_fails(tmp_path):
    with pytest.raises(RuleError) as e:
        build_mixed(tmp_path, wp_gates={"I9": 1.01})
    assert "I9" in str(e.value)
