# ==================================================================================================
#  sizing.py
#  Pre-layout delay of the cells' sizing alternatives
# ==================================================================================================
import argparse
import hashlib
import os
import re
import shutil
import sys
import time
import tomllib

from benches import kit_compare
from benches.hold_report import commit
from benches.kit_compare import CompareError
from ichor import spice
from ichor.char import liberty
from ichor.char import run as char

ROOT    = spice.ROOT
TABLES  = os.path.join(ROOT, "benches", "sizing")
WORK    = os.path.join(ROOT, "build", "sizing")
OUT     = os.path.join(ROOT, "doc", "sizing.md")
OURS    = os.path.join(ROOT, kit_compare.OURS)
COMMAND = "build/venv/bin/python -m benches.sizing"

# junction estimate of a device of width W: ad = as = W x EXTENSION, pd = ps = 2 (W + EXTENSION)
EXTENSION = 0.29     # um
MODELS    = ("sg13_lv_nmos", "sg13_lv_pmos")
KEYS      = {"name", "description", "cdl", "wp", "multiplier"}


class SizingError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------------
#  CDL and pre-layout netlist
# --------------------------------------------------------------------------------------------------

def _microns(value, where):
    m = re.fullmatch(r"([0-9]*\.?[0-9]+)u", value)
    if not m or float(m.group(1)) <= 0:
        raise SizingError(f"{where}: {value!r} is not a positive width or length in um")
    return float(m.group(1))


def read_cdl(text, cell, where):
    """(.SUBCKT line, devices) of one cell's CDL; a device is a dict of name, nets, model, w and l."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    subckt, ends, devices = None, False, []
    for number, line in enumerate(lines, 1):
        at = f"{where}: line {number}"
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        fields = s.split()
        if fields[0].lower() == ".subckt":
            if subckt is not None or len(fields) < 3 or fields[1] != cell:
                raise SizingError(f"{at}: expected one .SUBCKT {cell} with its ports")
            subckt = s
        elif fields[0].lower() == ".ends":
            if subckt is None or ends or fields[1:] not in ([], [cell]):
                raise SizingError(f"{at}: .ENDS without its .SUBCKT {cell}")
            ends = True
        elif subckt is None or ends:
            raise SizingError(f"{at}: a line outside .SUBCKT {cell}")
        elif fields[0][0] in "Mm":
            params = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
            if len(fields) < 8 or fields[5] not in MODELS or set(params) != {"w", "l"} \
                    or len(params) != len(fields) - 6:
                raise SizingError(f"{at}: not a device line 'M d g s b {'|'.join(MODELS)} w=..u l=..u'")
            if any(d["name"] == fields[0] for d in devices):
                raise SizingError(f"{at}: device {fields[0]} named twice")
            devices.append({"name": fields[0], "nets": fields[1:5], "model": fields[5],
                            "w": _microns(params["w"], at), "l": params["l"]})
            _microns(params["l"], at)
        else:
            raise SizingError(f"{at}: {fields[0]} is not a MOS device")
    if subckt is None or not ends:
        raise SizingError(f"{where}: no .SUBCKT {cell} ... .ENDS")
    if not devices:
        raise SizingError(f"{where}: .SUBCKT {cell} holds no device")
    return subckt, devices


def sized(devices, wp=None, multiplier=None, where=""):
    """Devices with every PMOS at wp (when given), then each width times its device's multiplier."""
    multiplier = multiplier or {}
    names = [d["name"] for d in devices]
    unknown = [n for n in multiplier if n not in names]
    if unknown:
        raise SizingError(f"{where}: no device {', '.join(unknown)} in the CDL (there are: {', '.join(names)})")
    for n, k in multiplier.items():
        if not isinstance(k, int) or isinstance(k, bool) or k < 1:
            raise SizingError(f"{where}: multiplier {k!r} of {n} is not a whole number of 1 or more")
    if wp is not None and (isinstance(wp, bool) or not isinstance(wp, (int, float)) or wp <= 0):
        raise SizingError(f"{where}: wp {wp!r} is not a positive width in um")

    out = []
    for d in devices:
        w = wp if wp is not None and d["model"] == "sg13_lv_pmos" else d["w"]
        out.append(dict(d, w=round(w * multiplier.get(d["name"], 1), 6)))
    return out


