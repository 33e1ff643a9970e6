# ==================================================================================================
#  model.py
#  Verilog model state table through Icarus
# ==================================================================================================
import collections
import os
import re
import subprocess
import tempfile

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP      = os.environ.get("VVP", "vvp")


class ModelError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------------
#  Verilog ports
# --------------------------------------------------------------------------------------------------

def module_ports(text, cell):
    """(inputs, outputs) of module `cell`, in the order of its port list."""
    m = re.search(r"\bmodule\s+%s\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b" % re.escape(cell), text, re.S)
    if not m:
        raise ModelError(f"no module {cell}")

    # port directions, comments removed
    order = [p.strip() for p in m.group(1).split(",") if p.strip()]
    body = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", "", m.group(2)), flags=re.S)
    dirs = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for n in names.split(","):
            n = n.strip()
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", n):
                raise ModelError(f"module {cell}: can't read port declaration {n!r}")
            dirs[n] = kind

    # every port directed, one output
    for p in order:
        if p not in dirs:
            raise ModelError(f"module {cell}: port {p} has no direction")
    ins = [p for p in order if dirs[p] == "input"]
    outs = [p for p in order if dirs[p] == "output"]
    if len(outs) != 1 or any(dirs[p] == "inout" for p in order):
        raise ModelError(f"module {cell}: {len(outs)} outputs; the benches read cells with one output and no inout")
    return ins, outs


# --------------------------------------------------------------------------------------------------
#  Icarus model
# --------------------------------------------------------------------------------------------------

class Model:
    STEP_NS = 10        # vector period of the bench

    def __init__(self, cell, verilog_files, workdir=None):
        self.cell = cell
        self.files = [os.path.abspath(f) for f in verilog_files]
        text = ""
        for f in self.files:
            if not os.path.isfile(f):
                raise ModelError(f"{f}: missing")
            text += open(f).read() + "\n"
        self.inputs, outs = module_ports(text, cell)
        self.output = outs[0]
        self.dir = workdir or tempfile.mkdtemp(prefix=f"model_{cell}_")
        os.makedirs(self.dir, exist_ok=True)
        self._compile()
        self._cache = {}

    def _compile(self):
        n = len(self.inputs)
        conns = ", ".join([f".{p}(v[{n - 1 - i}])" for i, p in enumerate(self.inputs)] + [f".{self.output}(q)"])
        bench = f"""`timescale 1ns/10ps
module model_bench;
  reg [{n - 1}:0] v;
  reg [{n - 1}:0] seq [0:4095];
  integer i, count;
  wire q;
  {self.cell} dut ({conns});
  initial begin
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count");
    $readmemb("seq.txt", seq);
    for (i = 0; i < count; i = i + 1) begin
      v = seq[i];
      #{self.STEP_NS};
      $display("step %0d %b %b", i, v, q);
    end
    $finish;
  end
endmodule
"""
        with open(os.path.join(self.dir, "bench.v"), "w") as f:
            f.write(bench)

        # compile once
        cmd = [IVERILOG, "-g2012", "-o", "bench.vvp", "bench.v"] + self.files
        p = subprocess.run(cmd, cwd=self.dir, capture_output=True, text=True)
        if p.returncode != 0:
            raise ModelError(f"iverilog on {self.cell}: {(p.stdout + p.stderr).strip()}")

    def outputs(self, vectors):
        """Q after each vector of the sequence, from power-up."""
        key = tuple(vectors)
        if key in self._cache:
            return self._cache[key]
        if not vectors or len(vectors) > 4096:
            raise ModelError(f"{self.cell}: a sequence of {len(vectors)} vectors (1 to 4096)")
        for v in vectors:
            if len(v) != len(self.inputs) or set(v) - {"0", "1"}:
                raise ModelError(f"{self.cell}: vector {v!r} is not {len(self.inputs)} binary digits")

        # run the bench on the sequence
        with open(os.path.join(self.dir, "seq.txt"), "w") as f:
            f.write("\n".join(vectors) + "\n")
        p = subprocess.run([VVP, "-n", "bench.vvp", f"+count={len(vectors)}"], cwd=self.dir,
                           capture_output=True, text=True)
        if p.returncode != 0:
            raise ModelError(f"vvp on {self.cell}: exit {p.returncode}: {(p.stdout + p.stderr).strip()}")

        # one step line a vector, in order
        got = []
        for line in p.stdout.splitlines():
            m = re.fullmatch(r"step (\d+) ([01]+) ([01xzXZ])", line.strip())
            if m:
                if int(m.group(1)) != len(got) or m.group(2) != vectors[len(got)]:
                    raise ModelError(f"vvp on {self.cell}: step out of order: {line!r}")
                got.append(m.group(3).lower())
        if len(got) != len(vectors):
            raise ModelError(f"vvp on {self.cell}: {len(got)} steps printed for {len(vectors)}")
        self._cache[key] = got
        return got

    def graph(self):
        """Reachable states (vector, Q) and their single-input edges, from the first vector that sets Q."""
        n = len(self.inputs)

        # first vector, in counting order, that sets Q from power-up
        start = None
        for k in range(2 ** n):
            v = format(k, f"0{n}b")
            q = self.outputs([v])[0]
            if q in "01":
                start = (v, q)
                break
        if start is None:
            raise ModelError(f"{self.cell}: no input vector sets Q from power-up")

        # breadth-first over single-input changes
        path = {start: [start[0]]}
        edges = collections.OrderedDict()
        queue = collections.deque([start])
        while queue:
            s = queue.popleft()
            edges[s] = {}
            for i in range(n):
                v = s[0][:i] + ("1" if s[0][i] == "0" else "0") + s[0][i + 1:]
                seq = path[s] + [v]
                q = self.outputs(seq)[-1]
                if q not in "01":
                    raise ModelError(f"{self.cell}: Q is {q} after {' '.join(seq)}")
                t = (v, q)
                edges[s][i] = t
                if t not in path:
                    path[t] = seq
                    queue.append(t)
        return Graph(self.inputs, start, edges, path)


