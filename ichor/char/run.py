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
from . import deck, liberty
from .cells import CELLS

ROOT      = spice.ROOT
EXTRACTED = os.path.join(ROOT, "build", "extracted")
GDS       = os.path.join(ROOT, "build", "gds")
WORK      = os.path.join(ROOT, "build", "char")
OUT       = os.path.join(ROOT, "build", "lib")
KIT_LIB   = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
TEMPLATE  = "TIMING_DELAY_7x7ds1"
MODELS    = ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
             "libs.tech/ngspice/models/sg13g2_moslv_parm.lib")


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
        self.transients = 0


def leakage_groups(cell):
    groups = {0: [], 1: []}
    for levels, q in cell.leakage:
        groups[q].append((levels, q))
    return {q: s for q, s in groups.items() if s}


def jobs_of(cell, corner, slews, loads, models, extracted=None, work=None):
    text = netlist(cell.name, extracted)
    jobs = []
    for s in cell.sessions:
        jobs.append(Job(cell.name, corner, "table", s.name,
                        deck.table_deck(cell, s, text, corner, slews, loads), models, work))
        jobs[-1].transients = sum(1 for line in jobs[-1].text.splitlines() if line.startswith("tran "))
    for q, states in leakage_groups(cell).items():
        jobs.append(Job(cell.name, corner, "leakage", f"leak_q{q}",
                        deck.leakage_deck(cell, text, corner, states, q), models, work))
    return jobs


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
    """Per grid point, the candidate with the greatest delay: its delay, slew and energy tables."""
    if not candidates:
        raise CharError("an arc edge with no measured step")
    out = {"delay": [], "slew": [], "energy": [], "from": []}
    for i in range(n_slews):
        rows = {k: [] for k in out}
        for j in range(n_loads):
            best = max(candidates, key=lambda c: c["delay"][i][j])
            for k in ("delay", "slew", "energy"):
                rows[k].append(best[k][i][j])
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


def assemble(cell, corner, logs, slews, loads):
    """Arcs, pin capacitance and leakage of one cell at one corner from its jobs' logs."""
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
                    load = loads[j] * vdd * res["swing"][(k, i, j)] if e_out == "rise" else 0.0
                    en.append(res["supply"][(k, i, j)] - leak_at[end] * res["step"][(i, j)] - load)
                tab["delay"].append(d)
                tab["slew"].append(sl)
                tab["energy"].append(en)
            measured[s.name][k]["table"] = tab

    arcs = []
    for (pin, when), edges in cell.arcs().items():
        arc = {"pin": pin, "when": when, "tables": {}, "sense": None}
        pairs = []
        for edge_out, steps in edges.items():
            if not steps:
                continue
            arc["tables"][edge_out] = slowest([measured[n][k]["table"] for n, k, _ in steps],
                                              len(slews), len(loads))
            pairs += [(e_in, edge_out) for _, _, e_in in steps]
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


def characterise(names, only, out, log=print, extracted=None, work=None):
    corners = spice.corners()
    models = model_hash()
    grids = {c: kit_grid(c) for c in corners}
    unknown = [n for n in names + only if n not in CELLS]
    if unknown:
        raise CharError(f"no characterisation of {', '.join(unknown)} (there are: {', '.join(CELLS)})")

    # every job of the library; with --cell, cells outside it must be in the cache
    jobs = []
    for name in names:
        for corner in corners:
            jobs += jobs_of(CELLS[name], corner, *grids[corner], models, extracted, work)
    missing = [j for j in jobs if only and j.cell not in only and not os.path.isfile(j.cached)]
    if missing:
        raise CharError(f"{missing[0].cell} at {missing[0].corner} has no cached run ({missing[0].name}); "
                        f"run make lib for the whole library first")

    # longest first: tables before leakage, the lowest supply first
    order = sorted(range(len(jobs)), key=lambda n: (jobs[n].kind != "table", corners[jobs[n].corner]["vdd"], n))
    start = time.monotonic()
    logs_in_order = run_all([jobs[n] for n in order], workers())
    logs = {}
    for n, (text, cached) in zip(order, logs_in_order):
        logs[n] = (text, cached)
    wall = time.monotonic() - start

    # report
    ran = [(j, logs[n][1]) for n, j in enumerate(jobs)]
    fresh = [j for j, cached in ran if not cached]
    transients = sum(j.transients for j in fresh)
    seconds = sum(j.seconds for j in fresh)
    log(f"ichor.char: {len(jobs)} sessions, {len(fresh)} run and {len(jobs) - len(fresh)} from the cache; "
        f"{transients} transients; {seconds / 60:.2f} core-minutes on {workers()} workers; {wall:.1f} s wall")

    # Liberty of each corner
    os.makedirs(out, exist_ok=True)
    written = []
    for corner, c in corners.items():
        slews, loads = grids[corner]
        groups = []
        for name in names:
            cell = CELLS[name]
            by_name = {j.name: logs[n][0] for n, j in enumerate(jobs) if j.cell == name and j.corner == corner}
            data = {"area": area(name), "netlist_sha256": sha256(netlist(name, extracted))}
            if cell.logic:
                data.update(assemble(cell, corner, by_name, slews, loads))
            groups.append(liberty.cell_group(cell, data, slews, loads))
        lib = liberty.library(corner, c["vdd"], c["temp"], slews, loads, groups)
        path = os.path.join(out, f"{liberty.library_name(corner)}.lib")
        with open(path, "w") as f:
            f.write(liberty.text(lib, corner, "python -m ichor.char"))
        written.append(path)
    return written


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
    except (CharError, SpiceError) as e:
        print(f"ichor.char: {e}", file=sys.stderr)
        return 1
    for p in paths:
        print(f"wrote {os.path.relpath(p, ROOT)}")
    return 0
