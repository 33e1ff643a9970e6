# ==================================================================================================
#  plan_cell.py
#  Gate order and Metal1 row search for a cell
# ==================================================================================================
import collections
import heapq
import itertools
import random
import sys

LEVELS = ["N1", "N2", "L", "H", "P1", "P2"]
NL     = len(LEVELS)


# --------------------------------------------------------------------------------------------------
#  Diffusion rows
# --------------------------------------------------------------------------------------------------

def euler_rows(order, devs, side):
    """Least break count of one side and every (left, right, break) sequence of gates with it."""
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
    """Slots ('D', nnet, pnet), ('G', gate) and ('B',) of one gate order."""
    slots = []
    for i, g in enumerate(order):
        nl, nr, nb = nseq[i]; pl, pr, pb = pseq[i]
        if i == 0:
            slots.append(('D', nl, pl))
        else:
            # A break cuts both Activ rows. The side that runs on is split there and its net joined in Metal1.
            if nb or pb:
                slots.append(('D', nseq[i-1][1], pseq[i-1][1]))
                slots.append(('B',))
                slots.append(('D', nl, pl))
            else:
                slots.append(('D', nl, pl))
        slots.append(('G', g))
    slots.append(('D', nseq[-1][1], pseq[-1][1]))
    out = []
    for s in slots:
        out.append(s)
    return out


# --------------------------------------------------------------------------------------------------
#  Metal1 routers
# --------------------------------------------------------------------------------------------------

def route(slots, gatenet, rails=("VSS", "VDD"), internal=(), order_nets=None, gate_rows=(2, 3)):
    cols = [s for s in slots if s[0] != 'B']
    K = len(cols)
    occ = {}
    def put(c, l, net):
        if occ.get((c, l), net) != net:
            return False
        occ[(c, l)] = net
        return True

    # terminal options of each net, rails fixed
    terms = collections.defaultdict(list)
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
            terms[gatenet[s[1]]].append({(c, l) for l in gate_rows})
    nets = [n for n in terms if len(terms[n]) >= 1 and n not in rails]

    def span(n):
        cs = [c for t in terms[n] for (c, l) in t]
        return max(cs) - min(cs)
    if order_nets is None:
        order_nets = sorted(nets, key=span)

    # one net at a time, shortest span first
    paths = {}
    for net in order_nets:
        if net not in terms or net in rails: continue
        ts = terms[net]
        tree = set()
        first = ts[0]
        done_terms = [0]
        tree_nodes = None
        remaining = list(range(1, len(ts)))
        if not remaining:
            # a lone terminal takes any free option
            opt = [n for n in first if occ.get(n, net) == net]
            if not opt: return None
            occ[opt[0]] = net; paths[net] = {opt[0]}; continue
        sources = [n for n in first if occ.get(n, net) == net]
        tree_nodes = None
        cur = set()
        while remaining:
            # shortest path from the tree to the nearest remaining terminal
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


