"""Search aid for a cell source: gate orders and Metal1 rows on the cell-source grid.

Used to find the column order and Metal1 rows of c2r_x1 and c2a_x1 (cells/CELL/CELL.py was then written out
from the narrowest printed plan, with pins widened in the source: c2r_x1's RESET_B along row H, c2a_x1's A and B
along row H). For the cell named, it enumerates the gate orders whose NMOS and PMOS diffusion paths share their
breaks (at most one), over the series orders of the cell's stacks given in CELLS below, routes each net on the
rows N1 N2 L H P1 P2 with a shortest-path router in a few net orders, keeps the plans whose pins have room for an
access via, and prints how many it kept and the narrowest. It is an exploration aid, not part of the build: the
builder checks whatever source it is given, and a printed plan may still need a pin widened (M1.d) or space
added for an access via.

    python3 tools/plan_cell.py c2r_x1
    python3 tools/plan_cell.py c2a_x1
"""
import collections
import heapq
import itertools
import random
import sys

LEVELS = ["N1", "N2", "L", "H", "P1", "P2"]
NL = len(LEVELS)

def euler_rows(order, devs, side):
    """devs: gate -> (netA, netB) for this side. Return list of possible diffusion sequences:
    list of (left,right) per gate oriented, and break positions, minimal breaks."""
    best = None
    results = []
    n = len(order)
    def rec(i, prev_right, seq, breaks):
        nonlocal best
        if best is not None and breaks > best:
            return
        if i == n:
            if best is None or breaks < best:
                best = breaks; results.clear()
            if breaks == best:
                results.append(list(seq))
            return
        a, b = devs[order[i]]
        for l, r in ((a, b), (b, a)):
            if a == b and (l, r) == (b, a):
                continue
            brk = 0 if (i == 0 or prev_right == l) else 1
            seq.append((l, r, brk)); rec(i + 1, r, seq, breaks + brk); seq.pop()
    rec(0, None, [], 0)
    return best, results

def columns(order, nseq, pseq):
    """Build slot list: ('D', nnet, pnet) and ('G', gate). Breaks need both sides to break."""
    slots = []
    for i, g in enumerate(order):
        nl, nr, nb = nseq[i]; pl, pr, pb = pseq[i]
        if i == 0:
            slots.append(('D', nl, pl))
        else:
            if nb != pb:
                return None
            if nb:
                slots.append(('D', nseq[i-1][1], pseq[i-1][1]))
                slots.append(('B',))
                slots.append(('D', nl, pl))
            else:
                slots.append(('D', nl, pl))
        slots.append(('G', g))
    slots.append(('D', nseq[-1][1], pseq[-1][1]))
    # merge: when not break, previous right == current left already ensured
    out = []
    for s in slots:
        out.append(s)
    # remove duplicate D created when no break: we appended D for left of gate i which equals right of gate i-1
    return out

def route(slots, gatenet, rails=("VSS", "VDD"), internal=(), order_nets=None):
    cols = [s for s in slots if s[0] != 'B']
    K = len(cols)
    occ = {}
    def put(c, l, net):
        if occ.get((c, l), net) != net:
            return False
        occ[(c, l)] = net
        return True
    terms = collections.defaultdict(list)   # net -> list of terminal option sets
    for c, s in enumerate(cols):
        if s[0] == 'D':
            _, nn, pn = s
            if nn == 'VSS':
                if not put(c, 0, 'VSS'): return None
            elif nn and nn not in internal:
                terms[nn].append({(c, 0), (c, 1)})
            if pn == 'VDD':
                if not put(c, 5, 'VDD'): return None
            elif pn and pn not in internal:
                terms[pn].append({(c, 4), (c, 5)})
        else:
            terms[gatenet[s[1]]].append({(c, 2), (c, 3)})
    nets = [n for n in terms if len(terms[n]) >= 1 and n not in rails]
    # single-terminal nets (pins) still need a pad/contact: reserve later
    def span(n):
        cs = [c for t in terms[n] for (c, l) in t]
        return max(cs) - min(cs)
    if order_nets is None:
        order_nets = sorted(nets, key=span)
    paths = {}
    for net in order_nets:
        if net not in terms or net in rails: continue
        ts = terms[net]
        # connect terminals one at a time (Steiner by BFS from the tree)
        tree = set()
        # first terminal: pick option later: start with multi-source BFS from all options of t0
        first = ts[0]
        done_terms = [0]
        tree_nodes = None
        remaining = list(range(1, len(ts)))
        if not remaining:
            # single terminal: pick any free option
            opt = [n for n in first if occ.get(n, net) == net]
            if not opt: return None
            occ[opt[0]] = net; paths[net] = {opt[0]}; continue
        sources = [n for n in first if occ.get(n, net) == net]
        tree_nodes = None
        cur = set()
        while remaining:
            # BFS from cur (or sources) to any option of any remaining terminal
            starts = cur if cur else set(sources)
            targets = {}
            for ti in remaining:
                for n in ts[ti]:
                    if occ.get(n, net) == net:
                        targets[n] = ti
            dist = {s: 0 for s in starts}; prev = {}
            pq = [(0, s) for s in starts]; heapq.heapify(pq)
            found = None
            while pq:
                d, u = heapq.heappop(pq)
                if d > dist.get(u, 1e9): continue
                if u in targets:
                    found = u; break
                c, l = u
                for v, w in (((c+1, l), 1.0), ((c-1, l), 1.0), ((c, l+1), 1.3), ((c, l-1), 1.3)):
                    vc, vl = v
                    if not (0 <= vc < K and 0 <= vl < NL): continue
                    if occ.get(v, net) != net: continue
                    # a diff column's contact node of another net is occupied; pads too
                    nd = d + w
                    if nd < dist.get(v, 1e9):
                        dist[v] = nd; prev[v] = u; heapq.heappush(pq, (nd, v))
            if found is None:
                return None
            path = [found]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            for n in path:
                occ[n] = net
            cur |= set(path)
            remaining.remove(targets[found])
        paths[net] = cur
    return occ, paths

