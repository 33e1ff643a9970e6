# ==================================================================================================
#  test_template.py
#  Row template values against hand calculations
# ==================================================================================================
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


# --------------------------------------------------------------------------------------------------
#  Derived template values
# --------------------------------------------------------------------------------------------------

# The hand calculations use the rule values named beside them and, from the kit's technology LEF, the Metal1
# pitch 0.42, the Metal2 pitch 0.48 and the Via1_XY Metal1 pad of 0.29 x 0.21.

def test_row():
    assert T.site_w == approx(0.48)                       # Metal2 pitch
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
    assert T.gate_l == approx(0.13)                             # Gat.a1
    assert T.poly_end == approx(0.18 / 2)                       # Gat.b/2
    assert T.nmos_bot_min == approx(0.09 + 0.18)                # poly_end + Gat.c
    assert T.wn_max == approx(0.74)
    assert T.nmos_top == approx(0.27 + 0.74) == approx(1.01)
    assert T.nwell_bot == approx(1.01 + 0.31) == approx(1.32)   # NW.d
    assert T.gc_y == approx(1.32)
    assert T.pmos_bot == approx(1.32 + 0.31) == approx(1.63)    # NW.c
    # the lower of Gat.c below the poly end (2.94 - 0.09 - 0.18 = 2.67) and pSD.i below the pSD edge, which is
    # the top edge (2.94 - 0.30 = 2.64)
    assert T.psd_top == approx(2.94)
    assert T.pmos_top_max == approx(min(2.94 - 0.09 - 0.18, 2.94 - 0.30)) == approx(2.64)
    assert T.wp_max == approx(2.64 - 1.63) == approx(1.01)
    assert T.gc_poly == approx(0.16 + 2 * 0.07)                 # Cnt.a + 2 Cnt.d
    assert T.cont_m1 == approx(0.16 + 2 * 0.05)                 # Cnt.a + 2 M1.c1


def test_metal1_levels():
    # N1: rail half width + M1.b + M1.c1 endcap + Cnt.a/2 above the VSS rail's centre, snapped up
    assert T.levels["N1"] == approx(0.27 / 2 + 0.18 + 0.05 + 0.08) == approx(0.445)
    # N2, L, H, P1: Metal1 tracks 2 to 5
    assert T.levels["N2"] == approx(0.84)
    assert T.levels["L"] == approx(1.26)
    assert T.levels["H"] == approx(1.68)
    assert T.levels["P1"] == approx(2.10)
    # P2: the lower of the mirror of N1 (2.94 - 0.445 = 2.495) and Cnt.c + Cnt.a/2 under the highest PMOS
    # Activ edge (2.64 - 0.07 - 0.08 = 2.49), snapped down
    assert T.levels["P2"] == approx(min(2.94 - 0.445, 2.64 - 0.07 - 0.08)) == approx(2.49)
    assert list(T.levels) == ["N1", "N2", "L", "H", "P1", "P2"]


def test_pmos_bottom_with_gate_contacts_on_two_rows():
    # the greatest of: Cnt.e above a gate contact on H (1.68 + 0.08 + 0.14 = 1.90), Gat.d above its poly pad
    # (1.68 + 0.15 + 0.07 = 1.90), Cnt.c below a contact on P1 (2.10 - 0.08 - 0.07 = 1.95)
    assert T.pmos_bot_2row == approx(max(1.68 + 0.08 + 0.14, 1.68 + 0.15 + 0.07, 2.10 - 0.08 - 0.07)) == approx(1.95)


def test_gate_pitch_with_two_pads():
    # two gates with no contact between, both with a gate contact: their 0.30 poly pads keep Gat.b (0.18)
    assert T.gate_pitch_pad == approx(0.30 + 0.18) == approx(0.48)
    assert T.gate_pitch_bare == approx(0.13 + 0.18)


def test_wells_and_implants():
    assert T.psd_bot == approx(1.32)
    assert T.psd_top == approx(2.94)                              # the top edge
    # the greatest of: the top edge (2.94), NW.c above the tallest PMOS (2.64 + 0.31 = 2.95), NW.e above the
    # NWell tie (2.60 + 0.24 = 2.84)
    assert T.nwell_top == approx(max(2.94, 2.64 + 0.31, 2.60 + 0.24)) == approx(2.95)
    # the greater of (NW.a - site)/2 = 0.07 and NW.c - activ_side = 0.31 - 0.18 = 0.13
    assert T.nwell_side == approx(max((0.62 - 0.48) / 2, 0.31 - 0.18)) == approx(0.13)


