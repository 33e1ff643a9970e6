"""Hold bench (ICHOR architecture, section 8.2; design review D9): does a state-holding cell keep each stored value
after the input sequence with the most charge sharing, and after a charge injected at its state node?

    python -m benches.hold CELL                  as signoff's [[bench]] command: reads SIGNOFF_NETLIST,
                                                 SIGNOFF_HEADER, SIGNOFF_VDD and SIGNOFF_DIR
    python -m benches.hold CELL --netlist F --corner NAME [--out DIR]
                                                 the same bench on any extracted netlist at a corner of the
                                                 specification (the kit's sg13g2_dlhq_1 in docs/hold.md)

The cell's Verilog model (Icarus, ichor.model) gives its reachable states and hold states. Each run is one deck
with one copy of the cell, in a folder of its own, run in parallel through ichor.spice; every run's last
input change falls at the same time. Steps:
1. Survey: every walk of three single-input changes that ends in a hold state, each reached from power-up by
   the model's shortest path. For each stored value, the walk whose last change moves the state node furthest
   from its settled level is the sequence with the most charge sharing (figure share_mv_V, in mV).
   held_share_V is 1 when every such walk leaves the state node and the output back within 10% of their
   rails at the end.
2. Injection on that worst walk: a double-exponential current (rise 5 ps, fall 50 ps, the model of the
   radiation-hardened mutex paper, Section 2.1) into the state node at the end of the last input ramp, out of
   it to VSS where the node is high and into it from VDD where it is low. held_inject_V: after QREF fC, the
   node and the output are back within 10% of their rails at the end. qcrit_V_fC: the least charge that
   leaves the output on the other side of VDD/2 at the end, by three rounds of 16 charges each, each round
   within the bracket the last found (from 0 to QMAX fC first): a resolution of QMAX / 15^3.
A failed run, a missing figure, a state node that does not settle at a rail before the last change, no flip
at QMAX, or flips that do not rise with the charge fail the bench (exit 1); nothing is printed as a zero in
their place. Figures are printed as "name = number", V being the stored value 0 or 1.
"""
import argparse
import os
import re
import sys

from ichor import spice
from ichor.model import Model, ModelError, walks
from benches.stim import pwl, subckt_ports

