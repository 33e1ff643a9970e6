# ==================================================================================================
#  test_kit_compare.py
#  Delay, energy and leakage comparison with the kit's Liberty
# ==================================================================================================
import os

import pytest

from benches import kit_compare
from benches.kit_compare import CompareError
from ichor import spice

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TWO_ARCS  = os.path.join(ROOT, "tests", "cases", "kit_compare", "two_arcs.lib")
POWER     = os.path.join(ROOT, "tests", "cases", "kit_compare", "power.lib")
KIT_TYP   = kit_compare.KIT.format(corner="typ_1p20V_25C")
EXTRACTED = os.path.join(ROOT, "build", "extracted")


@pytest.fixture(scope="module")
def kit():
    return kit_compare.load(os.path.join(spice.kit_root(), KIT_TYP))[0]


@pytest.fixture(scope="module")
def two_arcs():
    return kit_compare.load(TWO_ARCS)[0]


@pytest.fixture(scope="module")
def power():
    return kit_compare.load(POWER)[0]


def garbled(tmp_path, old, new):
    """The planted power library with one piece of text replaced."""
    text = open(POWER).read()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return kit_compare.load(str(path))[0]


# c2a_x1, A rising through o21ai_1.B1 (arc without when) and inv_1.A to Q rising, at 23.4 fF, with the
# numbers read from the kit's typical Liberty
def test_composition_path_matches_hand_calculation(kit):
    n0_fall_cap  = 0.00281571                 # inv_1 A fall_capacitance
    q_rise_cap   = 0.00352754                 # o21ai_1 A2 rise_capacitance, fed back from Q
    b1_fall      = (0.051325, 0.164929)       # o21ai_1 B1 cell_fall, slew 0.0966, loads 0.001 and 0.0234
    b1_fall_tran = (0.0342935, 0.148765)      # o21ai_1 B1 fall_transition, same points
    inv_rise     = ((0.0848969, 0.128137),    # inv_1 A cell_rise, slews 0.0186 and 0.0966,
                    (0.127379, 0.172342))     # loads 0.0234 and 0.039

    t = (n0_fall_cap - 0.001) / (0.0234 - 0.001)
    first = b1_fall[0] + t * (b1_fall[1] - b1_fall[0])
    slew = b1_fall_tran[0] + t * (b1_fall_tran[1] - b1_fall_tran[0])
    s = (slew - 0.0186) / (0.0966 - 0.0186)
    u = q_rise_cap / (0.039 - 0.0234)
    second = ((1 - s) * (1 - u) * inv_rise[0][0] + (1 - s) * u * inv_rise[0][1]
              + s * (1 - u) * inv_rise[1][0] + s * u * inv_rise[1][1])

    found = [delay for delay, edge, steps in kit_compare.paths(kit, "c2a_x1", 0.0234)
             if steps[0][4:] == ("A", "rise") and edge == "rise"
             and [step[1:4] for step in steps[1:]] == [("sg13g2_o21ai_1", "B1", None), ("sg13g2_inv_1", "A", None)]]
    assert len(found) == 1
    assert found[0] == pytest.approx(first + second, rel=1e-9)


def test_worst_arc_takes_the_slower_arc_in_either_order(two_arcs):
    for cell in ("slow_first", "slow_second"):
        assert kit_compare.worst_arc(two_arcs, cell, "rise", 0.0234) == pytest.approx(0.22)
        assert kit_compare.worst_arc(two_arcs, cell, "fall", 0.0648) == pytest.approx(0.33)


def test_worst_path_takes_the_slower_path(kit):
    delay, steps = kit_compare.worst_path(kit, "c2a_x1", "fall", 0.0234)
    every = [d for d, edge, _ in kit_compare.paths(kit, "c2a_x1", 0.0234) if edge == "fall"]
    assert delay == max(every) and min(every) < delay


