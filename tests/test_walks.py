# ==================================================================================================
#  test_walks.py
#  Tests of the walk search and the start states it gives
# ==================================================================================================
import os
import tomllib

import pytest

from benches import kit_compare
from ichor import spice
from ichor.char import deck, run, walks
from ichor.char.cells import CELLS, Cell
from ichor.spice import SpiceError

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES     = os.path.join(ROOT, "tests", "cases", "char")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
CORNER    = "typ_1p20V_25C"
VDD       = spice.corners()[CORNER]["vdd"]
XNR2      = CELLS["xnr2_x1"]
C2A       = CELLS["c2a_x1"]
CLKEN     = CELLS["clken_x1"]

with open(os.path.join(CASES, "review_walks.toml"), "rb") as f:
    REVIEW = tomllib.load(f)


# --------------------------------------------------------------------------------------------------
#  Cell logic
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("expr, levels, want", [
    ("!(A^B)", {"A": 1, "B": 1}, 1),
    ("!(A^B)", {"A": 0, "B": 1}, 0),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),        # & before |
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("!A^B", {"A": 1, "B": 1}, 1),                 # ! before ^
    ("A&B^C", {"A": 1, "B": 1, "C": 1}, 0),        # ^ before &
])
def test_function_precedence(expr, levels, want):
    assert walks.evaluate(expr, levels) == want


@pytest.mark.parametrize("expr", ["A&", "A&D", "(A|B", "A B", "A+B"])
def test_a_garbled_function_fails(expr):
    with pytest.raises(walks.WalkError):
        walks.evaluate(expr, {"A": 0, "B": 1})


def test_statetable_holds_and_sets():
    assert walks.next_q(C2A, {"A": 1, "B": 0}, 1) == 1
    assert walks.next_q(C2A, {"A": 1, "B": 0}, 0) == 0
    assert walks.next_q(C2A, {"A": 1, "B": 1}, 0) == 1
    assert walks.next_q(C2A, {"A": 0, "B": 1}, 1) == 0
    assert walks.settled(C2A, {"A": 1, "B": 0}) == [0, 1]


# --------------------------------------------------------------------------------------------------
#  Walks
# --------------------------------------------------------------------------------------------------

def test_every_walk_of_xnr2_ends_at_its_side_state():
    found = walks.walks_into(XNR2, {"A": 1, "B": 1}, 1)
    assert len(found) == 1 + 2 + 4 + 8
    assert len({w.text() for w in found}) == len(found)
    for w in found:
        assert w.end() == ({"A": 1, "B": 1}, 1)
    assert found[0].steps == () and max(len(w.steps) for w in found) == walks.LENGTH


def test_a_walk_that_leaves_the_wrong_output_is_left_out():
    # A rising with B = 0 leaves c2a_x1's Q at 0, so it can't lead into A = 1, B = 0 holding 1
    found = {w.text(C2A.output) for w in walks.walks_into(C2A, {"A": 1, "B": 0}, 1)}
    assert "A0 B0 Q0 > A1" not in found
    assert "A1 B1 Q1 > B0" in found
    assert all(w.end() == ({"A": 1, "B": 0}, 1) for w in walks.walks_into(C2A, {"A": 1, "B": 0}, 1))


@pytest.mark.parametrize("levels, q", [({"A": 0, "B": 0}, 1), ({"A": 1}, 0), ({"A": 1, "B": 1, "C": 0}, 1)])
def test_a_side_state_with_no_walk_fails(levels, q):
    with pytest.raises(walks.WalkError):
        walks.walks_into(C2A, levels, q)


@pytest.mark.parametrize("text", ["A0 B1 Y1 > A1", "A0 B1 > A1", "A0 B1 Y0 > A0", "A0 B1 Y0 > D1", "A0 B1 Y0 x"])
def test_a_garbled_or_unsettled_walk_fails(text):
    with pytest.raises(walks.WalkError):
        walks.parse(XNR2, text)


def test_side_states_of_every_cell_are_walked():
    for cell in (c for c in CELLS.values() if c.logic):
        for (levels, q, _, _), users in walks.side_states(cell).items():
            assert users and walks.walks_into(cell, dict(levels), q)


# --------------------------------------------------------------------------------------------------
#  Slowest walk
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("delays, want", [
    ([100e-12, 120e-12], 1), ([120e-12, 100e-12], 0), ([100e-12, 100e-12], 0), ([90e-12, 130e-12, 110e-12], 1),
])
def test_slowest_walk(delays, want):
    assert walks.slowest(delays) == want


@pytest.mark.parametrize("delays", [[], [1e-10, float("nan")]])
def test_slowest_of_no_walk_or_a_nan_fails(delays):
    with pytest.raises(walks.WalkError):
        walks.slowest(delays)


