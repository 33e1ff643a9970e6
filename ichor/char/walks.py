# ==================================================================================================
#  walks.py
#  Input histories into each measured side state
# ==================================================================================================
import itertools
import re
from dataclasses import dataclass

LENGTH = 3          # input changes in the longest walk
SPREAD = 0.03       # largest spread of an arc's delay over its walks that the circuit may keep


class WalkError(ValueError):
    pass


@dataclass(frozen=True)
class Walk:
    """A settled start (input levels and output), then single-input steps (pin, level, output after)."""
    start:  tuple               # ((pin, level), ...) in the cell's input order
    q0:     int
    steps:  tuple

    def levels(self):
        return dict(self.start)

    def end(self):
        """Input levels and output where the walk ends."""
        level = self.levels()
        for pin, v, _ in self.steps:
            level[pin] = v
        return level, (self.steps[-1][2] if self.steps else self.q0)

    def text(self, output="Q"):
        """'A0 B1 C1 Y1 > C0 A1' in the cell's pin order, the output last."""
        head = " ".join(f"{p}{v}" for p, v in self.start) + f" {output}{self.q0}"
        return head + (" > " + " ".join(f"{p}{v}" for p, v, _ in self.steps) if self.steps else "")


# --------------------------------------------------------------------------------------------------
#  Cell logic
# --------------------------------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


def evaluate(expr, levels):
    """Value of a Liberty function over levels; ! binds tightest, then ^, &, |."""
    tokens, at = [], 0
    while at < len(expr.rstrip()):
        m = _TOKEN.match(expr, at)
        if not m:
            raise WalkError(f"function {expr!r}: can't read it at {expr[at:]!r}")
        tokens.append(m.group(1) or m.group(2))
        at = m.end()
    tokens.append("")

    def peek():
        return tokens[0]

    def take(t=None):
        if t is not None and tokens[0] != t:
            raise WalkError(f"function {expr!r}: expected {t!r}, found {tokens[0] or 'the end'!r}")
        return tokens.pop(0)

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = either()
            take(")")
            return v
        if t not in levels:
            raise WalkError(f"function {expr!r}: {t or 'the end'!r} is not an input")
        return levels[t]

    def xor():
        v = atom()
        while peek() == "^":
            take()
            v ^= atom()
        return v

    def both():
        v = xor()
        while peek() == "&":
            take()
            v &= xor()
        return v

    def either():
        v = both()
        while peek() == "|":
            take()
            v |= both()
        return v

    value = either()
    if peek():
        raise WalkError(f"function {expr!r}: {peek()!r} left over")
    return value


def next_q(cell, levels, q):
    """The output that the cell settles to from output q under levels."""
    if not cell.statetable:
        return evaluate(cell.function, levels)
    nodes, _, rows = cell.statetable
    names = nodes.split()
    for row in rows:
        ins, now, nxt = (part.split() for part in row.split(":"))
        if len(ins) != len(names) or len(now) != 1 or len(nxt) != 1:
            raise WalkError(f"{cell.name}: statetable row {row!r} does not fit {nodes!r}")
        if all(t == "-" or (t == "H") == bool(levels[n]) for t, n in zip(ins, names)) and \
                (now[0] == "-" or (now[0] == "H") == bool(q)):
            return q if nxt[0] == "N" else int(nxt[0] == "H")
    raise WalkError(f"{cell.name}: no statetable row for {levels} with Q = {q}")


def settled(cell, levels):
    """Outputs that the cell can hold under levels."""
    return sorted({q for q in (0, 1) if next_q(cell, levels, q) == q})


# --------------------------------------------------------------------------------------------------
#  Walks
# --------------------------------------------------------------------------------------------------

def walks_into(cell, levels, q, length=LENGTH):
    """Every walk of up to `length` input changes from a settled state into (levels, q), shortest first,
    then by the pins moved in the cell's input order and the start output. A walk whose output does not end
    at q is left out; an empty set is an error."""
    if set(levels) != set(cell.inputs):
        raise WalkError(f"{cell.name}: side state {levels} does not give every input")
    if q not in settled(cell, levels):
        raise WalkError(f"{cell.name}: {levels} does not hold the output at {q}")
    out = []
    for n in range(length + 1):
        for pins in itertools.product(cell.inputs, repeat=n):
            start = dict(levels)
            for p in pins:
                start[p] ^= 1
            for q0 in settled(cell, start):
                now, out_q, steps = dict(start), q0, []
                for p in pins:
                    now[p] ^= 1
                    out_q = next_q(cell, now, out_q)
                    steps.append((p, now[p], out_q))
                if out_q == q:
                    out.append(Walk(tuple((p, start[p]) for p in cell.inputs), q0, tuple(steps)))
    if not out:
        raise WalkError(f"{cell.name}: no walk of up to {length} changes ends at {levels} with Q = {q}")
    return out


def parse(cell, text):
    """Walk of its text form, 'A0 B1 C1 Y1 > A1', each change's output from the cell's logic."""
    head, _, tail = text.partition(">")
    start, q0 = {}, None
    for item in head.split():
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)([01])", item)
        if not m:
            raise WalkError(f"walk {text!r}: can't read {item!r}")
        if m.group(1) == cell.output:
            q0 = int(m.group(2))
        else:
            start[m.group(1)] = int(m.group(2))
    if set(start) != set(cell.inputs) or q0 not in settled(cell, start):
        raise WalkError(f"walk {text!r}: not a settled state of {cell.name} over {' '.join(cell.inputs)} and "
                        f"{cell.output}")
    now, q, steps = dict(start), q0, []
    for item in tail.split():
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)([01])", item)
        if not m or m.group(1) not in now or now[m.group(1)] == int(m.group(2)):
            raise WalkError(f"walk {text!r}: {item!r} is not a change of an input")
        now[m.group(1)] = int(m.group(2))
        q = next_q(cell, now, q)
        steps.append((m.group(1), now[m.group(1)], q))
    return Walk(tuple((p, start[p]) for p in cell.inputs), q0, tuple(steps))


def side_states(cell):
    """Every measured edge's side state and step, as {(levels, q, pin, level): [(session, step index)]}."""
    out = {}
    for s in cell.sessions:
        level, q = dict(s.start), s.q0
        edges = {k for k, _, _ in s.edges()}
        for k, (pin, v, after) in enumerate(s.steps):
            if k in edges:
                key = (tuple((p, level[p]) for p in cell.inputs), q, pin, v)
                out.setdefault(key, []).append((s.name, k))
            level[pin] = v
            q = after
    return out


def slowest(delays):
    """Index of the greatest delay, the first of equals; delays in s, one a walk."""
    if not delays:
        raise WalkError("no walk delay to choose from")
    best = 0
    for n, d in enumerate(delays):
        if d != d:
            raise WalkError(f"walk {n}: delay is not a number")
        if d > delays[best]:
            best = n
    return best


def spread(delays):
    """(slowest - fastest) / fastest over the walks' delays."""
    if not delays or min(delays) <= 0:
        raise WalkError(f"walk delays {delays} are not all positive")
    return (max(delays) - min(delays)) / min(delays)
