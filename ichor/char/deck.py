# ==================================================================================================
#  deck.py
#  Table and leakage decks, and their log readers
# ==================================================================================================
import re

from ichor import spice
from ichor.spice import SpiceError
from .walks import Walk

# thresholds of the kit Liberty, shares of the supply
DELAY_AT = 0.5
SLEW_LO  = 0.2
SLEW_HI  = 0.8

LEAD      = 0.2e-9      # state before the step held this long
TAIL      = 0.05e-9     # simulated past the step, so that a measure at its end lies inside
SETTLE    = 1e-9        # step time after the input ramp, at no load
SETTLE_PF = 50e-9       # more step time for each pF of load
SLOW      = 1.4         # step time factor at a corner whose supply is below the typical
TMAX      = 4e-12       # largest time step, at no load
TMAX_PF   = 250e-12     # larger step for each pF of load
SETTLED   = 0.02        # output within this share of its rail at the end of every step

# pin capacitance and walk search point: third slew and fourth load of the grid, 96.6 ps and 23.4 fF
CAP_POINT = (2, 3)

# names printed by the decks: quantity, then point and step (walk index in a search deck), then a walk's change
# or a state node
NAME = re.compile(r"^\s*([dsevcuwxl])((?:_\d+)+)\s*=\s*(\S+)")


def node(pin):
    return "p_" + pin.lower()


def load_node(pin):
    """Far side of the 0 V source through which the load takes its charge."""
    return node(pin) + "_l"


def ramp_time(slew):
    """Full swing time of a straight ramp whose 20% to 80% time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


def typical_vdd():
    """Supply of the typical corner, against which a slow corner's steps are lengthened."""
    return max(c["vdd"] for c in spice.corners().values() if c["process"] == "tt")


def step_time(slew, load, vdd, vdd_typ):
    settle = (SETTLE + SETTLE_PF * load * 1e12) * (SLOW if vdd < vdd_typ else 1.0)
    return ramp_time(slew) + settle


def max_step(load):
    return TMAX + TMAX_PF * load * 1e12


def states_before(session):
    """Input levels and output level before each step."""
    out, level, q = [], dict(session.start), session.q0
    for pin, v, after in session.steps:
        out.append((dict(level), q))
        level[pin] = v
        q = after
    return out


def _subckt(netlist, cell):
    return spice.subckt_ports(netlist, cell)


def _instance(cell, netlist):
    ports = _subckt(netlist, cell.name)
    nets = []
    for p in ports:
        if p.upper() == "VDD":
            nets.append("vdd")
        elif p.upper() == "VSS":
            nets.append("0")
        elif p in cell.inputs or p == cell.output:
            nets.append(node(p))
        else:
            raise SpiceError(f"{cell.name}: port {p} of the extracted netlist is neither a pin nor a supply")
    for p in cell.inputs + (cell.output,):
        if p not in ports:
            raise SpiceError(f"{cell.name}: pin {p} is not a port of the extracted netlist")
    return f"xdut {' '.join(nets)} {cell.name}"


SLOTS = 4               # input moves a transient can hold: a walk of up to three, then the measured step
IDLE  = 1e-12           # time of an unused slot, before the walk's first move


def internal_nodes(cell, netlist):
    """Nets of the cell's elements that are not ports, in order of first use; these and the output make up
    the state that a walk leaves."""
    joined = re.sub(r"\n\+", " ", netlist)
    m = re.search(r"^\.subckt\s+%s\b[^\n]*\n(.*?)^\.ends\b" % re.escape(cell.name), joined, re.M | re.I | re.S)
    if not m:
        raise SpiceError(f"{cell.name}: no .subckt {cell.name} ... .ends in the netlist")
    ports = {p.upper() for p in _subckt(netlist, cell.name)}
    out = []
    for line in m.group(1).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        if kind in "RCB":
            nets = words[1:3]
        elif kind in "XE":
            nets = words[1:5]
        else:
            raise SpiceError(f"{cell.name}: can't take the nets of netlist line {line.strip()!r}")
        for n in nets:
            if n.upper() not in ports and n not in out and n != "0":
                out.append(n)
    return out


# --------------------------------------------------------------------------------------------------
#  Transients
# --------------------------------------------------------------------------------------------------

def zero_walk(level, q):
    """The walk of no changes: the transient starts at the operating point of (level, q)."""
    return Walk(tuple(level.items()), q, ())


