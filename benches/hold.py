# ==================================================================================================
#  hold.py
#  Hold bench of state-holding cells on extracted netlists
# ==================================================================================================
import argparse
import os
import re
import sys

from ichor import spice
from ichor.spice import subckt_ports
from ichor.model import Model, ModelError, walks
from benches.stim import net, pwl

ROOT        = spice.ROOT
KIT_VERILOG = os.path.join("{pdk}", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")


# --------------------------------------------------------------------------------------------------
#  Cells and limits
# --------------------------------------------------------------------------------------------------

# state node and Verilog model of each cell
# The state node must be a net of the schematic, so that it keeps its name in the extracted netlist.
CELLS = {
    "c2r_x1": {"state": "n", "verilog": ["cells/c2r_x1/c2r_x1.v", "cells/ichor7t_udp.v"]},
    "c2a_x1": {"state": "n", "verilog": ["cells/c2a_x1/c2a_x1.v", "cells/ichor7t_udp.v"]},
    "sg13g2_dlhq_1": {"state": "qint", "verilog": [os.path.join(KIT_VERILOG, "sg13g2_stdcell.v"),
                                                   os.path.join(KIT_VERILOG, "sg13g2_udp.v")]},
}

# TSTEP is only the largest time step. The sources' breakpoints and ngspice's truncation-error control
# take finer steps at the input edges and at the injection.
WALK       = 3          # input changes in a surveyed walk
STEP       = 2e-9       # input vector hold time
EDGE       = 100e-12    # input ramp
LOAD       = 5e-15      # output load
SETTLE     = 0.1e-9     # settled level read before the last change
WINDOW     = 10e-9      # last change to the end, where held and flipped are read
SHARE      = 0.10       # of the supply, counted as at a rail
TAU_R      = 5e-12      # injected current rise
TAU_F      = 50e-12     # injected current fall
TSTEP      = 20e-12     # print step and largest time step
QREF       = 5.0        # fC injected for held_inject
QMAX       = 200.0      # fC, top of the first search round
POINTS     = 16         # charges a round
ROUNDS     = 3          # search rounds
CHARGE_TOL = 0.02       # delivered against asked charge


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------------
#  Netlist and search steps
# --------------------------------------------------------------------------------------------------

def probe_netlist(text, cell, state):
    """The netlist with the cell renamed CELL_probe and its state node added as a last port."""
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
        if inside and not line.strip().startswith("*") and state in line.split()[1:]:
            found = True
        out.append(line)                   # other subcircuits and parameters stay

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
    """The (volts, walk) with the largest move, the first of equals."""
    if not moves:
        raise BenchError("no walk to choose from")
    best = moves[0]
    for m in moves[1:]:
        if m[0] > best[0]:
            best = m
    return best


def bracket(points, flips):
    """Next (lo, hi) of the critical charge, hi being the least point that flips and lo the one below."""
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


# --------------------------------------------------------------------------------------------------
#  Bench
# --------------------------------------------------------------------------------------------------

class Bench:
    def __init__(self, cell, netlist_text, header, vdd, workdir, verilog, state, workers=None):
        self.cell = cell
        self.state = state
        self.header = header
        self.vdd = vdd
        self.dir = workdir
        self.workers = workers
        self.netlist, self.ports = probe_netlist(netlist_text, cell, state)

        # model and its ports
        self.model = Model(cell, verilog, workdir=os.path.join(workdir, "model"))
        self.graph = self.model.graph()
        for p in self.model.inputs + [self.model.output]:
            if p not in self.ports:
                raise BenchError(f"{cell}: model port {p} is not on the netlist's .subckt line")
        holds = set(self.graph.holds())
        if not holds:
            raise BenchError(f"{cell}: the model has no hold state")

        # walks into each hold state, by (stored value, hold vector)
        self.candidates = {}
        for w in walks(self.graph, WALK):
            if w[-1] in holds:
                seq = self.graph.path[w[0]][:-1] + [s[0] for s in w]
                self.candidates.setdefault((w[-1][1], w[-1][0]), []).append(seq)
        for v in "01":
            if not any(k[0] == v for k in self.candidates):
                raise BenchError(f"{cell}: no walk ends holding {v}")
        self.targets = sorted(self.candidates)

        # timing of the padded walks
        self.length = max(len(s) for c in self.candidates.values() for s in c)
        self.t_last = (self.length - 1) * STEP
        self.t_inj = self.t_last + EDGE
        self.t_end = self.t_last + WINDOW

        # results, by stored value or by (stored value, hold vector)
        self.level    = {}    # state node's rail, from the survey
        self.walk     = {}    # walk with the most charge sharing
        self.brackets = {}    # last critical-charge bracket (fC)

    # decks and readings
    def deck(self, title, seq, charge, level, measures):
        """One cell copy on walk seq, padded at its start so that its last change falls at t_last."""
        seq = [seq[0]] * (self.length - len(seq)) + seq
        out = net(self.model.output)
        lines = [f"* hold bench: {self.cell}, {title} (written by benches/hold.py)", self.header, self.netlist,
                 "vvdd vdd 0 {vdd}", f"xdut {' '.join(net(p) for p in self.ports)} h_state {self.cell}_probe",
                 f"cload {out} 0 {LOAD:g}"]
        for i, p in enumerate(self.model.inputs):
            lines.append(f"v_{net(p)} {net(p)} 0 " + pwl([int(v[i]) for v in seq], STEP, EDGE))

        # injection towards the other rail
        if charge:
            amp = charge * 1e-15 / (TAU_F - TAU_R)
            a, b = ("h_state", "0") if level == "1" else ("vdd", "h_state")
            # Run the current through a 0 V source, so that the charge delivered can be measured.
            lines.append(f"iinj {a} h_inj exp(0 {amp:.6g} {self.t_inj:.6g} {TAU_R:g} {self.t_inj:.6g} {TAU_F:g})")
            lines.append(f"vinj h_inj {b} 0")
            measures = measures + [f"meas tran m_qinj integ i(vinj) from={self.t_inj:g} to={self.t_end:g}"]
        lines += [".control", f"tran {TSTEP:g} {self.t_end:g}"] + measures
        lines += [f"meas tran m_se find v(h_state) at={self.t_end:g}",
                  f"meas tran m_qe find v({out}) at={self.t_end:g}", ".endc", ".end", ""]
        return "\n".join(lines)

    def held(self, r, stored):
        """1 when the state node and the output end at their rails for stored."""
        return 1 if rail(r["m_se"], self.vdd) == self.level[stored] and rail(r["m_qe"], self.vdd) == stored else 0

    def flipped(self, r, stored):
        return r["m_qe"] < self.vdd / 2 if stored == "1" else r["m_qe"] > self.vdd / 2

    def delivered(self, r, charge, where):
        got = abs(r["m_qinj"]) * 1e15
        if abs(got - charge) > CHARGE_TOL * charge:
            raise BenchError(f"{self.cell}: {where}: {got:.4g} fC delivered for {charge:.4g} fC asked")

    # survey and charge search
    def survey(self):
        jobs, index = [], []
        for key in self.targets:
            for seq in self.candidates[key]:
                measures = [f"meas tran m_s0 find v(h_state) at={self.t_last - SETTLE:g}",
                            f"meas tran m_smax max v(h_state) from={self.t_last:g} to={self.t_end:g}",
                            f"meas tran m_smin min v(h_state) from={self.t_last:g} to={self.t_end:g}"]
                jobs.append((self.deck(f"survey walk {len(index)}: {' '.join(seq)}", seq, None, None, measures),
                             os.path.join(self.dir, "survey", str(len(index)))))
                index.append((key, seq))
        runs = spice.run_many(jobs, self.workers)

        # state node levels and moves
        moves = {k: [] for k in self.targets}
        held = {"0": 1, "1": 1}
        for (key, seq), r in zip(index, runs):
            stored = key[0]
            level = rail(r["m_s0"], self.vdd)
            if level is None:
                raise BenchError(f"{self.cell}: state node at {r['m_s0']:.3f} V before the last change of "
                                 f"{' '.join(seq)}: not at a rail")
            if self.level.setdefault(stored, level) != level:
                raise BenchError(f"{self.cell}: the state node holds {stored} at both rails")
            move = r["m_smax"] - r["m_s0"] if level == "0" else r["m_s0"] - r["m_smin"]
            # Round the move to 0.1 mV, so that solver noise does not pick the walk.
            moves[key].append((round(move, 4), seq))
            held[stored] = min(held[stored], self.held(r, stored))
        if self.level["0"] == self.level["1"]:
            raise BenchError(f"{self.cell}: the state node {self.state} sits at the same rail for 0 and 1")

        figures = {}
        for key in self.targets:
            self.walk[key] = worst(moves[key])[1]
        for v in "01":
            figures[f"held_share_{v}"] = held[v]
            move = max(m for k in self.targets if k[0] == v for m, _ in moves[k])
            figures[f"share_mv_{v}"] = round(move * 1e3, 1) + 0.0          # adding 0.0 turns -0.0 into 0
        return figures

    def inject(self, tag, charges):
        """Runs on each target's worst walk, one a charge, as {target: [run, ...]}."""
        jobs, index = [], []
        for key, qs in charges.items():
            for q in qs:
                jobs.append((self.deck(f"{tag}, stored {key[0]} at {key[1]}, {q:.6g} fC injected", self.walk[key], q,
                                       self.level[key[0]], []), os.path.join(self.dir, tag, str(len(index)))))
                index.append((key, q))
        runs = spice.run_many(jobs, self.workers)

        out = {k: [] for k in charges}
        for (key, q), r in zip(index, runs):
            if q:
                self.delivered(r, q, f"{tag}, stored {key[0]} at {key[1]}")
            out[key].append(r)
        return out

    def critical(self):
        held = {"0": 1, "1": 1}
        lo = {k: 0.0 for k in self.targets}
        hi = {k: QMAX for k in self.targets}

        # each round narrows every target's bracket
        for rnd in range(1, ROUNDS + 1):
            live = [k for k in self.targets if lo[k] != hi[k]]
            if not live:
                break
            charges = {k: [lo[k] + (hi[k] - lo[k]) * i / (POINTS - 1) for i in range(POINTS)] for k in live}
            if rnd == 1:
                for k in live:
                    charges[k].append(QREF)
            runs = self.inject(f"round{rnd}", charges)
            for k in live:
                v = k[0]
                if rnd == 1:
                    held[v] = min(held[v], self.held(runs[k][POINTS], v))
                flips = [self.flipped(r, v) for r in runs[k][:POINTS]]
                try:
                    b = bracket(charges[k][:POINTS], flips)
                except BenchError as e:
                    raise BenchError(f"{self.cell}: stored {v} at {k[1]}, round {rnd}: {e}")
                if b is None:
                    raise BenchError(f"{self.cell}: stored {v} at {k[1]} is not flipped by {hi[k]:g} fC in round "
                                     f"{rnd}: the critical charge lies above the search")
                if b[0] == b[1] and rnd > 1:
                    raise BenchError(f"{self.cell}: stored {v} at {k[1]}, round {rnd}: the bracket's low end flips")
                lo[k], hi[k] = b

        self.brackets = {k: (lo[k], hi[k]) for k in self.targets}
        figures = {}
        for v in "01":
            figures[f"held_inject_{v}"] = held[v]
            # critical charge from below, within the last bracket
            figures[f"qcrit_{v}_fC"] = round(min(lo[k] for k in self.targets if k[0] == v), 3)
        return figures

    def run(self):
        figures = self.survey()
        figures.update(self.critical())
        return figures


# --------------------------------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description="Hold bench of state-holding cells on extracted netlists")
    ap.add_argument("cell")
    ap.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    ap.add_argument("--corner", help="a corner of the specification (default: $SIGNOFF_HEADER and $SIGNOFF_VDD)")
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/bench/hold/CELL/CORNER)")
    a = ap.parse_args(argv)

    try:
        # a corner of the specification, or signoff's variables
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

    # walk lines, then figures
    names = " ".join(bench.model.inputs)
    for key in bench.targets:
        lo, hi = bench.brackets[key]
        print(f"# stored {key[0]} at {names} = {key[1]}: critical charge in ({lo:.3f}, {hi:.3f}] fC after the walk "
              f"with the most charge sharing, {' '.join(bench.walk[key])}")
    for name in sorted(figures):
        print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
