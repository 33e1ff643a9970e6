"""Tests of ichor/template.py: each derived value of the row template against a calculation written out here,
what moves when a rule value or the technology LEF changes in a copy, and inputs that must fail.

Numbers: rule values of "SG13G2 Layout Rules" as named in the comments; Metal1 pitch 0.42, Metal2 pitch 0.48 and
the Via1_XY Metal1 pad 0.29 x 0.21 of the kit's technology LEF."""
import math

import pytest

from ichor import rules, template
from ichor.template import T


def approx(v):
    return pytest.approx(v, abs=1e-9)


def rule_copy(changed=None):
    """A copy of the quoted rule values (name -> value) with some changed."""
    r = {k: v.value for k, v in rules.RULES.items()}
    assert set(changed or {}) <= set(r)
    r.update(changed or {})
    return r


# -- the derived template, value by value -----------------------------------------------------------------

def test_row():
    assert T.site_w == approx(0.48)                      # Metal2 pitch
    assert T.row_h == approx(7 * 0.42) == approx(2.94)    # 7 Metal1 pitches
    assert T.m1_tracks == [approx(k * 0.42) for k in range(1, 7)]
    assert T.m2_offset == approx(0.48 / 2)
    assert T.m2_track_x(3) == approx(0.24 + 3 * 0.48)


def test_rail_design_review_d1():
    # half rail = track 1 - Via1 Metal1 pad half height - M1.b
    assert T.rail_w == approx(2 * (0.42 - 0.21 / 2 - 0.18)) == approx(0.27)
    # the pad on track 1 then keeps exactly M1.b from the VSS rail
    assert 0.42 - 0.21 / 2 - T.rail_w / 2 == approx(0.18)
    assert 0.16 <= T.rail_w < 0.30                        # M1.a, and not a wide line of M1.e


def test_poly_and_devices():
    assert T.gate_l == approx(0.13)                       # Gat.a1
    assert T.poly_end == approx(0.18 / 2)                 # Gat.b/2
    assert T.nmos_bot_min == approx(0.09 + 0.18)          # poly_end + Gat.c
    assert T.wn_max == approx(0.74)
    assert T.nmos_top == approx(0.27 + 0.74) == approx(1.01)
    assert T.nwell_bot == approx(1.01 + 0.31) == approx(1.32)   # NW.d
    assert T.gc_y == approx(1.32)
    assert T.pmos_bot == approx(1.32 + 0.31) == approx(1.63)    # NW.c
    assert T.pmos_top_max == approx(2.94 - 0.09 - 0.18) == approx(2.67)
    assert T.wp_max == approx(2.67 - 1.63) == approx(1.04)
    assert T.gc_poly == approx(0.16 + 2 * 0.07)           # Cnt.a + 2 Cnt.d
    assert T.cont_m1 == approx(0.16 + 2 * 0.05)           # Cnt.a + 2 M1.c1


def test_wells_and_implants():
    assert T.psd_bot == approx(1.32)
    assert T.psd_top == approx(2.67 + 0.30) == approx(2.97)     # pSD.i above the tallest PMOS
    assert T.nwell_top == approx(2.94 - 0.21 / 2 + 0.24) == approx(3.075)   # NWell tie top + NW.e


def test_side_keepouts():
    assert T.activ_side == approx(max(0.21 / 2, 0.18))    # Act.b/2, pSD.c
    assert T.poly_side == approx(0.18 / 2)                # Gat.b/2
    assert T.m1_side == approx(0.18 / 2)                  # M1.b/2, design review, D12
    assert T.cont_side == approx(0.18 / 2)                # Cnt.b/2


def test_diffusion_columns():
    assert T.cont_pitch == approx(0.16 + 0.18)                     # Cnt.a + Cnt.b
    assert T.gate_to_cont == approx(0.13 / 2 + 0.11 + 0.16 / 2)    # L/2 + Cnt.f + Cnt.a/2
    assert T.gate_pitch_bare == approx(0.13 + 0.18)                # L + Gat.b
    assert T.activ_past_cont == approx(0.07)                       # Cnt.c


