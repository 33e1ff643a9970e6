"""The kit's KLayout DRC deck (IHP SG13G2 run_drc.py), run so that a crashed rule table cannot pass, and its
report read.

ICHOR architecture, section 12; design review, round 3, R3-2. run_drc.py runs in one of two modes. With --mp N
above 1 it starts each rule table (the files that the main deck ihp-sg13g2.drc includes, and the maximal rule
set sg13g2_maximal.drc) as its own KLayout process, only logs a table whose process exits non-zero, merges the
results databases of the others and says "Passed" with exit status 0. With --mp 1 it runs the main deck (every
table in one KLayout process) and then the maximal rule set; there a crash raises out of the script: the exit
status is non-zero and no merged database is written. run_deck() always passes --mp=1, and read_report() does
not rely on that alone. A run counts only when:

- the exit status is 0 or 1 and agrees with the error count, and the script's closing verdict line (Passed or
  Failed) is there once and agrees with it too;
- nothing in the output is a Python traceback, a KLayout "ERROR:" line or an ERROR line of run_drc.py's log
  other than its own verdict lines (a table that failed is logged there, whatever the exit status);
- the maximal rule set's printed "Rule NAME: N error(s)" lines and its closing "Number of DRC errors for maximum
  rule set: N" line are there, add up, and agree with the merged results database (*_full.lyrdb, one);
- every table that the deck asks for is present in that database: the tables are read from the deck itself
  (deck_tables(): each file of the main deck's "# %include rule_decks/GROUP/FILE.drc" lines, and the maximal
  rule set), each table's rule names from its own .output(...) calls, and a table is present when at least one
  category of the database is a name that this table outputs and no other table can;
- every category of the database is a name that some table outputs.

A rule name built in Ruby ("M#{met_no}.a") is read as a pattern, its interpolations matching any text; a
category that is a literal name of one table belongs to that table only, and one that patterns of two tables
match proves neither.
"""
import glob
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_DRC_DIR = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
RUN_DRC = "run_drc.py"
MAIN_DECK = "ihp-sg13g2.drc"
# The rule set that run_drc.py runs after the main deck unless --disable_extra_rules is given.
MAXIMAL_DECK = os.path.join("rule_decks", "sg13g2_maximal.drc")
MAXIMAL_TABLE = "sg13g2_maximal"

INCLUDE_LINE = re.compile(r"^#\s*%include\s+(\S+)\s*$", re.M)
OUTPUT_CALL = re.compile(r"\.output\(")
OUTPUT_NAME = re.compile(r"\.output\(\s*(['\"])((?:(?!\1).)*)\1", re.S)
INTERPOLATION = re.compile(r"#\{[^}]*\}")

RULE_LINE = re.compile(r"^Rule (\S+): (\d+) error\(s\)\s*$", re.M)
FINAL_LINE = re.compile(r"^Number of DRC errors for maximum rule set: (\d+)\s*$", re.M)
# run_drc.py's log format: "%(asctime)s | %(levelname)-7s | %(message)s", datefmt "%d-%b-%Y %H:%M:%S".
LOG_LINE = re.compile(r"^\d{2}-[A-Za-z]{3}-\d{4} \d{2}:\d{2}:\d{2} \| (\w+)\s*\| ?(.*)$", re.M)
VERDICT_PASSED = "KLayout DRC Check Passed"
VERDICT_FAILED = "KLayout DRC Check Failed"
# The ERROR lines that run_drc.py writes as its own verdict on a run with violations: a banner of '=', the
# "Failed" line and "Violated rules are : {...}". Any other ERROR (or CRITICAL) line is a failure of the run.
VERDICT_ERROR_LINES = (re.compile(r"^=+\s*$"), re.compile(re.escape(VERDICT_FAILED)),
                       re.compile(r"^Violated rules are\s*:"))
TRACEBACK = re.compile(r"^Traceback \(most recent call last\):", re.M)
KLAYOUT_ERROR = re.compile(r"^ERROR:", re.M)


class DeckError(RuntimeError):
    """The deck, or one run of it, cannot be read as a complete run."""


# -- the deck's own table list --------------------------------------------------------------------------------