def route_negotiated(slots, gatenet, internal=(), gate_rows=(2, 3), rounds=40, poly=False, seed=None, growth=1.6):
    """Every net at once by negotiated congestion, or None when nodes are still shared after all rounds."""
    cols = [s for s in slots if s[0] != 'B']
    K = len(cols)
    fixed = {}
    terms = collections.defaultdict(list)
    for c, s in enumerate(cols):
        if s[0] == 'D':
            _, nn, pn = s
            if nn == 'VSS':
                fixed[(c, 0)] = 'VSS'
            elif nn and nn not in internal:
                terms[nn].append({(c, 0), (c, 1)})
            if pn == 'VDD':
                fixed[(c, 5)] = 'VDD'
            elif pn and pn not in internal:
                terms[pn].append({(c, 4), (c, 5)})
        else:
            net = gatenet[s[1]]
            # With poly, a gate joins the gate before it when they share a net, so the group needs one pad.
            prev = [k for k in range(c - 1, -1, -1) if cols[k][0] == 'G']
            rows = gate_rows.get(s[1], (2, 3)) if isinstance(gate_rows, dict) else gate_rows
            if poly and prev and gatenet[cols[prev[0]][1]] == net:
                terms[net][-1] |= {(c, l) for l in rows}
            else:
                terms[net].append({(c, l) for l in rows})

    nets = sorted(n for n in terms if n not in ("VSS", "VDD"))
    if seed is not None:
        random.Random(seed).shuffle(nets)
    history = collections.Counter()
    paths = {n: set() for n in nets}

    # rip up and reroute every net each round, node cost rising with present and past sharing
    for rnd in range(rounds):
        pres = 0.5 * (growth ** rnd)
        for net in nets:
            paths[net] = set()
            use = collections.Counter()
            for n2, p2 in paths.items():
                for node in p2:
                    use[node] += 1

            def cost(node):
                if fixed.get(node, net) != net:
                    return None
                return 1.0 + history[node] + pres * use[node]
            ts = terms[net]
            tree = set()
            todo = list(range(len(ts)))
            # start from the cheapest option of the first terminal
            first = [n for n in ts[0] if cost(n) is not None]
            if not first:
                return None
            tree.add(min(first, key=cost))
            todo.remove(0)
            while todo:
                targets = {n: ti for ti in todo for n in ts[ti] if cost(n) is not None}
                dist = {n: 0.0 for n in tree}
                prev = {}
                pq = [(0.0, n) for n in tree]
                heapq.heapify(pq)
                found = None
                while pq:
                    d, u = heapq.heappop(pq)
                    if d > dist.get(u, 1e18):
                        continue
                    if u in targets:
                        found = u
                        break
                    c, l = u
                    for v, w in (((c + 1, l), 1.0), ((c - 1, l), 1.0), ((c, l + 1), 1.3), ((c, l - 1), 1.3)):
                        if not (0 <= v[0] < K and 0 <= v[1] < NL):
                            continue
                        cv = cost(v)
                        if cv is None:
                            continue
                        nd = d + w * cv
                        if nd < dist.get(v, 1e18):
                            dist[v] = nd
                            prev[v] = u
                            heapq.heappush(pq, (nd, v))
                if found is None:
                    return None
                node = found
                while node not in tree:
                    tree.add(node)
                    node = prev[node]
                todo = [ti for ti in todo if not (ts[ti] & tree)]
            paths[net] = tree

        # done when no node is shared
        use = collections.Counter()
        for p2 in paths.values():
            for node in p2:
                use[node] += 1
        shared = [n for n, k in use.items() if k > 1]
        if not shared:
            occ = dict(fixed)
            for net, p2 in paths.items():
                for node in p2:
                    occ[node] = net
            return occ, paths
        for n in shared:
            history[n] += 1
    return None


# --------------------------------------------------------------------------------------------------
#  Plan checks and display
# --------------------------------------------------------------------------------------------------

def show(slots, occ, levels=LEVELS):
    cols = [s for s in slots if s[0] != 'B']
    lines = []
    for l in reversed(range(NL)):
        row = levels[l].ljust(3) + ' '
        for c in range(len(cols)):
            row += (occ.get((c, l), '.') or '.')[:4].ljust(5)
        lines.append(row)
    hdr = '    ' + ''.join(((s[1] if s[0]=='G' else (str(s[1])[:2]+'/'+str(s[2])[:2]))[:4]).ljust(5) for s in cols)
    return hdr + '\n' + '\n'.join(lines)


def compact_width(slots, occ, side_margin=0.33, gg=0.48):
    cols = [s for s in slots if s[0] != 'B']
    # breaks by column index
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
            d = gg
        else:
            clash = any(occ.get((c-1, l)) and occ.get((c, l)) and occ.get((c-1, l)) != occ.get((c, l)) for l in range(NL))
            d = 0.34 if clash else 0.255
        xs.append(round(xs[-1] + d, 3))
    return xs, xs[-1] + side_margin


def pads_ok(slots, occ, gatenet, gate_rows, poly=False):
    """Every gate column, or run of poly-joined gates, has its own net on a pad row."""
    cols = [s for s in slots if s[0] != 'B']
    gates = [(c, gatenet[s[1]]) for c, s in enumerate(cols) if s[0] == 'G']
    groups = []
    for c, net in gates:
        if poly and groups and groups[-1][0] == net:
            groups[-1][1].append(c)
        else:
            groups.append((net, [c]))
    for net, cs in groups:
        rows_of = lambda c: gate_rows.get(cols[c][1], (2, 3)) if isinstance(gate_rows, dict) else gate_rows
        counts = [sum(occ.get((c, l)) == net for l in rows_of(c)) for c in cs]
        if sum(counts) < 1 or (not poly and min(counts) < 1):
            return False
    return True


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
            # a lone node needs free neighbours on its row
            if not occ.get((c-1, l)) and not occ.get((c+1, l)): good = True; break
        ok[p] = good
    return ok


# --------------------------------------------------------------------------------------------------
#  Cells
# --------------------------------------------------------------------------------------------------