def test_ratio_just_past_the_limit_is_listed():
    rows = [{"cell": "xnr2_x1", "corner": "typ_1p20V_25C", "edge": "rise", "load": 0.0234, "ours": 0.2 * ratio,
             "kit": 0.2, "ratio": ratio} for ratio in (1.05, 1.0501)]
    assert len(kit_compare.above(rows)) == 1 and "ratio 1.050" in kit_compare.above(rows)[0]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CompareError):
        kit_compare.load(str(tmp_path / "nokit.lib"))


def test_garbled_liberty_fails(tmp_path):
    text = open(TWO_ARCS).read()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(CompareError):
        kit_compare.load(str(cut))

    # parses, but the tables lose their values
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(text.replace("values", "valuez"))
    library = kit_compare.load(str(renamed))[0]
    with pytest.raises(CompareError):
        kit_compare.worst_arc(library, "slow_first", "rise", 0.0234)


def test_point_off_the_index_fails(kit, two_arcs):
    with pytest.raises(CompareError):
        kit_compare.worst_arc(two_arcs, "slow_first", "rise", 0.039)
    table = kit_compare.arcs(kit, "sg13g2_inv_1")[0].tables["cell_rise"]
    with pytest.raises(CompareError):
        table.interpolate(2.6, 0.0234)
    with pytest.raises(CompareError):
        table.interpolate(0.0966, 0.0009)
    with pytest.raises(CompareError):
        kit_compare.paths(kit, "c2a_x1", 0.299)


def test_composition_with_swapped_pins_fails_its_function(kit, monkeypatch):
    output, stages = kit_compare.COMPOSITIONS["c2a_x1"]
    swapped = [("sg13g2_o21ai_1", {"A1": "A", "A2": "Q", "B1": "B"}, "n0")] + stages[1:]
    monkeypatch.setitem(kit_compare.COMPOSITIONS, "c2a_x1", (output, swapped))
    with pytest.raises(CompareError):
        kit_compare.check_function(kit, "c2a_x1")


def test_c2a_fall_from_b_is_never_exercised(kit):
    keep = kit_compare.exercised(kit, "c2a_x1")
    starts = {(steps[0][4], edge, keep(steps)) for _, edge, steps in kit_compare.paths(kit, "c2a_x1", 0.0234)}
    assert ("B", "fall", False) in starts and ("A", "fall", True) in starts
    assert ("B", "fall", True) not in starts


def test_delay_doc_is_current(tmp_path):
    assert kit_compare.main(["--check"]) == 0
    stale = tmp_path / "delay.md"
    stale.write_text(open(kit_compare.OUT).read().replace("| 0.", "| 1.", 1))
    assert kit_compare.main(["--check", "--out", str(stale)]) == 1


def test_compare_of_one_cell_and_of_no_or_an_unknown_cell(two_arcs, monkeypatch):
    monkeypatch.setitem(kit_compare.NEIGHBOURS, "slow_first", "slow_second")
    rows = kit_compare.compare(two_arcs, two_arcs, "typ_1p20V_25C", ["slow_first"])
    assert len(rows) == 6 and {r["cell"] for r in rows} == {"slow_first"}
    for cells in ([], ["nokit_x1"]):
        with pytest.raises(CompareError):
            kit_compare.compare(two_arcs, two_arcs, "typ_1p20V_25C", cells)


# --------------------------------------------------------------------------------------------------
#  Energy per output cycle
# --------------------------------------------------------------------------------------------------

# The arc with the greater rise plus fall energy is taken, whichever is listed first.
@pytest.mark.parametrize("cell, arc", [("more_first", "A"), ("more_second", "B")])
def test_cycle_energy_takes_the_greater_arc_in_either_order(power, cell, arc):
    found = kit_compare.cycle_energy(power, cell)
    assert found["arc"] == arc
    assert (found["rise"], found["fall"], found["energy"]) == pytest.approx((0.004, 0.014, 0.018))


def test_an_arc_of_one_edge_takes_the_greatest_other_edge(power):
    found = kit_compare.cycle_energy(power, "one_edge")
    assert found["arc"] == "B rise, A fall" and found["energy"] == pytest.approx(0.008 + 0.020)


