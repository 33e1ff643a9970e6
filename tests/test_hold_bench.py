# ==================================================================================================
#  test_hold_bench.py
#  Tests of the hold bench and its critical charge
# ==================================================================================================
import os

import pytest

from benches import hold
from benches.hold import BenchError
from ichor import spice

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "hold")
VDD   = 1.2
E     = 1e-6


# --------------------------------------------------------------------------------------------------
#  Limits and choices
# --------------------------------------------------------------------------------------------------

def test_rail_just_inside_and_just_past_its_share():
    lo, hi = hold.SHARE * VDD, (1 - hold.SHARE) * VDD
    assert hold.rail(lo - E, VDD) == "0" and hold.rail(hi + E, VDD) == "1"
    assert hold.rail(lo + E, VDD) is None and hold.rail(hi - E, VDD) is None


def test_worst_takes_the_largest_move_in_either_order():
    assert hold.worst([(0.01, "a"), (0.04, "b")]) == (0.04, "b")
    assert hold.worst([(0.04, "b"), (0.01, "a")]) == (0.04, "b")
    assert hold.worst([(0.02, "a"), (0.02, "b")]) == (0.02, "a")
    with pytest.raises(BenchError):
        hold.worst([])


def test_bracket_is_the_least_flipping_charge_and_the_one_below():
    pts = [0.0, 1.0, 2.0, 3.0]
    assert hold.bracket(pts, [False, False, True, True]) == (1.0, 2.0)
    assert hold.bracket(pts, [False, True, True, True]) == (0.0, 1.0)
    assert hold.bracket(pts, [False, False, False, True]) == (2.0, 3.0)
    assert hold.bracket(pts, [True, True, True, True]) == (0.0, 0.0)
    assert hold.bracket(pts, [False] * 4) is None


@pytest.mark.parametrize("pts, flips", [
    ([0.0, 1.0, 2.0], [False, True, False]),        # a hold above a flip
    ([0.0, 2.0, 1.0], [False, False, True]),        # charges out of order
    ([0.0, 1.0], [False]),                          # a missing result
])
def test_an_undecided_round_fails(pts, flips):
    with pytest.raises(BenchError):
        hold.bracket(pts, flips)


# --------------------------------------------------------------------------------------------------
#  Probe netlist and command line
# --------------------------------------------------------------------------------------------------

NETLIST = """* x
.subckt cell A Q VDD VSS
X0 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Q n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 n VDD 1e-16
.ends
"""


def test_the_probe_netlist_adds_the_state_node_as_a_port():
    text, ports = hold.probe_netlist(NETLIST, "cell", "n")
    assert ports == ["A", "Q", "VDD", "VSS"]
    assert ".subckt cell_probe A Q VDD VSS n" in text and ".ends cell_probe" in text


@pytest.mark.parametrize("cell, state", [("cell", "m"), ("cell", "Q"), ("other", "n")])
def test_a_missing_state_node_or_cell_fails(cell, state):
    with pytest.raises((BenchError, ValueError)):
        hold.probe_netlist(NETLIST, cell, state)


def test_main_without_a_corner_or_signoffs_variables_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert hold.main(["c2r_x1"]) == 1
    assert "hold bench: FAIL" in capsys.readouterr().err


def test_main_on_an_unknown_cell_or_a_missing_netlist_fails(tmp_path, capsys):
    assert hold.main(["nokit_cell", "--corner", "typ_1p20V_25C", "--netlist", str(tmp_path / "x.spice"),
                      "--out", str(tmp_path / "o")]) == 1
    assert hold.main(["c2r_x1", "--corner", "typ_1p20V_25C", "--netlist", str(tmp_path / "x.spice"),
                      "--out", str(tmp_path / "o")]) == 1
    assert capsys.readouterr().err.count("hold bench: FAIL") == 2


# --------------------------------------------------------------------------------------------------
#  Planted dynamic latch
# --------------------------------------------------------------------------------------------------

def test_critical_charge_of_a_dynamic_latch_against_its_hand_calculation(tmp_path):
    # The storage node carries 50 fF and no keeper, and Q flips once the node crosses the first inverter's
    # threshold near VDD/2. The hand calculation gives 50 fF x 0.6 V = 30 fC in either direction. The node's own
    # gate and junction capacitance adds a few fF, so the bench must find 0.95 to 1.2 times that. A factor of 2, a
    # unit slip or a charge of the wrong sense (which never flips, and fails) falls outside.
    b = hold.Bench("dynl", open(os.path.join(CASES, "dynl.spice")).read(), spice.header("typ_1p20V_25C"), VDD,
                   str(tmp_path), [os.path.join(CASES, "dynl.v")], "sn")
    f = b.run()
    for v in "01":
        assert 0.95 * 30 <= f[f"qcrit_{v}_fC"] <= 1.2 * 30, f
    # with no keeper, 5 fC moves the 50 fF node by about 0.1 V, inside the share of the rail that counts as held
    assert f["held_inject_0"] == 1 and f["held_inject_1"] == 1
    assert b.level == {"0": "0", "1": "1"}