# A gate column is one NMOS and one PMOS on one poly line, named as in the cell source's COLUMNS.
#   gates                 gate columns
#   gn                    gate net of each column
#   nvariants, pvariants  diffusion nets of each column in every series order of the stacks
#   nets                  nets routed, in the order that the random net orders shuffle
#   internal              nets that need no Metal1 where they sit in one diffusion column only
#   pins                  signal ports that need room for an access via
#   twins                 interchangeable gate columns, searched in one order only
#   wide                  gates contacted on row L only, so the PMOS may be 1.01 um wide
#   negotiated            routed by route_negotiated
#   poly                  gates of one net with no other gate between join in poly (JOIN in the cell source)

# c2r_x1 stacks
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


# c2a_x1, n = NOT(A.(B + Q)) and Q = NOT n on fingers N1, N2, with A on columns A1 to Ak in parallel
# In the NMOS, s = 0 puts A at the foot and s = 1 next to n. In the PMOS, s = 0 puts B next to VDD and s = 1 Q.
def c2a_nvariants(acols):
    def variants():
        for s in (0, 1):
            d = {"N1": ("VSS", "Q"), "N2": ("VSS", "Q")}
            if s == 0: d["B"] = ("x", "n"); d["Q"] = ("x", "n")
            else:      d["B"] = ("VSS", "x"); d["Q"] = ("VSS", "x")
            for a in acols:
                d[a] = ("VSS", "x") if s == 0 else ("x", "n")
            yield d
    return variants


def c2a_pvariants(acols):
    def variants():
        for s in (0, 1):
            d = {"N1": ("VDD", "Q"), "N2": ("VDD", "Q")}
            if s == 0: d["B"] = ("VDD", "xp"); d["Q"] = ("xp", "n")
            else:      d["Q"] = ("VDD", "xp"); d["B"] = ("xp", "n")
            for a in acols:
                d[a] = ("VDD", "n")
            yield d
    return variants


def c2a_spec(acols, wide):
    gn = {"B": "B", "Q": "Q", "N1": "n", "N2": "n"}
    gn.update({a: "A" for a in acols})
    return {
        "gates": list(acols) + ["B", "Q", "N1", "N2"],
        "gn": gn,
        "nvariants": c2a_nvariants(acols), "pvariants": c2a_pvariants(acols),
        "nets": ["A", "B", "Q", "n", "x", "xp"],
        "internal": ("x", "xp"),
        "pins": ["A", "B", "Q"],
        "twins": (("N1", "N2"),) + tuple(zip(acols, acols[1:])),
        "wide": wide,
    }


# xnr2_x1, nd = NAND(A, B) and Y = NOT(nd.(A + B)), the kit's xnor2 topology
# The output stage's B has two fingers, OB and OB2, in parallel on both sides.
XNR2_OA = ("OA",)
XNR2_OB = ("OB", "OB2")


def xnr2_nvariants():
    for s in (0, 1):
        for t in (0, 1):
            d = {}
            if s == 0: d["NB"] = ("nd", "n2"); d["NA"] = ("n2", "VSS")
            else:      d["NA"] = ("nd", "n2"); d["NB"] = ("n2", "VSS")
            if t == 0: d["N"] = ("m", "Y"); ab = ("VSS", "m")
            else:      d["N"] = ("VSS", "m"); ab = ("m", "Y")
            for g in XNR2_OA + XNR2_OB:
                d[g] = ab
            yield d


def xnr2_pvariants():
    for u in (0, 1):
        d = {"NA": ("VDD", "nd"), "NB": ("VDD", "nd"), "N": ("VDD", "Y")}
        top, bottom = (XNR2_OA, XNR2_OB) if u == 0 else (XNR2_OB, XNR2_OA)
        for g in top:
            d[g] = ("VDD", "p")
        for g in bottom:
            d[g] = ("p", "Y")
        yield d


# clken_c3, the 14-device two-stage form of clken_x1, s = NOT(A + B.C) and Y = NOT(A.(B + C) + s)
# No plan of it routes in six Metal1 rows, so clken_x1 takes two devices more.

# Columns A1 to C2 each take one stage's device of their net on each side, in either assignment.
def _clken_assign(devs):
    for a, b, c in itertools.product((0, 1), repeat=3):
        d = {"S": devs["YS"]}
        for net, flip in (("A", a), ("B", b), ("C", c)):
            first, second = ("S" + net, "Y" + net) if not flip else ("Y" + net, "S" + net)
            d[net + "1"] = devs[first]; d[net + "2"] = devs[second]
        yield d


