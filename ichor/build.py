# ==================================================================================================
#  build.py
#  Cell source to GDS and access-point JSON
# ==================================================================================================
import argparse
import json
import math
import multiprocessing
import os
import re
import runpy
import sys

import klayout.db as db

from .spice import subckt_ports
from .template import T, LAYERS, r5
from .pcells import register, LIB_NAME
from .pcells.common import RuleError, require
from .pcells import column as pc_column, contacts as pc_contacts, frame as pc_frame

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROWS  = ["N1", "N2", "L", "H", "P1", "P2"]                 # bottom to top
RAILS = ("VSS", "VDD")
R     = T.rule
HALF  = R["Cnt.a"] / 2                                     # half width of a Metal1 node
LANE  = r5(R["Cnt.a"] + R["M1.b"])                         # column pitch with two nets side by side
SIDE  = r5(T.activ_side + R["Cnt.c"] + R["Cnt.a"] / 2)     # end diffusion column to the cell side


# --------------------------------------------------------------------------------------------------
#  Cell source
# --------------------------------------------------------------------------------------------------

def ports_of(cdl_path, name):
    try:
        return subckt_ports(open(cdl_path).read(), name)
    except ValueError as e:
        raise ValueError(f"{cdl_path}: {e}")


class Source:
    def __init__(self, name, path=None, cdl=None):
        self.name = name
        path = path or os.path.join(ROOT, "cells", name, name + ".py")
        cdl = cdl or os.path.join(ROOT, "cells", name, name + ".cdl")
        g = runpy.run_path(path)
        self.wn = float(g.get("WN", 0.0))
        self.wp = float(g.get("WP", 0.0))
        self.wp_gates = {str(k): float(v) for k, v in g.get("WP_GATES", {}).items()}
        self.frame = dict(g.get("FRAME", {}))
        self.space = {int(k): float(v) for k, v in g.get("SPACE", {}).items()}
        self.join = [str(j).split() for j in g.get("JOIN", ())]
        self.ports = ports_of(cdl, name)
        cols = g.get("COLUMNS", "").split()
        self.cols = []          # ("D", nnet, pnet) or ("G", name, net)
        self.breaks = set()     # column index before a break
        for tok in cols:
            if tok == "|":
                require(self.cols and self.cols[-1][0] == "D", "Act.b", "a break must follow a diffusion column")
                self.breaks.add(len(self.cols) - 1)
            elif ":" in tok:
                gname, net = tok.split(":", 1)
                self.cols.append(("G", gname, net))
            elif "/" in tok:
                nn, pn = tok.split("/", 1)
                self.cols.append(("D", None if nn == "-" else nn, None if pn == "-" else pn))
            else:
                raise ValueError(f"{name}: column token {tok!r} is neither NNET/PNET, NAME:NET nor |")

        # Metal1 grid by (column, row)
        self.grid = {}
        m1 = g.get("METAL1", {})
        for row, text in m1.items():
            if row not in ROWS:
                raise ValueError(f"{name}: METAL1 row {row!r} is not one of {ROWS}")
            toks = text.split()
            if len(toks) != len(self.cols):
                raise ValueError(f"{name}: METAL1 row {row} has {len(toks)} tokens for {len(self.cols)} columns")
            for c, t in enumerate(toks):
                if t != ".":
                    self.grid[(c, ROWS.index(row))] = t
        self._check_tokens()

    def gate_wp(self, c):
        """PMOS width of gate column c."""
        return self.wp_gates.get(self.cols[c][1], self.wp)

    def diffusion_wp(self, c):
        """PMOS width of diffusion column c, that of its narrower gate neighbour."""
        # The wider gate's own Activ reaches Act.c past its gate edge, beyond the column's centre (Built._step).
        ws = []
        if c > 0 and self.cols[c - 1][0] == "G" and (c - 1) not in self.breaks:
            ws.append(self.gate_wp(c - 1))
        if c + 1 < len(self.cols) and self.cols[c + 1][0] == "G" and c not in self.breaks:
            ws.append(self.gate_wp(c + 1))
        return min(ws) if ws else self.wp

    def _check_tokens(self):
        # PMOS widths by gate column
        names = {col[1] for col in self.cols if col[0] == "G"}
        for n in self.wp_gates:
            require(n in names, "Act.a", f"{self.name}: WP_GATES names {n}, which is not a gate column")

        # Activ runs end on diffusion
        for c, col in enumerate(self.cols):
            if col[0] == "G":
                require(0 < c < len(self.cols) - 1, "Act.c", f"{self.name}: gate {col[1]} ends a run of Activ")

        # gate or break between diffusions
        for c, col in enumerate(self.cols):
            if col[0] == "D" and c not in self.breaks and c + 1 < len(self.cols):
                require(self.cols[c + 1][0] == "G", "Act.b", f"{self.name}: two diffusion columns {c}, {c+1} with no gate or break")

        # rail nets on rail contacts only
        for (c, r), net in self.grid.items():
            if net in RAILS:
                col = self.cols[c]
                ok = col[0] == "D" and ((net == "VSS" and r == 0 and col[1] == "VSS") or (net == "VDD" and r == 5 and col[2] == "VDD"))
                require(ok, "M1.b", f"{self.name}: {net} at column {c} row {ROWS[r]} is not a rail contact (VSS on N1, VDD on P2)")

        # poly-joined gate groups
        gates = [c for c, col in enumerate(self.cols) if col[0] == "G"]
        by_name = {self.cols[c][1]: c for c in gates}
        self.groups = []
        for names in self.join:
            require(len(names) >= 2, "Gat.b", f"{self.name}: JOIN group {names} has fewer than two gates")
            for n in names:
                require(n in by_name, "Gat.b", f"{self.name}: JOIN names {n}, which is not a gate column")
            cs = [by_name[n] for n in names]
            require(cs == sorted(cs), "Gat.b", f"{self.name}: JOIN group {names} is not in column order")
            require(len({self.cols[c][2] for c in cs}) == 1, "Gat.b", f"{self.name}: JOIN group {names} joins gates of different nets")
            between = [c for c in gates if cs[0] < c < cs[-1] and c not in cs]
            require(not between, "Gat.b", f"{self.name}: JOIN group {names} crosses gate column {between[:1]}")
            require(not any(c in g for g in self.groups for c in cs), "Gat.b", f"{self.name}: gate in two JOIN groups")
            self.groups.append(cs)

        # gate nets on row L or H
        joined = {c for g in self.groups for c in g}
        for c, col in enumerate(self.cols):
            if col[0] == "G" and c not in joined:
                require(self.pad_row(c), "Cnt.d", f"{self.name}: gate {col[1]} needs its net {col[2]} on row L or H")
        for g in self.groups:
            require(any(self.pad_row(c) for c in g), "Cnt.d",
                    f"{self.name}: JOIN group of net {self.cols[g[0]][2]} needs its net on row L or H at one of its gates")

    def pad_row(self, c):
        """Gate contact row, L where the gate's net is on L, else H, or "" for none."""
        rows = [r for r in (2, 3) if self.grid.get((c, r)) == self.cols[c][2]]
        return ROWS[rows[0]] if rows else ""

    def positions(self):
        xs = []
        for c in range(len(self.cols)):
            if c == 0:
                xs.append(0.0)
                continue
            a, b = self.cols[c - 1], self.cols[c]
            if (c - 1) in self.breaks:
                d = 2 * (R["Cnt.a"] / 2 + R["Cnt.c"]) + R["Act.b"]
            elif a[0] == "G" and b[0] == "G":
                d = T.gate_pitch_pad          # both gates carry a contact pad
            else:
                clash = any(self.grid.get((c - 1, r)) and self.grid.get((c, r)) and self.grid[(c - 1, r)] != self.grid[(c, r)]
                            for r in range(len(ROWS)))
                d = LANE if clash else T.gate_to_cont
            d += self.space.get(c, 0.0)
            xs.append(r5(xs[-1] + d))
        return xs


