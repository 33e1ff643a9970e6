# ==================================================================================================
#  test_grid.py
#  The Liberty between its grid points against ngspice, at two points of design review P5-2 and R5-5
# ==================================================================================================
import os

import pytest

from benches import grid_bench
from ichor.char import run
from ichor.char.cells import CELLS

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WALKS = os.path.join(run.WORK, "walks.json")

# cell, corner, arc pin, when, output edge, slew (ns), load (pF): clken_x1 A to Y falling where the kit's box was
# 9.5% optimistic, and A to Y rising with B = C = 1 at a Click CLK net's slew at the slow corner
POINTS = [
    ("clken_x1", "typ_1p20V_25C",   "A", "B&C", "fall", 0.150, 0.010),
    ("clken_x1", "slow_1p08V_125C", "A", "B&C", "rise", 0.350, 0.015),
]


@pytest.mark.parametrize("cell, corner, pin, when, edge, slew, load", POINTS,
                         ids=[f"{p[0]}_{p[2]}_{p[4]}_{p[1]}" for p in POINTS])
def test_the_liberty_between_grid_points_is_within_3_percent(cell, corner, pin, when, edge, slew, load, tmp_path):
    lib = os.path.join(ROOT, "lib", f"ichor7t_{corner}.lib")
    liberty, ngspice = grid_bench.point(CELLS[cell], corner, pin, when, edge, slew, load, lib, WALKS, str(tmp_path))
    assert abs(liberty / ngspice - 1) <= grid_bench.LIMIT, \
        f"Liberty {liberty * 1e12:.1f} ps against ngspice {ngspice * 1e12:.1f} ps after the arc's slowest walk"


def test_a_point_without_walks_fails(tmp_path):
    lib = os.path.join(ROOT, "lib", "ichor7t_typ_1p20V_25C.lib")
    with pytest.raises(grid_bench.BenchError):
        grid_bench.point(CELLS["clken_x1"], "typ_1p20V_25C", "A", "B&C", "fall", 0.15, 0.01, lib,
                         str(tmp_path / "walks.json"), str(tmp_path))


# --------------------------------------------------------------------------------------------------
#  The benchmark's own logic
# --------------------------------------------------------------------------------------------------

class Flat:
    """A table that reads the same value everywhere (ns)."""

    def __init__(self, value):
        self.value = value

    def interpolate(self, slew, load):
        return self.value


def item(delay_ns=0.1, slew_ns=0.05):
    return {"pin": "A", "when": None, "edge": "rise", "tables": {"delay": Flat(delay_ns), "slew": Flat(slew_ns)},
            "centres": [(0, 0, 0.1, 0.01)]}


def test_centres_take_the_boxes_within_the_region():
    slews, loads = [0.1, 0.2, 0.6408, 1.0], [0.001, 0.0648, 0.1]
    assert grid_bench.centres(slews, loads) == [(0, 0, pytest.approx(0.15), pytest.approx(0.0329)),
                                                (1, 0, pytest.approx(0.4204), pytest.approx(0.0329))]
    assert grid_bench.centres(slews, loads, 0.64, 0.0648) == [(0, 0, pytest.approx(0.15), pytest.approx(0.0329))]
    with pytest.raises(grid_bench.BenchError):
        grid_bench.centres(slews, loads, 0.15, 0.0648)


# the slowest side state gives the delay and its own slew, in both orders
def test_the_slowest_side_state_is_compared():
    slow, fast = {"delay": 110e-12, "slew": 40e-12}, {"delay": 100e-12, "slew": 60e-12}
    for got in ([slow, fast], [fast, slow]):
        row, = grid_bench.compare([item()], {(0, 0): got})
        assert row["delay"]["ngspice_s"] == 110e-12 and row["slew"]["ngspice_s"] == 40e-12
        assert row["delay"]["error"] == pytest.approx(100 / 110 - 1)
        assert row["slew"]["error"] == pytest.approx(50 / 40 - 1)


@pytest.mark.parametrize("found", [{}, {(0, 0): []}, {(0, 0): [{"delay": 0.0, "slew": 1e-11}]}],
                         ids=["no_centre", "no_side_state", "zero_delay"])
def test_a_centre_without_a_good_simulation_fails(found):
    with pytest.raises(grid_bench.BenchError):
        grid_bench.compare([item()], found)


# just past 3% is a miss and 3% is not; the worst error is the greatest in size, in both orders
def test_summary_and_misses_at_the_limit():
    rows = []
    for e in (0.03, -0.0301, 0.01):
        rows.append({"pin": "A", "when": None, "edge": "rise", "box": [0, 0], "slew_ns": 0.1, "load_pf": 0.01,
                     "delay": {"liberty_s": 1 + e, "ngspice_s": 1.0, "error": e},
                     "slew": {"liberty_s": 1.0, "ngspice_s": 1.0, "error": 0.0}})
    for order in (rows, rows[::-1]):
        worst, median, over = grid_bench.summary(order, "delay")
        assert (worst, median, over) == (pytest.approx(-0.0301), pytest.approx(0.03), 1)
    result = {"results": [{"cell": "clken_x1", "corner": "typ_1p20V_25C", "rows": rows}]}
    assert [(m[3], m[2]["delay"]["error"]) for m in grid_bench.misses(result)] == [("delay", -0.0301)]
    with pytest.raises(grid_bench.BenchError):
        grid_bench.summary([], "delay")


def test_the_document_needs_one_block():
    good = f"head\n{grid_bench.BEGIN}\nold\n{grid_bench.END}\ntail\n"
    assert grid_bench.update(good, ["new"]) == "head\nnew\ntail\n"
    for text in ("head\n", good + grid_bench.BEGIN, f"{grid_bench.END}\n{grid_bench.BEGIN}\n"):
        with pytest.raises(grid_bench.BenchError):
            grid_bench.update(text, ["new"])