def test_side_keepouts():
    assert T.activ_side == approx(max(0.21 / 2, 0.18))    # Act.b/2, pSD.c
    assert T.poly_side == approx(0.18 / 2)                # Gat.b/2
    assert T.m1_side == approx(0.18 / 2)                  # M1.b/2
    assert T.cont_side == approx(0.18 / 2)                # Cnt.b/2


def test_diffusion_columns():
    assert T.cont_pitch == approx(0.16 + 0.18)                     # Cnt.a + Cnt.b
    assert T.gate_to_cont == approx(0.13 / 2 + 0.11 + 0.16 / 2)    # L/2 + Cnt.f + Cnt.a/2
    assert T.gate_pitch_bare == approx(0.13 + 0.18)                # L + Gat.b
    assert T.activ_past_cont == approx(0.07)                       # Cnt.c


def test_ties():
    tie_h = 0.16 + 2 * 0.07                                        # Cnt.a + 2 Cnt.c = 0.30
    assert T.tap_sites == 2
    # The NWell tie's top sits pSD.a + pSD.d1 below the top edge (2.94 - 0.31 - 0.03 = 2.60), and the tie is
    # tie_h tall. It starts NW.e inside the NWell, which reaches nwell_side past the left side
    # (0.24 - 0.13 = 0.11). Its width comes from Act.d in area, 0.122 / 0.30 = 0.4067 -> 0.41 on the grid,
    # which is wider than tie_h.
    assert T.ntie_activ == (approx(2.60 - tie_h), approx(2.94 - 0.31 - 0.03)) == (approx(2.30), approx(2.60))
    assert T.ntie_x == (approx(0.24 - 0.13), approx(0.11 + 0.41)) == (approx(0.11), approx(0.52))
    assert 0.405 * tie_h < 0.122 <= 0.41 * tie_h
    # The pSD hole around it reaches pSD.d1 beyond the tie's right and top edges. The pSD strip right of the
    # hole is 0.96 - 0.55 = 0.41 wide, at least pSD.a.
    assert T.psd_hole == (approx(0.52 + 0.03), approx(2.60 + 0.03)) == (approx(0.55), approx(2.63))
    assert 2 * 0.48 - 0.55 >= 0.31
    # The substrate tie's pSD starts at the greatest of pSD.b/2 (0.155), pSD.j - NMOS bottom
    # (0.30 - 0.27 = 0.03) and pSD.d - NMOS bottom (0.18 - 0.27 = -0.09). Its Activ starts pSD.c1 above that
    # and is tie_h tall.
    assert T.tie_x_inset == approx(0.24)                           # NW.e
    assert T.tie_psd_x_inset == approx(0.31 / 2)                   # pSD.b/2, 0.155 is on the 0.005 grid
    assert T.ptie_activ == (approx(0.155 + 0.03), approx(0.185 + tie_h)) == (approx(0.185), approx(0.485))
    # Its pSD reaches up to the greater of pSD.c1 above the Activ (0.515) and what pSD.k needs over a width of
    # 0.96 - 2 x 0.155 = 0.65, which is 0.155 + 0.25 / 0.65 = 0.5396 -> 0.54.
    psd_w = 2 * 0.48 - 2 * 0.155
    assert 0.155 + 0.25 / psd_w > 0.485 + 0.03
    assert T.ptie_psd == (approx(0.155), approx(0.54))
    assert psd_w * (0.54 - 0.155) >= 0.25 > psd_w * (0.535 - 0.155)


def lu_distance(lu, dy, tie_w, site):
    """Largest tapcell -distance, in whole sites, that keeps the farthest Activ within lu of a tie."""
    # an Activ d - tie_w/2 + one site from the tie along the row and dy beside it
    k = 0
    while ((k + 1) * site - tie_w / 2 + site) ** 2 + dy ** 2 <= lu ** 2:
        k += 1
    return k * site