def _dbox(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


# --------------------------------------------------------------------------------------------------
#  Cell layout
# --------------------------------------------------------------------------------------------------

class Built:
    """Layout of one cell with its Metal1 by net."""

    def __init__(self, src):
        self.src = src
        register()
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(src.name)
        self.m1 = {}            # net -> list of DBox
        self.width = 0.0
        self.access = {}

    def add_m1(self, net, b):
        self.m1.setdefault(net, []).append(b)
        self.top.shapes(self.ly.layer(*LAYERS["Metal1"])).insert(b)

    def place(self, pcell, params, x):
        lib = db.Library.library_by_name(LIB_NAME)
        pid = lib.layout().pcell_id(pcell)
        ci = self.ly.add_pcell_variant(lib, pid, params)
        self.top.insert(db.DCellInstArray(ci, db.DTrans(x, 0.0)))

    def build(self):
        s = self.src

        # columns centred in whole sites
        xs = s.positions()
        if s.cols:
            content = xs[-1] + 2 * SIDE
            sites = int(math.ceil(round(content / T.site_w, 6)))
            shift = SIDE + (sites * T.site_w - content) / 2
            shift = round(shift / R["grid"]) * R["grid"]
            xs = [r5(x + shift) for x in xs]
        else:
            sites = int(s.frame.get("sites", 1))

        # frame and rails
        fr = {"sites": sites, "psd": bool(s.frame.get("psd", True)), "ties": bool(s.frame.get("ties", False))}
        pc_frame.check(fr["sites"], fr["ties"])
        self.width = r5(sites * T.site_w)
        self.sites = sites
        self.xs = xs
        self.place("Frame", fr, 0.0)
        self.m1.setdefault("VSS", []).append(_dbox(0, -T.rail_w / 2, self.width, T.rail_w / 2))
        self.m1.setdefault("VDD", []).append(_dbox(0, T.row_h - T.rail_w / 2, self.width, T.row_h + T.rail_w / 2))
        if fr["ties"]:
            self._tie_m1()

        # gate and diffusion columns
        for c, col in enumerate(s.cols):
            x = xs[c]
            if col[0] == "G":
                ext_l = x - xs[c - 1] if c > 0 else 0.0
                ext_r = xs[c + 1] - x if c + 1 < len(s.cols) else 0.0
                if c > 0 and s.cols[c - 1][0] == "G":
                    ext_l = (x - xs[c - 1]) / 2
                if c + 1 < len(s.cols) and s.cols[c + 1][0] == "G":
                    ext_r = (xs[c + 1] - x) / 2
                pad = s.pad_row(c)
                wp = s.gate_wp(c)
                for side in (-1, 1):
                    step = self._step(c, side)
                    if step is not None:
                        if side < 0:
                            ext_l = max(ext_l, step)
                        else:
                            ext_r = max(ext_r, step)
                pc_column.check(s.wn, wp, pad, ext_l, ext_r)
                self.place("Column", {"wn": s.wn, "wp": wp, "pad": pad, "ext_l": ext_l, "ext_r": ext_r}, x)
                for b in pc_column.m1_boxes(pad):
                    self.m1.setdefault(col[2], []).append(_dbox(x + b[0], b[1], x + b[2], b[3]))
            else:
                _, nn, pn = col
                nrows = [ROWS[r] for r in (0, 1) if nn and s.grid.get((c, r)) == nn]
                prows = [ROWS[r] for r in (4, 5) if pn and s.grid.get((c, r)) == pn]
                n_rail, p_rail = nn == "VSS", pn == "VDD"
                params = {"n_rows": ",".join(nrows), "p_rows": ",".join(prows),
                          "wn": s.wn if nn else 0.0, "wp": s.diffusion_wp(c) if pn else 0.0,
                          "n_rail": n_rail, "p_rail": p_rail}
                pc_contacts.check(params["n_rows"], params["p_rows"], params["wn"], params["wp"], n_rail, p_rail)
                self.place("Contacts", params, x)
                boxes = pc_contacts.m1_boxes(params["n_rows"], params["p_rows"], n_rail, p_rail)
                for side, net in (("n", nn), ("p", pn)):
                    for b in boxes[side]:
                        self.m1.setdefault(net, []).append(_dbox(x + b[0], b[1], x + b[2], b[3]))

        # poly strips of joined gates
        for g in s.groups:
            self._strip(xs[g[0]], xs[g[-1]])

        # wiring, checks and pins
        self._wires()
        self._fill_notches()
        self._flatten()
        self._check()
        self._pins()
        return self

    def _neighbour_wp(self, c, side):
        """PMOS width next to gate column c on one side, None past a break or the cell's end."""
        s = self.src
        n = c + side
        if not 0 <= n < len(s.cols) or (min(c, n) in s.breaks):
            return None
        return s.gate_wp(n) if s.cols[n][0] == "G" else s.diffusion_wp(n)

    def _step(self, c, side):
        """Activ reach of a wider gate toward a narrower PMOS neighbour, else None."""
        # The wide PMOS keeps its full width Act.c past its gate edge. The narrower gate beyond must then keep
        # its poly and pad Gat.d, and its contact Cnt.e, from that step.
        s, xs = self.src, self.xs
        w = self._neighbour_wp(c, side)
        if w is None or w >= s.gate_wp(c) - 1e-9:
            return None
        reach = T.gate_l / 2 + R["Act.c"]
        step_x = xs[c] + side * reach
        for g in range(c + side, c + 3 * side, side):
            if not 0 <= g < len(s.cols) or s.cols[g][0] != "G":
                continue
            gap = abs(xs[g] - step_x)
            require(gap - T.gate_l / 2 >= R["Gat.d"] - 1e-9, "Gat.d",
                    f"{s.name}: gate {s.cols[g][1]} closer than Gat.d to the wider Activ of {s.cols[c][1]}")
            if s.pad_row(g) == "H":
                require(gap - T.gc_poly / 2 >= R["Gat.d"] - 1e-9, "Gat.d",
                        f"{s.name}: pad of {s.cols[g][1]} closer than Gat.d to the wider Activ of {s.cols[c][1]}")
                require(gap - R["Cnt.a"] / 2 >= R["Cnt.e"] - 1e-9, "Cnt.e",
                        f"{s.name}: contact of {s.cols[g][1]} closer than Cnt.e to the wider Activ of {s.cols[c][1]}")
            break
        return reach

    def _strip(self, x0, x1):
        # The strip runs midway between rows L and H, so it stays clear of both pad rows' contacts and of the
        # Activ of a PMOS contacted on row H.
        y = (T.levels["L"] + T.levels["H"]) / 2
        hw = T.gate_l / 2
        ntop = T.nmos_top
        wp = max([self.src.wp] + list(self.src.wp_gates.values()))
        pbot = T.pmos_top_max - wp
        require(y - hw - ntop >= R["Gat.d"] - 1e-9 and pbot - (y + hw) >= R["Gat.d"] - 1e-9, "Gat.d",
                f"{self.src.name}: joining strip closer than Gat.d to the Activ (wp = {wp})")
        self.top.shapes(self.ly.layer(*LAYERS["GatPoly"])).insert(_dbox(x0 - hw, y - hw, x1 + hw, y + hw))

    def _tie_m1(self):
        # tie Metal1 of cell tap, checked as rail metal
        for net, b in pc_frame.tie_m1(self.width).items():
            self.m1[net].append(_dbox(*b))

    def _wires(self):
        s, xs = self.src, self.xs

        # row wires
        for r in range(len(ROWS)):
            y = T.levels[ROWS[r]]
            # Wires on rows L and H are as tall as the access Via1's Metal1 pad, so that a via dropped on them
            # leaves no notch.
            hh = (T.via_m1[3] - T.via_m1[1]) / 2 if ROWS[r] in ("L", "H") else HALF
            c = 0
            while c < len(s.cols):
                net = s.grid.get((c, r))
                if not net:
                    c += 1
                    continue
                e = c
                while s.grid.get((e + 1, r)) == net:
                    e += 1
                if e > c:
                    self.add_m1(net, _dbox(xs[c] - HALF, y - hh, xs[e] + HALF, y + hh))
                c = e + 1

        # column wires
        for c in range(len(s.cols)):
            r = 0
            while r < len(ROWS):
                net = s.grid.get((c, r))
                if not net:
                    r += 1
                    continue
                e = r
                while s.grid.get((c, e + 1)) == net:
                    e += 1
                if e > r:
                    self.add_m1(net, _dbox(xs[c] - HALF, T.levels[ROWS[r]] - HALF, xs[c] + HALF, T.levels[ROWS[e]] + HALF))
                r = e + 1

        # no loose Metal1 nodes
        for (c, r), net in s.grid.items():
            col = s.cols[c]
            own = (col[0] == "G" and r in (2, 3) and col[2] == net) or \
                  (col[0] == "D" and ((r in (0, 1) and col[1] == net) or (r in (4, 5) and col[2] == net)))
            joined = any(s.grid.get(nb) == net for nb in ((c - 1, r), (c + 1, r), (c, r - 1), (c, r + 1)))
            require(own or joined, "M1.d", f"{s.name}: lone Metal1 of {net} at column {c} row {ROWS[r]}")

    def _fill_notches(self):
        """Fill each net's own Metal1 notches narrower than M1.b."""
        # A gate pad's Metal1 stands 0.025 um above and below a row wire, so a pad beside a strap of its own
        # net leaves a notch that the kit's deck flags.
        um = lambda v: int(round(v * 1000))
        for net in sorted(self.m1):
            for _ in range(4):
                reg = self._net_region(net)
                pairs = list(reg.notch_check(um(R["M1.b"])).each())
                if not pairs:
                    break
                for ep in pairs:
                    # fill between the facing edges
                    e1, e2 = ep.first, ep.second
                    if e1.x1 == e1.x2 and e2.x1 == e2.x2:            # vertical edges, fill in x
                        lo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
                        hi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
                        box = (min(e1.x1, e2.x1), lo, max(e1.x1, e2.x1), hi)
                    elif e1.y1 == e1.y2 and e2.y1 == e2.y2:          # horizontal edges, fill in y
                        lo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
                        hi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
                        box = (lo, min(e1.y1, e2.y1), hi, max(e1.y1, e2.y1))
                    else:
                        raise RuleError("M1.b", f"{self.src.name}: Metal1 notch of {net} between edges that are not parallel")
                    if box[2] <= box[0] or box[3] <= box[1]:
                        raise RuleError("M1.b", f"{self.src.name}: Metal1 notch of {net} between edges that do not face")
                    self.add_m1(net, _dbox(*(v / 1000 for v in box)))
            else:
                raise RuleError("M1.b", f"{self.src.name}: Metal1 notch of {net} left after filling")

    def _flatten(self):
        self.top.flatten(True)
        for ci in [c.cell_index() for c in self.ly.each_cell() if c.cell_index() != self.top.cell_index()]:
            if self.ly.is_valid_cell_index(ci):
                self.ly.delete_cell(ci)

    def _region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.ly.layer(*LAYERS[name])))

    def _net_region(self, net):
        reg = db.Region()
        for b in self.m1.get(net, []):
            reg.insert(db.Box(int(round(b.left * 1000)), int(round(b.bottom * 1000)),
                              int(round(b.right * 1000)), int(round(b.top * 1000))))
        return reg.merged()

    def _check(self):
        um = lambda v: int(round(v * 1000))

        # Metal1 between nets
        nets = {n: self._net_region(n) for n in self.m1}
        names = sorted(nets)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                if nets[a].interacting(nets[b]).count():
                    raise RuleError("M1.b", f"{self.src.name}: Metal1 of {a} and {b} touch")
                if nets[a].separation_check(nets[b], um(R["M1.b"])).count():
                    raise RuleError("M1.b", f"{self.src.name}: Metal1 of {a} and {b} closer than M1.b")

        # width, space and area
        allm1 = self._region("Metal1").merged()
        if allm1.width_check(um(R["M1.a"])).count():
            raise RuleError("M1.a", f"{self.src.name}: Metal1 narrower than M1.a")
        if allm1.with_area(0, um(1) * um(R["M1.d"]), False).count():
            raise RuleError("M1.d", f"{self.src.name}: Metal1 smaller than M1.d")
        if allm1.space_check(um(R["M1.b"])).count():
            raise RuleError("M1.b", f"{self.src.name}: Metal1 notch or space under M1.b")
        poly = self._region("GatPoly").merged()
        if poly.space_check(um(R["Gat.b"])).count():
            raise RuleError("Gat.b", f"{self.src.name}: GatPoly closer than Gat.b")
        act = self._region("Activ").merged()
        if act.space_check(um(R["Act.b"])).count():
            raise RuleError("Act.b", f"{self.src.name}: Activ closer than Act.b")
        if self._region("Cont").space_check(um(R["Cnt.b"])).count():
            raise RuleError("Cnt.b", f"{self.src.name}: Cont closer than Cnt.b")

        # signal Metal1 off the cell sides
        side = db.Region(db.Box(um(T.m1_side), um(-1), um(self.width - T.m1_side), um(T.row_h + 1)))
        for n, reg in nets.items():
            if n in RAILS:
                continue
            if (reg - side).count():
                raise RuleError("M1.b", f"{self.src.name}: Metal1 of {n} within M1.b/2 of the cell's side")

    def _pins(self):
        um = lambda v: int(round(v * 1000))
        s = self.src
        signal = [p for p in s.ports if p not in RAILS]
        for p in signal:
            require(p in self.m1, "Cnt.h", f"{s.name}: port {p} has no Metal1")
        nets = {n: self._net_region(n) for n in self.m1}
        pin_l = self.ly.layer(*LAYERS["Metal1.pin"])
        txt_l = self.ly.layer(*LAYERS["Metal1.text"])
        vm1 = T.via_m1
        vc = T.via_cut

        # access points and labels
        for p in signal:
            reg = nets[p]
            self.top.shapes(pin_l).insert(reg)
            others = db.Region()
            for n, r in nets.items():
                if n != p:
                    others += r

            # track crossings where the access Via1 fits
            pts = []
            nj = int(round(self.width / T.site_w))
            for j in range(nj):
                x = T.m2_track_x(j)
                for y in T.m1_tracks:
                    cut = db.Region(db.Box(um(x + vc[0]), um(y + vc[1]), um(x + vc[2]), um(y + vc[3])))
                    pad = db.Region(db.Box(um(x + vm1[0]), um(y + vm1[1]), um(x + vm1[2]), um(y + vm1[3])))
                    if not (cut & reg).count():
                        continue
                    if (cut - reg - pad).count():
                        continue
                    if pad.interacting(others).count() or pad.separation_check(others, um(R["M1.b"])).count():
                        continue
                    merged = (pad + reg).merged()
                    if merged.space_check(um(R["M1.b"])).count() or merged.width_check(um(R["M1.a"])).count():
                        continue
                    if x + vm1[0] < T.m1_side - 1e-9 or x + vm1[2] > self.width - T.m1_side + 1e-9:
                        continue
                    pts.append((r5(x), r5(y)))
            require(pts, "V1.c", f"{s.name}: pin {p} has no access point where the kit's {T.via_m1} Via1 pad fits")
            self.access[p] = pts

            # label at the first access point
            lx, ly_ = self._label_point(p, reg, pts[0])
            self.top.shapes(txt_l).insert(db.DText(p, db.DTrans(lx, ly_)))
        self._distinct_tracks()

    def _distinct_tracks(self):
        """Match every pin to an access point on a Metal2 track of its own."""
        # Two Via1 on one Metal2 track 0.42 um apart leave their Metal2 pads closer than Mn.b, so a router can
        # use only one of them.
        match = {}

        def augment(p, seen):
            for x in sorted({pt[0] for pt in self.access[p]}):
                if x in seen:
                    continue
                seen.add(x)
                if x not in match or augment(match[x], seen):
                    match[x] = p
                    return True
            return False

        for p in self.access:
            require(augment(p, set()), "Mn.b", f"{self.src.name}: pin {p} has no Metal2 track of its own among the pins' access points")

    def _label_point(self, net, reg, pt):
        um = lambda v: int(round(v * 1000))
        x, y = pt
        for poly in reg.each():
            if poly.inside(db.Point(um(x), um(y))):
                return x, y
        # else the nearest point of the pin's metal
        best = None
        for b in self.m1[net]:
            cx = min(max(x, b.left + 0.01), b.right - 0.01)
            cy = min(max(y, b.bottom + 0.01), b.top - 0.01)
            d = abs(cx - x) + abs(cy - y)
            if best is None or d < best[0]:
                best = (d, r5(cx), r5(cy))
        return best[1], best[2]

    def write(self, out_dir):
        os.makedirs(out_dir, exist_ok=True)
        gds = os.path.join(out_dir, self.src.name + ".gds")
        opt = db.SaveLayoutOptions()
        opt.write_context_info = False
        self.ly.write(gds, opt)
        info = {"cell": self.src.name, "sites": self.sites, "width_um": self.width, "height_um": T.row_h,
                "area_um2": r5(self.width * T.row_h), "ports": self.src.ports,
                "access": {p: [list(pt) for pt in v] for p, v in self.access.items()}}
        with open(os.path.join(out_dir, self.src.name + ".json"), "w") as f:
            json.dump(info, f, indent=1)
        return gds


# --------------------------------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------------------------------

def all_cells():
    d = os.path.join(ROOT, "cells")
    return sorted(n for n in os.listdir(d) if os.path.isfile(os.path.join(d, n, n + ".py")))


def build_one(name, out_dir=None):
    out_dir = out_dir or os.path.join(ROOT, "build", "gds")
    b = Built(Source(name)).build()
    return b.write(out_dir)


def _job(name):
    try:
        return name, build_one(name), None
    except Exception as e:            # reported by main(), fails the build
        return name, None, f"{type(e).__name__}: {e}"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Cell source to GDS and access-point JSON")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    names = a.cells or all_cells()
    if not names:
        print("no cells to build", file=sys.stderr)
        return 1
    with multiprocessing.Pool(max(1, min(a.jobs, len(names)))) as pool:
        res = pool.map(_job, names)
    bad = 0
    for name, gds, err in res:
        if err:
            bad += 1
            print(f"{name}: {err}", file=sys.stderr)
        else:
            print(f"{name}: {os.path.relpath(gds, ROOT)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
