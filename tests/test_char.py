# ==================================================================================================
#  test_char.py
#  Tests of the characteriser, its readers and assembly
# ==================================================================================================
import math
import os
import re
import shutil
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

from benches.function import verilog_files
from ichor import spice
from ichor.char import deck, liberty, run, specify
from ichor.char.cells import CELLS, Cell, Session
from ichor.model import Model
from ichor.spice import SpiceError

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES  = os.path.join(ROOT, "tests", "cases", "char")
CORNER = "typ_1p20V_25C"
VDD    = spice.corners()[CORNER]["vdd"]
XNR2   = CELLS["xnr2_x1"]
C2A    = CELLS["c2a_x1"]
LOGIC  = [c for c in CELLS.values() if c.logic]


def grid():
    """Slews and loads just large enough to hold CAP_POINT, at least 2 x 2."""
    n_slews, n_loads = max(2, deck.CAP_POINT[0] + 1), max(2, deck.CAP_POINT[1] + 1)
    return [0.05e-9 * (i + 1) for i in range(n_slews)], [0.01e-12 * (j + 1) for j in range(n_loads)]


def session(cell, name):
    return next(s for s in cell.sessions if s.name == name)


# --------------------------------------------------------------------------------------------------
#  Synthetic logs
# --------------------------------------------------------------------------------------------------

def figures(session, slews, loads, charge=lambda k, p: 2e-15 + 1e-16 * k):
    """Measure names and values of a good table log; charge(step, point) in C, unsigned."""
    edges = {k for k, _, _ in session.edges()}
    before = deck.states_before(session)
    out = {}
    for p, (i, j) in enumerate(deck.points(slews, loads)):
        for k, (pin, level, after) in enumerate(session.steps):
            if k not in edges and (i, j) != deck.CAP_POINT:
                continue
            out[f"v_{p}_{k}"] = VDD * after
            out[f"c_{p}_{k}"] = -charge(k, p) if level else charge(k, p)
            if k in edges:
                out[f"d_{p}_{k}"] = 1e-11 * (p + 1) + 1e-12 * k
                out[f"s_{p}_{k}"] = 3e-11 * (p + 1) + 1e-12 * k
                out[f"e_{p}_{k}"] = -1e-15 * (p + 1) - 1e-16 * k
                out[f"l_{p}_{k}"] = (3e-16 * (p + 1) + 1e-17 * k) * (1 if after else -1)
                out[f"u_{p}_{k}"] = VDD * before[k][1]
    return out


PLACE = {"d": " targ=  3.791665e-10 trig=  3.666665e-10", "s": " targ=  4.791664e-10 trig=  2.791457e-10",
         "e": " from=  2.00000e-10 to=  1.78333e-09", "c": " from=  2.00000e-10 to=  1.78333e-09",
         "l": " from=  2.00000e-10 to=  1.78333e-09"}


def log(values, extra=""):
    """Each measure as ngspice prints it in a control block."""
    return "".join(f"{name:<20}=  {v:.6e}{PLACE.get(name[0], '')}\n" for name, v in values.items()) + extra


def read(cell, session, values, extra=""):
    slews, loads = grid()
    return deck.read_table_log(log(values, extra), cell, session, CORNER, slews, loads, "test")


def leakage_log(states, current=lambda n: 1e-10 * (n + 1)):
    return "".join(f"l_{n} = {current(n) * VDD:.6E}\nq_{n} = {VDD * q:.6E}\n" for n, (_, q) in enumerate(states))


# --------------------------------------------------------------------------------------------------
#  Table log reader
# --------------------------------------------------------------------------------------------------

def test_a_good_table_log_gives_its_figures():
    slews, loads = grid()
    s = session(C2A, "a_b0")                      # step 0 holds the output, step 1 moves it
    values = figures(s, slews, loads)
    res = read(C2A, s, values)
    for p, (i, j) in enumerate(deck.points(slews, loads)):
        assert res["delay"][(1, i, j)] == pytest.approx(values[f"d_{p}_1"], rel=1e-6)
        assert res["slew"][(1, i, j)] == pytest.approx(values[f"s_{p}_1"], rel=1e-6)
        assert res["supply"][(1, i, j)] == pytest.approx(-values[f"e_{p}_1"] * VDD, rel=1e-6)
        assert res["load"][(1, i, j)] == pytest.approx(values[f"l_{p}_1"], rel=1e-6)
        assert res["step"][(i, j)] == deck.step_time(slews[i], loads[j], VDD, VDD)
        assert res["charge"][("A", "fall", 1, i, j)] == pytest.approx(2.1e-15, rel=1e-6)
    assert (0, *deck.CAP_POINT) not in res["delay"]
    held = {key: q for key, q in res["charge"].items() if key[2] == 0}
    assert held == {("B", "fall", 0, *deck.CAP_POINT): pytest.approx(2e-15, rel=1e-6)}


