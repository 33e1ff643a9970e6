# ==================================================================================================
#  run.py
#  Characterisation runs, cache and Liberty assembly
# ==================================================================================================
import argparse
import hashlib
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from ichor import spice
from ichor.spice import SpiceError
from . import deck, liberty, walks
from .cells import CELLS

ROOT      = spice.ROOT
EXTRACTED = os.path.join(ROOT, "build", "extracted")
GDS       = os.path.join(ROOT, "build", "gds")
WORK      = os.path.join(ROOT, "build", "char")
OUT       = os.path.join(ROOT, "build", "lib")
KIT_LIB   = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
TEMPLATE  = "TIMING_DELAY_7x7ds1"
SEARCH    = deck.CAP_POINT          # slew and load index of the walk searches
MODELS    = ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
             "libs.tech/ngspice/models/sg13g2_moslv_parm.lib")

# the library's index grid (design review P5-2, R5-5), in ns and pF: the kit's slews up to 1.263 ns with 50 and
# 460 ps added, and its loads up to 108 fF with 5 and 12 fF added, where the grid benchmark found boxes over 3%;
# KIT_POINTS are the kit's points that doc/delay.md reads, on both grids, and CAP_POINT is 96.6 ps and 23.4 fF
SLEWS_NS   = (0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.46, 0.6408, 1.263)
LOADS_PF   = (0.001, 0.005, 0.012, 0.0234, 0.039, 0.0648, 0.108)
KIT_POINTS = ((0.0966,), (0.001, 0.0234, 0.0648))
CAP_AT     = (0.0966, 0.0234)


class CharError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------------
#  Inputs
# --------------------------------------------------------------------------------------------------

def kit_grid(corner):
    """Input slews (s) and loads (F) of the kit Liberty's 7 x 7 delay template at this corner."""
    path = os.path.join(spice.kit_root(), KIT_LIB.format(corner=corner))
    if not os.path.isfile(path):
        raise CharError(f"{path}: no kit Liberty for corner {corner}")
    text = open(path).read()
    m = re.search(r"lu_table_template\s*\(\s*%s\s*\)\s*\{(.*?)\}" % TEMPLATE, text, re.S)
    if not m:
        raise CharError(f"{path}: no lu_table_template ({TEMPLATE})")
    body = m.group(1)
    index = {}
    for n in ("1", "2"):
        mi = re.search(r'index_%s\s*\(\s*"([^"]*)"\s*\)' % n, body)
        if not mi:
            raise CharError(f"{path}: {TEMPLATE} has no index_{n}")
        try:
            index[n] = [float(v) for v in mi.group(1).split(",")]
        except ValueError:
            raise CharError(f"{path}: {TEMPLATE} index_{n} is not a list of numbers: {mi.group(1)!r}")
        if any(v <= 0 for v in index[n]) or any(b <= a for a, b in zip(index[n], index[n][1:])):
            raise CharError(f"{path}: {TEMPLATE} index_{n} is not positive and increasing")
    if len(index["1"]) != 7 or len(index["2"]) != 7:
        raise CharError(f"{path}: {TEMPLATE} is not 7 x 7")
    return [v * 1e-9 for v in index["1"]], [v * 1e-12 for v in index["2"]]


def grid(corner, slews_ns=SLEWS_NS, loads_pf=LOADS_PF):
    """Input slews (s) and loads (F) of the library's tables at this corner, checked to hold the kit's
    comparison points and the pin capacitance point."""
    kit = kit_grid(corner)
    slews, loads = [v * 1e-9 for v in slews_ns], [v * 1e-12 for v in loads_pf]
    for name, axis in (("slew", slews), ("load", loads)):
        if len(axis) < 3 or any(v <= 0 for v in axis) or any(b <= a for a, b in zip(axis, axis[1:])):
            raise CharError(f"the {name} index {axis} is not three or more positive rising values")
    for mine, theirs, points, scale, name in ((slews, kit[0], KIT_POINTS[0], 1e-9, "slew"),
                                              (loads, kit[1], KIT_POINTS[1], 1e-12, "load")):
        for v in points:
            for axis, whose in ((mine, "the library's"), (theirs, "the kit's")):
                if not any(abs(a - v * scale) <= 1e-9 * v * scale for a in axis):
                    raise CharError(f"{name} {v:g} that doc/delay.md reads is not on {whose} grid at {corner}")
    ci, cj = deck.CAP_POINT
    if ci >= len(slews) or cj >= len(loads) or (abs(slews[ci] - CAP_AT[0] * 1e-9) > 1e-9 * slews[ci] or
                                               abs(loads[cj] - CAP_AT[1] * 1e-12) > 1e-9 * loads[cj]):
        raise CharError(f"CAP_POINT {deck.CAP_POINT} is not {CAP_AT[0]} ns and {CAP_AT[1]} pF on the grid")
    return slews, loads