def test_tapcell_distance_design_review_d2():
    # Inner-row taps come at twice -distance, so an Activ midway lies -distance from a tap's origin and
    # -distance - tie_w/2 from its tie, plus one site for the snapping of tapcell. The narrower tie counts,
    # which is the NWell tie at 0.41 (the substrate tie is 2 x 0.48 - 2 x 0.24 = 0.48). The offset dy runs
    # from the PMOS Activ bottom to the NWell tie bottom.
    tie_w = min(2 * 0.48 - 2 * 0.24, 0.41)     # 0.41
    dy = 2.30 - 1.63                           # 0.67
    assert lu_distance(20.0, dy, tie_w, 0.48) == approx(41 * 0.48)
    assert (19.68 - 0.205 + 0.48) ** 2 + 0.67 ** 2 <= 20.0 ** 2     # 398.6
    assert (20.16 - 0.205 + 0.48) ** 2 > 20.0 ** 2                  # 417.6
    assert T.tapcell_distance == approx(19.68)


# --------------------------------------------------------------------------------------------------
#  Rule values changed in a copy
# --------------------------------------------------------------------------------------------------

def test_m1b_moves_rail_and_m1_side():
    t = template.derive(rule_copy({"M1.b": 0.20}))
    assert t.rail_w == approx(2 * (0.42 - 0.105 - 0.20)) == approx(0.23)
    assert t.m1_side == approx(0.20 / 2)
    assert t.row_h == approx(2.94)


def test_rail_is_snapped_down_to_the_grid():
    # 0.42 - 0.105 - 0.183 = 0.132 -> 0.130 on the 0.005 grid
    assert template.derive(rule_copy({"M1.b": 0.183})).rail_w == approx(2 * 0.130)


def test_rail_limits():
    assert template.derive(rule_copy({"M1.b": 0.235})).rail_w == approx(0.16)   # equal to M1.a, allowed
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
    assert t.wp_max == approx(2.64 - 1.67) == approx(0.97)
    assert t.nmos_top == approx(1.01)


def test_gatb_moves_poly_end_and_nmos_bottom():
    t = template.derive(rule_copy({"Gat.b": 0.20}))
    assert t.poly_end == approx(0.20 / 2)
    assert t.nmos_bot_min == approx(0.10 + 0.18)
    assert t.nmos_top == approx(0.28 + 0.74)
    # the poly end's limit (2.94 - 0.10 - 0.18 = 2.66) is still above pSD.i's (2.64)
    assert t.pmos_top_max == approx(2.64)
    assert t.gate_pitch_bare == approx(0.13 + 0.20)
    # Gat.b/2 off the grid is snapped up: 0.185/2 = 0.0925 -> 0.095
    assert template.derive(rule_copy({"Gat.b": 0.185})).poly_end == approx(0.095)


def test_gatb_moves_pmos_top_where_the_poly_end_limits_it():
    # pSD.i 0.25 lifts pSD.i's limit to 2.69, so the poly end's counts: 2.94 - 0.10 - 0.18 = 2.66
    t = template.derive(rule_copy({"Gat.b": 0.20, "pSD.i": 0.25}))
    assert t.pmos_top_max == approx(2.66)


def test_gatb_at_the_n1_limit_derives_and_one_step_past_raises():
    # N1 contact bottom: 0.445 - 0.08 - 0.07 = 0.295. Gat.b 0.23: NMOS bottom 0.115 + 0.18 = 0.295, at the limit
    t = template.derive(rule_copy({"Gat.b": 0.23}))
    assert t.poly_end == approx(0.115)
    assert t.nmos_bot_min == approx(0.295)
    assert t.levels["N1"] == approx(0.445)
    # Gat.b 0.24: NMOS bottom 0.12 + 0.18 = 0.30, above the N1 contact's Activ edge
    with pytest.raises(AssertionError, match=r"Cnt\.c") as e:
        template.derive(rule_copy({"Gat.b": 0.24}))
    assert "N1" in str(e.value)


def test_pmos_top_takes_the_lower_limit_in_either_order():
    assert T.pmos_top_max == approx(2.94 - 0.30)                            # pSD.i's 2.64 < the poly end's 2.67
    t = template.derive(rule_copy({"pSD.i": 0.25}))
    assert t.pmos_top_max == approx(2.94 - 0.09 - 0.18) == approx(2.67)     # the poly end's 2.67 < pSD.i's 2.69