def table_name(path):
    """run_drc.py's name of a rule table file: 5_10_psd.drc -> psd (the file's stem from its third part)."""
    parts = os.path.splitext(os.path.basename(path))[0].split("_")
    return "_".join(parts[2:]) if len(parts) >= 3 else "_".join(parts)


def output_names(path):
    """The rule names of every .output(...) call of one deck file, in order; DeckError when a call's name is not
    a string literal (a call the reader cannot read)."""
    try:
        text = open(path).read()
    except OSError as e:
        raise DeckError(f"deck file {path}: {e}") from e
    calls = len(OUTPUT_CALL.findall(text))
    names = [m.group(2) for m in OUTPUT_NAME.finditer(text)]
    if len(names) != calls:
        raise DeckError(f"{path}: {calls} .output( calls, {len(names)} of them with a string name")
    if any(not n.strip() for n in names):
        raise DeckError(f"{path}: an .output( call with an empty name")
    return names


def deck_tables(drc_dir=KIT_DRC_DIR, maximal=True):
    """{table: (rule names, as written)} of every rule table that a run of the deck in drc_dir asks for: each file
    that the main deck includes from a subfolder of rule_decks/ (the tables; rule_decks/layers_def.drc, the layer
    definitions, sits in rule_decks/ itself) and, when maximal, the maximal rule set.

    DeckError when the main deck or an included file is missing, the main deck includes no table, a table
    outputs no rule or a rule name cannot be read, or two tables share a name."""
    main = os.path.join(drc_dir, MAIN_DECK)
    try:
        text = open(main).read()
    except OSError as e:
        raise DeckError(f"no main deck: {e}") from e
    files = []
    for inc in INCLUDE_LINE.findall(text):
        parts = os.path.normpath(inc).split(os.sep)
        if len(parts) == 3 and parts[0] == "rule_decks":
            files.append(os.path.join(drc_dir, inc))
    if not files:
        raise DeckError(f"{main}: no '# %include rule_decks/GROUP/FILE.drc' line, so no table")
    if maximal:
        files.append(os.path.join(drc_dir, MAXIMAL_DECK))
    tables = {}
    for f in files:
        name = table_name(f)
        if name in tables:
            raise DeckError(f"two rule tables named {name}")
        names = output_names(f)
        if not names:
            raise DeckError(f"rule table {name} ({f}) outputs no rule")
        tables[name] = tuple(names)
    return tables


def _pattern(name):
    return re.compile("^" + ".+".join(re.escape(p) for p in INTERPOLATION.split(name)) + "$")


def attribute(categories, tables):
    """({table: the categories that only this table can have written}, [categories that no table writes]).

    A category that is a literal rule name belongs to the table that writes it (literal names of two tables
    are a DeckError); one that is no table's literal name belongs to the tables whose patterns match it, and
    proves a table present only when that table is the only one."""
    literal = {}
    patterns = []
    for t, names in tables.items():
        for n in names:
            if INTERPOLATION.search(n):
                patterns.append((t, _pattern(n)))
            elif literal.setdefault(n, t) != t:
                raise DeckError(f"rule {n} is written by tables {literal[n]} and {t}")
    own = {t: set() for t in tables}
    stray = []
    for c in sorted(categories):
        if c in literal:
            own[literal[c]].add(c)
            continue
        owners = {t for t, p in patterns if p.match(c)}
        if len(owners) == 1:
            own[owners.pop()].add(c)
        elif not owners:
            stray.append(c)
    return own, stray


# -- one run's report -------------------------------------------------------------------------------------------