def model_hash():
    h = hashlib.sha256()
    kit = spice.kit_root()
    files = [os.path.join(kit, f) for f in MODELS]
    files += [os.path.join(kit, "libs.tech", "ngspice", "osdi", f) for f in spice.OSDI]
    for f in files:
        if not os.path.isfile(f):
            raise CharError(f"{f}: missing")
        h.update(f.encode() + b"\0" + open(f, "rb").read())
    return h.hexdigest()


def netlist(cell, extracted=None):
    path = os.path.join(extracted or EXTRACTED, f"{cell}.spice")
    if not os.path.isfile(path):
        raise CharError(f"{path}: missing; make lib runs signoff extract first")
    return open(path).read()


def area(cell):
    path = os.path.join(GDS, f"{cell}.json")
    if not os.path.isfile(path):
        raise CharError(f"{path}: missing; make gds writes it")
    return json.load(open(path))["area_um2"]


def sha256(text):
    return hashlib.sha256(text.encode()).hexdigest()


# --------------------------------------------------------------------------------------------------
#  Jobs
# --------------------------------------------------------------------------------------------------

class Job:
    def __init__(self, cell, corner, kind, name, text, models, work=None):
        self.cell, self.corner, self.kind, self.name, self.text = cell, corner, kind, name, text
        self.key = sha256(models + "\0" + text)
        self.folder = os.path.join(work or WORK, "run", cell, corner, name)
        self.cached = os.path.join(work or WORK, "cache", self.key + ".log")
        self.seconds = 0.0
        self.transients = sum(1 for line in text.splitlines() if line.startswith("tran "))


def leakage_groups(cell):
    groups = {0: [], 1: []}
    for levels, q in cell.leakage:
        groups[q].append((levels, q))
    return {q: s for q, s in groups.items() if s}


def side_name(side):
    """Job name of a walk search: the step, then the side state it starts from."""
    levels, q, pin, v = side
    return f"walks_{pin.lower()}{v}_" + "".join(f"{p.lower()}{lv}" for p, lv in levels) + f"_q{q}"


def first_jobs(cell, corner, slews, loads, models, extracted=None, work=None):
    """Walk searches at SEARCH of every measured side state, and the leakage decks, which also give the
    operating point of every state."""
    text = netlist(cell.name, extracted)
    nodes = deck.internal_nodes(cell, text)
    i, j = SEARCH
    jobs = []
    for side in walks.side_states(cell):
        levels, q, _, _ = side
        found = walks.walks_into(cell, dict(levels), q)
        jobs.append(Job(cell.name, corner, "search", side_name(side),
                        deck.search_deck(cell, side, found, text, corner, slews[i], loads[j]), models, work))
        jobs[-1].side, jobs[-1].walks, jobs[-1].probes = side, found, len(nodes) + 1
    for q, states in leakage_groups(cell).items():
        jobs.append(Job(cell.name, corner, "leakage", f"leak_q{q}",
                        deck.leakage_deck(cell, text, corner, states, q, nodes), models, work))
        jobs[-1].states, jobs[-1].probes = states, len(nodes) + 1
    return jobs


def state_key(levels, q):
    return tuple(sorted(levels.items())), q


def table_jobs(cell, corner, slews, loads, models, starts, extracted=None, work=None):
    """One table deck a session, each step held at its start state: starts[(levels, q, pin, level)] after
    the slowest walk for a step that moves the output, starts[(levels, q)] at the operating point for one
    that does not."""
    text = netlist(cell.name, extracted)
    jobs = []
    for s in cell.sessions:
        edges = {k for k, _, _ in s.edges()}
        states = {}
        for k, ((level, q), (pin, v, _)) in enumerate(zip(deck.states_before(s), s.steps)):
            key = (tuple((p, level[p]) for p in cell.inputs), q, pin, v) if k in edges else state_key(level, q)
            if key not in starts:
                raise CharError(f"{cell.name} {s.name} at {corner}: no start state for step {k}")
            states[k] = starts[key]
        jobs.append(Job(cell.name, corner, "table", s.name,
                        deck.table_deck(cell, s, text, corner, slews, loads, states), models, work))
    return jobs