def test_ties():
    tie_h = 0.16 + 2 * 0.07                                        # Cnt.a + 2 Cnt.c
    assert T.ptie_activ == (approx(0.0), approx(tie_h))
    assert T.ntie_activ == (approx(2.94 - 0.21 / 2 - tie_h), approx(2.94 - 0.21 / 2))   # Act.b/2 from the top
    assert T.ntie_activ == (approx(2.535), approx(2.835))
    assert T.tie_x_inset == approx(0.24)                           # NW.e
    assert T.tie_psd_x_inset == approx(0.31 / 2)                   # pSD.b/2, 0.155 is on the 0.005 grid
    assert T.tap_sites == 2
    # pSD of the substrate tie: down to pSD.d from the mirrored row's NMOS, up to pSD.c1 above the tie or
    # enough for pSD.k, whichever is higher
    psd_w = 2 * 0.48 - 2 * 0.155
    assert -0.09 + 0.25 / psd_w < 0.30 + 0.03
    assert T.ptie_psd == (approx(-(0.27 - 0.18)), approx(0.30 + 0.03))


def lu_distance(lu, dy, tie_w, site):
    """The largest multiple of a site for tapcell -distance d such that an Activ d - tie_w/2 + one site from the
    tie along the row and dy beside it lies within lu of the tie."""
    k = 0
    while ((k + 1) * site - tie_w / 2 + site) ** 2 + dy ** 2 <= lu ** 2:
        k += 1
    return k * site


def test_tapcell_distance_design_review_d2():
    # Inner-row taps come at twice -distance, so an Activ midway lies -distance from a tap's origin and
    # -distance - tie_w/2 from its tie; one site more for tapcell's snapping. dy: PMOS Activ bottom to the
    # NWell tie bottom.
    tie_w = 2 * 0.48 - 2 * 0.24            # 0.48
    dy = 2.535 - 1.63                      # 0.905
    assert lu_distance(20.0, dy, tie_w, 0.48) == approx(41 * 0.48)
    assert (19.68 - 0.24 + 0.48) ** 2 + 0.905 ** 2 <= 20.0 ** 2      # 397.6
    assert (20.16 - 0.24 + 0.48) ** 2 > 20.0 ** 2                     # 416.2
    assert T.tapcell_distance == approx(19.68)


# -- a rule value changed in a copy moves what depends on it ------------------------------------------------

def test_m1b_moves_rail_and_m1_side():
    t = template.derive(rule_copy({"M1.b": 0.20}))
    assert t.rail_w == approx(2 * (0.42 - 0.105 - 0.20)) == approx(0.23)
    assert t.m1_side == approx(0.20 / 2)
    assert t.row_h == approx(2.94)


def test_rail_is_snapped_down_to_the_grid():
    # 0.42 - 0.105 - 0.183 = 0.132 -> 0.130 on the 0.005 grid
    assert template.derive(rule_copy({"M1.b": 0.183})).rail_w == approx(2 * 0.130)


def test_rail_limits():
    assert template.derive(rule_copy({"M1.b": 0.235})).rail_w == approx(0.16)    # = M1.a: still allowed
    with pytest.raises(AssertionError, match="M1.a"):
        template.derive(rule_copy({"M1.b": 0.24}))                              # 0.15 < M1.a
    assert template.derive(rule_copy({"M1.b": 0.17})).rail_w == approx(0.29)
    with pytest.raises(AssertionError, match="M1.e"):
        template.derive(rule_copy({"M1.b": 0.16}))                              # 0.31, a wide line


def test_nwd_moves_nwell_gc_and_pmos():
    t = template.derive(rule_copy({"NW.d": 0.35}))
    assert t.nwell_bot == approx(1.01 + 0.35) == approx(1.36)
    assert t.gc_y == approx(1.36)
    assert t.psd_bot == approx(1.36)
    assert t.pmos_bot == approx(1.36 + 0.31) == approx(1.67)
    assert t.wp_max == approx(2.67 - 1.67)
    assert t.nmos_top == approx(1.01)


def test_gatb_moves_poly_end_and_nmos_bottom():
    t = template.derive(rule_copy({"Gat.b": 0.20}))
    assert t.poly_end == approx(0.20 / 2)
    assert t.nmos_bot_min == approx(0.10 + 0.18)
    assert t.nmos_top == approx(0.28 + 0.74)
    assert t.pmos_top_max == approx(2.94 - 0.10 - 0.18)
    assert t.gate_pitch_bare == approx(0.13 + 0.20)
    # Gat.b/2 off the grid is snapped up: 0.185/2 = 0.0925 -> 0.095
    assert template.derive(rule_copy({"Gat.b": 0.185})).poly_end == approx(0.095)


def test_activ_side_takes_the_greater_of_act_b_half_and_psd_c():
    assert T.activ_side == approx(0.18)                                       # pSD.c > Act.b/2
    assert template.derive(rule_copy({"pSD.c": 0.10})).activ_side == approx(0.21 / 2)   # Act.b/2 > pSD.c