def test_p2_takes_the_lower_limit_in_either_order():
    assert T.levels["P2"] == approx(2.49)                  # the PMOS Activ's 2.49 < the mirror of N1, 2.495
    # pSD.i 0.25: PMOS top 2.67, its limit 2.67 - 0.15 = 2.52 > 2.495
    assert template.derive(rule_copy({"pSD.i": 0.25})).levels["P2"] == approx(2.94 - 0.445) == approx(2.495)


def test_n1_snaps_up_and_p2_snaps_down():
    # With M1.b 0.183 the rail is 0.26 and the N1 edge is 0.13 + 0.183 + 0.05 + 0.08 = 0.443, snapped up to
    # 0.445. P2 is 2.94 - 0.443 = 2.497, snapped down to 2.495. pSD.i is set to 0.25 so that the mirror of N1
    # is the lower limit of P2.
    t = template.derive(rule_copy({"M1.b": 0.183, "pSD.i": 0.25}))
    assert t.rail_w == approx(0.26)
    assert t.levels["N1"] == approx(0.445)
    assert t.levels["P2"] == approx(2.495)


@pytest.mark.parametrize("changed,expected", [
    ({"Cnt.e": 0.20}, 1.68 + 0.08 + 0.20),               # 1.96: Cnt.e above the H contact
    ({"Gat.d": 0.14}, 1.68 + 0.15 + 0.14),               # 1.97: Gat.d above the H poly pad
    ({"Cnt.d": 0.15}, 1.68 + (0.16 + 0.30) / 2 + 0.07),  # 1.98: a larger poly pad
    ({}, 2.10 - 0.08 - 0.07),                            # 1.95: Cnt.c below the P1 contact
    ({"Cnt.c": 0.06}, 2.10 - 0.08 - 0.06),               # 1.96: the P1 term moves with Cnt.c
])
def test_pmos_bot_2row_takes_the_greatest_term(changed, expected):
    assert template.derive(rule_copy(changed)).pmos_bot_2row == approx(expected)


def test_nwell_side_takes_the_greater_term():
    # (NW.a - site) / 2 wins when NW.a is 0.80: 0.16 > NW.c - activ_side = 0.13
    assert template.derive(rule_copy({"NW.a": 0.80})).nwell_side == approx(0.16)
    # NW.c - activ_side wins at the kit's values (0.13 > 0.07), and moves with NW.c: 0.35 - 0.18 = 0.17
    assert template.derive(rule_copy({"NW.c": 0.35})).nwell_side == approx(0.17)
    # (NW.a - site) / 2 snapped up: NW.a 0.895 -> 0.2075 -> 0.21 > 0.13
    assert template.derive(rule_copy({"NW.a": 0.895})).nwell_side == approx(0.21)


def test_nwell_top_takes_the_greatest_term():
    assert T.nwell_top == approx(2.64 + 0.31)                                   # the PMOS term, 2.95
    # pSD.a 0.15 lifts the NWell tie: its top 2.94 - 0.15 - 0.03 = 2.76, + NW.e = 3.00 > 2.95
    assert template.derive(rule_copy({"pSD.a": 0.15})).nwell_top == approx(3.00)
    # pSD.i 0.25: PMOS top 2.67 + 0.31 = 2.98
    assert template.derive(rule_copy({"pSD.i": 0.25})).nwell_top == approx(2.98)


@pytest.mark.parametrize("changed,lo", [
    ({}, 0.155),                                    # pSD.b/2
    ({"pSD.d": 0.45}, 0.45 - 0.27),                 # pSD.d - NMOS bottom, 0.18
    ({"Gat.c": 0.10, "pSD.b": 0.20}, 0.30 - 0.19),  # pSD.j - NMOS bottom (0.09 + 0.10), 0.11
])
def test_substrate_tie_psd_bottom_takes_the_greatest_term(changed, lo):
    t = template.derive(rule_copy(changed))
    assert t.ptie_psd[0] == approx(lo)
    assert t.ptie_activ[0] == approx(lo + 0.03)


