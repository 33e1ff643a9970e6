# ==================================================================================================
#  common.py
#  Helpers shared by the ICHOR PCells
# ==================================================================================================
import klayout.db as db

from ..template import T, LAYERS

R = T.rule


class RuleError(ValueError):
    """Parameter set that breaks a kit rule, named first in the message."""

    def __init__(self, rule, text):
        super().__init__(f"{rule}: {text}")
        self.rule = rule


def layer(ly, name):
    ln, dt = LAYERS[name]
    return ly.layer(ln, dt)


def box(shapes, x0, y0, x1, y1):
    shapes.insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def on_grid(v):
    g = R["grid"]
    return abs(v / g - round(v / g)) < 1e-6


def require(cond, rule, text):
    if not cond:
        raise RuleError(rule, text)