@pytest.mark.parametrize("step, offset, ok", [
    (0, -0.999, True), (0, -1.001, False), (0, 1.001, False),      # output at VDD after step 0
    (1, 0.999, True), (1, 1.001, False), (1, -1.001, False),       # output at 0 after step 1
])
def test_output_just_inside_and_just_past_settled(step, offset, ok):
    s = session(XNR2, "a_b1")
    values = figures(s, *grid())
    values[f"v_0_{step}"] += offset * deck.SETTLED * VDD
    if ok:
        read(XNR2, s, values)
    else:
        with pytest.raises(SpiceError, match="not within"):
            read(XNR2, s, values)


# u is the output at the start of the step, where the state before it has set it
@pytest.mark.parametrize("offset, ok", [(0.999, True), (1.001, False), (-1.001, False)])
def test_output_before_the_step_just_inside_and_just_past_settled(offset, ok):
    s = session(XNR2, "a_b1")
    values = figures(s, *grid())
    values["u_0_1"] -= offset * deck.SETTLED * VDD                # Y at VDD before A falls
    if ok:
        read(XNR2, s, values)
    else:
        with pytest.raises(SpiceError):
            read(XNR2, s, values)


@pytest.mark.parametrize("step", [0, 1])                        # A rises, then falls
def test_pin_charge_of_the_wrong_sign_fails(step):
    s = session(XNR2, "a_b1")
    values = figures(s, *grid())
    read(XNR2, s, values)
    for wrong in (-values[f"c_0_{step}"], 0.0):
        bad = dict(values, **{f"c_0_{step}": wrong})
        with pytest.raises(SpiceError, match="wrong sign"):
            read(XNR2, s, bad)


@pytest.mark.parametrize("slew", [0.0, -1e-11])
def test_a_non_positive_slew_fails(slew):
    s = session(XNR2, "a_b1")
    values = dict(figures(s, *grid()), s_1_0=slew)
    with pytest.raises(SpiceError, match="not positive"):
        read(XNR2, s, values)


# step 1 of c2a_x1's a_b0 moves the output; step 0 holds it and is measured at CAP_POINT only
@pytest.mark.parametrize("name", ["d_0_1", "s_1_1", "e_0_1", "v_1_1", "c_0_1", "u_1_1", "held"])
def test_a_missing_name_fails(name):
    s = session(C2A, "a_b0")
    slews, loads = grid()
    values = figures(s, slews, loads)
    if name == "held":
        name = f"c_{deck.points(slews, loads).index(deck.CAP_POINT)}_0"
    del values[name]
    with pytest.raises(SpiceError, match="no " + name):
        read(C2A, s, values)


def test_a_name_printed_twice_fails():
    s = session(XNR2, "a_b1")
    values = figures(s, *grid())
    for again in (values["d_0_0"], 2 * values["d_0_0"]):
        with pytest.raises(SpiceError, match="twice"):
            read(XNR2, s, values, f"d_0_0 = {again:.6e}\n")


@pytest.mark.parametrize("text", ["1.2e-10s", "failed", "nan", "inf", "-inf"])
def test_a_value_that_is_not_a_number_fails(text):
    s = session(XNR2, "a_b1")
    values = figures(s, *grid())
    del values["d_0_0"]
    with pytest.raises(SpiceError, match="d_0_0"):
        read(XNR2, s, values, f"d_0_0               =  {text}\n")


@pytest.mark.parametrize("line", [
    "Error: measure  d_0_0  trig(TARG) : out of interval",
    " meas tran d_0_0 trig v(p_a) val=0.6 rise=1 td=2e-10 targ v(p_y) val=0.6 rise=1 td=2e-10 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
])
def test_an_ngspice_error_line_fails(line):
    s = session(XNR2, "a_b1")
    with pytest.raises(SpiceError, match="line"):
        read(XNR2, s, figures(s, *grid()), line + "\n")


# --------------------------------------------------------------------------------------------------
#  Leakage log reader
# --------------------------------------------------------------------------------------------------

def leak_states():
    return run.leakage_groups(XNR2)[0]