def _moves(cell, walk, pin, v):
    """Input levels of each slot, the unused slots first, and the output level after each used one."""
    steps = list(walk.steps) + [(pin, v, None)]
    if len(steps) > SLOTS:
        raise SpiceError(f"{cell.name}: a walk of {len(steps) - 1} changes; a transient holds {SLOTS - 1}")
    level = walk.levels()
    slots = [dict(level)] * (SLOTS - len(steps))
    for p, lv, _ in steps:
        if p not in level:
            raise SpiceError(f"{cell.name}: the walk moves {p}, which is not an input")
        if level[p] == lv:
            raise SpiceError(f"{cell.name}: the walk leaves {p} at {lv}")
        level = dict(level, **{p: lv})
        slots.append(level)
    return slots, [after for _, _, after in walk.steps]


def _level(pin, slot):
    return f"lv_{pin.lower()}_{slot}"


def transient(cell, walk, pin, v, tr, tp, load, vdd, tag, measure, state=None):
    """Control lines of one transient: the operating point of the walk's start (held at state, node -> volts,
    where one is given), its changes each tp apart, then pin moved to v at t0. measure(t0, t1) gives the
    step's measures; the output is read at the end of every change of the walk. Returns (lines, t0, t1)."""
    slots, afters = _moves(cell, walk, pin, v)
    used = len(afters) + 1

    # slot times: unused slots an IDLE apart, then the walk's changes and the step each tp apart
    starts, ramps = [], []
    for n in range(SLOTS):
        if n < SLOTS - used:
            starts.append((2 * n + 1) * IDLE)
            ramps.append(IDLE)
        else:
            starts.append(LEAD + (n - (SLOTS - used)) * tp)
            ramps.append(tr)
    t0 = starts[-1]
    t1 = t0 + tp

    lines = [f"alterparam cl={load:.6g}", f"alterparam qs={vdd * walk.q0:g}"]
    for n in range(SLOTS):
        lines += [f"alterparam st{n + 1}={starts[n]:.6g}", f"alterparam sr{n + 1}={ramps[n]:.6g}"]
    for name in cell.inputs:
        levels = [walk.levels()[name]] + [s[name] for s in slots]
        lines += [f"alterparam {_level(name, n)}={vdd * lv:g}" for n, lv in enumerate(levels)]
    if state is not None:
        lines += [f"alterparam ic{n}={volts:.6g}" for n, volts in enumerate(state)]
    step = max_step(load)
    lines += ["reset", f"tran {step:.4g} {t1 + TAIL:.6g} 0 {step:.4g}"]
    for m, after in enumerate(afters):
        end = starts[SLOTS - used + m] + tp
        lines.append(f"meas tran w_{tag}_{m} find v({node(cell.output)}) at={end:.6g}")
    lines += measure(t0, t1)
    lines.append("destroy all")
    return lines, t0, t1


def _sources(cell):
    """Input sources of SLOTS moves, their levels and times set by alterparam."""
    lines = [".param cl=0 qs=0 " + " ".join(f"st{n + 1}={(2 * n + 1) * IDLE:g} sr{n + 1}={IDLE:g}"
                                           for n in range(SLOTS)),
             ".param " + " ".join(f"{_level(p, k)}=0" for p in cell.inputs for k in range(SLOTS + 1))]
    for p in cell.inputs:
        points = [f"0 {{{_level(p, 0)}}}"]
        for k in range(1, SLOTS + 1):
            points += [f"{{st{k}}} {{{_level(p, k - 1)}}}", f"{{st{k}+sr{k}}} {{{_level(p, k)}}}"]
        lines.append(f"v_{p.lower()} {node(p)} 0 pwl({' '.join(points)})")
    return lines


def state_probes(cell, nodes):
    """ngspice vector of each state node in order, the output last."""
    return [f"v(xdut.{n.lower()})" for n in nodes] + [f"v({node(cell.output)})"]


def _head(cell, netlist, corner, title, nodes=None):
    """Title, models, netlist, sources and load, the load's charge read through vload; with nodes, an
    initial condition on every state node."""
    out = node(cell.output)
    lines = [title, spice.header(corner), netlist.strip(), "", *_sources(cell),
             "vvdd vdd 0 {vdd}", _instance(cell, netlist), f"vload {out} {load_node(cell.output)} 0",
             f"cl {load_node(cell.output)} 0 {{cl}}", f".nodeset v({out})={{qs}}"]
    if nodes is not None:
        probes = state_probes(cell, nodes)
        lines += [".param " + " ".join(f"ic{n}=0" for n in range(len(probes))),
                  ".ic " + " ".join(f"{v}={{ic{n}}}" for n, v in enumerate(probes))]
    return lines