def pick(job, log, corner):
    """The search's walks with their delays, the slowest (to 0.1 ps, the first of equals) and the fastest."""
    where = f"{job.cell} {job.name} at {corner}"
    found = deck.read_search_log(log, CELLS[job.cell], job.side, job.walks, corner, job.probes, where)
    delays = [round(f["delay"], 13) for f in found]
    slow = walks.slowest(delays)
    fast = min(range(len(delays)), key=lambda n: (delays[n], n))
    return {"walks": [w.text(CELLS[job.cell].output) for w in job.walks], "delays": [f["delay"] for f in found],
            "slowest": slow, "fastest": fast, "spread": walks.spread([f["delay"] for f in found]),
            "state": found[slow]["state"]}


def run_job(job):
    """The job's log, from the cache when its deck and models are unchanged."""
    if os.path.isfile(job.cached):
        return open(job.cached).read(), True
    start = time.monotonic()
    r = spice.run(job.text, job.folder)
    job.seconds = time.monotonic() - start
    os.makedirs(os.path.dirname(job.cached), exist_ok=True)
    tmp = job.cached + ".tmp"
    with open(tmp, "w") as f:
        f.write(r.log)
    os.replace(tmp, job.cached)
    return r.log, False


def run_all(jobs, workers, run=run_job):
    """Logs of every job in job order; the first failure is raised once every run has ended."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, j) for j in jobs]
    logs, first = [], None
    for j, fu in zip(jobs, futures):
        try:
            logs.append(fu.result())
        except (SpiceError, OSError) as e:
            first = first or CharError(f"{j.cell} {j.name} at {j.corner}: {e}")
            logs.append(None)
    if first:
        raise first
    return logs


# --------------------------------------------------------------------------------------------------
#  Assembly
# --------------------------------------------------------------------------------------------------

def slowest(candidates, n_slews, n_loads):
    """Per grid point, the delay and slew of the candidate with the greatest delay, and the greatest energy of
    any candidate: the slowest one's energy would step where two candidates' delays cross."""
    if not candidates:
        raise CharError("an arc edge with no measured step")
    out = {"delay": [], "slew": [], "energy": [], "from": []}
    for i in range(n_slews):
        rows = {k: [] for k in out}
        for j in range(n_loads):
            best = max(candidates, key=lambda c: c["delay"][i][j])
            for k in ("delay", "slew"):
                rows[k].append(best[k][i][j])
            rows["energy"].append(max(c["energy"][i][j] for c in candidates))
            rows["from"].append(best["name"])
        for k in out:
            out[k].append(rows[k])
    return out


def sense(edges):
    """Timing sense from (input edge, output edge) pairs."""
    same = {a == b for a, b in edges}
    if not same:
        raise CharError("no edge pair to take a timing sense from")
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def leakage_of(cell, corner, logs):
    """(levels, q, watts) of every leakage state in the cell's order."""
    found = {}
    for q, states in leakage_groups(cell).items():
        where = f"{cell.name} leak_q{q} at {corner}"
        powers = deck.read_leakage_log(logs[f"leak_q{q}"], cell, corner, states, where)
        for (levels, _), p in zip(states, powers):
            found[(tuple(sorted(levels.items())), q)] = p
    return [(levels, q, found[(tuple(sorted(levels.items())), q)]) for levels, q in cell.leakage]


def fastest(found):
    """(delay, walk) of the fastest walk over the searches of an arc edge's side states, the first of equals."""
    if not found:
        raise CharError("an arc edge with no walk search")
    return min(((f["delays"][f["fastest"]], n, f["walks"][f["fastest"]]) for n, f in enumerate(found)))[::2]


def side_of(cell, session, k):
    """Side state and step of a session's step k, as the walk searches key it."""
    s = next(x for x in cell.sessions if x.name == session)
    level, q = deck.states_before(s)[k]
    pin, v, _ = s.steps[k]
    return tuple((p, level[p]) for p in cell.inputs), q, pin, v


