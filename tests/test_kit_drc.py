# ==================================================================================================
#  test_kit_drc.py
#  Kit DRC deck tables and report reader
# ==================================================================================================
import importlib.util
import os
import re
import subprocess

import pytest

from ichor import kit_drc
from ichor.kit_drc import DeckError, attribute, deck_tables, nonzero, read_log, read_report

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "kit_drc")


# --------------------------------------------------------------------------------------------------
#  Kit deck tables
# --------------------------------------------------------------------------------------------------

def kit_run_drc():
    """The kit's run_drc.py loaded as a module, which runs nothing on import."""
    spec = importlib.util.spec_from_file_location("kit_run_drc", os.path.join(kit_drc.KIT_DRC_DIR, kit_drc.RUN_DRC))
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_kit_tables_are_run_drc_pys_own_list():
    # run_drc.py's own list with every group switched on, plus the maximal rule set
    tables = deck_tables()
    sw = {k: "false" for k in ("no_feol", "no_beol", "no_forbidden", "no_offgrid", "no_angle", "no_pin")}
    theirs = kit_run_drc().get_list_of_tables(kit_drc.KIT_DRC_DIR, sw)
    assert sorted(tables) == sorted(theirs + [kit_drc.MAXIMAL_TABLE])


def test_kit_tables_hold_the_template_rules():
    # tables a crashed run could lose, and the rules the cell template is drawn to
    tables = deck_tables()
    for t in ("psd", "nwell", "gatpoly", "cont", "latchup", "metal1", "via1", "sg13g2_maximal"):
        assert tables[t], t
    assert "M1.b" in tables["metal1"] and "V1.b" in tables["via1"] and "pSD.c1" in tables["psd"]
    assert {"NW.c", "pSD.i", "Gat.c", "LU.a", "M2.d"} <= set(tables["sg13g2_maximal"])
    assert "M#{met_no}.b" in tables["metaln"]


def test_kit_tables_without_the_maximal_set():
    assert kit_drc.MAXIMAL_TABLE not in deck_tables(maximal=False)


# --------------------------------------------------------------------------------------------------
#  Made-up deck
# --------------------------------------------------------------------------------------------------

TABLES = {
    "feol/5_10_psd.drc":    "x.output('pSD.c1', 'text')\n",
    "beol/5_16_metal1.drc": "x.output('M1.a', 'a')\ny.output(\n  'M1.b', \"b #{v}\")\n",
    "beol/5_17_metaln.drc": "[2, 3].each do |met_no|\n  x.output(\"M#{met_no}.b\", 'b')\nend\n",
}
MAXIMAL = "a.output(\"LU.a\", 'x')\nb.output('M2.d', 'y')\n"


def make_deck(root, tables=TABLES, maximal=MAXIMAL, extra_includes=()):
    d = root / "drc"
    (d / "rule_decks").mkdir(parents=True)
    incs = ["rule_decks/layers_def.drc"] + [f"rule_decks/{t}" for t in tables] + list(extra_includes)
    (d / kit_drc.MAIN_DECK).write_text("".join(f"# %include {i}\n" for i in incs) + "x = 1\n")
    (d / "rule_decks" / "layers_def.drc").write_text("nwell = input(31, 0)\n")
    for t, text in tables.items():
        (d / "rule_decks" / t).parent.mkdir(exist_ok=True)
        (d / "rule_decks" / t).write_text(text)
    if maximal is not None:
        (d / kit_drc.MAXIMAL_DECK).write_text(maximal)
    return str(d)


def test_made_up_deck_tables(tmp_path):
    t = deck_tables(make_deck(tmp_path))
    assert t == {"psd": ("pSD.c1",), "metal1": ("M1.a", "M1.b"), "metaln": ("M#{met_no}.b",),
                 "sg13g2_maximal": ("LU.a", "M2.d")}


def test_deck_without_main_deck_fails(tmp_path):
    with pytest.raises(DeckError):
        deck_tables(str(tmp_path / "nokit"))


def test_deck_without_includes_fails(tmp_path):
    d = make_deck(tmp_path)
    open(os.path.join(d, kit_drc.MAIN_DECK), "w").write("# include nothing\n")
    with pytest.raises(DeckError):
        deck_tables(d)


