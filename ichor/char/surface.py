# ==================================================================================================
#  surface.py
#  Energy table points that stand off their neighbours' surface
# ==================================================================================================

# band: a point may stray this far from the line through its neighbours, plus a share of the load's CV^2
BAND_J     = 0.5e-15
BAND_SHARE = 1e-3


class SurfaceError(ValueError):
    pass


def _line(axis, values, k):
    """Value at axis[k] on the line through the two nearest other points: its neighbours on either side, or
    the next two inward at an end."""
    if 0 < k < len(axis) - 1:
        a, b = k - 1, k + 1
    elif k == 0:
        a, b = 1, 2
    else:
        a, b = k - 1, k - 2
    return values[a] + (values[b] - values[a]) * (axis[k] - axis[a]) / (axis[b] - axis[a])


def band(load, vdd):
    """Largest stray (J) of a point at this load (F) and supply (V)."""
    return BAND_J + BAND_SHARE * load * vdd * vdd


def outliers(values, slews, loads, vdd):
    """(i, j, stray, band) of every point of values[slew][load] (J) that strays from the line through its
    neighbours by more than its band along both axes: a lone point off the surface, not a bend of it."""
    if len(slews) < 3 or len(loads) < 3:
        raise SurfaceError(f"a {len(slews)} x {len(loads)} table; the check needs 3 x 3 at least")
    for name, axis in (("slew", slews), ("load", loads)):
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise SurfaceError(f"the {name} index {axis} is not rising")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise SurfaceError(f"values do not match the index sizes {len(slews)} x {len(loads)}")
    for row in values:
        for v in row:
            if not isinstance(v, (int, float)) or v != v or v in (float("inf"), float("-inf")):
                raise SurfaceError(f"value {v!r} is not a finite number")
    found = []
    for i in range(len(slews)):
        for j in range(len(loads)):
            along_slew = abs(values[i][j] - _line(slews, [row[j] for row in values], i))
            along_load = abs(values[i][j] - _line(loads, values[i], j))
            stray = min(along_slew, along_load)
            if stray > band(loads[j], vdd):
                found.append((i, j, stray, band(loads[j], vdd)))
    return found
