"""Function bench (ICHOR architecture, section 8.1): each central cell's hand-written CDL, at every corner of the
specification, through one walk that takes every single-input change from every reachable state of its Verilog
model (so every input sequence step and every hold state), against the model's output after each step.

    python -m benches.function [CELL ...]      default: the C-elements c2r_x1 and c2a_x1

The expected outputs come from Icarus on cells/CELL/CELL.v and cells/ichor7t_udp.v (ichor.model); the decks run
through ichor.spice, one run folder a cell and corner under build/bench/function/, one thread a run. An output
must end each step within 10% of the rail the model gives (signoff's logic check uses the same share); a step
where it does not, a model state that is neither 0 nor 1, a run that fails or a figure that is missing fails
the bench, which then exits 1. Prints "function bench: PASS ..." or one "function bench: FAIL ..." line a miss.
"""
import argparse
import os
import sys

from ichor import spice
from ichor.spice import subckt_ports
from ichor.model import Model, ModelError, tour
from benches.stim import net, pwl

ROOT = spice.ROOT
CELLS = ["c2r_x1", "c2a_x1"]
STEP = 5e-9        # each input vector holds 5 ns: the cells settle within 0.5 ns at the slow corner
EDGE = 100e-12     # input ramps
LOAD = 5e-15       # on the output
SAMPLE = 0.2e-9    # the output is read this long before the next step
SHARE = 0.10       # of the rail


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
    lines += [".control", f"tran 20p {tstop:g}"]
    for k in range(len(vectors)):
        lines.append(f"meas tran m_q{k} find v({net(output)}) at={(k + 1) * STEP - SAMPLE:g}")   # prints m_q<k> = V
    lines += [".endc", ".end", ""]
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


def plan(cell, workdir, root=ROOT):
    model = Model(cell, verilog_files(cell, root), workdir=os.path.join(workdir, "model"))
    walk = tour(model.graph())
    vectors = [s[0] for s in walk]
    expected = model.outputs(vectors)
    if expected != [s[1] for s in walk]:
        raise ModelError(f"{cell}: the model's outputs along the walk differ from its state graph")
    return model, vectors, expected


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
        except (ValueError, spice.SpiceError) as e:
            print(f"function bench: FAIL {cell} {corner}: {e}")
            failed += 1
            continue
        steps += len(vectors)
        names = "".join(model.inputs)
        for k, e, v in misses:
            print(f"function bench: FAIL {cell} {corner} step {k}: {names}={vectors[k]} after "
                  f"{' '.join(vectors[max(0, k - 3):k])}: {model.output} = {v:.3f} V, the model gives {e}")
            failed += 1
    if failed:
        print(f"function bench: {failed} misses")
        return 1
    print(f"function bench: PASS {len(a.cells)} cells x {len(corners)} corners, {steps} steps in all "
          f"({', '.join(a.cells)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
