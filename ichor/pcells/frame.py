# ==================================================================================================
#  frame.py
#  Rails, wells, implant, boundary and tie PCell
# ==================================================================================================
import math

import klayout.db as db

from .common import T, R, layer, box, require


def check(sites, ties):
    require(sites >= 1, "NW.a", "a cell narrower than one site")
    if ties:
        w = sites * T.site_w - 2 * T.tie_x_inset
        require(w * (T.ntie_activ[1] - T.ntie_activ[0]) >= R["Act.d"] - 1e-9, "Act.d", f"tie Activ too small in {sites} sites")


def tie_layout(x0, x1, y0, y1, rail_y):
    """Contact x list, contact y and the Metal1 box to the rail of one tie."""
    half = R["Cnt.a"] / 2
    pitch = R["Cnt.a"] + R["Cnt.b"]
    n = int(math.floor(round((x1 - x0 - 2 * R["Cnt.c"] - R["Cnt.a"]) / pitch, 6))) + 1
    xc = (x0 + x1) / 2
    yc = (y0 + y1) / 2
    xs = [xc + (i - (n - 1) / 2) * pitch for i in range(n)]
    e = R["M1.c1"]
    y_far = yc + half + e if rail_y < yc else yc - half - e
    return xs, yc, (xs[0] - half - e, min(rail_y, y_far), xs[-1] + half + e, max(rail_y, y_far))


def tie_m1(width):
    """Tie Metal1 of cell tap by rail net."""
    _, _, vss = tie_layout(T.tie_x_inset, width - T.tie_x_inset, T.ptie_activ[0], T.ptie_activ[1], 0.0)
    _, _, vdd = tie_layout(T.ntie_x[0], T.ntie_x[1], T.ntie_activ[0], T.ntie_activ[1], T.row_h)
    return {"VSS": vss, "VDD": vdd}


def _tie(ly, cell, x0, x1, y0, y1, rail_y):
    box(cell.shapes(layer(ly, "Activ")), x0, y0, x1, y1)
    half = R["Cnt.a"] / 2
    xs, yc, m1 = tie_layout(x0, x1, y0, y1, rail_y)
    for x in xs:
        box(cell.shapes(layer(ly, "Cont")), x - half, yc - half, x + half, yc + half)
    box(cell.shapes(layer(ly, "Metal1")), *m1)


class Frame(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "width in sites", default=1)
        self.param("psd", self.TypeBoolean, "pSD band over the PMOS row", default=True)
        self.param("ties", self.TypeBoolean, "NWell and substrate ties (cell tap)", default=False)

    def display_text_impl(self):
        return f"Frame({self.sites} sites)"

    def produce_impl(self):
        check(self.sites, self.ties)
        ly = self.layout
        c = self.cell
        w = self.sites * T.site_w
        h = T.row_h
        hr = T.rail_w / 2
        for y, name in ((0.0, "VSS"), (h, "VDD")):
            box(c.shapes(layer(ly, "Metal1")), 0, y - hr, w, y + hr)
            box(c.shapes(layer(ly, "Metal1.pin")), 0, y - hr, w, y + hr)
            c.shapes(layer(ly, "Metal1.text")).insert(db.DText(name, db.DTrans(w / 2, y)))
        box(c.shapes(layer(ly, "NWell")), -T.nwell_side, T.nwell_bot, w + T.nwell_side, T.nwell_top)
        if self.psd and not self.ties:
            box(c.shapes(layer(ly, "pSD")), 0, T.psd_bot, w, T.psd_top)
        elif self.psd:
            # pSD band around the NWell tie hole
            hx, hy = T.psd_hole
            box(c.shapes(layer(ly, "pSD")), hx, T.psd_bot, w, T.psd_top)
            box(c.shapes(layer(ly, "pSD")), 0, hy, hx, T.psd_top)
        box(c.shapes(layer(ly, "prBoundary")), 0, 0, w, h)
        if self.ties:
            x0, x1 = T.tie_x_inset, w - T.tie_x_inset
            _tie(ly, c, x0, x1, T.ptie_activ[0], T.ptie_activ[1], 0.0)
            box(c.shapes(layer(ly, "pSD")), T.tie_psd_x_inset, T.ptie_psd[0], w - T.tie_psd_x_inset, T.ptie_psd[1])
            _tie(ly, c, T.ntie_x[0], T.ntie_x[1], T.ntie_activ[0], T.ntie_activ[1], h)
