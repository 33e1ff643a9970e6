# ==================================================================================================
#  function.py
#  Function bench of the cells against their Verilog models
# ==================================================================================================
import argparse
import os
import sys

from ichor import spice
from ichor.spice import subckt_ports
from ichor.model import Model, ModelError, tour
from benches.stim import net, pwl

ROOT  = spice.ROOT
CELLS = ["c2r_x1", "c2a_x1", "xnr2_x1", "clken_x1"]

# the cells settle within 0.5 ns at the slow corner, well inside STEP
STEP   = 5e-9        # input vector hold time
EDGE   = 100e-12     # input ramp
LOAD   = 5e-15       # output load
SAMPLE = 0.2e-9      # output read before the next step
SHARE  = 0.10        # of the rail
TMAX   = 20e-12      # largest time step, fine enough to show a short glitch
WAVE   = "out.txt"   # output waveform in the run folder


# --------------------------------------------------------------------------------------------------
#  Deck and judgement
# --------------------------------------------------------------------------------------------------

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
        lines.append(f"meas tran m_q{k} find v({net(output)}) at={(k + 1) * STEP - SAMPLE:g}")
    lines += [f"wrdata {WAVE} v({net(output)})", ".endc", ".end", ""]
    return "\n".join(lines)


def judge(expected, measured, vdd):
    """Misses as (step, expected, measured volts), with expected '0' or '1' a step."""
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


# --------------------------------------------------------------------------------------------------
#  Walks
# --------------------------------------------------------------------------------------------------

def all_transitions(vectors):
    """Euler circuit through every ordered pair of distinct vectors, from vectors[0]."""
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
        # combinational, every transition
        vectors = all_transitions([graph.start[0]] + [v for v in every if v != graph.start[0]])
        expected = model.outputs(vectors)
    else:
        # with state, a tour of the state graph
        walk = tour(graph)
        vectors = [s[0] for s in walk]
        expected = model.outputs(vectors)
        if expected != [s[1] for s in walk]:
            raise ModelError(f"{cell}: the model's outputs along the walk differ from its state graph")
    return model, vectors, expected


# --------------------------------------------------------------------------------------------------
#  Waveform checks
# --------------------------------------------------------------------------------------------------

def read_wave(path):
    """(times, volts) of a one-vector wrdata file."""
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
    """Crossings of vdd/2 a step beyond those its output change needs, as [(step, extra)]."""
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
    """Farthest stray from the rail in each held step, as [(step, share of the supply)]."""
    worst = {}
    for t, v in zip(times, volts):
        k = int(t // step)
        if 1 <= k < len(expected) and expected[k] == expected[k - 1]:
            rail = vdd if expected[k] == "1" else 0.0
            worst[k] = max(worst.get(k, 0.0), abs(v - rail) / vdd)
    return sorted(worst.items())


def farthest(held):
    """The excursion that strays most, the earlier of equals."""
    return max(held, key=lambda kv: (kv[1], -kv[0])) if held else None


def changed(a, b):
    return sum(x != y for x, y in zip(a, b))


# --------------------------------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description="Function bench of the cells against their Verilog models")
    ap.add_argument("cells", nargs="*", default=CELLS)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "bench", "function"))
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--root", default=ROOT, help="the project folder whose cells/ are read (default: this one)")
    a = ap.parse_args(argv)

    # decks of every cell and corner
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

    # judge each run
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

        # wrong levels
        names = "".join(model.inputs) if all(len(p) == 1 for p in model.inputs) else ",".join(model.inputs)
        for k, e, v in misses:
            print(f"function bench: FAIL {cell} {corner} step {k}: {names}={vectors[k]} after "
                  f"{' '.join(vectors[max(0, k - 3):k])}: {model.output} = {v:.3f} V, the model gives {e}")
            failed += 1

        # glitches, a miss only on a single input change
        multi = [(k, c) for k, c in extra if changed(vectors[k - 1], vectors[k]) > 1]
        for k, c in extra:
            if changed(vectors[k - 1], vectors[k]) == 1:
                print(f"function bench: FAIL {cell} {corner} step {k}: {names} {vectors[k - 1]} -> {vectors[k]}, "
                      f"one input changed: {model.output} crosses half the supply {c} times more than its change needs")
                failed += 1

        # glitch report, a glitch being a pair of extra crossings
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
