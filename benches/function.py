"""Function bench (ICHOR architecture, section 8.1): each central cell's hand-written CDL, at every corner of the
specification, through one walk of its Verilog model's input vectors, against the model's output after each step.
A cell with state (the C-elements) walks every single-input change from every reachable state (so every hold
state); a combinational cell walks every transition between its input vectors, one input or several changing at
once (all 56 of clken_x1's eight vectors).

    python -m benches.function [CELL ...]      default: c2r_x1 c2a_x1 xnr2_x1 clken_x1

The expected outputs come from Icarus on cells/CELL/CELL.v and cells/ichor7t_udp.v (ichor.model); the decks run
through ichor.spice, one run folder a cell and corner under build/bench/function/, one thread a run. An output
must end each step within 10% of the rail the model gives (signoff's logic check uses the same share); a step
where it does not, a model state that is neither 0 nor 1, a run that fails or a figure that is missing fails
the bench, which then exits 1. Glitches are counted from the output's waveform: every crossing of half the
supply within a step beyond the one its change needs (a pair of them a glitch). A glitch where a single input
changed is a miss; where several changed at once it is counted and reported, one "function bench: glitches ..."
line a cell and corner, with the farthest that an output which holds its value strays from its rail in any
step. Prints "function bench: PASS ..." or one "function bench: FAIL ..." line a miss.
"""
import argparse
import os
import sys

from ichor import spice
from ichor.spice import subckt_ports
from ichor.model import Model, ModelError, tour
from benches.stim import net, pwl

ROOT = spice.ROOT
CELLS = ["c2r_x1", "c2a_x1", "xnr2_x1", "clken_x1"]
STEP = 5e-9        # each input vector holds 5 ns: the cells settle within 0.5 ns at the slow corner
EDGE = 100e-12     # input ramps
LOAD = 5e-15       # on the output
SAMPLE = 0.2e-9    # the output is read this long before the next step
SHARE = 0.10       # of the rail
TMAX = 20e-12      # largest time step, so that a glitch a few time steps wide shows in the waveform
WAVE = "out.txt"   # the output's waveform, written by the deck in its run folder


def verilog_files(cell, root=ROOT):
    return [os.path.join(root, "cells", cell, cell + ".v"), os.path.join(root, "cells", "ichor7t_udp.v")]


def deck(cell, cdl_text, inputs, output, vectors, corner):
    ports = subckt_ports(cdl_text, cell)
    for p in inputs + [output]:
        if p not in ports:
            raise ValueError(f"{cell}: the model's port {p} is not on the CDL's .SUBCKT line {' '.join(ports)}")
    conn = " ".join(net(p) for p in ports)
    lines = [f"* function bench: {cell} at {corner} (written by benches/function.py)", spice.header(corner),
             spice.cdl_to_spice(cdl_text), f"xdut {conn} {cell}", "vvdd vdd 0 {vdd}", f"cload {net(output)} 0 {LOAD:g}"]
    for i, p in enumerate(inputs):
        lines.append(f"v_{net(p)} {net(p)} 0 " + pwl([int(v[i]) for v in vectors], STEP, EDGE))
    tstop = len(vectors) * STEP
    lines += [".control", f"tran {TMAX:g} {tstop:g} 0 {TMAX:g}"]
    for k in range(len(vectors)):
        lines.append(f"meas tran m_q{k} find v({net(output)}) at={(k + 1) * STEP - SAMPLE:g}")   # prints m_q<k> = V
    lines += [f"wrdata {WAVE} v({net(output)})", ".endc", ".end", ""]
    return "\n".join(lines)


def judge(expected, measured, vdd):
    """Misses as (step, expected, measured volts); expected is '0' or '1' a step."""
    misses = []
    if len(measured) != len(expected):
        raise ValueError(f"{len(measured)} outputs measured for {len(expected)} steps")
    for k, (e, v) in enumerate(zip(expected, measured)):
        if e == "1":
            ok = v >= (1 - SHARE) * vdd
        elif e == "0":
            ok = v <= SHARE * vdd
        else:
            raise ValueError(f"step {k}: the model's output is {e!r}, neither 0 nor 1")
        if not ok:
            misses.append((k, e, v))
    return misses


def all_transitions(vectors):
    """A walk through every ordered pair of distinct vectors (an Euler circuit of the complete directed graph,
    Hierholzer's, taking the lowest unused successor first), from vectors[0]; len(vectors)**2 - len + 1 long."""
    out = {v: [w for w in vectors if w != v] for v in vectors}
    stack, walk = [vectors[0]], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def plan(cell, workdir, root=ROOT):
    model = Model(cell, verilog_files(cell, root), workdir=os.path.join(workdir, "model"))
    graph = model.graph()
    n = len(model.inputs)
    every = [format(k, f"0{n}b") for k in range(2 ** n)]
    if not graph.holds() and sorted({s[0] for s in graph.edges}) == every:
        vectors = all_transitions([graph.start[0]] + [v for v in every if v != graph.start[0]])
        expected = model.outputs(vectors)
    else:
        walk = tour(graph)
        vectors = [s[0] for s in walk]
        expected = model.outputs(vectors)
        if expected != [s[1] for s in walk]:
            raise ModelError(f"{cell}: the model's outputs along the walk differ from its state graph")
    return model, vectors, expected