def test_a_good_leakage_log_gives_its_power():
    states = leak_states()
    got = deck.read_leakage_log(leakage_log(states), XNR2, CORNER, states, "test")
    assert got == [pytest.approx(1e-10 * VDD), pytest.approx(2e-10 * VDD)]


@pytest.mark.parametrize("volts, ok", [
    (lambda: 0.999 * deck.SETTLED * VDD, True),
    (lambda: 1.001 * deck.SETTLED * VDD, False),
    (lambda: VDD, False),                                        # the other rail
])
def test_a_state_at_the_wrong_rail_fails(volts, ok):
    states = leak_states()
    text = leakage_log(states).replace("q_1 = 0.000000E+00", f"q_1 = {volts():.6E}")
    if ok:
        deck.read_leakage_log(text, XNR2, CORNER, states, "test")
    else:
        with pytest.raises(SpiceError, match="state 1"):
            deck.read_leakage_log(text, XNR2, CORNER, states, "test")


def test_a_negative_supply_current_fails():
    states = leak_states()
    text = leakage_log(states, current=lambda n: -1e-12 if n == 1 else 1e-10)
    with pytest.raises(SpiceError, match="less than zero"):
        deck.read_leakage_log(text, XNR2, CORNER, states, "test")


@pytest.mark.parametrize("name", ["l_1", "q_1", "l_0"])
def test_a_missing_leakage_figure_fails(name):
    states = leak_states()
    text = "\n".join(l for l in leakage_log(states).splitlines() if not l.startswith(name + " "))
    with pytest.raises(SpiceError, match="no " + name):
        deck.read_leakage_log(text, XNR2, CORNER, states, "test")


# --------------------------------------------------------------------------------------------------
#  Worst pick and timing sense
# --------------------------------------------------------------------------------------------------

def candidate(name, delay, slew, energy):
    return {"name": name, "delay": delay, "slew": slew, "energy": energy}


# the slower candidate has the smaller slew and energy at every point
# the energy is the greatest of the candidates at each point, not the slowest one's: a table that switched
# between candidates where their delays cross stepped by 1.2 fJ (c2r_x1 RESET_B fall_power, design review P5-3)
def test_slowest_takes_the_greater_delay_with_its_own_slew_and_the_greatest_energy():
    a = candidate("a", [[1, 4], [6, 7]], [[90, 10], [10, 90]], [[900, 100], [100, 900]])
    b = candidate("b", [[2, 3], [5, 8]], [[20, 30], [50, 80]], [[200, 300], [500, 800]])
    for order in ([a, b], [b, a]):
        t = run.slowest(order, 2, 2)
        assert t["delay"] == [[2, 4], [6, 8]]
        assert t["slew"] == [[20, 10], [10, 80]]
        assert t["energy"] == [[900, 300], [500, 900]]
        assert t["from"] == [["b", "a"], ["a", "b"]]


def test_slowest_of_no_candidate_fails():
    with pytest.raises(run.CharError):
        run.slowest([], 2, 2)


@pytest.mark.parametrize("pairs, sense", [
    ([("rise", "rise"), ("fall", "fall")], "positive_unate"),
    ([("rise", "fall"), ("fall", "rise")], "negative_unate"),
    ([("rise", "rise"), ("rise", "fall")], "non_unate"),
    ([("fall", "rise"), ("rise", "rise")], "non_unate"),
])
def test_sense(pairs, sense):
    assert run.sense(pairs) == sense


def test_sense_of_no_pair_fails():
    with pytest.raises(run.CharError):
        run.sense([])


# --------------------------------------------------------------------------------------------------
#  Assembly of pin capacitance and leakage
# --------------------------------------------------------------------------------------------------

def xnr2_logs(cap_charge):
    """Logs of every XNR2 job; cap_charge(session, step) at CAP_POINT, far greater charges elsewhere."""
    slews, loads = grid()
    cap = deck.points(slews, loads).index(deck.CAP_POINT)
    logs = {}
    for s in XNR2.sessions:
        charge = lambda k, p, s=s: cap_charge(s.name, k) if p == cap else 1e-12
        logs[s.name] = log(figures(s, slews, loads, charge))
    for q, states in run.leakage_groups(XNR2).items():
        logs[f"leak_q{q}"] = leakage_log(states, current=lambda n, q=q: 1e-10 * (1 + n + 10 * q))
    return logs