def assemble(cell, corner, logs, slews, loads, picks=None):
    """Arcs, pin capacitance and leakage of one cell at one corner from its jobs' logs. With the walk
    searches (picks), an arc edge whose delay spreads over its walks by more than walks.SPREAD also gets its
    fastest delay at the search point, for early paths."""
    vdd = spice.corners()[corner]["vdd"]
    leak = leakage_of(cell, corner, logs)
    leak_at = {(tuple(sorted(levels.items())), q): p for levels, q, p in leak}

    measured = {}
    charges = {p: {"rise": [], "fall": []} for p in cell.inputs}
    ci, cj = deck.CAP_POINT
    for s in cell.sessions:
        where = f"{cell.name} {s.name} at {corner}"
        res = deck.read_table_log(logs[s.name], cell, s, corner, slews, loads, where)
        for (pin, edge, k, i, j), q in res["charge"].items():
            if (i, j) == (ci, cj):
                charges[pin][edge].append(q)

        # internal energy: supply energy less the end state's leakage and the charge the supply put on the load
        level = dict(s.start)
        for k, (pin, v, after) in enumerate(s.steps):
            level[pin] = v
            measured.setdefault(s.name, {})[k] = {"end": (tuple(sorted(level.items())), after)}
        for k, e_in, e_out in s.edges():
            end = measured[s.name][k]["end"]
            if end not in leak_at:
                raise CharError(f"{where}: the state after step {k} is not among the leakage states")
            tab = {"delay": [], "slew": [], "energy": [], "name": f"{s.name}#{k}"}
            for i in range(len(slews)):
                d, sl, en = [], [], []
                for j in range(len(loads)):
                    d.append(res["delay"][(k, i, j)])
                    sl.append(res["slew"][(k, i, j)])
                    load = vdd * res["load"][(k, i, j)] if e_out == "rise" else 0.0
                    en.append(res["supply"][(k, i, j)] - leak_at[end] * res["step"][(i, j)] - load)
                tab["delay"].append(d)
                tab["slew"].append(sl)
                tab["energy"].append(en)
            measured[s.name][k]["table"] = tab

    arcs = []
    for (pin, when), edges in cell.arcs().items():
        arc = {"pin": pin, "when": when, "tables": {}, "sense": None, "early": {}}
        pairs = []
        for edge_out, steps in edges.items():
            if not steps:
                continue
            arc["tables"][edge_out] = slowest([measured[n][k]["table"] for n, k, _ in steps],
                                              len(slews), len(loads))
            pairs += [(e_in, edge_out) for _, _, e_in in steps]
            if picks is not None:
                found = [picks[side_of(cell, n, k)] for n, k, _ in steps]
                if max(f["spread"] for f in found) > walks.SPREAD:
                    arc["early"][edge_out] = fastest(found)
        if not arc["tables"]:
            raise CharError(f"{cell.name}: arc {pin} {when or '(no when)'} has no measured step")
        arc["sense"] = sense(pairs)
        arcs.append(arc)

    capacitance = {}
    for p in cell.inputs:
        for edge in ("rise", "fall"):
            if not charges[p][edge]:
                raise CharError(f"{cell.name} at {corner}: no step moves {p} ({edge}) to measure its capacitance")
        capacitance[p] = {e: max(charges[p][e]) / vdd for e in ("rise", "fall")}

    return {"arcs": arcs, "capacitance": capacitance, "leakage": leak}


# --------------------------------------------------------------------------------------------------
#  Command
# --------------------------------------------------------------------------------------------------

def workers():
    return len(os.sched_getaffinity(0))


def _run_phase(jobs, only, corners, what):
    """Logs of the jobs as {index: (text, cached)}, the wall time, longest first: the lowest supply first."""
    missing = [j for j in jobs if only and j.cell not in only and not os.path.isfile(j.cached)]
    if missing:
        raise CharError(f"{missing[0].cell} at {missing[0].corner} has no cached {what} ({missing[0].name}); "
                        f"run make lib for the whole library first")
    order = sorted(range(len(jobs)), key=lambda n: (jobs[n].kind == "leakage", corners[jobs[n].corner]["vdd"], n))
    start = time.monotonic()
    logs = dict(zip(order, run_all([jobs[n] for n in order], workers())))
    return logs, time.monotonic() - start


def starts_of(cell, corner, first, logs):
    """Start state of every step (after its slowest walk, or at the operating point) and the searches."""
    starts, picks = {}, {}
    for n, job in enumerate(first):
        if job.cell != cell.name or job.corner != corner:
            continue
        if job.kind == "search":
            picks[job.side] = pick(job, logs[n][0], corner)
            starts[job.side] = picks[job.side]["state"]
        else:
            where = f"{cell.name} {job.name} at {corner}"
            found = deck.read_leakage_states(logs[n][0], job.states, job.probes, where)
            for (levels, q), state in zip(job.states, found):
                starts[state_key(levels, q)] = state
    return starts, picks