def read_lyrdb(path):
    """(rule names of the categories, {rule: number of items}) of a KLayout results database."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise DeckError(f"{path}: not a results database: {e}") from e
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise DeckError(f"{path}: no categories or no items")
    names = set()
    for c in cats.iter("category"):
        n = c.find("name")
        if n is None or not (n.text or "").strip():
            raise DeckError(f"{path}: a category without a name")
        names.add(n.text.strip().strip("'"))
    counts = {}
    for it in items.findall("item"):
        c = it.find("category")
        if c is None or not (c.text or "").strip():
            raise DeckError(f"{path}: an item without a category")
        n = c.text.strip().strip("'")
        counts[n] = counts.get(n, 0) + 1
    return names, counts


def read_log(text):
    """The run's own verdict, 'passed' or 'failed', from run_drc.py's log in text. DeckError on a traceback, a
    KLayout ERROR line, any ERROR or CRITICAL log line but the verdict's, or not exactly one verdict."""
    if TRACEBACK.search(text):
        raise DeckError("a Python traceback in the deck's output: a rule table or the script failed")
    m = KLAYOUT_ERROR.search(text)
    if m:
        raise DeckError(f"KLayout reported an error: {text[m.start():].splitlines()[0][:200]}")
    verdicts = []
    for level, msg in LOG_LINE.findall(text):
        if VERDICT_PASSED in msg:
            verdicts.append("passed")
        elif VERDICT_FAILED in msg:
            verdicts.append("failed")
        if level.upper() in ("ERROR", "CRITICAL") and not any(p.search(msg.strip()) for p in VERDICT_ERROR_LINES):
            raise DeckError(f"run_drc.py logged a failure: {msg[:200]}")
    if len(verdicts) != 1:
        raise DeckError(f"{len(verdicts)} verdict lines ('{VERDICT_PASSED}' or '{VERDICT_FAILED}') in the output")
    return verdicts[0]


def read_report(rc, text, lyrdbs, tables):
    """{rule: errors} of one deck run from its exit status, its printed output, the merged results databases it
    left and the deck's tables (deck_tables()). DeckError when the run is not complete or its parts disagree."""
    verdict = read_log(text)
    lines = RULE_LINE.findall(text)
    if not lines:
        raise DeckError("no 'Rule NAME: N error(s)' line in the deck's output")
    final = FINAL_LINE.findall(text)
    if len(final) != 1:
        raise DeckError(f"{len(final)} 'Number of DRC errors for maximum rule set' lines in the deck's output")
    printed = {}
    for name, n in lines:
        printed[name] = printed.get(name, 0) + int(n)
    if sum(printed.values()) != int(final[0]):
        raise DeckError(f"rule lines add up to {sum(printed.values())}, the closing line says {final[0]}")
    if len(lyrdbs) != 1:
        raise DeckError(f"{len(lyrdbs)} merged results databases (*_full.lyrdb), expected 1")
    names, counts = read_lyrdb(lyrdbs[0])
    own, stray = attribute(names, tables)
    missing = sorted(t for t, cats in own.items() if not cats)
    if missing:
        raise DeckError(f"results database holds no rule of table(s) {missing}: they did not run")
    if stray:
        raise DeckError(f"results database holds rules that no table of the deck writes: {stray[:5]}")
    for name, n in printed.items():
        if counts.get(name, 0) != n:
            raise DeckError(f"{name}: {n} error(s) printed, {counts.get(name, 0)} in the results database")
    errors = {n: 0 for n in names | set(printed)}
    errors.update(counts)
    total = sum(errors.values())
    if (total == 0) != (rc == 0) or rc not in (0, 1):
        raise DeckError(f"deck exit status {rc} with {total} error(s)")
    if (total == 0) != (verdict == "passed"):
        raise DeckError(f"the script's verdict says {verdict} with {total} error(s)")
    return errors


def nonzero(errors):
    """The rules of read_report()'s result with at least one error, in name order."""
    return {k: v for k, v in sorted(errors.items()) if v}


def command(gds, run_dir, topcell, drc_dir=KIT_DRC_DIR):
    """The command line of one serial run of the deck: FEOL, BEOL and the maximal rule set, no density."""
    py = os.environ.get("PYTHON_EXE") or sys.executable
    return [py, os.path.join(drc_dir, RUN_DRC), f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={topcell}",
            "--no_density", "--mp=1"]


def run_deck(gds, run_dir, topcell, drc_dir=KIT_DRC_DIR):
    """Runs the kit's DRC deck serially on gds; {rule: errors}. The output goes to run_dir/deck.out."""
    if not os.path.isfile(os.path.join(drc_dir, RUN_DRC)):
        raise DeckError(f"no kit DRC deck at {os.path.join(drc_dir, RUN_DRC)}")
    tables = deck_tables(drc_dir)
    p = subprocess.run(command(gds, run_dir, topcell, drc_dir), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    with open(os.path.join(run_dir, "deck.out"), "w") as f:
        f.write(p.stdout)
    return read_report(p.returncode, p.stdout, sorted(glob.glob(os.path.join(run_dir, "*_full.lyrdb"))), tables)