# A rises in step 0 and falls in step 1 of both a_ sessions; the greater of each edge is taken.
@pytest.mark.parametrize("first, second", [(3e-15, 2e-15), (2e-15, 3e-15)])
def test_pin_capacitance_is_the_greatest_charge_over_steps(first, second):
    charge = {("a_b1", 0): first, ("a_b0", 0): second, ("a_b1", 1): second / 2, ("a_b0", 1): first / 2,
              ("b_a1", 0): 1e-15, ("b_a0", 0): 0.9e-15, ("b_a1", 1): 1.2e-15, ("b_a0", 1): 0.7e-15}
    slews, loads = grid()
    got = run.assemble(XNR2, CORNER, xnr2_logs(lambda s, k: charge[(s, k)]), slews, loads)
    assert got["capacitance"]["A"]["rise"] == pytest.approx(3e-15 / VDD)
    assert got["capacitance"]["A"]["fall"] == pytest.approx(1.5e-15 / VDD)
    assert got["capacitance"]["B"] == {"rise": pytest.approx(1e-15 / VDD), "fall": pytest.approx(1.2e-15 / VDD)}

    # the Liberty capacitance is the greater edge, rise for A and fall for B
    data = dict(got, area=1.0, netlist_sha256="0" * 64)
    group = parse_liberty(str(liberty.cell_group(XNR2, data, slews, loads)))
    pins = {str(p.args[0]): p for p in group.get_groups("pin")}
    assert pins["A"]["capacitance"] == pytest.approx(3e-15 / VDD * liberty.PF, rel=1e-5)
    assert pins["B"]["capacitance"] == pytest.approx(1.2e-15 / VDD * liberty.PF, rel=1e-5)


def test_leakage_of_each_state_in_the_cell_order():
    slews, loads = grid()
    got = run.assemble(XNR2, CORNER, xnr2_logs(lambda s, k: 1e-15), slews, loads)["leakage"]
    groups = run.leakage_groups(XNR2)
    want = {}
    for q, states in groups.items():
        for n, (levels, _) in enumerate(states):
            want[(tuple(sorted(levels.items())), q)] = 1e-10 * (1 + n + 10 * q) * VDD
    assert [(levels, q) for levels, q, _ in got] == list(XNR2.leakage)
    for levels, q, watts in got:
        assert watts == pytest.approx(want[(tuple(sorted(levels.items())), q)])
    assert len(set(w for _, _, w in got)) == len(XNR2.leakage)


def test_internal_energy_less_leakage_and_load_charge():
    slews, loads = grid()
    logs = xnr2_logs(lambda s, k: 1e-15)
    got = run.assemble(XNR2, CORNER, logs, slews, loads)
    arc = next(a for a in got["arcs"] if (a["pin"], a["when"]) == ("A", "B"))
    assert arc["sense"] == "positive_unate"

    # session a_b1: step 0 raises Y to A1 B1, step 1 lowers it to A0 B1
    leak = {(tuple(sorted(lv.items())), q): w for lv, q, w in got["leakage"]}
    values = figures(session(XNR2, "a_b1"), slews, loads)
    i, j = len(slews) - 1, len(loads) - 1
    p = deck.points(slews, loads).index((i, j))
    step = deck.step_time(slews[i], loads[j], VDD, VDD)
    rise = -values[f"e_{p}_0"] * VDD - leak[((("A", 1), ("B", 1)), 1)] * step - values[f"l_{p}_0"] * VDD
    fall = -values[f"e_{p}_1"] * VDD - leak[((("A", 0), ("B", 1)), 0)] * step
    assert arc["tables"]["rise"]["energy"][i][j] == pytest.approx(rise)
    assert arc["tables"]["fall"]["energy"][i][j] == pytest.approx(fall)
    assert arc["tables"]["rise"]["delay"][i][j] == pytest.approx(values[f"d_{p}_0"])


# --------------------------------------------------------------------------------------------------
#  Sessions against the Verilog models
# --------------------------------------------------------------------------------------------------

def test_a_step_that_does_not_move_its_pin_fails():
    s = Session("x", "A", "", {"A": 0, "B": 0}, 0, (("A", 1, 0), ("A", 1, 0)))
    with pytest.raises(ValueError, match="step 1 leaves A"):
        s.edges()


def test_a_step_on_a_pin_with_no_start_level_fails():
    s = Session("x", "A", "", {"A": 0}, 0, (("B", 1, 0),))
    with pytest.raises(ValueError):
        s.edges()


def test_an_output_moved_by_another_pin_fails():
    s = Session("x", "A", "", {"A": 0, "B": 0}, 0, (("A", 1, 0), ("B", 1, 1)))
    with pytest.raises(ValueError, match="through B"):
        s.edges()


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = {}
    for c in LOGIC:
        m = Model(c.name, verilog_files(c.name), workdir=str(tmp_path_factory.mktemp(c.name)))
        out[c.name] = (m, m.graph())
    return out