def test_internal_power_is_matched_on_when_not_order(power):
    found = kit_compare.cycle_energy(power, "when_order")
    assert found["arc"] == "A when `B`" and found["energy"] == pytest.approx(0.006 + 0.007)


@pytest.mark.parametrize("cell", ["no_power", "no_fall"])
def test_a_missing_internal_power_group_or_table_fails(power, cell):
    with pytest.raises(CompareError):
        kit_compare.cycle_energy(power, cell)


@pytest.mark.parametrize("old, new", [
    ("power_lut_template (POWER_2x3)", "power_lut_template (POWER_OTHER)"),     # no power template
    ("rise_power (POWER_2x3)", "rise_power (DELAY_2x3)"),                      # a delay template
    ("variable_1 : input_transition_time", "variable_1 : input_net_transition"),
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"'),
])
def test_a_garbled_power_table_or_unit_fails(tmp_path, old, new):
    library = garbled(tmp_path, old, new)
    with pytest.raises(CompareError):
        kit_compare.cycle_energy(library, "more_first")


def test_delay_tables_still_read_beside_power_tables(power):
    assert kit_compare.worst_arc(power, "more_first", "rise", 0.0234) == pytest.approx(0.2)


# c2a_x1, A falling through o21ai_1.B1 when (!A1 * A2) and inv_1.A to Q falling, at 23.4 fF, with the
# numbers read from the kit's typical Liberty
def test_composition_energy_matches_hand_calculation(kit):
    n0_rise_cap  = 0.0029192                  # inv_1 A rise_capacitance
    q_fall_cap   = 0.00315362                 # o21ai_1 A2 fall_capacitance, fed back from Q
    q_rise_cap   = 0.00352754                 # o21ai_1 A2 rise_capacitance
    b1_rise_pow  = (0.0015698, 0.00200947)    # o21ai_1 B1 when (!A1 * A2) rise_power, slew 0.0966,
    b1_rise_tran = (0.0336316, 0.129661)      # and rise_transition, loads 0.001 and 0.0234
    inv_fall_pow = ((0.00200401, 0.0019843),  # inv_1 A fall_power, slews 0.0186 and 0.0966,
                    (0.00175268, 0.00180984)) # loads 0.0234 and 0.039

    t = (n0_rise_cap - 0.001) / (0.0234 - 0.001)
    first = b1_rise_pow[0] + t * (b1_rise_pow[1] - b1_rise_pow[0])
    slew = b1_rise_tran[0] + t * (b1_rise_tran[1] - b1_rise_tran[0])
    s = (slew - 0.0186) / (0.0966 - 0.0186)
    u = q_fall_cap / (0.039 - 0.0234)
    second = ((1 - s) * (1 - u) * inv_fall_pow[0][0] + (1 - s) * u * inv_fall_pow[0][1]
              + s * (1 - u) * inv_fall_pow[1][0] + s * u * inv_fall_pow[1][1])

    keep = kit_compare.exercised(kit, "c2a_x1")
    _, steps = kit_compare.worst_path(kit, "c2a_x1", "fall", 0.0234, keep)
    assert [step[1:4] for step in steps[1:]] == [("sg13g2_o21ai_1", "B1", "(!A1 * A2)"), ("sg13g2_inv_1", "A", None)]
    assert kit_compare.path_energy(kit, "c2a_x1", steps) == pytest.approx(first + second, rel=1e-9)

    found = kit_compare.composition_energy(kit, "c2a_x1", keep)
    assert found["nets"] == ["n0"]
    assert found["inner"] == pytest.approx(n0_rise_cap * 1.2 ** 2, rel=1e-9)
    assert found["fed_back"] == pytest.approx(q_rise_cap * 1.2 ** 2, rel=1e-9)
    _, rise_steps = kit_compare.worst_path(kit, "c2a_x1", "rise", 0.0234, keep)
    internal = first + second + kit_compare.path_energy(kit, "c2a_x1", rise_steps)
    assert found["energy"] == pytest.approx(internal + (n0_rise_cap + q_rise_cap) * 1.2 ** 2, rel=1e-9)