@pytest.mark.parametrize("kw", [
    {"extra_includes": ["rule_decks/feol/5_99_nokit.drc"]},                            # an included table missing
    {"maximal": None},                                                                 # no maximal rule set
    {"tables": dict(TABLES, **{"feol/5_10_psd.drc": "x = 1\n"})},                      # a table without output
    {"tables": dict(TABLES, **{"feol/5_10_psd.drc": "x.output('pSD.c1', 't')\nx.output(rule_name, 't')\n"})},
    {"tables": dict(TABLES, **{"beol/5_99_psd.drc": "x.output('V9.a', 't')\n"})},      # two tables named psd
], ids=["missing_table", "no_maximal", "no_output", "unread_name", "two_psd"])
def test_garbled_deck_fails(tmp_path, kw):
    with pytest.raises(DeckError):
        deck_tables(make_deck(tmp_path, **kw))


def test_rule_written_by_two_tables_fails(tmp_path):
    t = deck_tables(make_deck(tmp_path, tables=dict(TABLES, **{"feol/5_10_psd.drc": "x.output('M1.a', 't')\n"})))
    with pytest.raises(DeckError):
        attribute({"M1.a"}, t)


# --------------------------------------------------------------------------------------------------
#  Rule attribution
# --------------------------------------------------------------------------------------------------

def test_literal_name_belongs_to_its_table_not_to_a_pattern(tmp_path):
    own, stray = attribute({"M1.b", "M2.b"}, deck_tables(make_deck(tmp_path)))
    assert own["metal1"] == {"M1.b"} and own["metaln"] == {"M2.b"} and stray == []


def test_name_that_patterns_of_two_tables_match_proves_neither(tmp_path):
    tables = dict(TABLES, **{"beol/5_20_vian.drc": "x.output(\"#{m}2.b\", 't')\n"})
    t = deck_tables(make_deck(tmp_path, tables=tables))
    own, stray = attribute({"M2.b", "V2.b"}, t)
    assert own["metaln"] == set() and own["vian"] == {"V2.b"} and stray == []


def test_category_that_no_table_writes_is_stray(tmp_path):
    own, stray = attribute({"X9.z"}, deck_tables(make_deck(tmp_path)))
    assert stray == ["X9.z"]


# --------------------------------------------------------------------------------------------------
#  Reader on made-up reports
# --------------------------------------------------------------------------------------------------

TOP   = "blk"
NAMES = ("pSD.c1", "M1.a", "M1.b", "M2.b", "M3.b", "LU.a", "M2.d")
LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
{cats}
 </categories>
 <cells><cell><name>{top}</name><variant/><references/></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
LOG    = "19-Dec-2026 21:18:49 | {level:<7} | {msg}\n"
PASSED = LOG.format(level="INFO",
                    msg="✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅")
FAILED = (LOG.format(level="ERROR", msg="=" * 40)
          + LOG.format(level="ERROR",
                       msg="❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌")
          + LOG.format(level="ERROR", msg="=" * 40)
          + LOG.format(level="ERROR", msg="Violated rules are : {'M1.b'}\n"))
RULES  = "Rule LU.a: 0 error(s)\nRule M2.d: 0 error(s)\nNumber of DRC errors for maximum rule set: 0\n"
GOOD   = RULES + PASSED


@pytest.fixture
def tables(tmp_path):
    return deck_tables(make_deck(tmp_path))


def lyrdb(tmp_path, items=(), names=NAMES):
    cats = "\n".join(f"  <category><name>{n}</name><description/><categories/></category>" for n in names)
    its = "\n".join(f"  <item><category>'{n}'</category><cell>{TOP}</cell></item>" for n in items)
    p = tmp_path / "x_full.lyrdb"
    p.write_text(LYRDB.format(cats=cats, top=TOP, items=its))
    return str(p)


def test_report_clean(tmp_path, tables):
    e = read_report(0, GOOD, [lyrdb(tmp_path)], tables)
    assert nonzero(e) == {} and set(NAMES) <= set(e)


def test_report_counts_main_set_errors_from_the_database(tmp_path, tables):
    # the main rule set prints no count: an M1.b only in the database is an error
    e = read_report(1, RULES + FAILED, [lyrdb(tmp_path, items=["M1.b", "M1.b"])], tables)
    assert nonzero(e) == {"M1.b": 2}


