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