def test_compare_energy_of_a_cell_against_itself(power, monkeypatch, tmp_path):
    monkeypatch.setitem(kit_compare.NEIGHBOURS, "more_first", "more_first")
    rows = kit_compare.compare_energy(power, power, "typ_1p20V_25C", ["more_first"])
    assert len(rows) == 1 and rows[0]["ratio"] == 1.0 and rows[0]["paths"] == {"rise": "A", "fall": "A"}

    # the two libraries at different supplies
    slow = garbled(tmp_path, "nom_voltage : 1.2;", "nom_voltage : 1.08;")
    with pytest.raises(CompareError):
        kit_compare.compare_energy(slow, power, "typ_1p20V_25C", ["more_first"])


# --------------------------------------------------------------------------------------------------
#  Leakage
# --------------------------------------------------------------------------------------------------

def test_leakage_reads_the_mean_and_the_states(power):
    total, states = kit_compare.leakage(power, "more_first")
    assert total == 200.0 and states == [({"A": False, "B": False, "Y": True}, 100.0),
                                         ({"A": True, "B": True, "Y": False}, 300.0)]


@pytest.mark.parametrize("old, new", [
    ("    cell_leakage_power : 200;\n", ""),                     # missing
    ("cell_leakage_power : 200;", "cell_leakage_power : 300;"),  # the greatest, not the mean
    ('when : "!A&!B&Y";', 'when : "!A|!B";'),                     # not a product of literals
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"'),
])
def test_a_missing_or_garbled_leakage_fails(tmp_path, old, new):
    library = garbled(tmp_path, old, new)
    with pytest.raises(CompareError):
        kit_compare.leakage(library, "more_first")


# c2a_x1 holding Q = 1 with A = B = 1: o21ai_1 in A1&A2&B1&!Y, inv_1 in !A&Y
def test_composition_leakage_of_a_held_state(kit):
    levels = {"A": True, "B": True, "Q": True}
    assert kit_compare.composition_leakage(kit, "c2a_x1", levels) == pytest.approx(162.43 + 43.5374)
    with pytest.raises(CompareError):
        kit_compare.composition_leakage(kit, "c2a_x1", {**levels, "Q": False})


def test_state_leakage_needs_exactly_one_state(kit):
    with pytest.raises(CompareError):
        kit_compare.state_leakage(kit, "sg13g2_inv_1", {"A": True, "Y": True})
    with pytest.raises(CompareError):
        kit_compare.state_leakage(kit, "sg13g2_inv_1", {"A": True})


def test_compare_leakage_of_a_cell_against_itself(power, monkeypatch):
    monkeypatch.setitem(kit_compare.NEIGHBOURS, "more_first", "more_second")
    rows = kit_compare.compare_leakage(power, power, "typ_1p20V_25C", ["more_first"])
    assert len(rows) == 1 and rows[0]["ratio"] == 1.0 and rows[0]["state_ratio"] == 1.0


def test_power_ratio_just_past_the_limit_is_listed():
    energy = [{"cell": "xnr2_x1", "corner": "typ_1p20V_25C", "our_energy": 0.018 * ratio, "our_arc": "A",
               "energy": 0.018, "ratio": ratio} for ratio in (1.0, 1.0001)]
    leaks = [{"cell": "xnr2_x1", "corner": "typ_1p20V_25C", "ours": 200.0 * ratio, "kit": 200.0,
              "kit_states": 200.0 * ratio / other, "ratio": ratio, "state_ratio": other}
             for ratio, other in ((1.0, 1.0001), (1.0001, 1.0))]
    lines = kit_compare.misses(energy, leaks)
    assert len(lines) == 3
    assert "energy per cycle" in lines[0] and "ratio 1.000" in lines[0]
    assert "(kit in our states)" in lines[1] and "(kit in our states)" not in lines[2]


# --------------------------------------------------------------------------------------------------
#  Energy simulated again
# --------------------------------------------------------------------------------------------------