ROOT = spice.ROOT
KIT_VERILOG = os.path.join("{pdk}", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")

# The cells the bench holds: state node (a net of the schematic, so of the extracted netlist) and Verilog model.
CELLS = {
    "c2r_x1": {"state": "n", "verilog": ["cells/c2r_x1/c2r_x1.v", "cells/ichor7t_udp.v"]},
    "c2a_x1": {"state": "n", "verilog": ["cells/c2a_x1/c2a_x1.v", "cells/ichor7t_udp.v"]},
    "sg13g2_dlhq_1": {"state": "qint", "verilog": [os.path.join(KIT_VERILOG, "sg13g2_stdcell.v"),
                                                   os.path.join(KIT_VERILOG, "sg13g2_udp.v")]},
}

WALK = 3             # input changes in a surveyed walk
STEP = 2e-9          # each input vector holds 2 ns
EDGE = 100e-12       # input ramps
LOAD = 5e-15         # on the output
SETTLE = 0.1e-9      # the state node's settled level is read this long before the last change
WINDOW = 10e-9       # from the last change to the end, where held and flipped are read
SHARE = 0.10         # a rail's share within which a node counts as at that rail
TAU_R = 5e-12        # injected current: rise and fall time constants
TAU_F = 50e-12
TSTEP = 20e-12       # the transient's print step (also its largest time step); the sources' breakpoints
                     # and ngspice's truncation-error control set the steps at edges and at the injection
QREF = 5.0           # fC injected for held_inject
QMAX = 200.0         # fC, the top of the first round of the critical-charge search
POINTS = 16          # charges a round
ROUNDS = 3


class BenchError(RuntimeError):
    pass


def probe_netlist(text, cell, state):
    """The cell's subcircuit with its state node added as a last port, as CELL_probe."""
    ports = subckt_ports(text, cell)
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out, inside, found = [], False, False
    for line in lines:
        low = line.strip().lower()
        if re.match(r"^\.subckt\s+%s\s" % re.escape(cell.lower()), low):
            inside = True
            out.append(f".subckt {cell}_probe {' '.join(ports)} {state}")
            continue
        if inside and low.startswith(".ends"):
            inside = False
            out.append(f".ends {cell}_probe")
            continue
        if inside:
            if not line.strip().startswith("*") and state in line.split()[1:]:
                found = True
            out.append(line)
    if not found:
        raise BenchError(f"{cell}: state node {state} is on no device or capacitor of the netlist")
    if state in ports:
        raise BenchError(f"{cell}: state node {state} is a port")
    return "\n".join(out) + "\n", ports


def rail(v, vdd):
    """'0' or '1' when v lies within SHARE of that rail, else None."""
    if v <= SHARE * vdd:
        return "0"
    if v >= (1 - SHARE) * vdd:
        return "1"
    return None


def worst(moves):
    """The (move, walk) with the largest move; the first of equals. moves: [(volts, walk)]."""
    if not moves:
        raise BenchError("no walk to choose from")
    best = moves[0]
    for m in moves[1:]:
        if m[0] > best[0]:
            best = m
    return best


def bracket(points, flips):
    """The next bracket (lo, hi) of the critical charge from one round: points in rising order, flips[i] whether
    points[i] flipped the output. hi is the least point that flips, lo the one below it. None when no point
    flips; BenchError when a flip is followed by a hold (flips that do not rise with the charge)."""
    if len(points) != len(flips) or any(b <= a for a, b in zip(points, points[1:])):
        raise BenchError("charges of a round must rise")
    if True not in flips:
        return None
    first = flips.index(True)
    if not all(flips[first:]):
        raise BenchError("flips do not rise with the charge: " + "".join("1" if f else "0" for f in flips))
    if first == 0:
        return (points[0], points[0])
    return (points[first - 1], points[first])


class Bench:
    def __init__(self, cell, netlist_text, header, vdd, workdir, verilog, state, workers=None):
        self.cell = cell
        self.state = state
        self.header = header
        self.vdd = vdd
        self.dir = workdir
        self.workers = workers
        self.netlist, self.ports = probe_netlist(netlist_text, cell, state)
        self.model = Model(cell, verilog, workdir=os.path.join(workdir, "model"))
        self.graph = self.model.graph()
        for p in self.model.inputs + [self.model.output]:
            if p not in self.ports:
                raise BenchError(f"{cell}: model port {p} is not on the netlist's .subckt line")
        holds = set(self.graph.holds())
        if not holds:
            raise BenchError(f"{cell}: the model has no hold state")
        self.candidates = {"0": [], "1": []}
        for w in walks(self.graph, WALK):
            if w[-1] in holds:
                seq = self.graph.path[w[0]][:-1] + [s[0] for s in w]
                self.candidates[w[-1][1]].append(seq)
        for v in "01":
            if not self.candidates[v]:
                raise BenchError(f"{cell}: no walk ends holding {v}")
        self.length = max(len(s) for c in self.candidates.values() for s in c)
        self.t_last = (self.length - 1) * STEP
        self.t_end = self.t_last + WINDOW
        self.level = {}       # stored value -> the state node's rail, from the survey
        self.walk = {}        # stored value -> the walk with the most charge sharing

    # ---- decks --------------------------------------------------------------------------------------------
    def deck(self, title, seq, charge, level, measures):
        """One copy of the cell on walk `seq` (padded at its start so that its last change falls at t_last),
        its output loaded, with `charge` fC injected at the state node (towards the rail other than `level`)
        at the end of the last input ramp, or none."""
        seq = [seq[0]] * (self.length - len(seq)) + seq
        conn = ["vdd" if p == "VDD" else "0" if p == "VSS" else p.lower() for p in self.ports]
        out = self.model.output.lower()
        lines = [f"* hold bench: {self.cell}, {title} (written by benches/hold.py)", self.header, self.netlist,
                 "vvdd vdd 0 {vdd}", f"xdut {' '.join(conn)} s {self.cell}_probe", f"cload {out} 0 {LOAD:g}"]
        for i, p in enumerate(self.model.inputs):
            lines.append(f"v{p.lower()} {p.lower()} 0 " + pwl([int(v[i]) for v in seq], STEP, EDGE))
        if charge:
            t0 = self.t_last + EDGE
            amp = charge * 1e-15 / (TAU_F - TAU_R)
            a, b = ("s", "0") if level == "1" else ("vdd", "s")
            lines.append(f"iinj {a} {b} exp(0 {amp:.6g} {t0:.6g} {TAU_R:g} {t0:.6g} {TAU_F:g})")
        lines += [".control", f"tran {TSTEP:g} {self.t_end:g}"] + measures
        lines += [f"meas tran se find v(s) at={self.t_end:g}", f"meas tran qe find v({out}) at={self.t_end:g}",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    def held(self, r, stored):
        """1 when the state node and the output end at their rails for `stored`."""
        return 1 if rail(r["se"], self.vdd) == self.level[stored] and rail(r["qe"], self.vdd) == stored else 0

    def flipped(self, r, stored):
        return r["qe"] < self.vdd / 2 if stored == "1" else r["qe"] > self.vdd / 2

    # ---- steps --------------------------------------------------------------------------------------------
    def survey(self):
        jobs, index = [], []
        for stored in "01":
            for seq in self.candidates[stored]:
                measures = [f"meas tran s0 find v(s) at={self.t_last - SETTLE:g}",
                            f"meas tran smax max v(s) from={self.t_last:g} to={self.t_end:g}",
                            f"meas tran smin min v(s) from={self.t_last:g} to={self.t_end:g}"]
                jobs.append((self.deck(f"survey walk {len(index)}: {' '.join(seq)}", seq, None, None, measures),
                             os.path.join(self.dir, "survey", str(len(index)))))
                index.append((stored, seq))
        runs = spice.run_many(jobs, self.workers)
        figures = {}
        for stored in "01":
            moves, held = [], 1
            for (s, seq), r in zip(index, runs):
                if s != stored:
                    continue
                level = rail(r["s0"], self.vdd)
                if level is None:
                    raise BenchError(f"{self.cell}: state node at {r['s0']:.3f} V before the last change of "
                                     f"{' '.join(seq)}: not at a rail")
                if self.level.setdefault(stored, level) != level:
                    raise BenchError(f"{self.cell}: the state node holds {stored} at both rails")
                moves.append((r["smax"] - r["s0"] if level == "0" else r["s0"] - r["smin"], seq))
                held = min(held, self.held(r, stored))
            move, self.walk[stored] = worst(moves)
            figures[f"held_share_{stored}"] = held
            figures[f"share_mv_{stored}"] = round(move * 1e3, 3)
        return figures

    def inject(self, tag, charges):
        """Runs on each stored value's worst walk, one a charge: {stored: [run, ...]} in the charges' order."""
        jobs, index = [], []
        for stored in "01":
            for q in charges[stored]:
                jobs.append((self.deck(f"{tag}, stored {stored}, {q:.6g} fC injected", self.walk[stored], q,
                                       self.level[stored], []), os.path.join(self.dir, tag, str(len(index)))))
                index.append(stored)
        runs = spice.run_many(jobs, self.workers)
        out = {"0": [], "1": []}
        for stored, r in zip(index, runs):
            out[stored].append(r)
        return out

    def critical(self):
        figures = {}
        lo = {"0": 0.0, "1": 0.0}
        hi = {"0": QMAX, "1": QMAX}
        for rnd in range(1, ROUNDS + 1):
            charges = {v: [lo[v] + (hi[v] - lo[v]) * i / (POINTS - 1) for i in range(POINTS)] for v in "01"}
            if rnd == 1:
                for v in "01":
                    charges[v].append(QREF)
            runs = self.inject(f"round{rnd}", charges)
            for v in "01":
                if lo[v] == hi[v]:
                    continue
                if rnd == 1:
                    figures[f"held_inject_{v}"] = self.held(runs[v][POINTS], v)
                flips = [self.flipped(r, v) for r in runs[v][:POINTS]]
                try:
                    b = bracket(charges[v][:POINTS], flips)
                except BenchError as e:
                    raise BenchError(f"{self.cell}: stored {v}, round {rnd}: {e}")
                if b is None:
                    raise BenchError(f"{self.cell}: stored {v} is not flipped by {hi[v]:g} fC in round {rnd}: "
                                     f"the critical charge lies above the search")
                if b[0] == b[1] and rnd > 1:
                    raise BenchError(f"{self.cell}: stored {v}, round {rnd}: the bracket's low end flips")
                lo[v], hi[v] = b
        for v in "01":
            figures[f"qcrit_{v}_fC"] = round(hi[v], 4)
        return figures

    def run(self):
        figures = self.survey()
        figures.update(self.critical())
        return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    ap.add_argument("--corner", help="a corner of the specification (default: $SIGNOFF_HEADER and $SIGNOFF_VDD)")
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/bench/hold/CELL/CORNER)")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            header = spice.header(a.corner)
            vdd = spice.corners()[a.corner]["vdd"]
            netlist = a.netlist or os.path.join(ROOT, "build", "extracted", a.cell + ".spice")
            out = a.out or os.path.join(ROOT, "build", "bench", "hold", a.cell, a.corner)
        else:
            for k in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
                if not os.environ.get(k):
                    raise BenchError(f"no --corner and no {k}")
            header = open(os.environ["SIGNOFF_HEADER"]).read()
            vdd = float(os.environ["SIGNOFF_VDD"])
            netlist = a.netlist or os.environ.get("SIGNOFF_NETLIST")
            out = a.out or os.environ["SIGNOFF_DIR"]
        if not netlist:
            raise BenchError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        pdk = os.environ.get("PDK_ROOT", "")
        if not pdk:
            raise BenchError("PDK_ROOT is not set")
        if a.cell not in CELLS:
            raise BenchError(f"{a.cell}: not a cell the hold bench knows ({', '.join(CELLS)})")
        verilog = [os.path.join(ROOT, f.format(pdk=pdk)) for f in CELLS[a.cell]["verilog"]]
        bench = Bench(a.cell, open(netlist).read(), header, vdd, out, verilog, CELLS[a.cell]["state"])
        figures = bench.run()
    except (OSError, ValueError, ModelError, spice.SpiceError, BenchError) as e:
        print(f"hold bench: FAIL: {e}", file=sys.stderr)
        return 1
    for v in "01":
        print(f"# stored {v}, the walk with the most charge sharing ({' '.join(bench.model.inputs)}): "
              f"{' '.join(bench.walk[v])}")
    for name in sorted(figures):
        print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