# --------------------------------------------------------------------------------------------------
#  State graph
# --------------------------------------------------------------------------------------------------

class Graph:
    def __init__(self, inputs, start, edges, path):
        self.inputs = inputs
        self.start = start
        self.edges = edges
        self.path = path

    def holds(self):
        """States whose vector is reached with both values of Q."""
        byvec = collections.defaultdict(set)
        for v, q in self.edges:
            byvec[v].add(q)
        return [s for s in self.edges if len(byvec[s[0]]) == 2]


def tour(graph):
    """Walk from graph.start that takes every edge at least once."""
    untaken = {s: set(e) for s, e in graph.edges.items()}
    left = sum(len(e) for e in untaken.values())
    s = graph.start
    walk = [s]
    while left:
        # lowest-numbered untaken edge
        if untaken[s]:
            i = min(untaken[s])
            untaken[s].discard(i)
            left -= 1
            s = graph.edges[s][i]
            walk.append(s)
            continue
        # breadth-first to the nearest state with an untaken edge
        prev = {s: None}
        queue = collections.deque([s])
        goal = None
        while queue:
            u = queue.popleft()
            if untaken[u]:
                goal = u
                break
            for i in sorted(graph.edges[u]):
                t = graph.edges[u][i]
                if t not in prev:
                    prev[t] = u
                    queue.append(t)
        if goal is None:
            raise ModelError("the state graph is not strongly connected: some edges can't be reached")
        hops = []
        while goal != s:
            hops.append(goal)
            goal = prev[goal]
        walk.extend(reversed(hops))
        s = walk[-1]
    return walk


def walks(graph, length):
    """Every walk of `length` edges from a reachable state, as a list of states."""
    out = []

    def rec(w):
        if len(w) == length + 1:
            out.append(list(w))
            return
        for i in sorted(graph.edges[w[-1]]):
            w.append(graph.edges[w[-1]][i])
            rec(w)
            w.pop()

    for s in graph.edges:
        rec([s])
    return out