XNR2_CORNER = "typ_1p20V_25C"
XNR2_HOLD   = 2e-9          # each edge's window, from the start of its ramp
XNR2_LEAD   = 0.2e-9


def xnr2_deck(netlist, vdd, slew, load):
    """xnr2_x1 with B high, A rising and then falling on a straight ramp, the load through a 0 V source."""
    ports = spice.subckt_ports(netlist, "xnr2_x1")
    nets = {"A": "a", "B": "b", "Y": "y", "VDD": "vdd", "VSS": "0"}
    ramp = slew / (0.8 - 0.2)
    rise = XNR2_LEAD
    fall = rise + XNR2_HOLD + XNR2_LEAD
    end = fall + XNR2_HOLD
    return "\n".join([
        "* xnr2_x1 energy of A rising and falling with B high",
        spice.header(XNR2_CORNER),
        ".options reltol=1e-4",
        netlist.strip(),
        "",
        f"vvdd vdd 0 {vdd:g}",
        f"vb b 0 {vdd:g}",
        f"va a 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {vdd:g} {fall:g} {vdd:g} {fall + ramp:g} 0)",
        "xdut " + " ".join(nets[p] for p in ports) + " xnr2_x1",
        "vload y y_load 0",
        f"cload y_load 0 {load:g}",
        ".control",
        f"dc va 0 {vdd:g} {vdd:g}",
        "meas dc leak_low find i(vvdd) at=0",
        f"meas dc leak_high find i(vvdd) at={vdd:g}",
        f"tran 1p {end + XNR2_LEAD:g} 0 2p",
        f"meas tran supply_rise integ i(vvdd) from={rise:g} to={rise + XNR2_HOLD:g}",
        f"meas tran load_rise integ i(vload) from={rise:g} to={rise + XNR2_HOLD:g}",
        f"meas tran out_rise find v(y) at={rise + XNR2_HOLD:g}",
        f"meas tran supply_fall integ i(vvdd) from={fall:g} to={end:g}",
        f"meas tran out_fall find v(y) at={end:g}",
        ".endc",
        ".end",
        "",
    ])


# The deck starts from the operating point rather than the characteriser's slowest walk, which moves an edge by
# about 1 fJ; twice an edge or a swap of the 4 fJ rise and 14 fJ fall moves one by 4 fJ or more, so each edge
# must be within 15% or 0.5 fJ.
def test_xnr2_energy_simulated_again(tmp_path):
    netlist = os.path.join(EXTRACTED, "xnr2_x1.spice")
    assert os.path.isfile(netlist), "make lib extracts the cells first"
    library, _ = kit_compare.load(os.path.join(ROOT, kit_compare.OURS.format(corner=XNR2_CORNER)))
    vdd = kit_compare.supply(library)
    assert vdd == spice.corners()[XNR2_CORNER]["vdd"]
    slew, load = kit_compare.SLEW, kit_compare.ENERGY_LOAD

    deck = xnr2_deck(open(netlist).read(), vdd, slew * 1e-9, load * 1e-12)
    got = spice.run(deck, str(tmp_path / "xnr2_energy")).figures

    # supply energy less the load's charge on the rising edge and the end state's leakage
    assert got["out_rise"] > 0.98 * vdd and got["out_fall"] < 0.02 * vdd
    rise = (-got["supply_rise"] - got["load_rise"]) * vdd + got["leak_high"] * vdd * XNR2_HOLD
    fall = -got["supply_fall"] * vdd + got["leak_low"] * vdd * XNR2_HOLD

    found = [p for arc, p in kit_compare.energy_arcs(library, "xnr2_x1") if (arc.pin, arc.when) == ("A", "B")]
    assert len(found) == 1
    for edge, simulated in (("rise", rise), ("fall", fall)):
        table = found[0].table(f"{edge}_power").at_grid(slew, load) * 1e-12
        assert abs(simulated - table) <= max(0.15 * abs(table), 0.5e-15), \
            f"{edge}: simulated {simulated * 1e15:.2f} fJ, Liberty {table * 1e15:.2f} fJ"