def clken_c3_nvariants():
    for v in (0, 1):
        for w in (0, 1):
            d = {"SA": ("VSS", "s"), "YS": ("VSS", "Y")}
            if v == 0: d["SB"] = ("s", "q"); d["SC"] = ("q", "VSS")
            else:      d["SC"] = ("s", "q"); d["SB"] = ("q", "VSS")
            if w == 0: d["YA"] = ("Y", "k"); d["YB"] = ("k", "VSS"); d["YC"] = ("k", "VSS")
            else:      d["YB"] = ("Y", "k"); d["YC"] = ("Y", "k"); d["YA"] = ("k", "VSS")
            yield from _clken_assign(d)


def clken_c3_pvariants():
    for v in (0, 1):
        for x in (0, 1):
            for bc in (0, 1):
                d = {}
                if v == 0: d["SA"] = ("VDD", "r"); d["SB"] = ("r", "s"); d["SC"] = ("r", "s")
                else:      d["SB"] = ("VDD", "r"); d["SC"] = ("VDD", "r"); d["SA"] = ("r", "s")
                top, bot = ("VDD", "j") if x == 0 else ("j", "Y")     # the parallel group A || (B-C)
                if x == 0: d["YS"] = ("j", "Y")
                else:      d["YS"] = ("VDD", "j")
                d["YA"] = (top, bot)
                f, g = ("YB", "YC") if bc == 0 else ("YC", "YB")
                d[f] = (top, "h"); d[g] = ("h", bot)
                yield from _clken_assign(d)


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
    # A on two columns, every gate on row L for a 1.01 um PMOS
    "c2a_x1": c2a_spec(("A1", "A2"), True),
    "xnr2_x1": {
        "gates": ["NA", "NB", "OA", "OB", "OB2", "N"],
        "gn": {"NA": "A", "OA": "A", "NB": "B", "OB": "B", "OB2": "B", "N": "nd"},
        "nvariants": xnr2_nvariants, "pvariants": xnr2_pvariants,
        "nets": ["A", "B", "Y", "nd", "m", "n2", "p"],
        "internal": ("n2", "p", "m"),
        "pins": ["A", "B", "Y"],
        "twins": (("OB", "OB2"),),
        "wide": True,
        "negotiated": True,
    },
    "clken_c3": {
        "gates": ["A1", "A2", "B1", "B2", "C1", "C2", "S"],
        "gn": {"A1": "A", "A2": "A", "B1": "B", "B2": "B", "C1": "C", "C2": "C", "S": "s"},
        "nvariants": clken_c3_nvariants, "pvariants": clken_c3_pvariants,
        "nets": ["A", "B", "C", "Y", "s", "q", "r", "k", "j", "h"],
        "internal": ("q", "r", "k", "j", "h"),
        "pins": ["A", "B", "C", "Y"],
        "twins": (("A1", "A2"), ("B1", "B2"), ("C1", "C2")),
        "wide": False,
        "negotiated": True,
        "poly": True,
    },
}


# clken_x1, Y = NOT(A.(B + C) + Ab.nd) with Ab = NOT A and nd = NOT(B.C), 16 devices
def clken_nvariants():
    for w in (0, 1):
        for z in (0, 1):
            for bc in (0, 1):
                d = {"IA": ("VSS", "Ab")}
                if w == 0: d["A"] = ("Y", "k"); d["B"] = ("k", "VSS"); d["C"] = ("k", "VSS")
                else:      d["B"] = ("Y", "k"); d["C"] = ("Y", "k"); d["A"] = ("k", "VSS")
                if z == 0: d["Ab"] = ("Y", "m"); d["N"] = ("m", "VSS")
                else:      d["N"] = ("Y", "m"); d["Ab"] = ("m", "VSS")
                if bc == 0: d["NB"] = ("nd", "g"); d["NC"] = ("g", "VSS")
                else:       d["NC"] = ("nd", "g"); d["NB"] = ("g", "VSS")
                yield d


def clken_pvariants():
    for x in (0, 1):
        for bc in (0, 1):
            d = {"IA": ("VDD", "Ab"), "NB": ("VDD", "nd"), "NC": ("VDD", "nd")}
            # groups A || B-C and Ab || N in series, either one at VDD
            g1 = ("VDD", "u") if x == 0 else ("u", "Y")
            g2 = ("u", "Y") if x == 0 else ("VDD", "u")
            d["A"] = g1
            f, g = ("B", "C") if bc == 0 else ("C", "B")
            d[f] = (g1[0], "h"); d[g] = ("h", g1[1])
            d["Ab"] = g2; d["N"] = g2
            yield d


