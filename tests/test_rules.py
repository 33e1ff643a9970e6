# ==================================================================================================
#  test_rules.py
#  Quoted rule values against the kit's DRC deck
# ==================================================================================================
import copy
import json
import os
import re

import pytest

from ichor import rules

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK_TABLE = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                          "sg13g2_tech_default.json")

# section headings of SG13G2 Layout Rules (IHP, Rev. 0.4), from its table of contents
LAYOUT_RULES_SECTIONS = [
    "1.1 Scope", "1.2 List of Abbreviations", "1.3 Reference Documents",
    "3.1 Grid Rules", "3.2 Forbidden Layers",
    "4.1 Design Rule Terminology", "4.2 Special Layer Configuration",
    "5.1 NWell", "5.2 PWell:block", "5.3 nBuLay", "5.4 nBuLay:block", "5.5 Activ", "5.6 Activ:filler",
    "5.7 ThickGateOxide", "5.8 GatPoly", "5.9 GatPoly:filler", "5.10 pSD", "5.11 nSD:block", "5.12 EXTBlock",
    "5.13 SalBlock", "5.14 Cont", "5.15 ContBar", "5.16 Metal1", "5.17 Metal(n=2-5)", "5.18 Metal(n=1-5):filler",
    "5.19 Via1", "5.20 Via(n=2-4)", "5.21 TopVia1", "5.22 TopMetal1", "5.23 TopMetal1:filler", "5.24 TopVia2",
    "5.25 TopMetal2", "5.26 TopMetal2:filler", "5.27 Passiv",
    "6.1 Bipolar Design Rules", "6.2 Rsil", "6.3 Rppd", "6.4 Rhigh", "6.5 nmosi and nmosiHV", "6.6 isolbox",
    "6.7 Schottky diode", "6.8 ESD Protection Devices", "6.9 Pad Dimensions", "6.10 Sealring", "6.11 MIM",
    "6.12 Inductors",
    "7.1 Antenna Rules", "7.2 Latch-up Guidelines", "7.3 Metal Slits", "7.4 Pin Layer Rules",
    "8.1 DigiBnd Layer", "8.2 DigiSub Layer", "8.3 SRAM Layer",
]


def load_table(path):
    """The deck's rule values by deck key, raising on a missing or garbled file."""
    with open(path) as f:
        table = json.load(f)["drc_rules"]
    if not isinstance(table, dict):
        raise ValueError(f"{path}: drc_rules is not a table")
    return table


def differences(quoted, table):
    """Quoted rules whose value differs from the table or whose key it lacks."""
    out = []
    for name, r in quoted.items():
        if r.deck_key not in table:
            out.append(f"{name}: no {r.deck_key} in the deck's table")
        elif not isinstance(table[r.deck_key], (int, float)) or abs(table[r.deck_key] - r.value) > 1e-9:
            out.append(f"{name}: rules.py {r.value}, deck {table[r.deck_key]!r}")
    return out


def section_problems(quoted):
    """Quoted rules whose section is no "N.N Title" heading of SG13G2 Layout Rules."""
    return [f"{name}: section {r.section!r}" for name, r in quoted.items()
            if not re.match(r"\d+\.\d+ \S", r.section) or r.section not in LAYOUT_RULES_SECTIONS]


@pytest.fixture(scope="module")
def table():
    return load_table(DECK_TABLE)


def test_every_quoted_value_equals_the_deck(table):
    assert differences(rules.RULES, table) == []


@pytest.mark.parametrize("name", sorted(rules.RULES))
@pytest.mark.parametrize("step", [+0.005, -0.005])
def test_a_value_one_grid_step_off_fails(table, name, step):
    t = copy.deepcopy(table)
    t[rules.RULES[name].deck_key] += step
    d = differences(rules.RULES, t)
    assert len(d) == 1 and d[0].startswith(name + ":")


@pytest.mark.parametrize("name", sorted(rules.RULES))
def test_a_name_missing_from_the_deck_fails(table, name):
    t = copy.deepcopy(table)
    del t[rules.RULES[name].deck_key]
    assert differences(rules.RULES, t) == [f"{name}: no {rules.RULES[name].deck_key} in the deck's table"]


def test_a_value_that_is_no_number_fails(table):
    t = copy.deepcopy(table)
    t["M1_b"] = "0.18"
    assert differences(rules.RULES, t) == ["M1.b: rules.py 0.18, deck '0.18'"]


def test_a_rule_the_deck_does_not_know_fails(table):
    quoted = dict(rules.RULES, nokit=rules.Rule("nokit", 0.1, "5.16 Metal1", "made-up rule"))
    assert differences(quoted, table) == ["nokit: no nokit in the deck's table"]


@pytest.mark.parametrize("text", ["", "{", '{"drc_rules": {"M1_b": 0.18', '{"rules": {}}', '{"drc_rules": [0.18]}'])
def test_a_garbled_table_raises(tmp_path, text):
    p = tmp_path / "table.json"
    p.write_text(text)
    with pytest.raises((ValueError, KeyError)):
        load_table(p)


def test_a_missing_table_raises(tmp_path):
    with pytest.raises(OSError):
        load_table(tmp_path / "nokit.json")


def test_every_rule_names_a_section_of_the_layout_rules():
    assert section_problems(rules.RULES) == []


@pytest.mark.parametrize("section", ["5.99 Metal1", "Metal1", "5.16Metal1", "5.16 Metal9", ""])
def test_a_wrong_section_fails(section):
    r = rules.Rule("M1.b", 0.18, section, "min Metal1 space or notch")
    assert section_problems({"M1.b": r}) == [f"M1.b: section {section!r}"]


# the deck's key is the rule's name with underscores for dots
def test_deck_key():
    assert rules.RULES["M1.e_w"].deck_key == "M1_e_w"
    assert rules.RULES["grid"].deck_key == "grid"


def test_an_unquoted_name_raises():
    with pytest.raises(KeyError):
        rules.rule("M9.z")