def vector(model, levels):
    return "".join(str(levels[p]) for p in model.inputs)


def holds(when, levels):
    return all(levels[lit.lstrip("!")] == (0 if lit.startswith("!") else 1) for lit in when.split("&") if lit)


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_sessions_agree_with_the_verilog_model(cell, models):
    model, graph = models[cell.name]
    assert sorted(model.inputs) == sorted(cell.inputs) and model.output == cell.output
    for s in cell.sessions:
        start = (vector(model, s.start), str(s.q0))
        assert start in graph.path, f"{s.name}: start {start} is not a state of the model"
        lead = graph.path[start]
        level, seq, want = dict(s.start), [], []
        for pin, v, after in s.steps:
            level[pin] = v
            seq.append(vector(model, level))
            want.append(str(after))
        assert model.outputs(lead + seq)[len(lead):] == want, s.name

        # every edge step happens under its arc's when
        before = deck.states_before(s)
        for k, _, _ in s.edges():
            assert holds(s.when, before[k][0]), f"{s.name}: step {k} outside when {s.when}"


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_leakage_states_are_the_model_states(cell, models):
    model, graph = models[cell.name]
    states = sorted((vector(model, levels), str(q)) for levels, q in cell.leakage)
    assert states == sorted(graph.edges)


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_liberty_function_or_statetable_agrees_with_the_model(cell, models):
    model, graph = models[cell.name]
    for (v, q), moves in graph.edges.items():
        for (v_next, q_next) in moves.values():
            levels = dict(zip(model.inputs, map(int, v_next)))
            if cell.statetable:
                got = next_state(cell.statetable, levels, int(q))
            else:
                expr = cell.function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
                got = int(eval(expr.replace("^", " != "), {}, dict(levels)))
            assert str(got) == q_next, f"{cell.name}: {v} Q={q} -> {v_next}"


def next_state(table, levels, q):
    """Next state from the one statetable row that matches."""
    nodes, _, rows = table
    found = []
    for row in rows:
        ins, cur, nxt = (part.split() for part in row.split(":"))
        if all(x == "-" or levels[n] == (x == "H") for n, x in zip(nodes.split(), ins)) and \
                (cur[0] == "-" or q == (cur[0] == "H")):
            found.append(q if nxt[0] == "N" else int(nxt[0] == "H"))
    assert len(found) == 1, f"{len(found)} statetable rows match {levels} Q={q}"
    return found[0]


# --------------------------------------------------------------------------------------------------
#  Kit grid
# --------------------------------------------------------------------------------------------------

KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


@pytest.mark.parametrize("corner", list(spice.corners()))
def test_kit_grid_of_each_corner(corner):
    slews, loads = run.kit_grid(corner)
    assert slews == pytest.approx([v * 1e-9 for v in KIT_SLEWS], rel=1e-9)
    assert loads == pytest.approx([v * 1e-12 for v in KIT_LOADS], rel=1e-9)


def fake_kit(tmp_path, monkeypatch, template):
    folder = tmp_path / os.path.dirname(run.KIT_LIB)
    folder.mkdir(parents=True)
    text = "library (nokit) {\n  lu_table_template (scalar) { }\n" + template + "}\n"
    (tmp_path / run.KIT_LIB.format(corner=CORNER)).write_text(text)
    monkeypatch.setattr(spice, "kit_root", lambda: str(tmp_path))


def template(name=run.TEMPLATE, index_1=KIT_SLEWS, index_2=KIT_LOADS):
    lines = [f"  lu_table_template ({name}) {{", "    variable_1 : input_net_transition;"]
    if index_1 is not None:
        lines.append(f'    index_1 ("{", ".join(map(str, index_1))}");')
    if index_2 is not None:
        lines.append(f'    index_2 ("{", ".join(map(str, index_2))}");')
    return "\n".join(lines + ["  }", ""])


def test_a_fake_kit_grid_is_read(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, template(index_1=[1, 2, 3, 4, 5, 6, 7]))
    slews, loads = run.kit_grid(CORNER)
    assert slews == pytest.approx([k * 1e-9 for k in range(1, 8)])
    assert loads == pytest.approx([v * 1e-12 for v in KIT_LOADS])


