# ==================================================================================================
#  test_kit_compare.py
#  Delay comparison with the kit's Liberty
# ==================================================================================================
import os

import pytest

from benches import kit_compare
from benches.kit_compare import CompareError
from ichor import spice

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TWO_ARCS  = os.path.join(ROOT, "tests", "cases", "kit_compare", "two_arcs.lib")
KIT_TYP   = kit_compare.KIT.format(corner="typ_1p20V_25C")


@pytest.fixture(scope="module")
def kit():
    return kit_compare.load(os.path.join(spice.kit_root(), KIT_TYP))[0]


@pytest.fixture(scope="module")
def two_arcs():
    return kit_compare.load(TWO_ARCS)[0]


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