def show(slots, occ):
    cols = [s for s in slots if s[0] != 'B']
    lines = []
    for l in reversed(range(NL)):
        row = LEVELS[l].ljust(3) + ' '
        for c in range(len(cols)):
            row += (occ.get((c, l), '.') or '.')[:4].ljust(5)
        lines.append(row)
    hdr = '    ' + ''.join(((s[1] if s[0]=='G' else (str(s[1])[:2]+'/'+str(s[2])[:2]))[:4]).ljust(5) for s in cols)
    return hdr + '\n' + '\n'.join(lines)

def compact_width(slots, occ, side_margin=0.33):
    cols = [s for s in slots if s[0] != 'B']
    # positions of breaks between col indices
    brk = set(); k = 0
    for s in slots:
        if s[0] == 'B': brk.add(k - 1)
        else: k += 1
    xs = [side_margin]
    for c in range(1, len(cols)):
        a, b = cols[c-1], cols[c]
        if (c-1) in brk:
            d = 0.51
        elif a[0] == 'G' and b[0] == 'G':
            d = 0.31
        else:
            clash = any(occ.get((c-1, l)) and occ.get((c, l)) and occ.get((c-1, l)) != occ.get((c, l)) for l in range(NL))
            d = 0.34 if clash else 0.255
        xs.append(round(xs[-1] + d, 3))
    return xs, xs[-1] + side_margin

def pin_access_ok(slots, occ, pins):
    cols = [s for s in slots if s[0] != 'B']
    ok = {}
    for p in pins:
        good = False
        for (c, l), n in occ.items():
            if n != p or l not in (0, 1, 2, 3, 4): continue
            # horizontal extent at this level
            left = c; right = c
            while occ.get((left-1, l)) == p: left -= 1
            while occ.get((right+1, l)) == p: right += 1
            if right > left: good = True; break
            # single node: neighbours at same level must be free
            if not occ.get((c-1, l)) and not occ.get((c+1, l)): good = True; break
        ok[p] = good
    return ok


# ---- the cells: gate columns, their gate nets, and the series orders of each stack ----------------------------
#
# A cell is described by its gate columns (one NMOS and one PMOS on one poly line, named as in the cell source's
# COLUMNS), each column's gate net, and the diffusion nets of each column's NMOS and PMOS in every series order
# of the cell's stacks that the search may take (nvariants, pvariants). nets: the nets routed, in the order that
# the random net orders shuffle; internal: the nets that need no Metal1 where they sit in one diffusion column
# only; pins: the signal ports that need room for an access via; twins: pairs of interchangeable gate columns,
# searched in one order only.

def c2r_nvariants():
    for s1 in (0, 1):
        for s2 in (0, 1):
            d = {"R": ("VSS", "F"), "N": ("VSS", "Q")}
            if s1 == 0: d["A1"] = ("F", "x"); d["B1"] = ("x", "n")
            else:       d["B1"] = ("F", "x"); d["A1"] = ("x", "n")
            if s2 == 0: d["Q1"] = ("n", "y"); d["A2"] = ("y", "F"); d["B2"] = ("y", "F")
            else:       d["Q1"] = ("y", "F"); d["A2"] = ("n", "y"); d["B2"] = ("n", "y")
            yield d
def c2r_pvariants():
    for s1 in (0, 1):
        for s2 in (0, 1):
            d = {"R": ("VDD", "n"), "N": ("VDD", "Q")}
            if s1 == 0: d["A1"] = ("n", "xp"); d["B1"] = ("xp", "VDD")
            else:       d["B1"] = ("n", "xp"); d["A1"] = ("xp", "VDD")
            if s2 == 0: d["Q1"] = ("n", "yp"); d["A2"] = ("yp", "VDD"); d["B2"] = ("yp", "VDD")
            else:       d["Q1"] = ("yp", "VDD"); d["A2"] = ("n", "yp"); d["B2"] = ("n", "yp")
            yield d

