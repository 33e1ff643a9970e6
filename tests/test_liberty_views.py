# ==================================================================================================
#  test_liberty_views.py
#  Committed Liberty against the extracted netlists and GDS
# ==================================================================================================
import functools
import glob
import hashlib
import json
import os
import tomllib

import pytest
from liberty.parser import parse_liberty

from ichor.char.liberty import HASH_ATTR

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBS      = sorted(glob.glob(os.path.join(ROOT, "lib", "*.lib")))
EXTRACTED = os.path.join(ROOT, "build", "extracted")
GDS       = os.path.join(ROOT, "build", "gds")


def library_cells():
    with open(os.path.join(ROOT, "signoff", "ichor.toml"), "rb") as f:
        return tomllib.load(f)["library"]["cells"]


@functools.lru_cache(maxsize=None)
def recorded(path):
    """{cell: (area, netlist sha256 or None)} of a Liberty file."""
    out = {}
    for cell in parse_liberty(open(path).read()).get_groups("cell"):
        digest = cell[HASH_ATTR]
        out[str(cell.args[0])] = (float(cell["area"]), None if digest is None else str(digest.value))
    return out


def misses(cells, extracted, gds):
    """Every cell whose recorded netlist hash or area differs from the built files, or lacks one."""
    out = []
    for name, (area, digest) in sorted(cells.items()):
        netlist = os.path.join(extracted, name + ".spice")
        if not os.path.isfile(netlist):
            out.append(f"{name}: no {netlist} (make lib extracts it)")
        else:
            actual = hashlib.sha256(open(netlist, "rb").read()).hexdigest()
            if digest != actual:
                out.append(f"{name}: Liberty records netlist {digest}, {netlist} is {actual} (stale Liberty)")

        info = os.path.join(gds, name + ".json")
        if not os.path.isfile(info):
            out.append(f"{name}: no {info} (make gds writes it)")
        elif abs(json.load(open(info))["area_um2"] - area) > 1e-6:
            out.append(f"{name}: Liberty area {area} differs from {info}")
    return out


# --------------------------------------------------------------------------------------------------
#  Committed Liberty
# --------------------------------------------------------------------------------------------------

def test_there_is_a_committed_liberty():
    assert LIBS


@pytest.mark.parametrize("path", LIBS, ids=os.path.basename)
def test_every_library_cell_has_a_group(path):
    missing = [c for c in library_cells() if c not in recorded(path)]
    assert not missing, f"{path}: no cell group of {', '.join(missing)}"


@pytest.mark.parametrize("path", LIBS, ids=os.path.basename)
def test_netlist_hash_and_area_are_current(path):
    found = misses(recorded(path), EXTRACTED, GDS)
    assert not found, "\n".join(found)


# --------------------------------------------------------------------------------------------------
#  The comparison itself
# --------------------------------------------------------------------------------------------------

def test_a_missing_or_changed_netlist_or_area_is_found(tmp_path):
    (tmp_path / "same.spice").write_text(".subckt same A Y\n.ends\n")
    (tmp_path / "edited.spice").write_text(".subckt edited A Y\n.ends\n")
    for name, area in (("same", 1.4112), ("edited", 1.4112), ("gone", 1.4112), ("wider", 2.8224)):
        (tmp_path / f"{name}.json").write_text(json.dumps({"area_um2": area}))
    digest = hashlib.sha256(b".subckt same A Y\n.ends\n").hexdigest()
    cells = {"same": (1.4112, digest), "edited": (1.4112, digest), "gone": (1.4112, digest),
             "wider": (1.4112, digest), "nohash": (1.4112, None)}
    (tmp_path / "wider.spice").write_text(".subckt same A Y\n.ends\n")
    (tmp_path / "nohash.spice").write_text(".subckt same A Y\n.ends\n")

    found = misses(cells, str(tmp_path), str(tmp_path))
    assert [f.split(":")[0] for f in found] == ["edited", "gone", "nohash", "nohash", "wider"]
    assert "stale" in found[0] and "no " in found[1] and "stale" in found[2] and "no " in found[3]