def netlist(cell, subckt, devices, title):
    """Pre-layout netlist: the kit's devices as X calls with estimated junctions and no wiring."""
    lines = [f"* {title}", subckt]
    for d in devices:
        w = d["w"]
        area, perimeter = w * EXTENSION, 2 * (w + EXTENSION)
        lines.append(f"X{d['name'][1:]} {' '.join(d['nets'])} {d['model']} ad={area:.4f}p pd={perimeter:.3f}u "
                     f"as={area:.4f}p ps={perimeter:.3f}u w={w:g}u l={d['l']} pre_layout=0")
    lines.append(f".ENDS {cell}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------------------------------
#  Tables of alternatives
# --------------------------------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise SizingError(f"{os.path.relpath(path, ROOT)}: {e.strerror}") from e


def cell_cdl(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}.cdl")


def load_table(path):
    """A cell's table: {cell, path, alternatives}, each alternative checked and its CDL read."""
    where = os.path.relpath(path, ROOT)
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"{where}: {e}") from e
    cell = data.get("cell")
    if cell != os.path.basename(path).removesuffix(".toml") or cell not in kit_compare.NEIGHBOURS:
        raise SizingError(f"{where}: cell {cell!r} is not the file's name or has no kit neighbour")
    extra = set(data) - {"cell", "cdl_sha256", "alternative"}
    alternatives = data.get("alternative", [])
    if extra or not alternatives:
        raise SizingError(f"{where}: no [[alternative]], or unknown keys {', '.join(sorted(extra))}")

    out, seen = [], set()
    for k, alt in enumerate(alternatives):
        at = f"{where}: alternative {alt.get('name', k + 1)}"
        if set(alt) - KEYS or not {"name", "description"} <= set(alt):
            raise SizingError(f"{at}: keys {', '.join(sorted(alt))}, not name, description and some of "
                              f"{', '.join(sorted(KEYS - {'name', 'description'}))}")
        if not re.fullmatch(r"[A-Za-z0-9_]+", str(alt["name"])) or alt["name"] in seen:
            raise SizingError(f"{at}: the name is not a word or is used twice")
        if not isinstance(alt["description"], str) or not alt["description"].strip() \
                or "\n" in alt["description"] or "|" in alt["description"]:
            raise SizingError(f"{at}: the description is not one line of text")
        seen.add(alt["name"])

        # the cell's own CDL is held to the digest it was sized against
        if "cdl" in alt:
            cdl = os.path.join(ROOT, alt["cdl"])
            if os.path.dirname(os.path.abspath(cdl)) != TABLES:
                raise SizingError(f"{at}: {alt['cdl']} is not a file of benches/sizing/")
            text = read_text(cdl)
        else:
            cdl = cell_cdl(cell)
            text = read_text(cdl)
            digest = hashlib.sha256(text.encode()).hexdigest()
            if data.get("cdl_sha256") != digest:
                raise SizingError(f"{at}: {os.path.relpath(cdl, ROOT)} has sha256 {digest}, not the table's "
                                  f"cdl_sha256; move the form the table was written for into benches/sizing/")
        subckt, devices = read_cdl(text, cell, os.path.relpath(cdl, ROOT))
        out.append({"name": alt["name"], "description": alt["description"], "cdl": os.path.relpath(cdl, ROOT),
                    "wp": alt.get("wp"), "multiplier": alt.get("multiplier", {}), "subckt": subckt,
                    "base": devices,
                    "devices": sized(devices, alt.get("wp"), alt.get("multiplier"), at)})
    return {"cell": cell, "path": where, "alternatives": out}