def test_report_counts_maximal_set_errors(tmp_path, tables):
    text = "Rule LU.a: 1 error(s)\nRule M2.d: 0 error(s)\nNumber of DRC errors for maximum rule set: 1\n" + FAILED
    assert nonzero(read_report(1, text, [lyrdb(tmp_path, items=["LU.a"])], tables)) == {"LU.a": 1}


@pytest.mark.parametrize("text", [
    "",                                                                                # nothing printed (a crash)
    "Number of DRC errors for maximum rule set: 0\n" + PASSED,                         # no rule line
    "Rule M2.d: 0 error(s)\n" + PASSED,                                                # no closing line
    "Rule M2.d: 1 error(s)\nNumber of DRC errors for maximum rule set: 0\n" + PASSED,  # lines disagree
    "Rule M2.d: 0 error(s)\nNumber of DRC errors for maximum rule set: 1\n" + PASSED,  # lines disagree
    RULES + RULES + PASSED,                                                            # two runs in one output
    RULES,                                                                             # no verdict (the script stopped)
    GOOD + PASSED,                                                                     # two verdicts
])
def test_report_garbled_output_fails(tmp_path, tables, text):
    with pytest.raises(DeckError):
        read_report(0, text, [lyrdb(tmp_path)], tables)


def test_report_printed_count_not_in_database_fails(tmp_path, tables):
    text = "Rule M2.d: 1 error(s)\nNumber of DRC errors for maximum rule set: 1\n" + FAILED
    with pytest.raises(DeckError):
        read_report(1, text, [lyrdb(tmp_path)], tables)


def test_report_without_database_fails(tables):
    with pytest.raises(DeckError):
        read_report(0, GOOD, [], tables)


def test_report_with_two_databases_fails(tmp_path, tables):
    a = lyrdb(tmp_path)
    with pytest.raises(DeckError):
        read_report(0, GOOD, [a, a], tables)


def test_report_garbled_database_fails(tmp_path, tables):
    p = tmp_path / "x_full.lyrdb"
    p.write_text("<report-database><categories>")
    with pytest.raises(DeckError):
        read_report(0, GOOD, [str(p)], tables)


def test_report_missing_database_file_fails(tmp_path, tables):
    with pytest.raises(OSError):
        read_report(0, GOOD, [str(tmp_path / "nokit_full.lyrdb")], tables)


@pytest.mark.parametrize("table,names", [
    ("psd", ("pSD.c1",)),
    ("metaln", ("M2.b", "M3.b")),
    ("sg13g2_maximal", ("LU.a", "M2.d")),
])
def test_report_without_one_table_fails(tmp_path, tables, table, names):
    # every rule of one table missing, the rest as a complete run
    rules = "Rule M1.a: 0 error(s)\nNumber of DRC errors for maximum rule set: 0\n" + PASSED
    with pytest.raises(DeckError, match=table):
        read_report(0, rules, [lyrdb(tmp_path, names=[n for n in NAMES if n not in names])], tables)


def test_report_with_one_rule_of_each_table_passes(tmp_path, tables):
    # just inside the limit, one category for each table (metaln through its pattern only)
    e = read_report(0, GOOD, [lyrdb(tmp_path, names=("pSD.c1", "M1.a", "M3.b", "M2.d"))], tables)
    assert nonzero(e) == {}


def test_report_with_a_category_no_table_writes_fails(tmp_path, tables):
    with pytest.raises(DeckError, match="no table"):
        read_report(0, GOOD, [lyrdb(tmp_path, names=NAMES + ("X9.z",))], tables)


@pytest.mark.parametrize("rc,items,verdict", [
    (1, [], PASSED), (0, ["M1.b"], FAILED), (2, [], PASSED), (2, ["M1.b"], FAILED)])
def test_report_exit_status_disagreeing_with_counts_fails(tmp_path, tables, rc, items, verdict):
    with pytest.raises(DeckError, match="exit status"):
        read_report(rc, RULES + verdict, [lyrdb(tmp_path, items=items)], tables)


@pytest.mark.parametrize("rc,items,verdict", [(0, [], FAILED), (1, ["M1.b"], PASSED)])
def test_report_verdict_disagreeing_with_counts_fails(tmp_path, tables, rc, items, verdict):
    with pytest.raises(DeckError, match="verdict"):
        read_report(rc, RULES + verdict, [lyrdb(tmp_path, items=items)], tables)