# --------------------------------------------------------------------------------------------------
#  Specification rows
# --------------------------------------------------------------------------------------------------

def test_the_specification_rows_and_docs_hold_md_agree_with_the_bench():
    import re
    import tomllib
    cfg = tomllib.load(open(os.path.join(ROOT, "signoff", "ichor.toml"), "rb"))
    benches = {b["name"]: b for b in cfg["bench"]}
    rows = {r["figure"]: r for r in cfg["spec"]}
    for name, b in benches.items():
        if not name.startswith("hold_"):
            continue
        cell = b["cell"]
        assert cell in hold.CELLS and b["command"].split()[-1] == cell
        for v in "01":
            assert rows[f"{name}.held_share_{v}"]["min"] == 1
            assert rows[f"{name}.held_inject_{v}"]["min"] == 1
            assert rows[f"{name}.qcrit_{v}_fC"]["min"] == hold.QREF
    assert {"hold_c2r_x1", "hold_c2a_x1"} <= set(benches)
    doc = open(os.path.join(ROOT, "doc", "hold.md")).read()
    assert doc.startswith("<!-- Generated by")
    kit = [float(m) for m in re.findall(r"^\| sg13g2_dlhq_1 \| qint \| \S+ \| [01] \| [01] \| [01] \| ([0-9.]+) \|",
                                        doc, re.M)]
    assert len(kit) == 4 and min(kit) > hold.QREF


# --------------------------------------------------------------------------------------------------
#  Charge tolerance and netlist variants
# --------------------------------------------------------------------------------------------------

def test_delivered_charge_just_inside_and_just_past_its_tolerance():
    b = hold.Bench.__new__(hold.Bench)
    b.cell = "x"
    t = hold.CHARGE_TOL
    for sign in (1, -1):                        # the measured integral's sign does not matter
        b.delivered({"m_qinj": sign * 10e-15 * (1 + t - 1e-6)}, 10.0, "here")
        b.delivered({"m_qinj": sign * 10e-15 * (1 - t + 1e-6)}, 10.0, "here")
        for q in (10e-15 * (1 + t + 1e-4), 10e-15 * (1 - t - 1e-4)):
            with pytest.raises(BenchError):
                b.delivered({"m_qinj": sign * q}, 10.0, "here")


def test_the_probe_netlist_keeps_the_rest_of_the_netlist():
    text, _ = hold.probe_netlist(".param w=1\n" + NETLIST + ".subckt other A\n.ends other\n", "cell", "n")
    assert ".param w=1" in text and ".subckt other A" in text and ".subckt cell_probe" in text


def dynl_copy(tmp_path, d="D", supplies=("VDD", "VSS")):
    net = open(os.path.join(CASES, "dynl.spice")).read()
    net = net.replace(".subckt dynl D GATE Q VDD VSS", f".subckt dynl {d} GATE Q {supplies[0]} {supplies[1]}")
    net = net.replace(" D VSS sg13", f" {d} {supplies[1]} sg13").replace(" D VDD sg13", f" {d} {supplies[0]} sg13")
    for a, b in (("VDD", supplies[0]), ("VSS", supplies[1])):
        net = net.replace(f" {a} ", f" {b} ").replace(f" {a}\n", f" {b}\n")
    v = open(os.path.join(CASES, "dynl.v")).read().replace("(D, GATE, Q)", f"({d}, GATE, Q)").replace(
        "input D, GATE", f"input {d}, GATE").replace("q = D;", f"q = {d};").replace("@(D or", f"@({d} or")
    (tmp_path / "dynl.v").write_text(v)
    return net, [str(tmp_path / "dynl.v")]


def test_a_port_named_like_a_bench_node_and_lower_case_supplies(tmp_path):
    # a port S and supplies vdd and vss must not meet the bench's own node names
    net, v = dynl_copy(tmp_path, d="S", supplies=("vdd", "vss"))
    b = hold.Bench("dynl", net, spice.header("typ_1p20V_25C"), VDD, str(tmp_path / "w"), v, "sn")
    f = b.survey()
    assert b.level == {"0": "0", "1": "1"} and f["held_share_0"] == 1 and f["held_share_1"] == 1


def test_a_state_node_at_one_rail_for_both_values_fails(tmp_path):
    # gb is GATE inverted, so it is high in every hold state whatever is stored
    net, v = dynl_copy(tmp_path)
    b = hold.Bench("dynl", net, spice.header("typ_1p20V_25C"), VDD, str(tmp_path / "w"), v, "gb")
    with pytest.raises(BenchError, match="both rails|same rail"):
        b.survey()