def tables(cells=None):
    """Tables of benches/sizing/ in the kit comparison's cell order."""
    found = sorted(f.removesuffix(".toml") for f in os.listdir(TABLES) if f.endswith(".toml"))
    unknown = [c for c in cells or [] if c not in found]
    if unknown:
        raise SizingError(f"no table of {', '.join(unknown)} in benches/sizing/ (there are: {', '.join(found)})")
    order = [c for c in kit_compare.NEIGHBOURS if c in found]
    order += [c for c in found if c not in order]
    return [load_table(os.path.join(TABLES, f"{c}.toml")) for c in order if not cells or c in cells]


def drawn(table, alt):
    """True when the alternative's devices are the cell's own CDL as it stands."""
    subckt, devices = read_cdl(read_text(cell_cdl(table["cell"])), table["cell"], f"cells/{table['cell']}")
    return alt["subckt"] == subckt and alt["devices"] == devices


# --------------------------------------------------------------------------------------------------
#  Characterisation and ratios
# --------------------------------------------------------------------------------------------------

def characterise(table, alt):
    """Liberty paths {corner: path} of one alternative, characterised in its own folder."""
    cell = table["cell"]
    folder = os.path.join(WORK, cell, alt["name"])
    extracted, lib = os.path.join(folder, "extracted"), os.path.join(folder, "lib")
    shutil.rmtree(lib, ignore_errors=True)
    os.makedirs(extracted, exist_ok=True)
    with open(os.path.join(extracted, f"{cell}.spice"), "w") as f:
        f.write(netlist(cell, alt["subckt"], alt["devices"],
                        f"{cell} {alt['name']}, pre-layout from {alt['cdl']} (benches/sizing.py)"))
    char.characterise([cell], [cell], lib, log=lambda line: print(f"{cell} {alt['name']}: {line}"),
                      extracted=extracted, work=os.path.join(folder, "char"))
    return {c: os.path.join(lib, f"{liberty.library_name(c)}.lib") for c in spice.corners()}


def kit_library(corner):
    return kit_compare.load(os.path.join(spice.kit_root(), kit_compare.KIT.format(corner=corner)))[0]


def ratios(ours, kit, corner, cell):
    """The kit comparison's rows of one cell: greatest arc delay, kit figure and ratio at each point."""
    return kit_compare.compare(ours, kit, corner, [cell])


def measure(table, alt):
    rows = []
    for corner, path in characterise(table, alt).items():
        rows += ratios(kit_compare.load(path)[0], kit_library(corner), corner, table["cell"])
    return rows


def extracted_rows(cell):
    """Rows of the committed Liberty, from the extracted netlists, with its file's digest per corner."""
    rows, digests = [], {}
    for corner in spice.corners():
        ours, digests[corner] = kit_compare.load(OURS.format(corner=corner))
        rows += ratios(ours, kit_library(corner), corner, cell)
    return rows, digests


# --------------------------------------------------------------------------------------------------
#  Document
# --------------------------------------------------------------------------------------------------

def _ff(pf):
    return f"{pf * 1000:g}"


def pmos_widths(alt):
    if alt["wp"] is not None:
        return f"{alt['wp']:g}"
    return ", ".join(f"{w:g}" for w in sorted({d["w"] for d in alt["base"] if d["model"] == "sg13_lv_pmos"}))


def multipliers(alt):
    groups = {}
    for name, k in alt["multiplier"].items():
        groups.setdefault(k, []).append(name)
    return "; ".join(f"{', '.join(names)} x{k}" for k, names in sorted(groups.items())) or "none"


def point(rows, corner, edge, load):
    found = [r for r in rows if (r["corner"], r["edge"], r["load"]) == (corner, edge, load)]
    if len(found) != 1:
        raise SizingError(f"{len(found)} rows at {corner} {edge} {_ff(load)} fF")
    return found[0]


