# ==================================================================================================
#  test_surface.py
#  Tests of the power table surface check, on planted tables and on the committed Liberty
# ==================================================================================================
import glob
import os

import pytest

from benches import kit_compare
from ichor import spice
from ichor.char import surface
from ichor.char.cells import CELLS
from ichor.char.surface import SurfaceError

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "char")
VDD   = 1.2

SLEWS = [0.02e-9, 0.1e-9, 0.2e-9, 0.4e-9]
LOADS = [1e-15, 10e-15, 30e-15, 100e-15]


def plane(a=2e-15, b=5e-6, c=1e-3):
    """A table on a plane in slew and load, in J."""
    return [[a + b * s + c * l * VDD * VDD for l in LOADS] for s in SLEWS]


def power_tables(path):
    """(where, table, vdd) of every rise_power and fall_power of a Liberty file, read through
    benches/kit_compare.py."""
    library, _ = kit_compare.load(path)
    vdd = float(library["nom_voltage"])
    out = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("internal_power"):
                for kind in ("rise_power", "fall_power"):
                    for t in group.get_groups(kind):
                        where = (f"{path}: {kit_compare._text(cell.args[0])} {kit_compare._text(group['related_pin'])}"
                                 f" when {group['when']} {kind}")
                        out.append((where, kit_compare.Table(t, library, where), vdd))
    return out


def joules(table):
    return [[v * 1e-12 for v in row] for row in table.values]


# --------------------------------------------------------------------------------------------------
#  The check
# --------------------------------------------------------------------------------------------------

def test_a_plane_has_no_outlier():
    assert surface.outliers(plane(), SLEWS, LOADS, VDD) == []


# a lone point at each kind of place: interior, an end of one axis, a corner
@pytest.mark.parametrize("i, j", [(1, 2), (0, 1), (3, 3), (0, 0)])
def test_a_point_just_past_its_band_fails_and_one_within_passes(i, j):
    band = surface.band(LOADS[j], VDD)
    for share, found in ((1.01, True), (0.99, False)):
        t = plane()
        t[i][j] += share * band
        got = surface.outliers(t, SLEWS, LOADS, VDD)
        # its neighbours stray by far less than the point itself, so only the point is named
        assert [(a, b) for a, b, _, _ in got] == ([(i, j)] if found else [])


def test_the_band_grows_with_the_load_cv2():
    assert surface.band(0.0, VDD) == pytest.approx(surface.BAND_J)
    assert surface.band(300e-15, VDD) == pytest.approx(surface.BAND_J + surface.BAND_SHARE * 300e-15 * VDD ** 2)


# a bend along one axis is not a lone point: it strays from one line and lies on the other, in both orders
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_a_bend_along_one_axis_passes(axis):
    t = plane()
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            k = i if axis == "slew" else j
            if k == 2:
                t[i][j] += 5 * surface.band(LOADS[-1], VDD)
    assert surface.outliers(t, SLEWS, LOADS, VDD) == []


@pytest.mark.parametrize("values, slews, loads", [
    ([[1e-15] * 2] * 2, SLEWS[:2], LOADS[:2]),
    (plane()[:3], SLEWS, LOADS),
    (plane(), SLEWS[::-1], LOADS),
    ([row[:] for row in plane()[:3]] + [[1e-15, 1e-15, float("nan"), 1e-15]], SLEWS, LOADS),
    ([row[:] for row in plane()[:3]] + [[1e-15, 1e-15, "0.2x", 1e-15]], SLEWS, LOADS),
], ids=["two_by_two", "rows_short", "slews_falling", "nan", "garbled"])
def test_a_table_the_check_cannot_read_fails(values, slews, loads):
    with pytest.raises(SurfaceError):
        surface.outliers(values, slews, loads, VDD)


# --------------------------------------------------------------------------------------------------
#  Planted table and the committed Liberty
# --------------------------------------------------------------------------------------------------

# the xnr2_x1 A rise_power table of design review P5-3, with its 1.76 fJ entry at 174 ps and 300 fF
def test_the_planted_outlier_table_fails():
    (where, table, vdd), = power_tables(os.path.join(CASES, "power_outlier.lib"))
    got = surface.outliers(joules(table), [s * 1e-9 for s in table.slews], [c * 1e-12 for c in table.loads], vdd)
    i, j, stray, _ = max(got, key=lambda g: g[2])
    assert (table.slews[i], table.loads[j]) == (0.174, 0.3)
    assert stray == pytest.approx(2.2e-15, rel=0.05)


@pytest.mark.parametrize("corner", list(spice.corners()))
def test_no_committed_power_table_has_an_outlier(corner):
    paths = glob.glob(os.path.join(ROOT, "lib", f"*_{corner}.lib"))
    assert len(paths) == 1, f"{len(paths)} Liberty files of {corner} in lib/"
    tables = power_tables(paths[0])
    timed = {name for name, cell in CELLS.items() if cell.logic}
    assert {where.split(": ")[1].split()[0] for where, _, _ in tables} == timed
    bad = []
    for where, table, vdd in tables:
        assert vdd == pytest.approx(spice.corners()[corner]["vdd"])
        for i, j, stray, band in surface.outliers(joules(table), [s * 1e-9 for s in table.slews],
                                                  [c * 1e-12 for c in table.loads], vdd):
            bad.append(f"{where} at {table.slews[i]} ns, {table.loads[j]} pF: {stray * 1e15:.2f} fJ off, "
                       f"band {band * 1e15:.2f} fJ")
    assert not bad, "\n".join(bad)
