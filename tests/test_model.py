# ==================================================================================================
#  test_model.py
#  Verilog model state tables, tours and walks
# ==================================================================================================
import os

import pytest

from ichor.model import Model, ModelError, module_ports, tour, walks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def files(cell):
    return [os.path.join(ROOT, "cells", cell, cell + ".v"), os.path.join(ROOT, "cells", "ichor7t_udp.v")]


@pytest.fixture(scope="module")
def c2r(tmp_path_factory):
    return Model("c2r_x1", files("c2r_x1"), workdir=str(tmp_path_factory.mktemp("c2r")))


@pytest.fixture(scope="module")
def c2a(tmp_path_factory):
    return Model("c2a_x1", files("c2a_x1"), workdir=str(tmp_path_factory.mktemp("c2a")))


def test_ports_in_the_port_lists_order():
    text = "module m (Q, B, A);\n  output Q;\n  input A, B; // c\nendmodule\n"
    assert module_ports(text, "m") == (["B", "A"], ["Q"])
    text = "module m (A, B, Q);\n  input B, A;\n  output Q;\nendmodule\n"
    assert module_ports(text, "m") == (["A", "B"], ["Q"])
    text = "module m (A, Q);\n  /* input R;\n  output S; */\n  input A;\n  output Q;\nendmodule\n"
    assert module_ports(text, "m") == (["A"], ["Q"])


@pytest.mark.parametrize("text", [
    "module m (A, Q);\n input A;\nendmodule\n",                       # Q has no direction
    "module m (A, Q, R);\n input A;\n output Q, R;\nendmodule\n",     # two outputs
    "module n (A, Q);\n input A;\n output Q;\nendmodule\n",           # no module m
    "module m (A, Q);\n input [1:0] A;\n output Q;\nendmodule\n",     # a bus it does not read
])
def test_ports_that_cant_be_read_fail(text):
    with pytest.raises(ModelError):
        module_ports(text, "m")


def test_c2r_x1_table(c2r):
    # Q+ = A.B + Q.(A+B), Q = 0 while RESET_B = 0 (inputs A B RESET_B)
    assert c2r.inputs == ["A", "B", "RESET_B"] and c2r.output == "Q"
    assert c2r.outputs(["111", "101", "011", "001", "011"]) == ["1", "1", "1", "0", "0"]
    assert c2r.outputs(["111", "110", "111"]) == ["1", "0", "1"]
    g = c2r.graph()
    assert g.start == ("000", "0") and len(g.edges) == 10
    assert sorted(g.holds()) == [("011", "0"), ("011", "1"), ("101", "0"), ("101", "1")]


def test_c2a_x1_table(c2a):
    # Q+ = A.(B + Q), which holds only at A = 1, B = 0
    g = c2a.graph()
    assert sorted(g.holds()) == [("10", "0"), ("10", "1")]
    assert c2a.outputs(["11", "10", "00", "10", "01"]) == ["1", "1", "0", "0", "0"]


@pytest.mark.parametrize("cell", ["c2r", "c2a"])
def test_the_tour_takes_every_edge(cell, request):
    g = request.getfixturevalue(cell).graph()
    w = tour(g)
    assert w[0] == g.start
    taken = set()
    for s, t in zip(w, w[1:]):
        moves = [i for i, u in g.edges[s].items() if u == t]
        assert moves, f"{s} -> {t} is no edge"
        taken.update((s, i) for i in moves)
    assert taken == {(s, i) for s, e in g.edges.items() for i in e}


def test_walks_of_three_changes(c2a):
    g = c2a.graph()
    ws = walks(g, 3)
    assert len(ws) == len(g.edges) * 2 ** 3        # either input changes at each step
    for w in ws:
        assert len(w) == 4 and all(t in g.edges[s].values() for s, t in zip(w, w[1:]))


def test_a_model_that_does_not_compile_fails(tmp_path):
    v = tmp_path / "m.v"
    v.write_text("module m (A, Q);\n input A;\n output Q;\n assign Q = ;\nendmodule\n")
    with pytest.raises(ModelError):
        Model("m", [str(v)], workdir=str(tmp_path / "w"))


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(ModelError):
        Model("c2r_x1", [str(tmp_path / "none.v")], workdir=str(tmp_path / "w"))


def test_a_model_whose_output_stays_x_fails(tmp_path):
    v = tmp_path / "m.v"
    v.write_text("module m (A, Q);\n input A;\n output Q;\n assign Q = 1'bx;\nendmodule\n")
    with pytest.raises(ModelError):
        Model("m", [str(v)], workdir=str(tmp_path / "w")).graph()


def test_a_garbled_vector_fails(c2a):
    for seq in (["1"], ["10", "1x"], []):
        with pytest.raises(ModelError):
            c2a.outputs(seq)