def markdown(results, extracted, run_line, partial):
    loads = ", ".join(_ff(l) for l in kit_compare.LOADS[:-1]) + f" and {_ff(kit_compare.LOADS[-1])} fF"
    corners = list(spice.corners())
    lines = [
        f"<!-- Generated by `{COMMAND}` (benches/sizing.py); do not edit. -->",
        "# Sizing alternatives",
        "",
        "The sizing alternatives of each logic cell were characterised as schematics before layout and set "
        "beside the kit at the points of the delay document (Delay against the kit, sections 1 to 5). The "
        "figures below are schematic figures, with estimated junction areas and no wiring, and extracted "
        "figures run higher. They choose between alternatives and do not stand for a drawn cell, whose "
        "figures are those of the delay document.",
        "",
        f"Run: {run_line}{', part of the tables only' if partial else ''}.",
        "",
        "## 1. Method",
        "",
        "An alternative is the cell's CDL, or a CDL of benches/sizing/, with every PMOS set to the width WP "
        "where one is given and each named device's width multiplied. A finger is a multiplier of 2 on both "
        "devices of a gate column. A multiplied device is written as one device of that multiple width, not "
        "as several devices, so its junction estimate is that of one wide device. Each device is "
        f"written as an X call of the kit's sg13_lv_nmos or sg13_lv_pmos with ad = as = {EXTENSION:g} um x W "
        f"and pd = ps = 2 (W + {EXTENSION:g} um), as if {EXTENSION:g} um of diffusion lay on each side of the "
        "gate, and no wiring capacitance is added. The netlist is characterised by the project's "
        "characteriser at both corners (Characterisation), and its Liberty is read with the kit comparison's "
        f"own functions at an input slew of {kit_compare.SLEW * 1000:g} ps and loads of {loads}. The delay of "
        "an output edge is the greatest over all arcs. The ratio is ours over the kit's, whose figure is the "
        "kit neighbour's or, for a composition, its slowest path. The C-elements also give the ratio over "
        "the paths that the closed loop exercises (Delay against the kit, section 5).",
    ]
    if extracted:
        spans = [r["ours_extracted"] / r["ours"] for cell in extracted for r in extracted[cell]["rows"]
                 if r["load"] == kit_compare.LOADS[0]]
        lines += [
            "",
            f"Extracted figures of the drawn cells ran {min(spans):.2f} to {max(spans):.2f} times the "
            f"pre-layout figures at {_ff(kit_compare.LOADS[0])} fF in this run (section "
            f"{len(results) + 2}).",
        ]

    number = 2
    for table, alts in results:
        cell = table["cell"]
        composed = kit_compare.NEIGHBOURS[cell] == "composition"
        closed = composed and kit_compare.COMPOSITIONS[cell][0] in kit_compare.composition_inputs(cell)
        lines += [
            "",
            f"## {number}. {cell}",
            "",
            f"The alternatives of {cell} ({table['path']}) are given in the following table, beside "
            f"{kit_compare.neighbour_text(cell)}.",
            "",
            "| alternative | description | CDL | PMOS width (um) | fingers (width multipliers) |",
            "|---|---|---|---|---|",
        ]
        for alt, _ in alts:
            lines.append(f"| {alt['name']} | {alt['description']} | {alt['cdl']} | {pmos_widths(alt)} | "
                         f"{multipliers(alt)} |")
        header = "| alternative | corner | edge | " + " | ".join(f"{_ff(l)} fF" for l in kit_compare.LOADS)
        rule = "|---|---|---|" + "---|" * len(kit_compare.LOADS)
        if closed:
            header += " | " + " | ".join(f"{_ff(l)} fF, exercised" for l in kit_compare.LOADS)
            rule += "---|" * len(kit_compare.LOADS)
        lines += [
            "",
            "The ratios to the kit are given in the following table"
            + (", over all paths and over the exercised paths." if closed else "."),
            "",
            header + " |",
            rule,
        ]
        for alt, rows in alts:
            for corner in corners:
                for edge in kit_compare.EDGES:
                    found = [point(rows, corner, edge, l) for l in kit_compare.LOADS]
                    cells = [f"{r['ratio']:.3f}" for r in found]
                    if closed:
                        cells += [f"{r['real_ratio']:.3f}" for r in found]
                    lines.append(f"| {alt['name']} | {corner} | {edge} | {' | '.join(cells)} |")
        number += 1

    if extracted:
        lines += [
            "",
            f"## {number}. Drawn cells after extraction",
            "",
            "Where an alternative is the cell's CDL as it stands, its pre-layout delay is set beside the "
            "committed Liberty, characterised on the extracted netlist, in the following table. The figure is "
            "the extracted delay over the pre-layout one.",
            "",
            "| cell | alternative | corner | edge | " + " | ".join(f"{_ff(l)} fF" for l in kit_compare.LOADS) + " |",
            "|---|---|---|---|" + "---|" * len(kit_compare.LOADS),
        ]
        for cell, found in extracted.items():
            for corner in corners:
                for edge in kit_compare.EDGES:
                    at = [point(found["rows"], corner, edge, l) for l in kit_compare.LOADS]
                    cells = [f"{r['ours_extracted'] / r['ours']:.3f}" for r in at]
                    lines.append(f"| {cell} | {found['alt']} | {corner} | {edge} | {' | '.join(cells)} |")
        lines += [
            "",
            "The committed Liberty files were those below.",
            "",
            "| file | sha256 |",
            "|---|---|",
        ]
        first = next(iter(extracted.values()))
        for corner in corners:
            lines.append(f"| {kit_compare.OURS.format(corner=corner)} | {first['digests'][corner][:16]} |")
    lines.append("")
    return "\n".join(lines)