# --------------------------------------------------------------------------------------------------
#  Failures in the log
# --------------------------------------------------------------------------------------------------

# Each of these lines fails a run, even beside a complete database and exit status 0.
FAILURE_LINES = {
    "logged table": LOG.format(level="ERROR", msg="psd generated an exception: Command 'klayout -b' returned "
                                                  "non-zero exit status 1."),
    "critical":     LOG.format(level="CRITICAL", msg="something else"),
    "traceback":    "Traceback (most recent call last):\n  File \"run_drc.py\", line 1\nValueError: x\n",
    "klayout":      "ERROR: In ihp-sg13g2.drc: undefined method\n",
}


@pytest.mark.parametrize("kind", sorted(FAILURE_LINES))
def test_report_with_a_logged_failure_fails_with_exit_status_0(tmp_path, tables, kind):
    text = RULES + FAILURE_LINES[kind] + PASSED
    with pytest.raises(DeckError):
        read_report(0, text, [lyrdb(tmp_path)], tables)


def test_log_verdict_lines_of_a_failed_run_are_not_a_failure():
    assert read_log(FAILED) == "failed" and read_log(PASSED) == "passed"


def test_log_warning_is_not_a_failure():
    assert read_log(LOG.format(level="WARNING", msg="a note") + PASSED) == "passed"


# --------------------------------------------------------------------------------------------------
#  Planted run_drc.py cases
# --------------------------------------------------------------------------------------------------

# The cases are cut by tests/cases/kit_drc/make_cases.py from real runs of the kit's run_drc.py in parallel
# mode (--mp=2), on the clean deck and on a copy whose pSD table crashes.
def case(name, db_of=None):
    """(exit status, output, [results database]) of one case folder."""
    text = open(os.path.join(CASES, name, "deck.out")).read()
    m = re.search(r"^# exit status of run_drc\.py: (\d+)$", text, re.M)
    assert m, f"{name}: no exit status in the case's header"
    return int(m.group(1)), text, [os.path.join(CASES, db_of or name, "full.lyrdb")]


def test_case_clean_parallel_run_passes():
    rc, text, dbs = case("clean_mp2")
    assert rc == 0
    assert nonzero(read_report(rc, text, dbs, deck_tables())) == {}


def test_case_crashed_psd_table_with_exit_status_0_fails():
    rc, text, dbs = case("psd_crash_mp2")
    assert rc == 0 and "psd generated an exception" in text
    with pytest.raises(DeckError, match="traceback|logged|KLayout reported"):
        read_report(rc, text, dbs, deck_tables())


def test_case_crashed_psd_table_fails_on_its_log_alone():
    # The clean run's complete database is given, so only the log can fail the run.
    rc, text, _ = case("psd_crash_mp2")
    _, _, dbs = case("clean_mp2")
    with pytest.raises(DeckError):
        read_report(rc, text, dbs, deck_tables())


def test_case_psd_table_missing_fails():
    rc, text, dbs = case("psd_missing", db_of="psd_crash_mp2")
    assert read_log(text) == "passed"            # nothing in the log shows the crash
    with pytest.raises(DeckError, match=r"\['psd'\]"):
        read_report(rc, text, dbs, deck_tables())


# --------------------------------------------------------------------------------------------------
#  Running the deck
# --------------------------------------------------------------------------------------------------

def test_command_runs_the_deck_serially():
    cmd = kit_drc.command("x.gds", "run", TOP)
    assert [a for a in cmd if a.startswith("--mp")] == ["--mp=1"]
    assert "--no_density" in cmd and not any(a.startswith("--table") for a in cmd)


def test_run_deck_uses_the_serial_command(tmp_path, monkeypatch):
    seen = []

    def fake_run(cmd, **kw):
        seen.append(cmd)
        return subprocess.CompletedProcess(cmd, 0, stdout="")

    monkeypatch.setattr(kit_drc.subprocess, "run", fake_run)
    with pytest.raises(DeckError):                 # nothing printed, no database
        kit_drc.run_deck(str(tmp_path / "x.gds"), str(tmp_path), TOP)
    assert seen and "--mp=1" in seen[0]


def test_missing_deck_fails(tmp_path):
    with pytest.raises(DeckError):
        kit_drc.run_deck(str(tmp_path / "x.gds"), str(tmp_path), TOP, drc_dir=str(tmp_path / "nokit"))
