# ==================================================================================================
#  cells.py
#  Characterisation sessions and arcs of each cell
# ==================================================================================================
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Session:
    """One ngspice session: a start vector, then input steps, each with the output it leaves."""
    name:   str
    pin:    str                 # the related pin of the arc it measures
    when:   str                 # Liberty when of that arc, "" for none
    start:  dict                # input levels before the first step
    q0:     int                 # output level at the start
    steps:  tuple               # (pin, level, output level after the step)

    def edges(self):
        """Measured steps as (step index, input edge, output edge)."""
        out, q, level = [], self.q0, dict(self.start)
        for k, (pin, v, after) in enumerate(self.steps):
            if pin not in level:
                raise ValueError(f"{self.name}: step {k} moves {pin}, which has no start level")
            if level[pin] == v:
                raise ValueError(f"{self.name}: step {k} leaves {pin} at {v}")
            level[pin] = v
            if after != q:
                if pin != self.pin:
                    raise ValueError(f"{self.name}: step {k} moves the output through {pin}, not {self.pin}")
                out.append((k, "rise" if v else "fall", "rise" if after else "fall"))
            q = after
        return out


@dataclass(frozen=True)
class Cell:
    name:      str
    inputs:    tuple
    output:    str
    function:  str = ""         # combinational output function, Liberty syntax
    statetable: tuple = ()      # (input nodes, internal node, rows) of a state-holding cell
    sessions:  tuple = ()
    leakage:   tuple = ()       # (input levels, output level) of every state
    logic:     bool = True

    def arcs(self):
        """Arcs keyed (pin, when), each {output edge: [(session, step, input edge)]}."""
        out = {}
        for s in self.sessions:
            arc = out.setdefault((s.pin, s.when), {"rise": [], "fall": []})
            for k, edge_in, edge_out in s.edges():
                arc[edge_out].append((s.name, k, edge_in))
        return out


def _levels(text):
    """'A1 B0' -> {'A': 1, 'B': 0}."""
    return {item[:-1]: int(item[-1]) for item in text.split()}


def _steps(text):
    """'A1:1 A0:0' -> (('A', 1, 1), ('A', 0, 0)), each step pin level : output level after it."""
    out = []
    for item in text.split():
        move, after = item.split(":")
        out.append((move[:-1], int(move[-1]), int(after)))
    return tuple(out)


def _session(name, pin, when, start, q0, steps):
    return Session(name, pin, when, _levels(start), q0, _steps(steps))


def _states(text):
    """'A0B1:1 ...' -> leakage states as ({'A': 0, 'B': 1}, 1)."""
    out = []
    for item in text.split():
        vec, q = item.split(":")
        levels, pin = {}, ""
        for ch in vec:
            if ch.isdigit():
                levels[pin] = int(ch)
                pin = ""
            else:
                pin += ch
        out.append((levels, int(q)))
    return tuple(out)


# --------------------------------------------------------------------------------------------------
#  Cells
# --------------------------------------------------------------------------------------------------

XNR2 = Cell(
    name     = "xnr2_x1",
    inputs   = ("A", "B"),
    output   = "Y",
    function = "!(A^B)",
    sessions = (
        _session("a_b1", "A", "B",  "A0 B1", 0, "A1:1 A0:0"),
        _session("a_b0", "A", "!B", "A0 B0", 1, "A1:0 A0:1"),
        _session("b_a1", "B", "A",  "A1 B0", 0, "B1:1 B0:0"),
        _session("b_a0", "B", "!A", "A0 B0", 1, "B1:0 B0:1"),
    ),
    leakage  = _states("A0B0:1 A0B1:0 A1B0:0 A1B1:1"),
)

CLKEN = Cell(
    name     = "clken_x1",
    inputs   = ("A", "B", "C"),
    output   = "Y",
    function = "(!A&B&C)|(A&!B&!C)",
    sessions = (
        _session("a_b1c1", "A", "B&C",   "A0 B1 C1", 1, "A1:0 A0:1"),
        _session("a_b0c0", "A", "!B&!C", "A0 B0 C0", 0, "A1:1 A0:0"),
        _session("b_a0c1", "B", "!A&C",  "A0 B0 C1", 0, "B1:1 B0:0"),
        _session("b_a1c0", "B", "A&!C",  "A1 B0 C0", 1, "B1:0 B0:1"),
        _session("c_a0b1", "C", "!A&B",  "A0 B1 C0", 0, "C1:1 C0:0"),
        _session("c_a1b0", "C", "A&!B",  "A1 B0 C0", 1, "C1:0 C0:1"),
    ),
    leakage  = _states("A0B0C0:0 A0B0C1:0 A0B1C0:0 A0B1C1:1 A1B0C0:1 A1B0C1:0 A1B1C0:0 A1B1C1:0"),
)

# Q+ = A.(B + Q): B only raises Q, and a falling A is timed from both levels of B.
C2A = Cell(
    name       = "c2a_x1",
    inputs     = ("A", "B"),
    output     = "Q",
    statetable = ("A B", "IQ", ("L - : - : L", "H H : - : H", "H L : - : N")),
    sessions   = (
        _session("a_b1",   "A", "", "A0 B1", 0, "A1:1 A0:0"),
        _session("a_b0",   "A", "", "A1 B1", 1, "B0:1 A0:0"),
        _session("b_a1",   "B", "", "A0 B0", 0, "A1:0 B1:1 B0:1"),
    ),
    leakage    = _states("A0B0:0 A0B1:0 A1B0:0 A1B0:1 A1B1:1"),
)

# Q+ = A.B + Q.(A + B) while RESET_B = 1. Reset falling is timed from every state that holds a 1, and
# reset rising raises Q when A = B = 1.
C2R = Cell(
    name       = "c2r_x1",
    inputs     = ("A", "B", "RESET_B"),
    output     = "Q",
    statetable = ("A B RESET_B", "IQ", ("- - L : - : L", "L L H : - : L", "H H H : - : H",
                                         "H L H : - : N", "L H H : - : N")),
    sessions   = (
        _session("a",      "A",       "", "A0 B0 RESET_B1", 0, "B1:0 A1:1 B0:1 A0:0"),
        _session("b",      "B",       "", "A0 B0 RESET_B1", 0, "A1:0 B1:1 A0:1 B0:0"),
        _session("r_a1b1", "RESET_B", "", "A1 B1 RESET_B1", 1, "RESET_B0:0 RESET_B1:1"),
        _session("r_a1b0", "RESET_B", "", "A1 B1 RESET_B1", 1, "B0:1 RESET_B0:0"),
        _session("r_a0b1", "RESET_B", "", "A1 B1 RESET_B1", 1, "A0:1 RESET_B0:0"),
    ),
    leakage    = _states("A0B0RESET_B0:0 A0B1RESET_B0:0 A1B0RESET_B0:0 A1B1RESET_B0:0 "
                         "A0B0RESET_B1:0 A0B1RESET_B1:0 A0B1RESET_B1:1 A1B0RESET_B1:0 A1B0RESET_B1:1 "
                         "A1B1RESET_B1:1"),
)

TAP  = Cell(name="tap",   inputs=(), output="", logic=False)
FILL = Cell(name="fill1", inputs=(), output="", logic=False)

CELLS = {c.name: c for c in (C2R, C2A, XNR2, CLKEN, TAP, FILL)}