@pytest.mark.parametrize("delays, spread", [([100e-12, 103e-12], 0.03), ([103e-12, 100e-12], 0.03), ([5e-11], 0.0)])
def test_spread(delays, spread):
    assert walks.spread(delays) == pytest.approx(spread)


class _Search:
    """The parts of a search job that run.pick reads."""
    def __init__(self, cell, side, found, probes):
        self.cell, self.side, self.walks, self.probes, self.name = cell.name, side, found, probes, "test"


def search_log(found, delays, probes, q, states):
    """A good search log: each walk's delay, slew, output levels and start state."""
    lines = []
    for w, walk in enumerate(found):
        lines += [f"d_{w} = {delays[w]:.6e}", f"s_{w} = 5.0e-11", f"e_{w} = -1e-15",
                  f"u_{w} = {VDD * q:.6e}", f"v_{w} = {VDD * (1 - q):.6e}"]
        lines += [f"w_{w}_{m} = {VDD * after:.6e}" for m, (_, _, after) in enumerate(walk.steps)]
        lines += [f"x_{w}_{n} = {states[w][n]:.6e}" for n in range(probes)]
    return "\n".join(lines) + "\n"


# The slower walk's state is taken, whichever is listed first.
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_slower_walk_and_its_state(order):
    side = ((("A", 1), ("B", 1)), 1, "B", 0)
    found = [walks.parse(XNR2, "A1 B1 Y1"), walks.parse(XNR2, "A0 B1 Y0 > A1")]
    found = [found[n] for n in order]
    delays = [[188.7e-12, 195.6e-12][n] for n in order]
    states = [[[0.1, 0.2, 0.3, VDD], [0.4, 0.5, 0.6, VDD]][n] for n in order]
    job = _Search(XNR2, side, found, 4)
    got = run.pick(job, search_log(found, delays, 4, 1, states), CORNER)
    slow = order.index(1)
    assert got["slowest"] == slow and got["fastest"] == 1 - slow
    assert got["state"] == pytest.approx([0.4, 0.5, 0.6, VDD])
    assert got["spread"] == pytest.approx(195.6 / 188.7 - 1)


@pytest.mark.parametrize("change", ["x_1_2", "d_0", "w_1_0", "u_0", "v_1", "x_out"])
def test_a_missing_or_wrong_search_figure_fails(change):
    side = ((("A", 1), ("B", 1)), 1, "B", 0)
    found = [walks.parse(XNR2, "A1 B1 Y1"), walks.parse(XNR2, "A0 B1 Y0 > A1")]
    text = search_log(found, [1e-10, 2e-10], 4, 1, [[0.1, 0.2, 0.3, VDD]] * 2)
    if change == "u_0":
        text = text.replace(f"u_0 = {VDD:.6e}", f"u_0 = {VDD * 0.97:.6e}")          # just past 2% of VDD
    elif change == "v_1":
        text = text.replace("v_1 = 0.000000e+00", f"v_1 = {VDD * 0.021:.6e}")
    elif change == "x_out":
        text = text.replace(f"x_1_3 = {VDD:.6e}", "x_1_3 = 0.1")
    else:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(change + " "))
    with pytest.raises(SpiceError):
        deck.read_search_log(text, XNR2, side, found, CORNER, 4, "test")


# --------------------------------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------------------------------

def test_internal_nodes_leave_out_ports_and_ground():
    text = ".subckt t A Y VDD VSS\nX0 Y A n VSS sg13_lv_nmos w=1u l=0.13u\nC1 n 0 1f\nR1 n m 1k\n.ends\n"
    cell = Cell(name="t", inputs=("A",), output="Y")
    assert deck.internal_nodes(cell, text) == ["n", "m"]


@pytest.mark.parametrize("text", [
    ".subckt t A Y VDD VSS\nL1 Y n 1n\n.ends\n",
    ".subckt u A Y VDD VSS\n.ends\n",
])
def test_internal_nodes_of_an_unreadable_netlist_fail(text):
    with pytest.raises(SpiceError):
        deck.internal_nodes(Cell(name="t", inputs=("A",), output="Y"), text)


def test_a_table_deck_lacking_a_step_state_fails():
    text = open(os.path.join(CASES, "rcinv.spice")).read()
    from tests.test_char import RCINV
    with pytest.raises(SpiceError, match="step 1"):
        deck.table_deck(RCINV, RCINV.sessions[0], text, CORNER, [1e-10, 2e-10], [1e-15, 2e-14], {0: [0.5, 0.0]})


# --------------------------------------------------------------------------------------------------
#  Simulated on the committed cells
# --------------------------------------------------------------------------------------------------

