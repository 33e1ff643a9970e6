# ==================================================================================================
#  spice.py
#  ngspice runner and strict log reader
# ==================================================================================================
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS  = os.path.join(ROOT, "signoff", "ichor.limits.toml")
NGSPICE = os.environ.get("NGSPICE", "ngspice")
OSDI    = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# figure lines and error lines of a log
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+(?:at|from|to)=\s*\S+)*\s*$")
ERROR = re.compile(r"(^\s*error\b|\berror:|\berror\s+on\s+line|^\s*meas\w*\s.*\bfailed\b|"
                   r"timestep too small|simulation\(s\) aborted|singular matrix|no such vector|"
                   r"\bfatal\b|could not find|unknown (model|subckt|device|parameter)|syntax error|non-increasing)", re.I)


class SpiceError(RuntimeError):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set: the kit's ngspice models are read from $PDK_ROOT/ihp-sg13g2")
    kit = os.path.join(pdk, "ihp-sg13g2")
    if not os.path.isdir(os.path.join(kit, "libs.tech", "ngspice", "models")):
        raise SpiceError(f"{kit}: no libs.tech/ngspice/models")
    return kit


def corners(limits=LIMITS):
    """Corners of the limits file in order, name -> {process, vdd, temp}."""
    with open(limits, "rb") as f:
        data = tomllib.load(f)
    out = {}
    for c in data.get("corner", []):
        missing = [k for k in ("name", "process", "vdd", "temp") if k not in c]
        if missing:
            raise SpiceError(f"{limits}: a [[corner]] lacks {', '.join(missing)}")
        out[c["name"]] = {"process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"])}
    if not out:
        raise SpiceError(f"{limits}: no [[corner]]")
    return out


def header(corner, limits=LIMITS):
    """Model, temperature and supply lines of one corner."""
    table = corners(limits)
    if corner not in table:
        raise SpiceError(f"no corner {corner!r} in {limits} (there are: {', '.join(table)})")
    c = table[corner]
    if c["process"] not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"corner {corner}: process {c['process']!r} is not one of the kit's")
    models = os.path.join(kit_root(), "libs.tech", "ngspice", "models")
    return "\n".join([
        f"* corner {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".temp {c['temp']:g}",
        f".param vdd={c['vdd']:g}",
        "",
    ])


def spiceinit():
    osdi = os.path.join(kit_root(), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for f in OSDI:
        path = os.path.join(osdi, f)
        if not os.path.isfile(path):
            raise SpiceError(f"{path}: missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def subckt_ports(text, cell):
    """Port list of a .SUBCKT line, continuations joined and parameters left out."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % re.escape(cell), joined, re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


def cdl_to_spice(text):
    # The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits in its ngspice models, so every M device of
    # the CDL becomes an X call.
    out = []
    for line in text.splitlines():
        if re.match(r"^\s*[Mm]\S*\s", line):
            line = re.sub(r"^(\s*)([Mm]\S*)", r"\1X\2", line, count=1)
        out.append(line)
    return "\n".join(out) + "\n"


class Run:
    def __init__(self, folder, log, figures):
        self.folder = folder
        self.log = log
        self.figures = figures

    def __getitem__(self, name):
        if name not in self.figures:
            raise SpiceError(f"{self.folder}: the run printed no figure {name!r}")
        return self.figures[name]


def read_log(text, where="ngspice"):
    """Figures printed in an ngspice log."""
    figures = {}
    for i, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise SpiceError(f"{where}: line {i}: {line.strip()}")
        m = FIGURE.match(line)
        if not m:
            continue
        name, value = m.groups()
        try:
            v = float(value)
        except ValueError:
            raise SpiceError(f"{where}: line {i}: figure {name} = {value!r} is not a number")
        if not math.isfinite(v):
            raise SpiceError(f"{where}: line {i}: figure {name} = {value} is not finite")
        if name in figures:
            raise SpiceError(f"{where}: line {i}: figure {name} printed twice")
        figures[name] = v
    return figures


def run(deck, folder):
    """Run one deck in its own folder with one thread."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit())
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{NGSPICE}: not found")
    log = p.stdout + p.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    figures = read_log(log, os.path.join(folder, "run.log"))      # error lines before the exit status
    if p.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {p.returncode}")
    return Run(folder, log, figures)


def run_many(jobs, workers=None):
    """Run (deck, folder) pairs, `workers` at a time, and return the results in job order."""
    workers = max(1, workers or len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, folder) for deck, folder in jobs]

    # first failure raised once every run has ended
    results, first = [], None
    for fu in futures:
        try:
            results.append(fu.result())
        except SpiceError as e:
            first = first or e
            results.append(None)
    if first:
        raise first
    return results