# c2a_x1: n = NOT(A.(B + Q)), Q = NOT n with two output fingers N1, N2.
# NMOS: A in series with the pair B || Q, either at the foot (s = 0) or next to n (s = 1).
# PMOS: A alone from VDD to n, beside the series B, Q, either B next to VDD (s = 0) or Q next to VDD (s = 1).
def c2a_nvariants():
    for s in (0, 1):
        d = {"N1": ("VSS", "Q"), "N2": ("VSS", "Q")}
        if s == 0: d["A"] = ("VSS", "x"); d["B"] = ("x", "n"); d["Q"] = ("x", "n")
        else:      d["B"] = ("VSS", "x"); d["Q"] = ("VSS", "x"); d["A"] = ("x", "n")
        yield d
def c2a_pvariants():
    for s in (0, 1):
        d = {"N1": ("VDD", "Q"), "N2": ("VDD", "Q"), "A": ("VDD", "n")}
        if s == 0: d["B"] = ("VDD", "xp"); d["Q"] = ("xp", "n")
        else:      d["Q"] = ("VDD", "xp"); d["B"] = ("xp", "n")
        yield d

CELLS = {
    "c2r_x1": {
        "gates": ["R", "A1", "B1", "Q1", "A2", "B2", "N"],
        "gn": {"R": "RESET_B", "A1": "A", "A2": "A", "B1": "B", "B2": "B", "Q1": "Q", "N": "n"},
        "nvariants": c2r_nvariants, "pvariants": c2r_pvariants,
        "nets": ["A", "B", "Q", "n", "F", "y", "yp", "x", "xp", "RESET_B"],
        "internal": ("x", "xp", "y", "yp"),
        "pins": ["A", "B", "RESET_B", "Q"],
        "twins": (),
    },
    "c2a_x1": {
        "gates": ["A", "B", "Q", "N1", "N2"],
        "gn": {"A": "A", "B": "B", "Q": "Q", "N1": "n", "N2": "n"},
        "nvariants": c2a_nvariants, "pvariants": c2a_pvariants,
        "nets": ["A", "B", "Q", "n", "x", "xp"],
        "internal": ("x", "xp"),
        "pins": ["A", "B", "Q"],
        "twins": (("N1", "N2"),),
    },
}

def width(slots):
    w = 0.0; prev = None
    for s in slots:
        if prev is not None:
            if s[0] == 'B' or prev[0] == 'B': w += 0.0
            elif prev[0] == 'D' and s[0] == 'D': w += 0.51
            else: w += 0.34
        prev = s
    return w

def plan(cell):
    """The plans of one cell, narrowest first: (width um, gate order, slots, Metal1 by (column, row))."""
    spec = CELLS[cell]
    GN = spec["gn"]
    sols = []
    NV = list(spec["nvariants"]()); PV = list(spec["pvariants"]())
    for order in itertools.permutations(spec["gates"]):
        if order[0] > order[-1]: continue   # mirror symmetry
        if any(order.index(a) > order.index(b) for a, b in spec["twins"]): continue
        for nd in NV:
            bn, nres = euler_rows(order, nd, 'N')
            if bn > 1: continue
            for pd in PV:
                bp, pres = euler_rows(order, pd, 'P')
                if bp > 1: continue
                for ns in nres:
                    for ps in pres:
                        slots = columns(order, ns, ps)
                        if slots is None: continue
                        # internal nets: appear once, no other terminal
                        cnt = collections.Counter()
                        for s in slots:
                            if s[0] == 'D': cnt[s[1]] += 1; cnt[s[2]] += 1
                        internal = tuple(k for k, v in cnt.items() if v == 1 and k in spec["internal"])
                        for trial in range(12):
                            rnd = random.Random(trial)
                            nets = list(spec["nets"])
                            onets = None
                            if trial:
                                onets = nets[:]; rnd.shuffle(onets)
                            # filter nets present
                            r = route(slots, GN, internal=internal, order_nets=None if onets is None else [n for n in onets if any((s[0]=='D' and n in s[1:]) or (s[0]=='G' and GN[s[1]]==n) for s in slots)])
                            if r:
                                acc = pin_access_ok(slots, r[0], spec["pins"])
                                if not all(acc.values()): continue
                                xs, w = compact_width(slots, r[0])
                                sols.append((w, order, slots, r[0]))
                                break
    sols.sort(key=lambda t: t[0])
    return sols

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CELLS:
        sys.exit("usage: python3 tools/plan_cell.py CELL  (CELL: %s)" % ", ".join(sorted(CELLS)))
    sols = plan(sys.argv[1])
    print(len(sols))
    seen = set()
    for w, order, slots, occ in sols[:15]:
        key = (order, tuple(slots))
        if key in seen: continue
        seen.add(key)
        print(w, order)
        print(show(slots, occ))