@pytest.mark.parametrize("body", [
    template(name="TIMING_DELAY_7x7ds2"),
    template(index_1=None),
    template(index_2=None),
    template(index_1=KIT_SLEWS[:6]),
    template(index_2=KIT_LOADS[:6]),
    template(index_1=KIT_SLEWS + [5.0]),
    template(index_1=KIT_SLEWS[:6] + ["0.2x"]),
    template(index_2=KIT_LOADS[:5] + [KIT_LOADS[6], KIT_LOADS[5]]),
    template(index_1=[0.0] + KIT_SLEWS[1:]),
], ids=["no_template", "no_index_1", "no_index_2", "six_slews", "six_loads", "eight_slews", "garbled",
        "loads_out_of_order", "zero_slew"])
def test_a_broken_kit_grid_fails(tmp_path, monkeypatch, body):
    fake_kit(tmp_path, monkeypatch, body)
    with pytest.raises(run.CharError):
        run.kit_grid(CORNER)


def test_a_missing_kit_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "kit_root", lambda: str(tmp_path))
    with pytest.raises(run.CharError):
        run.kit_grid(CORNER)
    with pytest.raises(run.CharError):
        run.kit_grid("nokit_corner")


# --------------------------------------------------------------------------------------------------
#  Library grid
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(spice.corners()))
def test_the_library_grid_holds_the_kit_points_and_the_cap_point(corner):
    slews, loads = run.grid(corner)
    assert slews == pytest.approx([v * 1e-9 for v in run.SLEWS_NS], rel=1e-9)
    assert loads == pytest.approx([v * 1e-12 for v in run.LOADS_PF], rel=1e-9)
    i, j = deck.CAP_POINT
    assert (slews[i], loads[j]) == (pytest.approx(96.6e-12), pytest.approx(23.4e-15))


@pytest.mark.parametrize("slews_ns, loads_pf", [
    (run.SLEWS_NS, tuple(v for v in run.LOADS_PF if v != 0.0648)),
    (tuple(v for v in run.SLEWS_NS if v != 0.0966), run.LOADS_PF),
    (run.SLEWS_NS, (0.001, 0.005, 0.0234, 0.039, 0.0648)),
    (run.SLEWS_NS, run.LOADS_PF[:1] + (0.0011,) + run.LOADS_PF[1:]),
    ((0.0,) + run.SLEWS_NS[1:], run.LOADS_PF),
    (run.SLEWS_NS, (0.001, 0.0234, 0.012, 0.039, 0.0648)),
    ((0.0966, 0.2), (0.001, 0.0234, 0.0648)),
], ids=["no_64p8_ff", "no_96p6_ps", "cap_point_moved", "load_added_below", "zero_slew", "loads_out_of_order",
        "two_slews"])
def test_a_grid_without_a_kit_point_or_the_cap_point_fails(slews_ns, loads_pf):
    with pytest.raises(run.CharError):
        run.grid(CORNER, slews_ns, loads_pf)


def test_a_kit_grid_without_a_compared_point_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, template(index_2=[0.001, 0.0234, 0.039, 0.07, 0.108, 0.18, 0.3]))
    with pytest.raises(run.CharError):
        run.grid(CORNER)


def test_jobs_take_their_netlist_and_folders_from_the_arguments(tmp_path):
    with pytest.raises(run.CharError):
        run.netlist("c2a_x1", str(tmp_path))
    shutil.copy(os.path.join(CASES, "rcinv.spice"), tmp_path / "c2a_x1.spice")
    assert run.netlist("c2a_x1", str(tmp_path)) == (tmp_path / "c2a_x1.spice").read_text()

    default = run.Job("c2a_x1", CORNER, "table", "a", "deck", "models")
    moved = run.Job("c2a_x1", CORNER, "table", "a", "deck", "models", str(tmp_path / "work"))
    assert default.folder.startswith(run.WORK) and default.cached.startswith(run.WORK)
    assert moved.folder.startswith(str(tmp_path / "work")) and moved.cached.startswith(str(tmp_path / "work"))
    assert moved.key == default.key


# --------------------------------------------------------------------------------------------------
#  Specify blocks
# --------------------------------------------------------------------------------------------------

VERILOG = "module m (A, Y);\n  {body}\nendmodule\n"


@pytest.mark.parametrize("body", [
    "",
    f"{specify.BEGIN}\n{specify.END}\n{specify.BEGIN}\n{specify.END}",
    f"{specify.END}\n{specify.BEGIN}",
    f"{specify.BEGIN}\n  specify",
    f"{specify.BEGIN}\n{specify.END}\n{specify.END}",
], ids=["none", "two", "end_first", "no_end", "two_ends"])
def test_update_without_exactly_one_block_fails(body):
    with pytest.raises(specify.SpecifyError):
        specify.update(VERILOG.format(body=body), ["x"], "m")