def _edge_measures(cell, pin, e_in, e_out, tag, vdd):
    out = node(cell.output)
    lo, hi = (SLEW_LO, SLEW_HI) if e_out == "rise" else (SLEW_HI, SLEW_LO)

    def measure(t0, t1):
        return [f"meas tran d_{tag} trig v({node(pin)}) val={DELAY_AT * vdd:.6g} {e_in}=1 td={t0:.6g}"
                f" targ v({out}) val={DELAY_AT * vdd:.6g} {e_out}=1 td={t0:.6g}",
                f"meas tran s_{tag} trig v({out}) val={lo * vdd:.6g} {e_out}=1 td={t0:.6g}"
                f" targ v({out}) val={hi * vdd:.6g} {e_out}=1 td={t0:.6g}",
                f"meas tran e_{tag} integ i(vvdd) from={t0:.6g} to={t1:.6g}",
                f"meas tran l_{tag} integ i(vload) from={t0:.6g} to={t1:.6g}",
                f"meas tran u_{tag} find v({out}) at={t0:.6g}"]
    return measure


# --------------------------------------------------------------------------------------------------
#  Table deck
# --------------------------------------------------------------------------------------------------

def points(slews, loads):
    return [(i, j) for i in range(len(slews)) for j in range(len(loads))]


def table_deck(cell, session, netlist, corner, slews, loads, states=None):
    """One session over the whole slew and load grid. Each step that moves the output is a transient of its
    own; a step that leaves the output where it was is simulated at CAP_POINT only, for its pin's charge.
    With states ({step: volts of every state node}), each step starts held at its state, which the walk search
    or the leakage deck found; without, at the operating point of the state before it."""
    c = spice.corners()[corner]
    vdd, vdd_typ = c["vdd"], typical_vdd()
    out = node(cell.output)
    edges = {k: (e_in, e_out) for k, e_in, e_out in session.edges()}
    nodes = None
    if states is not None:
        nodes = internal_nodes(cell, netlist)
        for k in range(len(session.steps)):
            if k not in states:
                raise SpiceError(f"{cell.name} {session.name}: no start state for step {k}")
            if len(states[k]) != len(nodes) + 1:
                raise SpiceError(f"{cell.name} {session.name}: step {k} has {len(states[k])} state volts for "
                                 f"{len(nodes)} nodes and the output")
    lines = _head(cell, netlist, corner, f"* {cell.name} {session.name} at {corner}: table deck of ichor/char",
                  nodes)

    before = states_before(session)
    lines += [".control"]
    for p, (i, j) in enumerate(points(slews, loads)):
        tr, tp = ramp_time(slews[i]), step_time(slews[i], loads[j], vdd, vdd_typ)
        for k, (pin, v, _) in enumerate(session.steps):
            if k not in edges and (i, j) != CAP_POINT:
                continue
            edge = _edge_measures(cell, pin, *edges[k], f"{p}_{k}", vdd) if k in edges else None

            def measure(t0, t1, p=p, k=k, pin=pin, edge=edge):
                got = [f"meas tran v_{p}_{k} find v({out}) at={t1:.6g}",
                       f"meas tran c_{p}_{k} integ i(v_{pin.lower()}) from={t0:.6g} to={t1:.6g}"]
                return got + (edge(t0, t1) if edge else [])
            lines += transient(cell, zero_walk(*before[k]), pin, v, tr, tp, loads[j], vdd, f"{p}_{k}", measure,
                               None if states is None else states[k])[0]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_values(text, where):
    """Every measure of a table or search deck's log by (quantity, index, ...); an error line, a name
    printed twice or a value that is not a number fails."""
    for i, line in enumerate(text.splitlines(), 1):
        if spice.ERROR.search(line):
            raise SpiceError(f"{where}: line {i}: {line.strip()}")

    values = {}
    for line in text.splitlines():
        m = NAME.match(line)
        if not m:
            continue
        key = (m.group(1), *(int(n) for n in m.group(2)[1:].split("_")))
        if key in values:
            raise SpiceError(f"{where}: {m.group(1)}{m.group(2)} printed twice")
        try:
            values[key] = float(m.group(3))
        except ValueError:
            raise SpiceError(f"{where}: {line.strip()}: not a number")
    return values


def _getter(values, where, at):
    def get(q, *index):
        name = "_".join([q, *map(str, index)])
        if (q, *index) not in values:
            raise SpiceError(f"{where}: no {name} in the log ({at(index)})")
        v = values[(q, *index)]
        if v != v or v in (float("inf"), float("-inf")):
            raise SpiceError(f"{where}: {name} = {v} is not finite")
        return v
    return get