def interpolate(lib_path, cell, pin, when, kind, slew, load):
    """Bilinear value of a Liberty table, in s, at slew (s) and load (F), read as benches/kit_compare.py does."""
    library, _ = kit_compare.load(lib_path)
    found = [a for a in kit_compare.arcs(library, cell) if a.pin == pin and (a.when or "") == when]
    assert len(found) == 1, f"{lib_path}: {len(found)} arcs of {cell} from {pin} when {when!r}"
    return found[0].table(kind).interpolate(slew * 1e9, load * 1e12) * 1e-9


def timing_group(lib_path, cell, pin, when):
    """The timing group of one arc, as liberty-parser gives it."""
    library, _ = kit_compare.load(lib_path)
    pin_group = kit_compare.output_pin(kit_compare.cell_group(library, cell))
    found = [t for t in pin_group.get_groups("timing")
             if str(t["related_pin"]).strip('"') == pin and str(t["when"]).strip('"') == when]
    assert len(found) == 1, f"{lib_path}: {len(found)} timing groups of {cell} from {pin} when {when!r}"
    return found[0]


def review_case(lib_path, netlist_path, folder):
    """Delays after the review's two walks on a netlist, and the Liberty's figure at the same point."""
    cell = CELLS[REVIEW["cell"]]
    found = [walks.parse(cell, w["text"]) for w in REVIEW["walk"]]
    levels, q = found[0].end()
    assert all(w.end() == (levels, q) for w in found)
    side = (tuple((p, levels[p]) for p in cell.inputs), q, REVIEW["pin"], REVIEW["level"])
    text = open(netlist_path).read()
    slew, load = REVIEW["slew_ps"] * 1e-12, REVIEW["load_ff"] * 1e-15
    probes = len(deck.internal_nodes(cell, text)) + 1
    log = spice.run(deck.search_deck(cell, side, found, text, REVIEW["corner"], slew, load), folder).log
    got = deck.read_search_log(log, cell, side, found, REVIEW["corner"], probes, "review walks")
    table = interpolate(lib_path, cell.name, REVIEW["pin"], REVIEW["when"], "cell_" + REVIEW["edge"], slew, load)
    return [f["delay"] for f in got], table


def test_the_review_walks_on_the_committed_clken_x1(tmp_path):
    netlist = os.path.join(EXTRACTED, "clken_x1.spice")
    assert os.path.isfile(netlist), "make lib extracts the cells first"
    delays, table = review_case(os.path.join(ROOT, "lib", f"ichor7t_{REVIEW['corner']}.lib"), netlist, str(tmp_path))
    assert len(delays) == 2 and min(delays) > 0
    assert abs(table - max(delays)) <= 0.03 * max(delays), \
        f"Liberty {table * 1e12:.1f} ps against walks of {delays[0] * 1e12:.1f} and {delays[1] * 1e12:.1f} ps"


# A table entry away from the search point, which starts from the slowest walk's state, against the same
# walk simulated in full at that point, and the fastest figure beside the table against its walk run alone
# (xnr2_x1 B falling with A = 1 keeps a spread over its walks).
def test_a_table_start_state_matches_its_walk_in_full(tmp_path):
    corner = "slow_1p08V_125C"
    netlist = os.path.join(EXTRACTED, "xnr2_x1.spice")
    text = open(netlist).read()
    slews, loads = run.grid(corner)
    side = ((("A", 1), ("B", 1)), 1, "B", 0)
    found = walks.walks_into(XNR2, {"A": 1, "B": 1}, 1)
    probes = len(deck.internal_nodes(XNR2, text)) + 1
    i, j = run.SEARCH
    log = spice.run(deck.search_deck(XNR2, side, found, text, corner, slews[i], loads[j]), str(tmp_path / "s")).log
    got = deck.read_search_log(log, XNR2, side, found, corner, probes, "search")
    slow = found[walks.slowest([round(g["delay"], 13) for g in got])]

    # that walk and the fastest in full at the first slew and load, where the walks spread by 8%
    i, j = 0, 0
    fast = found[min(range(len(got)), key=lambda n: got[n]["delay"])]
    log = spice.run(deck.search_deck(XNR2, side, [slow, fast], text, corner, slews[i], loads[j]),
                    str(tmp_path / "f")).log
    full, other = (g["delay"] for g in deck.read_search_log(log, XNR2, side, [slow, fast], corner, probes, "full"))
    table = interpolate(os.path.join(ROOT, "lib", f"ichor7t_{corner}.lib"), "xnr2_x1", "B", "A", "cell_fall",
                        slews[i], loads[j])
    assert other < 0.97 * full
    assert table == pytest.approx(full, rel=0.005)

    # the fastest walk alone at the search point against the figure written beside the table
    i, j = run.SEARCH
    log = spice.run(deck.search_deck(XNR2, side, [fast], text, corner, slews[i], loads[j]), str(tmp_path / "e")).log
    alone = deck.read_search_log(log, XNR2, side, [fast], corner, probes, "fastest")[0]["delay"]
    timing = timing_group(os.path.join(ROOT, "lib", f"ichor7t_{corner}.lib"), "xnr2_x1", "B", "A")
    assert timing["ichor_fastest_cell_fall"] * 1e-9 == pytest.approx(alone, rel=0.005)
    assert str(timing["ichor_fastest_walk_fall"]).strip('"') == fast.text(XNR2.output)