def test_substrate_tie_psd_top_takes_the_greater_term():
    assert T.ptie_psd[1] == approx(0.54)                                        # pSD.k's term
    # pSD.k 0.20: 0.155 + 0.20 / 0.65 = 0.463 -> 0.465 < pSD.c1 above the Activ, 0.515
    assert template.derive(rule_copy({"pSD.k": 0.20})).ptie_psd[1] == approx(0.485 + 0.03)


def test_nwell_tie_width_takes_the_greater_term():
    assert T.ntie_x[1] - T.ntie_x[0] == approx(0.41)                           # Act.d's term
    # With Act.d 0.08 the area needs only 0.08 / 0.30 = 0.267, less than tie_h (0.30). The narrower tie moves
    # tapcell -distance to sqrt(20^2 - 0.67^2) + 0.15 - 0.48 = 19.659 -> 40 sites.
    t = template.derive(rule_copy({"Act.d": 0.08}))
    assert t.ntie_x == (approx(0.11), approx(0.41))
    assert t.tapcell_distance == approx(lu_distance(20.0, 0.67, 0.30, 0.48)) == approx(40 * 0.48)


def test_activ_side_takes_the_greater_of_act_b_half_and_psd_c():
    assert T.activ_side == approx(0.18)                                                 # pSD.c > Act.b/2
    assert template.derive(rule_copy({"pSD.c": 0.10})).activ_side == approx(0.21 / 2)   # Act.b/2 > pSD.c


@pytest.mark.parametrize("changed", [{"LU.a": 15.0}, {"LU.b": 15.0}])
def test_smaller_latch_up_rule_moves_tapcell_distance_down(changed):
    # the smaller of LU.a and LU.b counts, in either order
    t = template.derive(rule_copy(changed))
    assert t.tapcell_distance == approx(lu_distance(15.0, 0.67, 0.41, 0.48)) == approx(30 * 0.48)
    assert (14.40 - 0.205 + 0.48) ** 2 + 0.67 ** 2 <= 15.0 ** 2
    assert (14.88 - 0.205 + 0.48) ** 2 > 15.0 ** 2


def test_nwd_moves_tapcell_dy():
    # NW.d 0.35: dy = 2.30 - 1.67 = 0.63
    t = template.derive(rule_copy({"NW.d": 0.35}))
    assert t.tapcell_distance == approx(lu_distance(20.0, 2.30 - 1.67, 0.41, 0.48))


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


# --------------------------------------------------------------------------------------------------
#  Limits of the template
# --------------------------------------------------------------------------------------------------

# The last value on the grid that fits each limit derives, and one grid step past it raises.

@pytest.mark.parametrize("name,inside,past,why", [
    # gate-contact row at the NWell edge: min(NW.d, NW.c) - Cnt.a/2 = 0.31 - 0.08 = 0.23
    ("Cnt.e", 0.23, 0.235, "gate contact"),
    # min(NW.d, NW.c) - gate pad/2 = 0.31 - 0.15 = 0.16
    ("Gat.d", 0.16, 0.165, "gate pad"),
    # pSD.i <= pmos_bot - psd_bot = NW.c = 0.31
    ("pSD.i", 0.31, 0.315, "PFET"),
    # pSD.j <= psd_bot - nmos_top = NW.d = 0.31
    ("pSD.j", 0.31, 0.315, "NFET"),
    # tap width - hole: 0.96 - 0.55 = 0.41
    ("pSD.a", 0.41, 0.415, "hole"),
    # substrate tie Activ (0.96 - 2 NW.e) x 0.30 >= 0.122: NW.e 0.275 gives 0.123, 0.28 gives 0.120
    ("NW.e", 0.275, 0.28, "tie Activ"),
])
def test_a_limit_of_the_template(name, inside, past, why):
    template.derive(rule_copy({name: inside}))
    rule = "Act.d" if name == "NW.e" else name
    with pytest.raises(AssertionError, match="^" + rule.replace(".", r"\.")) as e:
        template.derive(rule_copy({name: past}))
    assert why in str(e.value)


# --------------------------------------------------------------------------------------------------
#  Inputs that must fail
# --------------------------------------------------------------------------------------------------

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