def _check_walk(get, walk, output, tag, vdd, where, at):
    """The output at the end of each of the walk's changes, within SETTLED of its rail."""
    for m, (pin, level, after) in enumerate(walk.steps):
        v = get("w", *tag, m)
        rail = vdd if after else 0.0
        if abs(v - rail) > SETTLED * vdd:
            raise SpiceError(f"{where}: after change {m} of walk {walk.text(output)} ({at(tag)}) the output is "
                             f"{v:.4g} V, not within {SETTLED:.0%} of {rail:g} V")


def read_table_log(text, cell, session, corner, slews, loads, where):
    """Delay, slew, supply energy and the load's charge of every measured step, and pin charge, from a table
    deck's log."""
    values = read_values(text, where)
    c = spice.corners()[corner]
    vdd, vdd_typ = c["vdd"], typical_vdd()
    edges = session.edges()
    grid = points(slews, loads)
    out = {"delay": {}, "slew": {}, "supply": {}, "load": {}, "charge": {}, "step": {}}
    get = _getter(values, where, lambda index: f"point {grid[index[0]]}, step {index[1]}")

    edge_steps = {k for k, _, _ in edges}
    for p, (i, j) in enumerate(grid):
        for k, (pin, level, after) in enumerate(session.steps):
            if k not in edge_steps and (i, j) != CAP_POINT:
                continue
            v = get("v", p, k)
            rail = vdd if after else 0.0
            if abs(v - rail) > SETTLED * vdd:
                raise SpiceError(f"{where}: after step {k} at point {grid[p]} the output is {v:.4g} V, "
                                 f"not within {SETTLED:.0%} of {rail:g} V")
            q = get("c", p, k)
            charge = -q if level else q
            if charge <= 0:
                raise SpiceError(f"{where}: {pin} moved to {level} at point {grid[p]} with charge {q:.4g} C "
                                 f"of the wrong sign")
            out["charge"][(pin, "rise" if level else "fall", k, i, j)] = charge
        for k, e_in, e_out in edges:
            u = get("u", p, k)
            rail = 0.0 if e_out == "rise" else vdd
            if abs(u - rail) > SETTLED * vdd:
                raise SpiceError(f"{where}: before step {k} at point {grid[p]} the output is {u:.4g} V, "
                                 f"not within {SETTLED:.0%} of {rail:g} V")
            delay, slew = get("d", p, k), get("s", p, k)
            if slew <= 0:
                raise SpiceError(f"{where}: slew {slew:.4g} s at point {grid[p]} step {k} is not positive")
            out["delay"][(k, i, j)] = delay
            out["slew"][(k, i, j)] = slew
            out["supply"][(k, i, j)] = -get("e", p, k) * vdd
            out["load"][(k, i, j)] = get("l", p, k)
        out["step"][(i, j)] = step_time(slews[i], loads[j], vdd, vdd_typ)
    return out


# --------------------------------------------------------------------------------------------------
#  Walk search deck
# --------------------------------------------------------------------------------------------------

def search_deck(cell, side, walks, netlist, corner, slew, load):
    """Every walk into one side state (levels, q, pin, level), then that step, at one slew and load. Each
    walk's state (the volts of every state node) is read where the step starts."""
    return runs_deck(cell, side, [(w, slew, load) for w in walks], netlist, corner, "search deck")


