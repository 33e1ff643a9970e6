# ==================================================================================================
#  kit_drc.py
#  Kit DRC deck run and strict report reader
# ==================================================================================================
import glob
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

# kit deck files
PDK_ROOT      = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_DRC_DIR   = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
RUN_DRC       = "run_drc.py"
MAIN_DECK     = "ihp-sg13g2.drc"
MAXIMAL_DECK  = os.path.join("rule_decks", "sg13g2_maximal.drc")     # run unless --disable_extra_rules
MAXIMAL_TABLE = "sg13g2_maximal"

# deck text
INCLUDE_LINE  = re.compile(r"^#\s*%include\s+(\S+)\s*$", re.M)
OUTPUT_CALL   = re.compile(r"\.output\(")
OUTPUT_NAME   = re.compile(r"\.output\(\s*(['\"])((?:(?!\1).)*)\1", re.S)
INTERPOLATION = re.compile(r"#\{[^}]*\}")

# printed report and run_drc.py log ("%(asctime)s | %(levelname)-7s | %(message)s")
RULE_LINE      = re.compile(r"^Rule (\S+): (\d+) error\(s\)\s*$", re.M)
FINAL_LINE     = re.compile(r"^Number of DRC errors for maximum rule set: (\d+)\s*$", re.M)
LOG_LINE       = re.compile(r"^\d{2}-[A-Za-z]{3}-\d{4} \d{2}:\d{2}:\d{2} \| (\w+)\s*\| ?(.*)$", re.M)
VERDICT_PASSED = "KLayout DRC Check Passed"
VERDICT_FAILED = "KLayout DRC Check Failed"

# run_drc.py logs its own verdict on a run with violations as ERROR lines (a banner of '=', the Failed line
# and "Violated rules are : {...}"). Any other ERROR or CRITICAL line fails the run.
VERDICT_ERROR_LINES = (re.compile(r"^=+\s*$"), re.compile(re.escape(VERDICT_FAILED)),
                       re.compile(r"^Violated rules are\s*:"))
TRACEBACK           = re.compile(r"^Traceback \(most recent call last\):", re.M)
KLAYOUT_ERROR       = re.compile(r"^ERROR:", re.M)


class DeckError(RuntimeError):
    """Deck or run that cannot be read as a complete run."""


# --------------------------------------------------------------------------------------------------
#  Deck table list
# --------------------------------------------------------------------------------------------------

def table_name(path):
    """run_drc.py's table name of a rule file (5_10_psd.drc gives psd)."""
    parts = os.path.splitext(os.path.basename(path))[0].split("_")
    return "_".join(parts[2:]) if len(parts) >= 3 else "_".join(parts)


def output_names(path):
    """Rule names of every .output(...) call of one deck file, in order."""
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
    """{table: rule names as written} of every rule table that a run of the deck asks for."""
    main = os.path.join(drc_dir, MAIN_DECK)
    try:
        text = open(main).read()
    except OSError as e:
        raise DeckError(f"no main deck: {e}") from e

    # Tables are the includes from a subfolder of rule_decks/. The layer definitions in rule_decks/ itself
    # are no table.
    files = []
    for inc in INCLUDE_LINE.findall(text):
        parts = os.path.normpath(inc).split(os.sep)
        if len(parts) == 3 and parts[0] == "rule_decks":
            files.append(os.path.join(drc_dir, inc))
    if not files:
        raise DeckError(f"{main}: no '# %include rule_decks/GROUP/FILE.drc' line, so no table")
    if maximal:
        files.append(os.path.join(drc_dir, MAXIMAL_DECK))

    # rule names of each table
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
    """({table: categories that only this table can write}, [categories that no table writes])."""
    # A rule name built in Ruby ("M#{met_no}.a") is read as a pattern. A category matched only by patterns
    # proves a table present only when that table's patterns alone match it.
    literal = {}
    patterns = []
    for t, names in tables.items():
        for n in names:
            if INTERPOLATION.search(n):
                patterns.append((t, _pattern(n)))
            elif literal.setdefault(n, t) != t:
                raise DeckError(f"rule {n} is written by tables {literal[n]} and {t}")

    # categories to tables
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


# --------------------------------------------------------------------------------------------------
#  Report of one run
# --------------------------------------------------------------------------------------------------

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
    """Verdict of run_drc.py's log, 'passed' or 'failed'."""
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
    """{rule: errors} of one deck run, from its exit status, output, results databases and tables."""
    verdict = read_log(text)

    # printed rule lines and their total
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

    # every table present in the one merged database
    if len(lyrdbs) != 1:
        raise DeckError(f"{len(lyrdbs)} merged results databases (*_full.lyrdb), expected 1")
    names, counts = read_lyrdb(lyrdbs[0])
    own, stray = attribute(names, tables)
    missing = sorted(t for t, cats in own.items() if not cats)
    if missing:
        raise DeckError(f"results database holds no rule of table(s) {missing}: they did not run")
    if stray:
        raise DeckError(f"results database holds rules that no table of the deck writes: {stray[:5]}")

    # printed counts, database, exit status and verdict agree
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
    """Rules with at least one error, in name order."""
    return {k: v for k, v in sorted(errors.items()) if v}


# --------------------------------------------------------------------------------------------------
#  Deck run
# --------------------------------------------------------------------------------------------------

def command(gds, run_dir, topcell, drc_dir=KIT_DRC_DIR):
    """Command line of one serial run of the deck, density rules off."""
    py = os.environ.get("PYTHON_EXE") or sys.executable
    return [py, os.path.join(drc_dir, RUN_DRC), f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={topcell}",
            "--no_density", "--mp=1"]


def run_deck(gds, run_dir, topcell, drc_dir=KIT_DRC_DIR):
    """Run the kit's DRC deck serially on gds, output in run_dir/deck.out."""
    if not os.path.isfile(os.path.join(drc_dir, RUN_DRC)):
        raise DeckError(f"no kit DRC deck at {os.path.join(drc_dir, RUN_DRC)}")
    tables = deck_tables(drc_dir)
    p = subprocess.run(command(gds, run_dir, topcell, drc_dir), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    with open(os.path.join(run_dir, "deck.out"), "w") as f:
        f.write(p.stdout)
    return read_report(p.returncode, p.stdout, sorted(glob.glob(os.path.join(run_dir, "*_full.lyrdb"))), tables)