def characterise(names, only, out, log=print, extracted=None, work=None):
    corners = spice.corners()
    models = model_hash()
    grids = {c: grid(c) for c in corners}
    unknown = [n for n in names + only if n not in CELLS]
    if unknown:
        raise CharError(f"no characterisation of {', '.join(unknown)} (there are: {', '.join(CELLS)})")
    logic = [n for n in names if CELLS[n].logic]

    # walk searches and leakage, then the tables from the states they leave; with --cell, cells outside it
    # must be in the cache
    first = [j for name in logic for corner in corners
             for j in first_jobs(CELLS[name], corner, *grids[corner], models, extracted, work)]
    first_logs, wall = _run_phase(first, only, corners, "walk search or leakage run")
    found = {(name, corner): starts_of(CELLS[name], corner, first, first_logs)
             for name in logic for corner in corners}
    tables = [j for name in logic for corner in corners
              for j in table_jobs(CELLS[name], corner, *grids[corner], models, found[(name, corner)][0],
                                  extracted, work)]
    table_logs, more = _run_phase(tables, only, corners, "table run")

    # report
    ran = ([(j, first_logs[n][1]) for n, j in enumerate(first)] +
           [(j, table_logs[n][1]) for n, j in enumerate(tables)])
    fresh = [j for j, cached in ran if not cached]
    transients = sum(j.transients for j in fresh)
    seconds = sum(j.seconds for j in fresh)
    searches = sum(1 for j in first if j.kind == "search")
    searched = [j for j in fresh if j.kind == "search"]
    log(f"ichor.char: {len(ran)} sessions ({searches} walk searches, {len(tables)} tables, "
        f"{len(first) - searches} leakage), {len(fresh)} run and {len(ran) - len(fresh)} from the cache; "
        f"{transients} transients ({sum(j.transients for j in searched)} in walk searches); "
        f"{seconds / 60:.2f} core-minutes ({sum(j.seconds for j in searched) / 60:.2f} in walk searches) on "
        f"{workers()} workers; {wall + more:.1f} s wall")
    write_walks(found, work)

    # Liberty of each corner
    os.makedirs(out, exist_ok=True)
    written = []
    for corner, c in corners.items():
        slews, loads = grids[corner]
        groups = []
        for name in names:
            cell = CELLS[name]
            data = {"area": area(name), "netlist_sha256": sha256(netlist(name, extracted))}
            if cell.logic:
                mine = lambda j: j.cell == name and j.corner == corner
                by_name = {j.name: first_logs[n][0] for n, j in enumerate(first) if mine(j)}
                by_name.update({j.name: table_logs[n][0] for n, j in enumerate(tables) if mine(j)})
                data.update(assemble(cell, corner, by_name, slews, loads, found[(name, corner)][1]))
            groups.append(liberty.cell_group(cell, data, slews, loads))
        lib = liberty.library(corner, c["vdd"], c["temp"], slews, loads, groups)
        path = os.path.join(out, f"{liberty.library_name(corner)}.lib")
        with open(path, "w") as f:
            f.write(liberty.text(lib, corner, "python -m ichor.char"))
        written.append(path)
    return written


def write_walks(found, work=None):
    """Every search's walks and delays, for the report of doc/characterisation.md."""
    rows = []
    for (name, corner), (_, picks) in found.items():
        for side, p in picks.items():
            levels, q, pin, v = side
            rows.append({"cell": name, "corner": corner, "side": [list(levels), q], "pin": pin, "level": v,
                         **{k: p[k] for k in ("walks", "delays", "slowest", "fastest", "spread")}})
    path = os.path.join(work or WORK, "walks.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        json.dump(rows, f, indent=1)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ichor.char",
                                 description="Characterise the library's extracted netlists and write its Liberty.")
    ap.add_argument("--cell", action="append", default=[],
                    help="characterise only this cell; the others come from the cache (repeatable)")
    ap.add_argument("--out", default=OUT, help="folder of the Liberty files (default build/lib)")
    ap.add_argument("--extracted", default=EXTRACTED, help="folder of the netlists (default build/extracted)")
    ap.add_argument("--work", default=WORK, help="folder of the runs and their cache (default build/char)")
    args = ap.parse_args(argv)
    try:
        paths = characterise(list(CELLS), args.cell, args.out, extracted=args.extracted, work=args.work)
    except (CharError, SpiceError, walks.WalkError) as e:
        print(f"ichor.char: {e}", file=sys.stderr)
        return 1
    for p in paths:
        print(f"wrote {os.path.relpath(p, ROOT)}")
    return 0
