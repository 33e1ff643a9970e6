# ==================================================================================================
#  test_sizing.py
#  Pre-layout netlists and ratios of the sizing bench
# ==================================================================================================
import os

import pytest

from benches import kit_compare, sizing
from benches.sizing import SizingError

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TWO_ARCS = os.path.join(ROOT, "tests", "cases", "kit_compare", "two_arcs.lib")

HAND = """\
.SUBCKT nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA  Y  A  n    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNB  n  B  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPA  Y  A  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPB  Y  B  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
.ENDS nand2
"""


def lines_of(text, wp=None, multiplier=None):
    subckt, devices = sizing.read_cdl(text, "nand2", "hand")
    out = sizing.netlist("nand2", subckt, sizing.sized(devices, wp, multiplier, "hand"), "hand case")
    return {line.split()[0]: line for line in out.splitlines() if line.startswith("X")}


def test_multiplier_and_wp_go_to_their_devices():
    lines = lines_of(HAND, wp=1.01, multiplier={"MNB": 2, "MPB": 2})
    assert lines["XNA"] == ("XNA Y A n VSS sg13_lv_nmos ad=0.2146p pd=2.060u as=0.2146p ps=2.060u "
                            "w=0.74u l=0.13u pre_layout=0")
    assert lines["XNB"].endswith("ad=0.4292p pd=3.540u as=0.4292p ps=3.540u w=1.48u l=0.13u pre_layout=0")
    assert lines["XPA"].endswith("ad=0.2929p pd=2.600u as=0.2929p ps=2.600u w=1.01u l=0.13u pre_layout=0")
    assert lines["XPB"].endswith("ad=0.5858p pd=4.620u as=0.5858p ps=4.620u w=2.02u l=0.13u pre_layout=0")
    assert "w=0.69u" in lines_of(HAND)["XPA"]


@pytest.mark.parametrize("multiplier", [{"MNX": 2}, {"MNB": 0}, {"MNB": 1.5}])
def test_an_unknown_device_or_a_multiplier_below_one_fails(multiplier):
    with pytest.raises(SizingError):
        lines_of(HAND, multiplier=multiplier)
    lines_of(HAND, multiplier={"MNB": 1})


@pytest.mark.parametrize("old, new", [
    ("w=0.74u  l=0.13u\nMNB", "l=0.13u\nMNB"),              # no width
    ("sg13_lv_pmos  w=0.69u  l=0.13u\nMPB", "nokit_pmos  w=0.69u  l=0.13u\nMPB"),
    (".ENDS nand2\n", ""),
    ("MNB  n", "MNA  n"),                                    # a name used twice
    ("w=0.69u  l=0.13u\n.ENDS", "w=0.69u  l=0.13u  m=2\n.ENDS"),
    ("MNB  n  B  VSS  VSS", "RNB  n  B"),
    (".SUBCKT nand2", ".SUBCKT nor2"),
])
def test_a_garbled_cdl_fails(old, new):
    assert old in HAND
    with pytest.raises(SizingError):
        lines_of(HAND.replace(old, new, 1))


def test_a_missing_cdl_or_a_changed_cell_cdl_fails(tmp_path):
    table = tmp_path / "c2a_x1.toml"
    table.write_text('cell = "c2a_x1"\n[[alternative]]\nname = "a0"\ndescription = "no file"\n'
                     'cdl = "benches/sizing/nothing.cdl"\n')
    with pytest.raises(SizingError, match="nothing.cdl"):
        sizing.load_table(str(table))

    table.write_text('cell = "c2a_x1"\ncdl_sha256 = "0"\n[[alternative]]\nname = "a0"\ndescription = "as drawn"\n')
    with pytest.raises(SizingError, match="sha256"):
        sizing.load_table(str(table))


def test_the_ratio_reader_takes_the_greater_arc_in_either_order(monkeypatch):
    library = kit_compare.load(TWO_ARCS)[0]
    monkeypatch.setitem(kit_compare.NEIGHBOURS, "slow_first", "slow_second")
    monkeypatch.setitem(kit_compare.NEIGHBOURS, "slow_second", "slow_first")
    for cell in ("slow_first", "slow_second"):
        rows = sizing.ratios(library, library, "typ_1p20V_25C", cell)
        assert len(rows) == 6
        got = {(r["edge"], r["load"]): r for r in rows}
        assert got[("rise", 0.0234)]["ours"] == pytest.approx(0.22)
        assert got[("fall", 0.0648)]["kit"] == pytest.approx(0.33)
        assert all(r["ratio"] == pytest.approx(1.0) for r in rows)


def test_committed_tables_load():
    found = {t["cell"]: [a["name"] for a in t["alternatives"]] for t in sizing.tables()}
    assert found["xnr2_x1"][:3] == ["x0", "x1", "x2"]
    assert found["c2a_x1"] == ["a0", "a1", "a2", "a3", "a5", "drawn"]
    assert found["c2r_x1"] == [f"r{k}" for k in range(11)]
    assert found["clken_x1"] == [f"v{k}" for k in range(10)] + ["o1", "o2", "o3", "v10", "v11", "v15", "v16", "drawn"]