@pytest.mark.parametrize("changed", [{"LU.a": 15.0}, {"LU.b": 15.0}])
def test_smaller_latch_up_rule_moves_tapcell_distance_down(changed):
    # the smaller of LU.a and LU.b counts, in either order
    t = template.derive(rule_copy(changed))
    assert t.tapcell_distance == approx(lu_distance(15.0, 0.905, 0.48, 0.48)) == approx(30 * 0.48)
    assert (14.40 - 0.24 + 0.48) ** 2 + 0.905 ** 2 <= 15.0 ** 2
    assert (14.88 - 0.24 + 0.48) ** 2 > 15.0 ** 2


def test_nwd_moves_tapcell_dy():
    # NW.d 0.35: dy = 2.535 - 1.67 = 0.865
    t = template.derive(rule_copy({"NW.d": 0.35}))
    assert t.tapcell_distance == approx(lu_distance(20.0, 2.535 - 1.67, 0.48, 0.48))


def tech_with_via_m1(rect):
    pitch, vias = template.read_tech_lef()
    vias = {k: dict(v) for k, v in vias.items()}
    vias[template.ACCESS_VIA]["Metal1"] = [rect]
    return pitch, vias


def test_a_taller_via1_pad_moves_rail():
    t = template.derive(tech=tech_with_via_m1((-0.145, -0.125, 0.145, 0.125)))   # 0.25 tall
    assert t.rail_w == approx(2 * (0.42 - 0.25 / 2 - 0.18)) == approx(0.23)
    # 0.255 tall: 0.42 - 0.1275 - 0.18 = 0.1125 -> 0.110 on the grid
    t = template.derive(tech=tech_with_via_m1((-0.145, -0.1275, 0.145, 0.1275)))
    assert t.rail_w == approx(2 * 0.110)


def test_pitches_move_row_and_site():
    pitch, vias = template.read_tech_lef()
    t = template.derive(tech=({"Metal1": 0.40, "Metal2": 0.50}, vias))
    assert t.row_h == approx(7 * 0.40)
    assert t.site_w == approx(0.50)
    assert t.m2_offset == approx(0.25)
    assert t.rail_w == approx(2 * (0.40 - 0.105 - 0.18))


# -- inputs that must fail ------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["M1.b", "grid", "NW.d", "LU.b", "Gat.c"])
def test_a_missing_rule_raises(name):
    r = rule_copy()
    del r[name]
    with pytest.raises(KeyError):
        template.derive(r)


LEF = """\
LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
END Metal2

Via Via1_XY DEFAULT
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.1 -0.145 0.1 0.145 ;
END Via1_XY
"""


def write(tmp_path, text):
    p = tmp_path / "tech.lef"
    p.write_text(text)
    return str(p)


def test_small_lef_reads(tmp_path):
    pitch, vias = template.read_tech_lef(write(tmp_path, LEF))
    assert pitch == {"Metal1": 0.42, "Metal2": 0.48}
    assert vias["Via1_XY"]["Metal1"] == [(-0.145, -0.105, 0.145, 0.105)]
    assert template.derive(tech=(pitch, vias)).rail_w == approx(T.rail_w)


def test_kit_lef_reads():
    pitch, vias = template.read_tech_lef()
    assert pitch == {"Metal1": 0.42, "Metal2": 0.48}
    assert vias["Via1_XY"]["Metal1"] == [(-0.145, -0.105, 0.145, 0.105)]


@pytest.mark.parametrize("old,new", [
    ("Via Via1_XY DEFAULT", "Via Via1_YX DEFAULT"),         # no Via1_XY
    ("END Via1_XY", "END Via1"),                            # Via1_XY never ends
    ("  PITCH 0.42 ;\n", ""),                               # Metal1 without PITCH
    ("PITCH 0.42 ;", "PITCH ;"),                            # garbled PITCH
    ("LAYER Metal2\n", "LAYER Metal3\n"),                   # no LAYER Metal2
])
def test_a_garbled_lef_raises(tmp_path, old, new):
    assert old in LEF
    with pytest.raises(ValueError):
        template.read_tech_lef(write(tmp_path, LEF.replace(old, new)))


def test_a_via1_xy_without_metal1_fails_in_derive(tmp_path):
    tech = template.read_tech_lef(write(tmp_path, LEF.replace("  LAYER Metal1 ;\n    RECT -0.145 -0.105 0.145 0.105 ;\n", "")))
    with pytest.raises(KeyError):
        template.derive(tech=tech)


def test_a_missing_lef_raises(tmp_path):
    with pytest.raises(OSError):
        template.read_tech_lef(str(tmp_path / "nokit.lef"))