# --------------------------------------------------------------------------------------------------
#  Walk-spread report
# --------------------------------------------------------------------------------------------------

def report_rows(spread=0.01):
    """A walks.json of every side state at both corners, two walks each."""
    out = []
    for cell in (c for c in CELLS.values() if c.logic):
        for (levels, q, pin, v) in walks.side_states(cell):
            for corner in spice.corners():
                out.append({"cell": cell.name, "corner": corner, "side": [[list(x) for x in levels], q], "pin": pin,
                            "level": v, "walks": ["w0", "w1"], "delays": [1e-10, 1e-10 * (1 + spread)],
                            "slowest": 1, "fastest": 0, "spread": spread})
    return out


def test_report_marks_a_spread_past_the_limit():
    from ichor.char import report
    assert not any("**" in line for line in report.table(report_rows(0.0299)))
    marked = [line for line in report.table(report_rows(0.0301)) if "**" in line]
    assert len(marked) == sum(len(walks.side_states(c)) for c in CELLS.values() if c.logic)


def test_report_of_a_missing_search_fails():
    from ichor.char import report
    with pytest.raises(report.ReportError):
        report.table(report_rows()[1:])


@pytest.mark.parametrize("text", ["no block", "<!-- end of walk spreads -->\n{begin}", "{begin}\n{begin}\n{end}"])
def test_report_needs_one_marked_block(text):
    from ichor.char import report
    text = text.format(begin=report.BEGIN, end=report.END)
    with pytest.raises(report.ReportError):
        report.update(text, ["x"])


# --------------------------------------------------------------------------------------------------
#  Fastest figure beside a kept spread
# --------------------------------------------------------------------------------------------------

def xnr2_picks(spread_of):
    """Searches of every xnr2_x1 side state, each with spread_of(side) and a fastest walk named after it."""
    out = {}
    for side in walks.side_states(XNR2):
        s = spread_of(side)
        out[side] = {"walks": ["slow", f"fast {side[2]}{side[3]}"], "delays": [1e-10 * (1 + s), 1e-10],
                     "slowest": 0, "fastest": 1, "spread": s}
    return out


@pytest.mark.parametrize("spread, kept", [(0.0299, False), (0.0301, True)])
def test_the_fastest_walk_is_written_only_past_the_limit(spread, kept):
    from liberty.parser import parse_liberty as parse
    from tests.test_char import grid, xnr2_logs
    from ichor.char import liberty
    slews, loads = grid()
    target = ((("A", 1), ("B", 1)), 1, "B", 0)                 # B falling with A = 1, Y falling
    picks = xnr2_picks(lambda side: spread if side == target else 0.01)
    got = run.assemble(XNR2, CORNER, xnr2_logs(lambda s, k: 1e-15), slews, loads, picks)
    early = {(a["pin"], a["when"]): a["early"] for a in got["arcs"]}
    assert early[("B", "A")] == ({"fall": (1e-10, "fast B0")} if kept else {})
    assert all(not e for key, e in early.items() if key != ("B", "A"))

    data = dict(got, area=1.0, netlist_sha256="0" * 64)
    group = parse(str(liberty.cell_group(XNR2, data, slews, loads)))
    timing = [t for p in group.get_groups("pin") for t in p.get_groups("timing")
              if str(t["related_pin"]).strip('"') == "B" and str(t["when"]).strip('"') == "A"][0]
    if kept:
        assert timing["ichor_fastest_cell_fall"] == pytest.approx(0.1)
        assert str(timing["ichor_fastest_walk_fall"]).strip('"') == "fast B0"
    else:
        assert timing["ichor_fastest_cell_fall"] is None
    assert timing["ichor_fastest_cell_rise"] is None


def search(delays, walk_names):
    fast = min(range(len(delays)), key=lambda n: delays[n])
    return {"delays": delays, "walks": walk_names, "fastest": fast}


# c2r_x1's RESET_B falling is timed from three side states; the least over all of them is written.
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_fastest_over_side_states(order):
    found = [search([3e-10, 2.5e-10], ["a0", "a1"]), search([2.2e-10, 2.4e-10], ["b0", "b1"]),
             search([2.6e-10], ["c0"])]
    assert run.fastest([found[n] for n in order]) == (2.2e-10, "b0")


def test_fastest_of_no_search_fails():
    with pytest.raises(run.CharError):
        run.fastest([])