# --------------------------------------------------------------------------------------------------
#  Command
# --------------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.sizing",
                                     description="Characterise the cells' sizing alternatives before layout and "
                                                 "write doc/sizing.md.")
    parser.add_argument("--cell", action="append", default=[], help="only this cell's table (repeatable)")
    parser.add_argument("--alt", action="append", default=[], help="only this alternative (repeatable)")
    args = parser.parse_args(argv)
    run_line = f"`{' '.join([COMMAND] + (sys.argv[1:] if argv is None else argv))}` at commit {commit()}"

    try:
        chosen = tables(args.cell)
        names = [a["name"] for t in chosen for a in t["alternatives"]]
        unknown = [n for n in args.alt if n not in names]
        if unknown:
            raise SizingError(f"no alternative {', '.join(unknown)} in the tables of "
                              f"{', '.join(t['cell'] for t in chosen)}")
        partial = bool(args.cell or args.alt)

        start = time.monotonic()
        results, extracted = [], {}
        for table in chosen:
            alts = []
            for alt in table["alternatives"]:
                if args.alt and alt["name"] not in args.alt:
                    continue
                rows = measure(table, alt)
                alts.append((alt, rows))
                if drawn(table, alt) and table["cell"] not in extracted:
                    found, digests = extracted_rows(table["cell"])
                    for r in rows:
                        r["ours_extracted"] = point(found, r["corner"], r["edge"], r["load"])["ours"]
                    extracted[table["cell"]] = {"alt": alt["name"], "rows": rows, "digests": digests}
            if alts:
                results.append((table, alts))
        text = markdown(results, extracted, run_line, partial)
    except (SizingError, CompareError, char.CharError, spice.SpiceError) as e:
        print(f"sizing: FAIL: {e}", file=sys.stderr)
        return 1

    print(f"sizing: {sum(len(a) for _, a in results)} alternatives in {time.monotonic() - start:.0f} s")
    if partial:
        print(text)
        return 0
    with open(OUT, "w") as f:
        f.write(text)
    print(f"wrote {os.path.relpath(OUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