CELLS["clken_16"] = {
    "gates": ["IA", "A", "B", "C", "Ab", "N", "NB", "NC"],
    "gn": {"IA": "A", "A": "A", "B": "B", "C": "C", "Ab": "Ab", "N": "nd", "NB": "B", "NC": "C"},
    "nvariants": clken_nvariants, "pvariants": clken_pvariants,
    "nets": ["A", "B", "C", "Y", "Ab", "nd", "k", "m", "g", "u", "h"],
    "internal": ("k", "m", "g", "u", "h"),
    "pins": ["A", "B", "C", "Y"],
    "twins": (),
    "wide": False,
    "negotiated": True,
}


# clken_x1 with B and C in three fingers each, 24 devices
# Twelve gates are too many to try every order, so the columns are given and only the Metal1 is searched. The
# fingers of one net join in poly, so each group needs one gate contact.
CELLS["clken_x1"] = {
    "columns": ["Ab/Ab IA VSS/VDD | k/VDD A Y/u Ab m/Y N VSS/u B1 k/h B2 VSS/u B3 k/h "
                "C1 VSS/VDD C2 k/h C3 VSS/VDD NB g/nd NC nd/VDD"],
    "gn": {"IA": "A", "A": "A", "Ab": "Ab", "N": "nd", "NB": "B", "NC": "C",
           "B1": "B", "B2": "B", "B3": "B", "C1": "C", "C2": "C", "C3": "C"},
    "internal": ("m", "g"),
    "pins": ["A", "B", "C", "Y"],
    "poly": True,
    "seeds": 10,
}


# --------------------------------------------------------------------------------------------------
#  Search
# --------------------------------------------------------------------------------------------------

def parse_columns(text):
    """Slots of a column string: NNET/PNET, GATE, or | for a break."""
    slots = []
    for tok in text.split():
        if tok == "|":
            slots.append(('B',))
        elif "/" in tok:
            n, p = tok.split("/")
            slots.append(('D', None if n == "-" else n, None if p == "-" else p))
        else:
            slots.append(('G', tok))
    return slots


def plan_columns(spec):
    """Plans of the given column strings, each routed from several seeds."""
    sols = []
    rows = spec.get("rows", (2, 3))
    for text in spec["columns"]:
        slots = parse_columns(text)
        for seed in [None] + list(range(spec.get("seeds", 10))):
            r = route_negotiated(slots, spec["gn"], internal=spec["internal"], gate_rows=rows, rounds=100,
                                 poly=spec.get("poly", False), seed=seed)
            if not r or not pads_ok(slots, r[0], spec["gn"], rows, spec.get("poly", False)):
                continue
            xs, w = compact_width(slots, r[0])
            sols.append((w, tuple(s[1] for s in slots if s[0] == 'G'), slots, r[0]))
    return sols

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
    """Plans of one cell, narrowest first, as (width um, gate order, slots, Metal1 by (column, row))."""
    spec = CELLS[cell]
    if "columns" in spec:
        return sorted(plan_columns(spec), key=lambda t: t[0])
    GN = spec["gn"]
    wide = spec.get("wide", False)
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
                        # internal nets in one diffusion column only
                        cnt = collections.Counter()
                        for s in slots:
                            if s[0] == 'D': cnt[s[1]] += 1; cnt[s[2]] += 1
                        internal = tuple(k for k, v in cnt.items() if v == 1 and k in spec["internal"])
                        # A wide cell contacts its gates on row L (index 2) only. Row H then lies over the
                        # PMOS Activ and carries wiring only.
                        if spec.get("negotiated"):
                            poly = spec.get("poly", False)
                            r = route_negotiated(slots, GN, internal=internal, gate_rows=(2,) if wide else (2, 3), poly=poly)
                            if r and pads_ok(slots, r[0], GN, (2,) if wide else (2, 3), poly) and all(pin_access_ok(slots, r[0], spec["pins"]).values()):
                                xs, w = compact_width(slots, r[0])
                                sols.append((w, order, slots, r[0]))
                            continue
                        for trial in range(12):
                            rnd = random.Random(trial)
                            nets = list(spec["nets"])
                            onets = None
                            if trial:
                                onets = nets[:]; rnd.shuffle(onets)
                            # nets present in these slots
                            r = route(slots, GN, internal=internal, order_nets=None if onets is None else [n for n in onets if any((s[0]=='D' and n in s[1:]) or (s[0]=='G' and GN[s[1]]==n) for s in slots)],
                                      gate_rows=(2,) if wide else (2, 3))
                            if r:
                                acc = pin_access_ok(slots, r[0], spec["pins"])
                                if not all(acc.values()): continue
                                xs, w = compact_width(slots, r[0])
                                sols.append((w, order, slots, r[0]))
                                break
    sols.sort(key=lambda t: t[0])
    return sols


# --------------------------------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------------------------------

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