def test_update_replaces_the_block_at_its_indent():
    text = VERILOG.format(body=f"{specify.BEGIN}; do not edit\n  old\n  {specify.END}")
    assert specify.update(text, ["a", "b"], "m") == "module m (A, Y);\n  a\n  b\nendmodule\n"


def table(kind, value):
    """A table with `value` at POINT and 9.999 elsewhere."""
    n, m = specify.POINT[0] + 1, specify.POINT[1] + 1
    slews = ", ".join("0.0966" if i == specify.POINT[0] else "0.0186" for i in range(n))
    loads = ", ".join("0.0234" if j == specify.POINT[1] else "0.001" for j in range(m))
    rows = ", ".join('"' + ", ".join(str(value) if (i, j) == specify.POINT else "9.999" for j in range(m)) + '"'
                     for i in range(n))
    return f'{kind} (T) {{ index_1 ("{slews}"); index_2 ("{loads}"); values ({rows}); }}'


def liberty_cell(timings):
    groups = "".join(f"timing () {{ {t} }}\n" for t in timings)
    text = ("library (nokit) { cell (xx) { pin (A) { direction : input; } pin (B) { direction : input; }\n"
            f"pin (Y) {{ direction : output;\n{groups} }} }} }}\n")
    return parse_liberty(text).get_groups("cell")[0]


def test_block_of_a_liberty_cell():
    cell = liberty_cell([
        'related_pin : "A"; when : "!B"; sdf_cond : "B == 1\'b0"; '
        + table("cell_rise", 0.1234) + table("cell_fall", 0.4567),
        'related_pin : "B"; ' + table("cell_rise", 0.25),
    ])
    assert specify.block(cell, "lib/x.lib") == [
        f"{specify.BEGIN}; do not edit",
        "// from lib/x.lib at 96.6 ps and 23.4 fF",
        "specify",
        "  if (B == 1'b0) (A => Y) = (0.123, 0.457);",
        "  (B => Y) = (0.250, 0.250);",
        "endspecify",
        specify.END,
    ]


def test_a_when_without_sdf_cond_fails():
    cell = liberty_cell(['related_pin : "A"; when : "!B"; ' + table("cell_rise", 0.1) + table("cell_fall", 0.2)])
    with pytest.raises(specify.SpecifyError):
        specify.block(cell, "lib/x.lib")


@pytest.mark.parametrize("timings", [
    [],
    ['related_pin : "A";'],
    ['related_pin : "A"; cell_rise (T) { index_1 ("0.1"); index_2 ("0.1"); values ("0.1"); }'],
], ids=["no_timing", "no_table", "table_too_small"])
def test_block_of_a_cell_without_usable_timing_fails(timings):
    with pytest.raises(specify.SpecifyError):
        specify.block(liberty_cell(timings), "lib/x.lib")


