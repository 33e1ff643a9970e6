# ==================================================================================================
#  deck.py
#  Table and leakage decks, and their log readers
# ==================================================================================================
import re

from ichor import spice
from ichor.spice import SpiceError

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

# pin capacitance point: second slew and second load of the grid
CAP_POINT = (1, 1)

# names printed by the table decks: quantity, point, step
NAME = re.compile(r"^\s*([dsevcu])_(\d+)_(\d+)\s*=\s*(\S+)")


def node(pin):
    return "p_" + pin.lower()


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


# --------------------------------------------------------------------------------------------------
#  Table deck
# --------------------------------------------------------------------------------------------------

def points(slews, loads):
    return [(i, j) for i in range(len(slews)) for j in range(len(loads))]


def table_deck(cell, session, netlist, corner, slews, loads):
    """One session over the whole slew and load grid. Every step is a transient of its own from the operating
    point of the state before it, the output guessed at its level there; a step that leaves the output where
    it was is simulated at CAP_POINT only, for its pin's charge."""
    c = spice.corners()[corner]
    vdd, vdd_typ = c["vdd"], typical_vdd()
    out = node(cell.output)
    names = [p.lower() for p in cell.inputs]

    lines = [f"* {cell.name} {session.name} at {corner}: table deck of ichor/char",
             spice.header(corner), netlist.strip(), "",
             f".param tr={ramp_time(slews[0]):.6g} tp=1n cl={loads[0]:.6g} qs=0",
             ".param " + " ".join(f"{n}0=0 {n}1=0" for n in names),
             "vvdd vdd 0 {vdd}",
             _instance(cell, netlist),
             f"cl {out} 0 {{cl}}"]
    for n in names:
        lines.append(f"v_{n} p_{n} 0 pwl(0 {{{n}0}} {LEAD:g} {{{n}0}} {{{LEAD:g}+tr}} {{{n}1}})")
    lines.append(f".nodeset v({out})={{qs}}")

    edges = {k: (e_in, e_out) for k, e_in, e_out in session.edges()}
    before = states_before(session)
    lines += [".control"]
    for p, (i, j) in enumerate(points(slews, loads)):
        tr, tp = ramp_time(slews[i]), step_time(slews[i], loads[j], vdd, vdd_typ)
        t0, t1 = LEAD, LEAD + tp
        for k, (pin, v, _) in enumerate(session.steps):
            if k not in edges and (i, j) != CAP_POINT:
                continue
            level, q = before[k]
            moved = dict(level, **{pin: v})
            lines += [f"alterparam tr={tr:.6g}", f"alterparam tp={tp:.6g}", f"alterparam cl={loads[j]:.6g}",
                      f"alterparam qs={vdd * q:g}"]
            for name, n in zip(cell.inputs, names):
                lines += [f"alterparam {n}0={vdd * level[name]:g}", f"alterparam {n}1={vdd * moved[name]:g}"]
            lines += ["reset", f"tran {max_step(loads[j]):.4g} {t1 + TAIL:.6g} 0 {max_step(loads[j]):.4g}",
                      f"meas tran v_{p}_{k} find v({out}) at={t1:.6g}",
                      f"meas tran c_{p}_{k} integ i(v_{pin.lower()}) from={t0:.6g} to={t1:.6g}"]
            if k in edges:
                e_in, e_out = edges[k]
                lo, hi = (SLEW_LO, SLEW_HI) if e_out == "rise" else (SLEW_HI, SLEW_LO)
                lines += [
                    f"meas tran d_{p}_{k} trig v({node(pin)}) val={DELAY_AT * vdd:.6g} {e_in}=1 td={t0:.6g}"
                    f" targ v({out}) val={DELAY_AT * vdd:.6g} {e_out}=1 td={t0:.6g}",
                    f"meas tran s_{p}_{k} trig v({out}) val={lo * vdd:.6g} {e_out}=1 td={t0:.6g}"
                    f" targ v({out}) val={hi * vdd:.6g} {e_out}=1 td={t0:.6g}",
                    f"meas tran e_{p}_{k} integ i(vvdd) from={t0:.6g} to={t1:.6g}",
                    f"meas tran u_{p}_{k} find v({out}) at={t0:.6g}",
                ]
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_table_log(text, cell, session, corner, slews, loads, where):
    """Delay, slew, supply energy and output swing of every measured step, and pin charge, from a table
    deck's log."""
    for i, line in enumerate(text.splitlines(), 1):
        if spice.ERROR.search(line):
            raise SpiceError(f"{where}: line {i}: {line.strip()}")

    values = {}
    for line in text.splitlines():
        m = NAME.match(line)
        if not m:
            continue
        key = (m.group(1), int(m.group(2)), int(m.group(3)))
        if key in values:
            raise SpiceError(f"{where}: {m.group(1)}_{m.group(2)}_{m.group(3)} printed twice")
        try:
            values[key] = float(m.group(4))
        except ValueError:
            raise SpiceError(f"{where}: {line.strip()}: not a number")

    c = spice.corners()[corner]
    vdd, vdd_typ = c["vdd"], typical_vdd()
    edges = session.edges()
    grid = points(slews, loads)
    out = {"delay": {}, "slew": {}, "supply": {}, "swing": {}, "charge": {}, "step": {}}

    def get(q, p, k):
        if (q, p, k) not in values:
            raise SpiceError(f"{where}: no {q}_{p}_{k} in the log (point {grid[p]}, step {k})")
        v = values[(q, p, k)]
        if v != v or v in (float("inf"), float("-inf")):
            raise SpiceError(f"{where}: {q}_{p}_{k} = {v} is not finite")
        return v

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
            out["swing"][(k, i, j)] = get("v", p, k) - u
        out["step"][(i, j)] = step_time(slews[i], loads[j], vdd, vdd_typ)
    return out


# --------------------------------------------------------------------------------------------------
#  Leakage deck
# --------------------------------------------------------------------------------------------------

def leakage_deck(cell, netlist, corner, states, q_guess):
    """Power drawn from every source in each state at the operating point, the output guessed at q_guess
    first."""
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
