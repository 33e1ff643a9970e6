# ==================================================================================================
#  contacts.py
#  Diffusion contact column PCell
# ==================================================================================================
import klayout.db as db

from .common import T, R, layer, box, require

N_ROWS = ("N1", "N2")
P_ROWS = ("P1", "P2")


def _rows(text, allowed):
    rows = [r for r in text.split(",") if r]
    for r in rows:
        require(r in allowed, "Cnt.g", f"contact row {r!r} is not on this Activ ({', '.join(allowed)})")
    return rows


def check(n_rows, p_rows, wn, wp, n_rail, p_rail):
    half = R["Cnt.a"] / 2
    nr = _rows(n_rows, N_ROWS)
    pr = _rows(p_rows, P_ROWS)
    require(not nr or wn > 0, "Cnt.g", "NMOS contact with no NMOS Activ")
    require(not pr or wp > 0, "Cnt.g", "PMOS contact with no PMOS Activ")
    for r in nr:
        y = T.levels[r]
        require(y - half - T.nmos_bot_min >= R["Cnt.c"] - 1e-9 and T.nmos_bot_min + wn - (y + half) >= R["Cnt.c"] - 1e-9,
                "Cnt.c", f"contact on {r} not enclosed by the NMOS Activ (wn = {wn})")
    for r in pr:
        y = T.levels[r]
        require(y - half - (T.pmos_top_max - wp) >= R["Cnt.c"] - 1e-9 and T.pmos_top_max - (y + half) >= R["Cnt.c"] - 1e-9,
                "Cnt.c", f"contact on {r} not enclosed by the PMOS Activ (wp = {wp})")
    require(not n_rail or nr, "Cnt.h", "VSS strap with no NMOS contact")
    require(not p_rail or pr, "Cnt.h", "VDD strap with no PMOS contact")


def m1_boxes(n_rows, p_rows, n_rail, p_rail):
    """Contact Metal1 boxes relative to the column centre, as {"n": [...], "p": [...]}."""
    half = R["Cnt.a"] / 2
    ends = R["M1.c1"]
    out = {}
    for side, rows, rail, rail_y in (("n", _rows(n_rows, N_ROWS), n_rail, 0.0), ("p", _rows(p_rows, P_ROWS), p_rail, T.row_h)):
        bs = []
        ys = [T.levels[r] for r in rows]
        for y in ys:
            bs.append((-half, y - half - ends, half, y + half + ends))
        if ys and rail:
            y_end = min(ys) if rail_y == 0.0 else max(ys)
            bs.append((-half, min(rail_y, y_end), half, max(rail_y, y_end)))
        if len(ys) > 1:
            bs.append((-half, min(ys), half, max(ys)))
        out[side] = bs
    return out


class Contacts(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("n_rows", self.TypeString, "NMOS contact rows (N1,N2)", default="")
        self.param("p_rows", self.TypeString, "PMOS contact rows (P1,P2)", default="")
        self.param("wn", self.TypeDouble, "NMOS Activ height (um)", default=T.wn_max)
        self.param("wp", self.TypeDouble, "PMOS Activ height (um)", default=T.pmos_top_max - T.pmos_bot_2row)
        self.param("n_rail", self.TypeBoolean, "strap the NMOS contacts to VSS", default=False)
        self.param("p_rail", self.TypeBoolean, "strap the PMOS contacts to VDD", default=False)

    def display_text_impl(self):
        return f"Contacts(n={self.n_rows},p={self.p_rows})"

    def produce_impl(self):
        check(self.n_rows, self.p_rows, self.wn, self.wp, self.n_rail, self.p_rail)
        ly = self.layout
        activ = self.cell.shapes(layer(ly, "Activ"))
        cont = self.cell.shapes(layer(ly, "Cont"))
        m1 = self.cell.shapes(layer(ly, "Metal1"))
        half = R["Cnt.a"] / 2
        ea = half + R["Cnt.c"]
        if self.wn > 0:
            box(activ, -ea, T.nmos_bot_min, ea, T.nmos_bot_min + self.wn)
        if self.wp > 0:
            box(activ, -ea, T.pmos_top_max - self.wp, ea, T.pmos_top_max)
        for r in _rows(self.n_rows, N_ROWS) + _rows(self.p_rows, P_ROWS):
            y = T.levels[r]
            box(cont, -half, y - half, half, y + half)
        for bs in m1_boxes(self.n_rows, self.p_rows, self.n_rail, self.p_rail).values():
            for b in bs:
                box(m1, *b)