def test_committed_specify_blocks_are_current():
    p = subprocess.run([sys.executable, "-m", "ichor.char.specify", "--check"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def copy_verilog_and_lib(tmp_path, monkeypatch):
    """cells/*/*.v and lib/ in tmp_path, with specify reading there."""
    for name in os.listdir(os.path.join(ROOT, "cells")):
        src = os.path.join(ROOT, "cells", name, name + ".v")
        if os.path.isfile(src):
            (tmp_path / "cells" / name).mkdir(parents=True)
            shutil.copy(src, tmp_path / "cells" / name)
    shutil.copytree(os.path.join(ROOT, "lib"), tmp_path / "lib")
    monkeypatch.setattr(specify, "ROOT", str(tmp_path))


def test_a_stale_block_is_found_and_rewritten(tmp_path, monkeypatch):
    copy_verilog_and_lib(tmp_path, monkeypatch)

    path = tmp_path / "cells" / "c2a_x1" / "c2a_x1.v"
    good = path.read_text()
    stale = re.sub(r"\(A => Q\) = \(\d+\.\d+", "(A => Q) = (9.999", good)
    assert stale != good
    path.write_text(stale)
    assert specify.main(["--check"]) == 1 and path.read_text() == stale
    assert specify.main([]) == 0 and path.read_text() == good
    assert specify.main(["--check"]) == 0


def test_a_generated_block_with_no_liberty_arcs_fails(tmp_path, monkeypatch):
    copy_verilog_and_lib(tmp_path, monkeypatch)
    assert specify.main(["--check"]) == 0

    # tap's Verilog given a generated block that the Liberty has no arc for
    path = tmp_path / "cells" / "tap" / "tap.v"
    path.write_text(path.read_text().replace("endmodule", f"  {specify.BEGIN}\n  {specify.END}\nendmodule"))
    assert specify.main(["--check"]) == 1


# --------------------------------------------------------------------------------------------------
#  Hand calculation
# --------------------------------------------------------------------------------------------------

# rcinv.spice: 5 fF on A, output charged through 2.5 kohm and discharged through 10 kohm, 1 Mohm supply
C_IN, R_UP, R_DOWN, R_SUPPLY = 5e-15, 2.5e3, 10e3, 1e6

RCINV = Cell(name="rcinv", inputs=("A",), output="Y", function="!A",
             sessions=(Session("a", "A", "", {"A": 0}, 1, (("A", 1, 0), ("A", 0, 1))),),
             leakage=(({"A": 0}, 1), ({"A": 1}, 0)))


def ramp_rc(tau, ramp, share):
    """Time after the start of a straight input ramp at which a first-order RC follower crosses share."""
    def g(t):
        return t - tau * (1 - math.exp(-t / tau)) if t > 0 else 0.0

    def y(t):
        return (g(t) - g(t - ramp)) / ramp

    lo, hi = 0.0, ramp + 50 * tau
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if y(mid) < share else (lo, mid)
    return (lo + hi) / 2


def test_delay_capacitance_leakage_and_energy_in_closed_form(tmp_path):
    slews, loads = [0.05e-9, 0.1e-9, 0.2e-9], [0.005e-12, 0.01e-12, 0.015e-12, 0.02e-12]
    assert deck.CAP_POINT in deck.points(slews, loads)
    netlist = open(os.path.join(CASES, "rcinv.spice")).read()
    s = RCINV.sessions[0]

    # one table run and both leakage groups
    logs = {s.name: spice.run(deck.table_deck(RCINV, s, netlist, CORNER, slews, loads), str(tmp_path / "a")).log}
    for q, states in run.leakage_groups(RCINV).items():
        text = deck.leakage_deck(RCINV, netlist, CORNER, states, q)
        logs[f"leak_q{q}"] = spice.run(text, str(tmp_path / f"leak_q{q}")).log
    got = run.assemble(RCINV, CORNER, logs, slews, loads)

    # delay and slew of each edge from the ramp into the RC
    arc = got["arcs"][0]
    assert arc["sense"] == "negative_unate"
    for edge, r in (("rise", R_UP), ("fall", R_DOWN)):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                tau, ramp = r * load, slew / (deck.SLEW_HI - deck.SLEW_LO)
                delay = ramp_rc(tau, ramp, deck.DELAY_AT) - ramp * deck.DELAY_AT
                out_slew = ramp_rc(tau, ramp, deck.SLEW_HI) - ramp_rc(tau, ramp, deck.SLEW_LO)
                where = f"{edge} at {slew:g} s, {load:g} F"
                assert arc["tables"][edge]["delay"][i][j] == pytest.approx(delay, rel=0.02), where
                assert arc["tables"][edge]["slew"][i][j] == pytest.approx(out_slew, rel=0.02), where

                # the supply only charges the load, so no internal energy is left
                assert abs(arc["tables"][edge]["energy"][i][j]) < 0.02 * load * VDD ** 2, where

    # pin capacitance and leakage
    assert got["capacitance"]["A"] == {"rise": pytest.approx(C_IN, rel=0.02), "fall": pytest.approx(C_IN, rel=0.02)}
    for _, _, watts in got["leakage"]:
        assert watts == pytest.approx(VDD ** 2 / R_SUPPLY, rel=0.02)

    # the same figures in Liberty units
    data = dict(got, area=1.0, netlist_sha256="0" * 64)
    group = parse_liberty(str(liberty.cell_group(RCINV, data, slews, loads)))
    pins = {str(p.args[0]): p for p in group.get_groups("pin")}
    assert pins["A"]["rise_capacitance"] == pytest.approx(C_IN * 1e12, rel=0.02)
    timing = pins["Y"].get_groups("timing")[0]
    fall = timing.get_groups("cell_fall")[0].get_array("values")
    tau, ramp = R_DOWN * loads[0], slews[0] / (deck.SLEW_HI - deck.SLEW_LO)
    assert fall[0][0] == pytest.approx((ramp_rc(tau, ramp, deck.DELAY_AT) - ramp * deck.DELAY_AT) * 1e9, rel=0.02)
    assert group["cell_leakage_power"] == pytest.approx(VDD ** 2 / R_SUPPLY * 1e12, rel=0.02)