def read_wave(path):
    """(times, volts) of a wrdata file of one vector; ValueError when it is missing, empty or garbled."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no waveform")
    ts, vs = [], []
    for i, line in enumerate(open(path), 1):
        f = line.split()
        if not f:
            continue
        try:
            t, v = float(f[0]), float(f[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: line {i}: {line.strip()!r} is not a time and a voltage")
        if len(f) != 2 or (ts and t < ts[-1]):
            raise ValueError(f"{path}: line {i}: {line.strip()!r} is not a time and a voltage in time order")
        ts.append(t)
        vs.append(v)
    if len(ts) < 2:
        raise ValueError(f"{path}: no waveform")
    return ts, vs


def glitches(times, volts, expected, vdd, step=STEP):
    """For each step k >= 1 of the walk: the crossings of vdd/2 in [k*step, (k+1)*step) beyond the one that its
    change of output needs. Returns [(k, extra crossings)] for the steps with any; ValueError when a step has
    fewer crossings than its change needs or the waveform does not cover the walk."""
    if times[-1] < len(expected) * step - step / 2:
        raise ValueError(f"the waveform ends at {times[-1]:g} s, before the walk's last step")
    half = vdd / 2
    counts = [0] * len(expected)
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if (v0 - half) * (v1 - half) < 0 or (v1 == half and v0 != half):
            k = int(t1 // step)
            if 0 <= k < len(expected):
                counts[k] += 1
    out = []
    for k in range(1, len(expected)):
        need = 1 if expected[k] != expected[k - 1] else 0
        if counts[k] < need:
            raise ValueError(f"step {k}: the output crosses half the supply {counts[k]} times; its change needs {need}")
        if counts[k] > need:
            out.append((k, counts[k] - need))
    return out


def excursions(times, volts, expected, vdd, step=STEP):
    """For each step k >= 1 whose output holds its value: how far the output strays from that rail within the
    step, as a share of the supply (0 for a flat output, over 0.5 for a glitch). [(k, share)] in step order."""
    worst = {}
    for t, v in zip(times, volts):
        k = int(t // step)
        if 1 <= k < len(expected) and expected[k] == expected[k - 1]:
            rail = vdd if expected[k] == "1" else 0.0
            worst[k] = max(worst.get(k, 0.0), abs(v - rail) / vdd)
    return sorted(worst.items())


def farthest(held):
    """The (step, share) of excursions() that strays most; the earlier step of two that stray equally; None for
    none."""
    return max(held, key=lambda kv: (kv[1], -kv[0])) if held else None


def changed(a, b):
    return sum(x != y for x, y in zip(a, b))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=CELLS)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "bench", "function"))
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--root", default=ROOT, help="the project folder whose cells/ are read (default: this one)")
    a = ap.parse_args(argv)
    corners = spice.corners()
    jobs, keys = [], []
    try:
        for cell in a.cells:
            model, vectors, expected = plan(cell, os.path.join(a.out, cell), a.root)
            cdl = open(os.path.join(a.root, "cells", cell, cell + ".cdl")).read()
            for corner in corners:
                jobs.append((deck(cell, cdl, model.inputs, model.output, vectors, corner),
                             os.path.join(a.out, cell, corner)))
                keys.append((cell, corner, model, vectors, expected))
        runs = spice.run_many(jobs, a.workers)
    except (OSError, ValueError, ModelError, spice.SpiceError) as e:
        print(f"function bench: FAIL: {e}")
        return 1
    failed = 0
    steps = 0
    for (cell, corner, model, vectors, expected), r in zip(keys, runs):
        vdd = corners[corner]["vdd"]
        try:
            measured = [r[f"m_q{k}"] for k in range(len(vectors))]
            misses = judge(expected, measured, vdd)
            wave = read_wave(os.path.join(r.folder, WAVE))
            extra = glitches(*wave, expected, vdd)
            held = excursions(*wave, expected, vdd)
        except (ValueError, spice.SpiceError) as e:
            print(f"function bench: FAIL {cell} {corner}: {e}")
            failed += 1
            continue
        steps += len(vectors)
        names = "".join(model.inputs) if all(len(p) == 1 for p in model.inputs) else ",".join(model.inputs)
        for k, e, v in misses:
            print(f"function bench: FAIL {cell} {corner} step {k}: {names}={vectors[k]} after "
                  f"{' '.join(vectors[max(0, k - 3):k])}: {model.output} = {v:.3f} V, the model gives {e}")
            failed += 1
        multi = [(k, c) for k, c in extra if changed(vectors[k - 1], vectors[k]) > 1]
        for k, c in extra:
            if changed(vectors[k - 1], vectors[k]) == 1:
                print(f"function bench: FAIL {cell} {corner} step {k}: {names} {vectors[k - 1]} -> {vectors[k]}, "
                      f"one input changed: {model.output} crosses half the supply {c} times more than its change needs")
                failed += 1
        n_multi = sum(1 for k in range(1, len(vectors)) if changed(vectors[k - 1], vectors[k]) > 1)
        far = farthest(held)
        print(f"function bench: glitches {cell} {corner}: {sum((c + 1) // 2 for _, c in multi)} on {model.output} "
              f"in {len(vectors) - 1} steps ({n_multi} with several inputs changing at once)"
              + "".join(f"; {names} {vectors[k - 1]} -> {vectors[k]}: {(c + 1) // 2}" for k, c in multi)
              + (f"; held output strays at most {100 * far[1]:.0f}% of the supply, at {names} "
                 f"{vectors[far[0] - 1]} -> {vectors[far[0]]}" if far else ""))
    if failed:
        print(f"function bench: {failed} misses")
        return 1
    print(f"function bench: PASS {len(a.cells)} cells x {len(corners)} corners, {steps} steps in all "
          f"({', '.join(a.cells)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
