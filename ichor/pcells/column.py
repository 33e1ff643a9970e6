# ==================================================================================================
#  column.py
#  Transistor column PCell with its gate contact
# ==================================================================================================
import klayout.db as db

from .common import T, R, RuleError, layer, box, on_grid, require

PAD_ROWS = ("L", "H", "M", "")


def pad_y(pad):
    return T.gc_y if pad == "M" else T.levels[pad]


def check(wn, wp, pad, ext_l, ext_r):
    for name, w in (("wn", wn), ("wp", wp)):
        require(on_grid(w), "grid", f"{name} = {w} is off the {R['grid']} um grid")
        require(w == 0 or w >= R["Act.a"] - 1e-9, "Act.a", f"{name} = {w} is narrower than Act.a")
    require(wn > 0 or wp > 0, "Gat.c", "a column with no device")
    require(wn <= T.wn_max + 1e-9, "NW.d", f"wn = {wn} puts the NMOS Activ closer than NW.d to the NWell")
    require(wp <= T.pmos_top_max - T.pmos_bot + 1e-9, "NW.c", f"wp = {wp} puts the PMOS Activ closer than NW.c to the NWell edge")
    require(pad in PAD_ROWS, "Cnt.d", f"gate contact row {pad!r} is not one of L, H, M")
    if pad:
        y = pad_y(pad)
        half_cont = R["Cnt.a"] / 2
        half_pad = T.gc_poly / 2
        ntop = T.nmos_bot_min + wn
        pbot = T.pmos_top_max - wp
        if wn > 0:
            require(y - half_cont - ntop >= R["Cnt.e"] - 1e-9, "Cnt.e", f"gate contact on row {pad} too close to the NMOS Activ")
            require(y - half_pad - ntop >= R["Gat.d"] - 1e-9, "Gat.d", f"gate pad on row {pad} too close to the NMOS Activ")
        if wp > 0:
            require(pbot - y - half_cont >= R["Cnt.e"] - 1e-9, "Cnt.e", f"gate contact on row {pad} too close to the PMOS Activ (wp = {wp})")
            require(pbot - y - half_pad >= R["Gat.d"] - 1e-9, "Gat.d", f"gate pad on row {pad} too close to the PMOS Activ (wp = {wp})")
    for e in (ext_l, ext_r):
        require(e >= T.gate_l / 2, "Act.c", f"Activ extends {e} um from the gate centre, less than the gate")


def m1_boxes(pad):
    """Gate contact Metal1 (x0, y0, x1, y1) relative to the gate centre."""
    if not pad:
        return []
    y = pad_y(pad)
    hc = R["Cnt.a"] / 2
    return [(-hc, y - hc - R["M1.c1"], hc, y + hc + R["M1.c1"])]


class Column(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "NMOS width (um)", default=T.wn_max)
        self.param("wp", self.TypeDouble, "PMOS width (um)", default=T.pmos_top_max - T.pmos_bot_2row)
        self.param("pad", self.TypeString, "gate contact row (L, H, M or empty)", default="L")
        self.param("ext_l", self.TypeDouble, "Activ left of the gate centre (um)", default=T.gate_to_cont + 0.15)
        self.param("ext_r", self.TypeDouble, "Activ right of the gate centre (um)", default=T.gate_to_cont + 0.15)

    def display_text_impl(self):
        return f"Column(wn={self.wn},wp={self.wp},pad={self.pad})"

    def produce_impl(self):
        check(self.wn, self.wp, self.pad, self.ext_l, self.ext_r)
        ly = self.layout
        poly = self.cell.shapes(layer(ly, "GatPoly"))
        activ = self.cell.shapes(layer(ly, "Activ"))
        cont = self.cell.shapes(layer(ly, "Cont"))
        m1 = self.cell.shapes(layer(ly, "Metal1"))
        hl = T.gate_l / 2
        ys = []
        if self.wn > 0:
            y0, y1 = T.nmos_bot_min, T.nmos_bot_min + self.wn
            box(activ, -self.ext_l, y0, self.ext_r, y1)
            ys += [y0 - R["Gat.c"], y1 + R["Gat.c"]]
        if self.wp > 0:
            y0, y1 = T.pmos_top_max - self.wp, T.pmos_top_max
            box(activ, -self.ext_l, y0, self.ext_r, y1)
            ys += [y0 - R["Gat.c"], y1 + R["Gat.c"]]
        if self.pad:
            y = pad_y(self.pad)
            hp = T.gc_poly / 2
            box(poly, -hp, y - hp, hp, y + hp)
            hc = R["Cnt.a"] / 2
            box(cont, -hc, y - hc, hc, y + hc)
            for b in m1_boxes(self.pad):
                box(m1, *b)
            ys += [y - hp, y + hp]
        box(poly, -hl, min(ys), hl, max(ys))