def runs_deck(cell, side, runs, netlist, corner, what):
    """Runs (walk, slew, load) into one side state, each a walk and then the step at its slew and load, with
    the measures of a search deck; `what` names the deck in its title."""
    levels, q, pin, v = side
    probes = state_probes(cell, internal_nodes(cell, netlist))
    c = spice.corners()[corner]
    vdd, vdd_typ = c["vdd"], typical_vdd()
    out = node(cell.output)
    e_in, e_out = ("rise" if v else "fall"), ("fall" if q else "rise")
    state = " ".join(f"{p}{lv}" for p, lv in levels) + f" {cell.output}{q}"
    lines = _head(cell, netlist, corner, f"* {cell.name} walks into {state}, then {pin}{v}, at {corner}: "
                                         f"{what} of ichor/char")
    lines.append(".control")
    for w, (walk, slew, load) in enumerate(runs):
        tr, tp = ramp_time(slew), step_time(slew, load, vdd, vdd_typ)
        end_q = walk.steps[-1][2] if walk.steps else walk.q0
        if dict(levels) != _moves(cell, walk, pin, v)[0][-2] or end_q != q:
            raise SpiceError(f"{cell.name}: walk {walk.text(cell.output)} does not end at {state}")
        edge = _edge_measures(cell, pin, e_in, e_out, str(w), vdd)

        def measure(t0, t1, w=w, edge=edge):
            return ([f"meas tran v_{w} find v({out}) at={t1:.6g}"] + edge(t0, t1) +
                    [f"meas tran x_{w}_{n} find {probe} at={t0:.6g}" for n, probe in enumerate(probes)])
        lines += transient(cell, walk, pin, v, tr, tp, load, vdd, str(w), measure)[0]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_search_log(text, cell, side, walks, corner, n_probes, where):
    """Delay, slew and start state of the step after each walk, in the walks' order (of a runs deck: the
    walk of each run)."""
    values = read_values(text, where)
    _, q, _, _ = side
    vdd = spice.corners()[corner]["vdd"]
    get = _getter(values, where, lambda index: f"walk {index[0]}")
    out = []
    for w, walk in enumerate(walks):
        _check_walk(get, walk, cell.output, (w,), vdd, where, lambda index: f"walk {index[0]}")
        for name, rail in (("u", q), ("v", 1 - q)):
            got = get(name, w)
            if abs(got - vdd * rail) > SETTLED * vdd:
                raise SpiceError(f"{where}: {'before' if name == 'u' else 'after'} the step of walk {w} "
                                 f"({walk.text(cell.output)}) the output is {got:.4g} V, not within "
                                 f"{SETTLED:.0%} of {vdd * rail:g} V")
        delay, slew = get("d", w), get("s", w)
        if slew <= 0:
            raise SpiceError(f"{where}: slew {slew:.4g} s after walk {w} is not positive")
        state = [get("x", w, n) for n in range(n_probes)]
        if (state[-1] > vdd / 2) != bool(q):
            raise SpiceError(f"{where}: walk {w} ({walk.text(cell.output)}) leaves the output at "
                             f"{state[-1]:.4g} V")
        out.append({"delay": delay, "slew": slew, "state": state})
    return out


# --------------------------------------------------------------------------------------------------
#  Leakage deck
# --------------------------------------------------------------------------------------------------

def leakage_deck(cell, netlist, corner, states, q_guess, nodes=None):
    """Power drawn from every source in each state at the operating point, the output guessed at q_guess
    first; with nodes, also the volts of every state node there."""
    c = spice.corners()[corner]
    vdd = c["vdd"]
    out = node(cell.output)
    lines = [f"* {cell.name} leakage at {corner}, output guessed {q_guess}: leakage deck of ichor/char",
             spice.header(corner), netlist.strip(), "",
             "vvdd vdd 0 {vdd}", _instance(cell, netlist)]
    first = states[0][0]
    for p in cell.inputs:
        lines.append(f"v_{p.lower()} {node(p)} 0 dc {vdd if first[p] else 0:g}")
    lines.append(f".nodeset v({out})={vdd if q_guess else 0:g}")
    lines.append(".control")
    for n, (levels, _) in enumerate(states):
        for p in cell.inputs:
            lines.append(f"alter v_{p.lower()} dc={vdd if levels[p] else 0:g}")
        # every source's power, the inputs' gate leakage with the supply's
        drawn = " + ".join([f"v(vdd) * i(vvdd)"] + [f"v({node(p)}) * i(v_{p.lower()})" for p in cell.inputs])
        lines += ["op", f"let l_{n} = -({drawn})", f"let q_{n} = v({out})",
                  f"echo l_{n} = $&l_{n}", f"echo q_{n} = $&q_{n}"]
        for m, probe in enumerate(state_probes(cell, nodes) if nodes is not None else []):
            lines += [f"let x_{n}_{m} = {probe}", f"echo x_{n}_{m} = $&x_{n}_{m}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_leakage_log(text, cell, corner, states, where):
    """Leakage power in W of each state, the output checked against the state's level."""
    figures = spice.read_log(text, where)
    vdd = spice.corners()[corner]["vdd"]
    out = []
    for n, (levels, q) in enumerate(states):
        for name in (f"l_{n}", f"q_{n}"):
            if name not in figures:
                raise SpiceError(f"{where}: no {name} in the log")
        v = figures[f"q_{n}"]
        if abs(v - (vdd if q else 0.0)) > SETTLED * vdd:
            raise SpiceError(f"{where}: state {n} {levels} should hold the output at {q}, found {v:.4g} V")
        power = figures[f"l_{n}"]
        if power < 0:
            raise SpiceError(f"{where}: state {n} {levels} draws {power:.4g} W from its sources, less than zero")
        out.append(power)
    return out


def read_leakage_states(text, states, n_probes, where):
    """Volts of every state node at the operating point of each state."""
    figures = spice.read_log(text, where)
    out = []
    for n in range(len(states)):
        names = [f"x_{n}_{m}" for m in range(n_probes)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SpiceError(f"{where}: no {missing[0]} in the log")
        out.append([figures[name] for name in names])
    return out
