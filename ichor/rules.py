# ==================================================================================================
#  rules.py
#  Kit rule values quoted from SG13G2 Layout Rules
# ==================================================================================================
from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str       # kit rule name (M1.b)
    value: float
    section: str    # section of "SG13G2 Layout Rules"
    text: str       # shortened rule text

    @property
    def deck_key(self):
        """Key in the DRC deck's rule-value table."""
        return self.name.replace(".", "_")


_RULES = [
    Rule("grid",   0.005, "3.1 Grid Rules",          "drawing grid"),

    # 5.1 NWell
    Rule("NW.a",   0.62,  "5.1 NWell",               "min NWell width"),
    Rule("NW.b",   0.62,  "5.1 NWell",               "min NWell space or notch (same net)"),
    Rule("NW.c",   0.31,  "5.1 NWell",               "min NWell enclosure of P+Activ not inside ThickGateOx"),
    Rule("NW.d",   0.31,  "5.1 NWell",               "min NWell space to external N+Activ not inside ThickGateOx"),
    Rule("NW.e",   0.24,  "5.1 NWell",               "min NWell enclosure of NWell tie in N+Activ"),
    Rule("NW.f",   0.24,  "5.1 NWell",               "min NWell space to substrate tie in P+Activ"),

    # 5.5 Activ
    Rule("Act.a",  0.15,  "5.5 Activ",               "min Activ width"),
    Rule("Act.b",  0.21,  "5.5 Activ",               "min Activ space or notch"),
    Rule("Act.c",  0.23,  "5.5 Activ",               "min Activ drain/source extension"),
    Rule("Act.d",  0.122, "5.5 Activ",               "min Activ area (um2)"),

    # 5.8 GatPoly
    Rule("Gat.a1", 0.13,  "5.8 GatPoly",             "min GatPoly width for channel length of 1.2 V NFET"),
    Rule("Gat.a2", 0.13,  "5.8 GatPoly",             "min GatPoly width for channel length of 1.2 V PFET"),
    Rule("Gat.b",  0.18,  "5.8 GatPoly",             "min GatPoly space or notch"),
    Rule("Gat.c",  0.18,  "5.8 GatPoly",             "min GatPoly extension over Activ (end cap)"),
    Rule("Gat.d",  0.07,  "5.8 GatPoly",             "min GatPoly space to Activ"),
    Rule("Gat.e",  0.09,  "5.8 GatPoly",             "min GatPoly area (um2)"),

    # 5.10 pSD
    Rule("pSD.a",  0.31,  "5.10 pSD",                "min pSD width"),
    Rule("pSD.b",  0.31,  "5.10 pSD",                "min pSD space or notch"),
    Rule("pSD.c",  0.18,  "5.10 pSD",                "min pSD enclosure of P+Activ in NWell"),
    Rule("pSD.c1", 0.03,  "5.10 pSD",                "min pSD enclosure of P+Activ in PWell"),
    Rule("pSD.d",  0.18,  "5.10 pSD",                "min pSD space to unrelated N+Activ in PWell"),
    Rule("pSD.d1", 0.03,  "5.10 pSD",                "min pSD space to N+Activ in NWell"),
    Rule("pSD.i",  0.30,  "5.10 pSD",                "min pSD enclosure of PFET gate not inside ThickGateOx"),
    Rule("pSD.j",  0.30,  "5.10 pSD",                "min pSD space to NFET gate not inside ThickGateOx"),
    Rule("pSD.k",  0.25,  "5.10 pSD",                "min pSD area (um2)"),

    # 5.14 Cont
    Rule("Cnt.a",  0.16,  "5.14 Cont",               "min and max Cont width"),
    Rule("Cnt.b",  0.18,  "5.14 Cont",               "min Cont space"),
    Rule("Cnt.c",  0.07,  "5.14 Cont",               "min Activ enclosure of Cont"),
    Rule("Cnt.d",  0.07,  "5.14 Cont",               "min GatPoly enclosure of Cont"),
    Rule("Cnt.e",  0.14,  "5.14 Cont",               "min Cont on GatPoly space to Activ"),
    Rule("Cnt.f",  0.11,  "5.14 Cont",               "min Cont on Activ space to GatPoly"),
    Rule("Cnt.g1", 0.09,  "5.14 Cont",               "min pSD space to Cont on nSD-Activ"),
    Rule("Cnt.g2", 0.09,  "5.14 Cont",               "min pSD overlap of Cont on pSD-Activ"),

    # 5.16 Metal1
    Rule("M1.a",   0.16,  "5.16 Metal1",             "min Metal1 width"),
    Rule("M1.b",   0.18,  "5.16 Metal1",             "min Metal1 space or notch"),
    Rule("M1.c",   0.00,  "5.16 Metal1",             "min Metal1 enclosure of Cont"),
    Rule("M1.c1",  0.05,  "5.16 Metal1",             "min Metal1 endcap enclosure of Cont"),
    Rule("M1.d",   0.09,  "5.16 Metal1",             "min Metal1 area (um2)"),
    Rule("M1.e",   0.22,  "5.16 Metal1",             "min space of Metal1 lines wider than 0.3 um over 1.0 um run"),
    Rule("M1.e_w", 0.30,  "5.16 Metal1",             "line width above which M1.e applies"),

    # 5.17 Metal(n=2-5)
    Rule("Mn.a",   0.20,  "5.17 Metal(n=2-5)",       "min Metal(n) width"),
    Rule("Mn.b",   0.21,  "5.17 Metal(n=2-5)",       "min Metal(n) space or notch"),
    Rule("Mn.d",   0.144, "5.17 Metal(n=2-5)",       "min Metal(n) area (um2)"),

    # 5.19 Via1
    Rule("V1.a",   0.19,  "5.19 Via1",               "min and max Via1 width"),
    Rule("V1.b",   0.22,  "5.19 Via1",               "min Via1 space"),
    Rule("V1.c",   0.01,  "5.19 Via1",               "min Metal1 enclosure of Via1"),
    Rule("V1.c1",  0.05,  "5.19 Via1",               "min Metal1 endcap enclosure of Via1"),

    # 7.2.2 substrate and NWell ties
    Rule("LU.a",   20.0,  "7.2 Latch-up Guidelines", "max space from P+Activ inside NWell to an nSD-NWell tie"),
    Rule("LU.b",   20.0,  "7.2 Latch-up Guidelines", "max space from N+Activ inside PWell to a pSD-PWell tie"),
]

RULES = {r.name: r for r in _RULES}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"rules.py quotes no rule named {name!r}") from None


def value(name):
    return rule(name).value
