# ==================================================================================================
#  kit_compare.py
#  Delay, energy and leakage beside the kit cells
# ==================================================================================================
import argparse
import bisect
import functools
import hashlib
import itertools
import math
import os
import re
import sys

import sympy
from liberty.parser import parse_liberty

from ichor import spice

ROOT     = spice.ROOT
OUT      = os.path.join(ROOT, "doc", "delay.md")
COMMAND  = "build/venv/bin/python -m benches.kit_compare"
OURS     = "lib/ichor7t_{corner}.lib"
KIT      = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# kit grid points, in the Liberty units (ns, pF)
SLEW         = 0.0966
LOADS        = (0.001, 0.0234, 0.0648)
ENERGY_LOAD  = 0.0234
EDGES        = ("rise", "fall")
LIMIT        = 1.05
POWER_LIMIT  = 1.0

FLIP         = {"rise": "fall", "fall": "rise"}
SLEW_VAR     = "input_net_transition"
LOAD_VAR     = "total_output_net_capacitance"
POWER_VAR    = "input_transition_time"
POWER_TABLES = ("rise_power", "fall_power")

NEIGHBOURS = {
    "c2r_x1":   "composition",
    "c2a_x1":   "composition",
    "xnr2_x1":  "sg13g2_xnor2_1",
    "clken_x1": "composition",
}

# Kit compositions as Yosys 0.69 maps each function (synth -flatten, then abc -liberty on the kit's
# typical Liberty), with the C-elements' feedback cut at Q. Rows are the mapped instances: kit cell and
# the net on each input pin, then the net on Y. The cut is closed again here, so the pins on Q load
# the output and no path starts at Q.
COMPOSITIONS = {
    "c2a_x1": ("Q", [
        ("sg13g2_o21ai_1",  {"A1": "B", "A2": "Q", "B1": "A"},        "n0"),
        ("sg13g2_inv_1",    {"A": "n0"},                              "Q"),
    ]),
    "c2r_x1": ("Q", [
        ("sg13g2_o21ai_1",  {"A1": "B", "A2": "Q", "B1": "RESET_B"},  "n1"),
        ("sg13g2_nor2_1",   {"A": "n0", "B": "n1"},                   "Q"),
        ("sg13g2_a21oi_1",  {"A1": "B", "A2": "Q", "B1": "A"},        "n0"),
    ]),
    "clken_x1": ("Y", [
        ("sg13g2_nand2b_1", {"A_N": "C", "B": "A"},                   "n0"),
        ("sg13g2_nand3b_1", {"A_N": "A", "B": "C", "C": "B"},         "n1"),
        ("sg13g2_o21ai_1",  {"A1": "B", "A2": "n0", "B1": "n1"},      "Y"),
    ]),
}


# functions of the drawn cells, with Q as the held state
FUNCTIONS = {
    "c2a_x1":   ("Q+ = A.(B + Q)",                 lambda v: v["A"] and (v["B"] or v["Q"])),
    "c2r_x1":   ("Q+ = RESET_B.(A.B + Q.(A + B))", lambda v: v["RESET_B"] and (v["A"] and v["B"]
                                                              or v["Q"] and (v["A"] or v["B"]))),
    "clken_x1": ("Y = !A.B.C + A.!B.!C",           lambda v: (not v["A"] and v["B"] and v["C"])
                                                              or (v["A"] and not v["B"] and not v["C"])),
}


class CompareError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------------
#  Liberty reading
# --------------------------------------------------------------------------------------------------

def _text(value):
    return str(value.value) if hasattr(value, "value") else str(value).strip('"')


@functools.lru_cache(maxsize=8)
def _parse(text):
    return parse_liberty(text)


def load(path):
    """(library group, sha256 of the file) of one Liberty file."""
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as e:
        raise CompareError(f"{path}: {e.strerror}") from e
    try:
        library = _parse(raw.decode())
    except Exception as e:
        raise CompareError(f"{path}: not Liberty ({e})") from e
    if library is None or library.group_name != "library":
        raise CompareError(f"{path}: no library group")
    if _text(library["time_unit"]) != "1ns":
        raise CompareError(f"{path}: time_unit is {library['time_unit']}, not 1ns")
    unit = library["capacitive_load_unit"]
    if not unit or [float(unit[0]), str(unit[1]).lower()] != [1.0, "pf"]:
        raise CompareError(f"{path}: capacitive_load_unit is {unit}, not (1, pf)")
    return library, hashlib.sha256(raw).hexdigest()


def cell_group(library, name):
    found = [c for c in library.get_groups("cell") if _text(c.args[0]) == name]
    if len(found) != 1:
        raise CompareError(f"{len(found)} cells named {name} in library {_text(library.args[0])}")
    return found[0]


def pins(cell, direction):
    return [p for p in cell.get_groups("pin") if _text(p["direction"]) == direction]


def output_pin(cell):
    timed = [p for p in pins(cell, "output") if p.get_groups("timing")]
    if len(timed) != 1:
        raise CompareError(f"{_text(cell.args[0])}: {len(timed)} output pins with timing arcs")
    return timed[0]


def pin_cap(cell, name, edge):
    """Input capacitance of a pin (pF) for the given edge on its net."""
    found = [p for p in pins(cell, "input") if _text(p.args[0]) == name]
    if len(found) != 1:
        raise CompareError(f"{_text(cell.args[0])}: no input pin {name}")
    value = found[0][f"{edge}_capacitance"]
    if value is None:
        value = found[0]["capacitance"]
    if value is None:
        raise CompareError(f"{_text(cell.args[0])}.{name}: no capacitance")
    return float(value)


class Table:
    """One 2-D table of an arc, held as values[slew][load]. Energy tables (rise_power, fall_power) name a
    power_lut_template, whose slew variable is input_transition_time; all others name a lu_table_template."""

    def __init__(self, group, library, where):
        self.where = where
        power = group.group_name in POWER_TABLES
        kind, slew_var = ("power_lut_template", POWER_VAR) if power else ("lu_table_template", SLEW_VAR)
        templates = {_text(t.args[0]): t for t in library.get_groups(kind)}
        name = _text(group.args[0]) if group.args else ""
        if name not in templates:
            raise CompareError(f"{where}: no {kind} {name!r}")
        template = templates[name]
        variables = (template["variable_1"], template["variable_2"])

        def index(key):
            array = group.get_array(key) if group[key] is not None else template.get_array(key)
            return [float(v) for v in array[0]]

        try:
            first, second = index("index_1"), index("index_2")
            values = [[float(v) for v in row] for row in group.get_array("values")]
        except (TypeError, ValueError, IndexError) as e:
            raise CompareError(f"{where}: unreadable table ({e})") from e
        if len(values) != len(first) or any(len(row) != len(second) for row in values):
            raise CompareError(f"{where}: values do not match the index sizes {len(first)} x {len(second)}")

        if variables == (slew_var, LOAD_VAR):
            self.slews, self.loads, self.values = first, second, values
        elif variables == (LOAD_VAR, slew_var):
            self.slews, self.loads = second, first
            self.values = [list(column) for column in zip(*values)]
        else:
            raise CompareError(f"{where}: template {name} has variables {variables}")
        for axis in (self.slews, self.loads):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise CompareError(f"{where}: index {axis} is not rising")

    def at_grid(self, slew, load):
        """Value at a point that both indexes hold."""
        i = _grid(self.slews, slew, f"{self.where}: slew")
        j = _grid(self.loads, load, f"{self.where}: load")
        return self.values[i][j]

    def interpolate(self, slew, load):
        i, s = _segment(self.slews, slew, f"{self.where}: slew")
        j, t = _segment(self.loads, load, f"{self.where}: load")
        v = self.values
        return ((1 - s) * (1 - t) * v[i][j] + (1 - s) * t * v[i][j + 1]
                + s * (1 - t) * v[i + 1][j] + s * t * v[i + 1][j + 1])


def _grid(axis, x, what):
    hits = [k for k, a in enumerate(axis) if math.isclose(a, x, rel_tol=1e-9)]
    if len(hits) != 1:
        raise CompareError(f"{what} {x:g} is not one of the index values {axis}")
    return hits[0]


def _segment(axis, x, what):
    if not axis[0] <= x <= axis[-1]:
        raise CompareError(f"{what} {x:g} outside the index {axis[0]:g} to {axis[-1]:g}")
    i = min(bisect.bisect_right(axis, x) - 1, len(axis) - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


class Arc:
    """One timing group of an output pin."""

    def __init__(self, group, library, where):
        self.pin   = _text(group["related_pin"]) if group["related_pin"] is not None else None
        self.when  = _text(group["when"]) if group["when"] is not None else None
        self.sense = _text(group["timing_sense"]) if group["timing_sense"] is not None else None
        kind = _text(group["timing_type"]) if group["timing_type"] is not None else "combinational"
        self.where = f"{where} from {self.pin}" + (f" when {self.when}" if self.when else "")
        if self.pin is None:
            raise CompareError(f"{where}: a timing group with no related_pin")
        if kind != "combinational":
            raise CompareError(f"{self.where}: timing_type {kind} is not combinational")
        self.tables = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            found = group.get_groups(name)
            if len(found) > 1:
                raise CompareError(f"{self.where}: {len(found)} {name} tables")
            if found:
                self.tables[name] = Table(found[0], library, f"{self.where} {name}")
        if "cell_rise" not in self.tables and "cell_fall" not in self.tables:
            raise CompareError(f"{self.where}: neither cell_rise nor cell_fall")

    def out_edges(self, edge):
        if self.sense == "positive_unate":
            return [edge]
        if self.sense == "negative_unate":
            return [FLIP[edge]]
        if self.sense == "non_unate":
            return list(EDGES)
        raise CompareError(f"{self.where}: timing_sense {self.sense}")

    def table(self, name):
        if name not in self.tables:
            raise CompareError(f"{self.where}: no {name}")
        return self.tables[name]


def arcs(library, cell_name):
    cell = cell_group(library, cell_name)
    pin = output_pin(cell)
    where = f"{cell_name}.{_text(pin.args[0])}"
    return [Arc(t, library, where) for t in pin.get_groups("timing")]


class Power:
    """One internal_power group of an output pin."""

    def __init__(self, group, library, where):
        self.pin  = _text(group["related_pin"]) if group["related_pin"] is not None else None
        self.when = _text(group["when"]) if group["when"] is not None else None
        self.where = f"{where} internal_power from {self.pin}" + (f" when {self.when}" if self.when else "")
        self.tables = {}
        for name in POWER_TABLES:
            found = group.get_groups(name)
            if len(found) > 1:
                raise CompareError(f"{self.where}: {len(found)} {name} tables")
            if found:
                self.tables[name] = Table(found[0], library, f"{self.where} {name}")

    def table(self, name):
        if name not in self.tables:
            raise CompareError(f"{self.where}: no {name}")
        return self.tables[name]


def energy_arcs(library, cell_name):
    """(arc, internal_power group) of every timing arc of the output, matched on related_pin and when. An arc
    with no such group, or whose group lacks the energy table of an edge the arc times, fails."""
    supply(library)
    cell = cell_group(library, cell_name)
    pin = output_pin(cell)
    where = f"{cell_name}.{_text(pin.args[0])}"
    groups = [Power(g, library, where) for g in pin.get_groups("internal_power")]
    found = []
    for arc in arcs(library, cell_name):
        same = [g for g in groups if (g.pin, g.when) == (arc.pin, arc.when)]
        if len(same) != 1:
            raise CompareError(f"{arc.where}: {len(same)} internal_power groups of the same related_pin and when")
        for edge in EDGES:
            if f"cell_{edge}" in arc.tables:
                same[0].table(f"{edge}_power")
        found.append((arc, same[0]))
    return found


def supply(library):
    """Nominal supply (V) of a library, in which 1 V and 1 pF make the energy unit 1 pJ."""
    unit = library["voltage_unit"]
    if unit is None or _text(unit) != "1V":
        raise CompareError(f"library {_text(library.args[0])}: voltage_unit is {unit}, not 1V")
    if library["nom_voltage"] is None:
        raise CompareError(f"library {_text(library.args[0])}: no nom_voltage")
    return float(library["nom_voltage"])


# --------------------------------------------------------------------------------------------------
#  Single cells
# --------------------------------------------------------------------------------------------------

def worst_arc(library, cell_name, edge, load):
    """Greatest cell delay (ns) of one output edge over all arcs, at the input slew SLEW."""
    found = [arc for arc in arcs(library, cell_name) if f"cell_{edge}" in arc.tables]
    if not found:
        raise CompareError(f"{cell_name}: no arc with cell_{edge}")
    return max(arc.tables[f"cell_{edge}"].at_grid(SLEW, load) for arc in found)


def arc_text(arc):
    return arc.pin + (f" when `{arc.when}`" if arc.when else "")


def cycle_energy(library, cell_name, load=ENERGY_LOAD):
    """Internal energy of one output cycle (pJ) at SLEW and a load on the index: the greatest rise_power plus
    fall_power over the output's arcs. An arc that times one output edge only is completed by the other edge's
    greatest over the arcs. Returns {energy, rise, fall, arc, rise_arc, fall_arc}."""
    found = energy_arcs(library, cell_name)
    edges = {}
    for edge in EDGES:
        edges[edge] = [(power.table(f"{edge}_power").at_grid(SLEW, load), arc) for arc, power in found
                       if f"cell_{edge}" in arc.tables]
        if not edges[edge]:
            raise CompareError(f"{cell_name}: no arc times a {edge} output")
    best = {edge: max(edges[edge], key=lambda e: e[0]) for edge in EDGES}

    cycles = []
    for arc, _ in found:
        parts = {}
        for edge in EDGES:
            own = [e for e in edges[edge] if e[1] is arc]
            parts[edge] = own[0] if own else best[edge]
        if parts["rise"][1] is parts["fall"][1]:
            text = arc_text(arc)
        else:
            text = f"{arc_text(parts['rise'][1])} rise, {arc_text(parts['fall'][1])} fall"
        cycles.append({"energy": parts["rise"][0] + parts["fall"][0], "rise": parts["rise"][0],
                       "fall": parts["fall"][0], "arc": text, "rise_arc": arc_text(parts["rise"][1]),
                       "fall_arc": arc_text(parts["fall"][1])})
    return max(cycles, key=lambda c: c["energy"])


# --------------------------------------------------------------------------------------------------
#  Leakage
# --------------------------------------------------------------------------------------------------

def state(when, where):
    """A when that is a product of literals, as {pin: level}."""
    found = {}
    for literal in when.split("&"):
        m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", literal)
        if not m or m.group(2) in found:
            raise CompareError(f"{where}: when {when!r} is not a product of distinct literals")
        found[m.group(2)] = not m.group(1)
    return found


def leakage(library, cell_name):
    """(cell_leakage_power pW, [(state, pW)] of its leakage_power groups). The cell's figure must be the mean
    of its states' figures, as both libraries write it."""
    where = f"{cell_name} in library {_text(library.args[0])}"
    unit = library["leakage_power_unit"]
    if unit is None or _text(unit) != "1pW":
        raise CompareError(f"library {_text(library.args[0])}: leakage_power_unit is {unit}, not 1pW")
    cell = cell_group(library, cell_name)
    if cell["cell_leakage_power"] is None:
        raise CompareError(f"{where}: no cell_leakage_power")
    total = float(cell["cell_leakage_power"])
    states = []
    for group in cell.get_groups("leakage_power"):
        if group["when"] is None or group["value"] is None:
            raise CompareError(f"{where}: a leakage_power group without when or value")
        states.append((state(_text(group["when"]), where), float(group["value"])))
    if not states:
        raise CompareError(f"{where}: no leakage_power groups")
    mean = sum(v for _, v in states) / len(states)
    if not math.isclose(total, mean, rel_tol=1e-4):
        raise CompareError(f"{where}: cell_leakage_power {total:g} is not the mean {mean:g} of its "
                           f"{len(states)} leakage_power groups")
    return total, states


def state_leakage(library, cell_name, levels):
    """Leakage (pW) of the one leakage_power group whose when holds at levels, the pins by name."""
    _, states = leakage(library, cell_name)
    found = []
    for literals, value in states:
        unknown = [p for p in literals if p not in levels]
        if unknown:
            raise CompareError(f"{cell_name}: a leakage_power when names {', '.join(unknown)}, not given")
        if all(levels[p] == v for p, v in literals.items()):
            found.append(value)
    if len(found) != 1:
        text = " ".join(f"{p}={v:d}" for p, v in levels.items())
        raise CompareError(f"{cell_name}: {len(found)} leakage_power groups hold at {text}")
    return found[0]


# --------------------------------------------------------------------------------------------------
#  Kit compositions
# --------------------------------------------------------------------------------------------------

def composition_inputs(name):
    """Input nets of a composition, the fed-back output included."""
    output, stages = COMPOSITIONS[name]
    driven = {net for _, _, net in stages}
    found = []
    for _, connections, _ in stages:
        for net in connections.values():
            if (net not in driven or net == output) and net not in found:
                found.append(net)
    return found


def net_load(kit, name, net, edge, load):
    """Load on a net of a composition (pF): the pins on it, and the external load on the output."""
    output, stages = COMPOSITIONS[name]
    total = load if net == output else 0.0
    for cell, connections, _ in stages:
        for pin, other in connections.items():
            if other == net:
                total += pin_cap(cell_group(kit, cell), pin, edge)
    return total


def paths(kit, name, load):
    """All paths of a composition from a cell input to its output, as (delay ns, edge, steps)."""
    output, stages = COMPOSITIONS[name]
    timing = {cell: arcs(kit, cell) for cell, _, _ in stages}
    found = []

    def walk(net, edge, slew, arrival, steps):
        for stage, (cell, connections, driven) in enumerate(stages):
            for pin, other in connections.items():
                if other != net:
                    continue
                for arc in timing[cell]:
                    if arc.pin != pin:
                        continue
                    for out in arc.out_edges(edge):
                        if f"cell_{out}" not in arc.tables:
                            continue
                        cap = net_load(kit, name, driven, out, load)
                        delay = arc.tables[f"cell_{out}"].interpolate(slew, cap)
                        step = steps + [(stage, cell, pin, arc.when, driven, out)]
                        if driven == output:
                            found.append((arrival + delay, out, step))
                        else:
                            after = arc.table(f"{out}_transition").interpolate(slew, cap)
                            walk(driven, out, after, arrival + delay, step)

    for start in composition_inputs(name):
        if start == output:
            continue
        for edge in EDGES:
            walk(start, edge, SLEW, 0.0, [(None, None, None, None, start, edge)])
    if not found:
        raise CompareError(f"{name}: no path from an input to {output}")
    return found


def worst_path(kit, name, edge, load, keep=None):
    """(delay ns, steps) of the slowest path of a composition to one output edge."""
    found = [(delay, steps) for delay, out, steps in paths(kit, name, load)
             if out == edge and (keep is None or keep(steps))]
    if not found:
        raise CompareError(f"{name}: no path to a {edge} output")
    return max(found, key=lambda p: p[0])


def path_text(steps, whens=True):
    text = [f"{steps[0][4]} {steps[0][5]}"]
    for _, cell, pin, when, net, edge in steps[1:]:
        text.append(f"{cell.removeprefix('sg13g2_')}.{pin}" + (f" when `{when}`" if when and whens else "")
                    + f" {net} {edge}")
    return ", ".join(text)


def evaluate(kit, name, values):
    """Values of all nets of a composition from its inputs, the output as the next state when it is fed back."""
    output, stages = COMPOSITIONS[name]
    nets, result, left = dict(values), {}, list(range(len(stages)))
    while left:
        ready = [k for k in left if all(n in nets for n in stages[k][1].values())]
        if not ready:
            raise CompareError(f"{name}: a loop other than the cut at {output}")
        for k in ready:
            cell, connections, driven = stages[k]
            function = output_pin(cell_group(kit, cell)).get_boolean_function("function")
            if function is None:
                raise CompareError(f"{cell}: no function")
            value = bool(function.subs({sympy.Symbol(p): nets[n] for p, n in connections.items()}))
            result[driven] = value
            if driven != output:
                nets[driven] = value
            left.remove(k)
    return {**nets, **result}


def transitions(kit, name):
    """(input, nets before, nets after) of each single input change that moves the output."""
    output, _ = COMPOSITIONS[name]
    inputs = composition_inputs(name)
    found = []
    for bits in itertools.product((False, True), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        before = evaluate(kit, name, values)
        if output in values and before[output] != values[output]:
            continue
        for start in inputs:
            if start == output:
                continue
            after = evaluate(kit, name, {**values, start: not values[start]})
            if after[output] != before[output]:
                found.append((start, before, after))
    return found


def check_function(kit, name):
    """The composition's truth table against the drawn cell's function."""
    output, _ = COMPOSITIONS[name]
    inputs = composition_inputs(name)
    for bits in itertools.product((False, True), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        if evaluate(kit, name, values)[output] != FUNCTIONS[name][1](values):
            raise CompareError(f"{name}: the composition gives {output}={not FUNCTIONS[name][1](values):d} at "
                               + " ".join(f"{n}={v:d}" for n, v in values.items()))


def exercised(kit, name):
    """Test of a path's steps: true when one output change of the closed loop moves all nets on it."""
    found = transitions(kit, name)

    def keep(steps):
        for start, before, after in found:
            if start == steps[0][4] and all(after[net] == (edge == "rise") and before[net] != after[net]
                                            for *_, net, edge in steps):
                return True
        return False

    return keep


def stage_arc(kit, cell, pin, when):
    found = [(arc, power) for arc, power in energy_arcs(kit, cell) if (arc.pin, arc.when) == (pin, when)]
    if len(found) != 1:
        raise CompareError(f"{cell}: {len(found)} arcs from {pin}" + (f" when {when}" if when else ""))
    return found[0]


def path_energy(kit, name, steps, load=ENERGY_LOAD):
    """Internal energy (pJ) of the kit cells along one path: each stage's rise_power or fall_power at its input
    slew and the load on the net it drives, found as paths() finds them."""
    output, _ = COMPOSITIONS[name]
    slew, energy = SLEW, 0.0
    for _, cell, pin, when, net, edge in steps[1:]:
        arc, power = stage_arc(kit, cell, pin, when)
        cap = net_load(kit, name, net, edge, load)
        energy += power.table(f"{edge}_power").interpolate(slew, cap)
        if net != output:
            slew = arc.table(f"{edge}_transition").interpolate(slew, cap)
    return energy


def net_energy(kit, name, net):
    """C*V^2 (pJ) of the kit pins on a net, C their rise_capacitance, the external load left out."""
    return net_load(kit, name, net, "rise", 0.0) * supply(kit) ** 2


def composition_energy(kit, name, keep, load=ENERGY_LOAD):
    """Energy of one output cycle of a composition (pJ): the internal energy along the slowest exercised path
    to each output edge, and C*V^2 of every net that either path moves, its pins only. Returns {energy,
    internal, inner, fed_back, nets, paths}."""
    output, _ = COMPOSITIONS[name]
    chosen = {edge: worst_path(kit, name, edge, load, keep)[1] for edge in EDGES}
    internal = sum(path_energy(kit, name, chosen[edge], load) for edge in EDGES)
    nets = []
    for edge in EDGES:
        for *_, net, _ in chosen[edge][1:]:
            if net != output and net not in nets:
                nets.append(net)
    inner = sum(net_energy(kit, name, net) for net in nets)
    fed_back = net_energy(kit, name, output)
    return {"energy": internal + inner + fed_back, "internal": internal, "inner": inner, "fed_back": fed_back,
            "nets": nets, "paths": {edge: path_text(chosen[edge]) for edge in EDGES}}


def composition_leakage(kit, name, levels):
    """Leakage (pW) of a composition's kit cells in one held state of the drawn cell (inputs and output)."""
    output, stages = COMPOSITIONS[name]
    inputs = composition_inputs(name)
    missing = [n for n in inputs + [output] if n not in levels]
    if missing:
        raise CompareError(f"{name}: a state without {', '.join(missing)}")
    nets = evaluate(kit, name, {n: levels[n] for n in inputs})
    if nets[output] != levels[output]:
        raise CompareError(f"{name}: the composition gives {output}={nets[output]:d} in the held state "
                           + " ".join(f"{n}={v:d}" for n, v in levels.items()))
    total = 0.0
    for cell, connections, driven in stages:
        pin_levels = {pin: nets[net] for pin, net in connections.items()}
        pin_levels[_text(output_pin(cell_group(kit, cell)).args[0])] = nets[driven]
        total += state_leakage(kit, cell, pin_levels)
    return total


# --------------------------------------------------------------------------------------------------
#  Comparison
# --------------------------------------------------------------------------------------------------

def compare(ours, kit, corner, cells=None):
    rows = []
    cells = list(NEIGHBOURS) if cells is None else cells
    unknown = [c for c in cells if c not in NEIGHBOURS]
    if unknown or not cells:
        raise CompareError(f"no kit neighbour for {', '.join(unknown) or 'an empty list of cells'}")
    for cell in cells:
        composed = NEIGHBOURS[cell] == "composition"
        if composed:
            output = COMPOSITIONS[cell][0]
            inputs = sorted(n for n in composition_inputs(cell) if n != output)
            drawn = sorted(_text(p.args[0]) for p in pins(cell_group(ours, cell), "input"))
            if inputs != drawn:
                raise CompareError(f"{cell}: the composition's inputs {inputs} are not the cell's {drawn}")
            check_function(kit, cell)
            keep = exercised(kit, cell)
        for edge in EDGES:
            for load in LOADS:
                row = {"cell": cell, "corner": corner, "edge": edge, "load": load,
                       "ours": worst_arc(ours, cell, edge, load)}
                if composed:
                    row["kit"], steps = worst_path(kit, cell, edge, load)
                    row["real"], real_steps = worst_path(kit, cell, edge, load, keep)
                    row["path"], row["real_path"] = path_text(steps), path_text(real_steps)
                else:
                    row["kit"] = worst_arc(kit, NEIGHBOURS[cell], edge, load)
                if min(v for k, v in row.items() if k in ("ours", "kit", "real")) <= 0:
                    raise CompareError(f"{cell} {corner} {edge}: a delay of zero or less")
                row["ratio"] = row["ours"] / row["kit"]
                if composed:
                    row["real_ratio"] = row["ours"] / row["real"]
                rows.append(row)
    return rows


def _checked(cells):
    cells = list(NEIGHBOURS) if cells is None else cells
    unknown = [c for c in cells if c not in NEIGHBOURS]
    if unknown or not cells:
        raise CompareError(f"no kit neighbour for {', '.join(unknown) or 'an empty list of cells'}")
    return cells


def compare_energy(ours, kit, corner, cells=None):
    """Energy of one output cycle of each cell beside its kit neighbour's, at SLEW and ENERGY_LOAD."""
    if not math.isclose(supply(ours), supply(kit), rel_tol=1e-9):
        raise CompareError(f"{corner}: nom_voltage {supply(ours):g} V here and {supply(kit):g} V in the kit")
    rows = []
    for cell in _checked(cells):
        row = {"cell": cell, "corner": corner, **{"our_" + k: v for k, v in cycle_energy(ours, cell).items()}}
        if NEIGHBOURS[cell] == "composition":
            check_function(kit, cell)
            row.update(composition_energy(kit, cell, exercised(kit, cell)))
        else:
            found = cycle_energy(kit, NEIGHBOURS[cell])
            row.update(energy=found["energy"], internal=found["energy"], inner=0.0, fed_back=0.0, nets=[],
                       paths={edge: found[f"{edge}_arc"] for edge in EDGES})
        if min(row["our_energy"], row["energy"]) <= 0:
            raise CompareError(f"{cell} {corner}: an energy of zero or less")
        row["ratio"] = row["our_energy"] / row["energy"]
        rows.append(row)
    return rows


def compare_leakage(ours, kit, corner, cells=None):
    """Leakage of each cell beside the sum of its kit cells' cell_leakage_power, and beside their per-state
    leakage in each of the cell's own states, averaged."""
    rows = []
    for cell in _checked(cells):
        total, states = leakage(ours, cell)
        output = _text(output_pin(cell_group(ours, cell)).args[0])
        if NEIGHBOURS[cell] == "composition":
            kit_cells = [c for c, _, _ in COMPOSITIONS[cell][1]]
            if COMPOSITIONS[cell][0] != output:
                raise CompareError(f"{cell}: output {output}, the composition's {COMPOSITIONS[cell][0]}")
            per_state = [composition_leakage(kit, cell, levels) for levels, _ in states]
        else:
            kit_cells = [NEIGHBOURS[cell]]
            kit_cell = cell_group(kit, NEIGHBOURS[cell])
            names = sorted(_text(p.args[0]) for p in pins(kit_cell, "input"))
            drawn = sorted(_text(p.args[0]) for p in pins(cell_group(ours, cell), "input"))
            if names != drawn:
                raise CompareError(f"{cell}: inputs {drawn}, {NEIGHBOURS[cell]}'s {names}")
            kit_output = _text(output_pin(kit_cell).args[0])
            per_state = []
            for levels, _ in states:
                if output not in levels:
                    raise CompareError(f"{cell}: a leakage_power state without {output}")
                found = {p: v for p, v in levels.items() if p != output}
                per_state.append(state_leakage(kit, NEIGHBOURS[cell], {**found, kit_output: levels[output]}))
        row = {"cell": cell, "corner": corner, "ours": total, "states": len(states),
               "kit": sum(leakage(kit, c)[0] for c in kit_cells), "kit_states": sum(per_state) / len(per_state)}
        if min(row["ours"], row["kit"], row["kit_states"]) <= 0:
            raise CompareError(f"{cell} {corner}: a leakage of zero or less")
        row["ratio"], row["state_ratio"] = row["ours"] / row["kit"], row["ours"] / row["kit_states"]
        rows.append(row)
    return rows


def timed_cells(library):
    return [_text(c.args[0]) for c in library.get_groups("cell")
            if any(p.get_groups("timing") for p in c.get_groups("pin"))]


def neighbour_text(cell):
    if NEIGHBOURS[cell] != "composition":
        return NEIGHBOURS[cell]
    return " + ".join(sorted(c.removeprefix("sg13g2_") for c, _, _ in COMPOSITIONS[cell][1]))


def run():
    kit_root = spice.kit_root()
    rows, files, kits, energy, leaks = [], [], {}, [], []
    corners = list(spice.corners())
    for corner in corners:
        ours, ours_hash = load(os.path.join(ROOT, OURS.format(corner=corner)))
        kit, kit_hash = load(os.path.join(kit_root, KIT.format(corner=corner)))
        missing = [c for c in timed_cells(ours) if c not in NEIGHBOURS]
        if missing:
            raise CompareError(f"{OURS.format(corner=corner)}: no kit neighbour for {', '.join(missing)}")
        files.append((OURS.format(corner=corner), _text(ours.args[0]), "", ours_hash))
        files.append(("$PDK_ROOT/ihp-sg13g2/" + KIT.format(corner=corner), _text(kit.args[0]),
                      _text(kit["revision"]).strip("$ ") if kit["revision"] is not None else "", kit_hash))
        rows += compare(ours, kit, corner)
        energy += compare_energy(ours, kit, corner)
        leaks += compare_leakage(ours, kit, corner)
        kits[corner] = kit
    return corners, rows, files, kits, energy, leaks


# --------------------------------------------------------------------------------------------------
#  Document
# --------------------------------------------------------------------------------------------------

def _ps(ns):
    return f"{ns * 1000:.1f}"


def _ff(pf):
    return f"{pf * 1000:g}"


def _fj(pj):
    return f"{pj * 1000:.2f}"


def markdown(corners, rows, files, kits, energy, leaks):
    lines = [
        f"<!-- Generated by `{COMMAND}` (benches/kit_compare.py); do not edit. -->",
        "# Delay, energy and leakage against the kit",
        "",
        f"Run: `{COMMAND}` on the Liberty files of section {len(corners) + 7}. The figures are read from "
        "Liberty only, with no simulation.",
        "",
        "## 1. Points",
        "",
        "Each drawn logic cell is set beside its kit neighbour at a grid point of the kit's Liberty, an input slew "
        f"of {SLEW * 1000:g} ps and loads of {', '.join(_ff(l) for l in LOADS[:-1])} and {_ff(LOADS[-1])} fF, "
        f"for both output edges at {' and '.join(corners)}. The delay of an output edge is the greatest "
        "cell_rise or cell_fall over all timing arcs of the output pin, that is over the related pins and their "
        "`when` conditions. Our tables and those of sg13g2_xnor2_1 hold these points on their index values, so both "
        f"are read there without interpolation. The ratio is ours over the kit's. A ratio above {LIMIT:g} is "
        "printed by the generator, one line a point, for the pending list of sign-off, and so is a ratio of "
        f"section {len(corners) + 3} above it where the exercised path differs.",
        "",
        "## 2. Kit compositions",
        "",
        "The C-elements and clken_x1 have no single kit cell. Each is set beside the kit cells that Yosys 0.69 "
        "maps its function to (`synth -flatten`, then `abc -liberty` with the kit's typical Liberty), with the "
        "feedback of a C-element cut at Q. The mapping gives the instances in the table below, with the net on "
        "each pin.",
        "",
        "| cell | function | kit cell | inputs | output |",
        "|---|---|---|---|---|",
    ]
    for name, (output, stages) in COMPOSITIONS.items():
        for k, (cell, connections, driven) in enumerate(stages):
            pins_text = ", ".join(f"{p}={n}" for p, n in connections.items())
            lines.append(f"| {name if k == 0 else ''} | {FUNCTIONS[name][0] if k == 0 else ''} | {cell} | "
                         f"{pins_text} | Y={driven} |")

    lines += [
        "",
        "A path runs from an input of the drawn cell through the stages to the output, and its delay is the sum "
        "of the kit's cell_rise or cell_fall along it. The first stage sees the input slew of "
        f"{SLEW * 1000:g} ps, and each later stage sees the rise_transition or fall_transition of the stage "
        "before. Each stage drives the input capacitance of the kit pins on its net, the rise_capacitance on a "
        "rising net and the fall_capacitance on a falling one (not the upper ends of their ranges, which a static "
        "timing tool takes for its longest paths). The edge is carried through each stage by the "
        "arc's timing_sense, so a negative_unate arc inverts it and a non_unate arc gives both edges. Values "
        "between grid points are interpolated bilinearly in the kit's tables, and a point outside a table's index "
        "stops the run. The figure of a composition at an output edge and load is its slowest path, taken over "
        "all inputs and over all arcs and `when` conditions of each stage.",
        "",
        "The cut is closed at the output, so Q carries the pins that the mapping feeds back as well as the "
        "external load. No path starts at Q, since it is not an input of the drawn cell. The pins on the inner "
        "nets and on the output are given below with their load at each corner, read from the kit's Liberty of "
        "that corner. The external load is added to these on the output.",
        "",
        "| cell | net | pins on the net | corner | rising (fF) | falling (fF) |",
        "|---|---|---|---|---|---|",
    ]
    for name, (output, stages) in COMPOSITIONS.items():
        nets = []
        for _, _, driven in stages:
            if driven not in nets:
                nets.append(driven)
        for net in sorted(nets, key=lambda n: (n == output, n)):
            on = [f"{cell.removeprefix('sg13g2_')}.{p}" for cell, conn, _ in stages for p, n in conn.items()
                  if n == net]
            for corner in corners:
                rise = net_load(kits[corner], name, net, "rise", 0.0)
                fall = net_load(kits[corner], name, net, "fall", 0.0)
                lines.append(f"| {name} | {net} | {', '.join(on) or 'none'} | {corner} | {rise * 1000:.2f} | "
                             f"{fall * 1000:.2f} |")

    number = 3
    for corner in corners:
        lines += [
            "",
            f"## {number}. Delay at {corner}",
            "",
            f"The delays at {corner} are given in the table below, ours from the project's Liberty and the kit's "
            "from sg13g2_stdcell.",
            "",
            "| cell | neighbour | edge | load (fF) | ours (ps) | kit (ps) | ratio |",
            "|---|---|---|---|---|---|---|",
        ]
        for r in rows:
            if r["corner"] == corner:
                lines.append(f"| {r['cell']} | {neighbour_text(r['cell'])} | {r['edge']} | {_ff(r['load'])} | "
                             f"{_ps(r['ours'])} | {_ps(r['kit'])} | {r['ratio']:.3f} |")
        number += 1

    lines += [
        "",
        f"## {number}. Paths the closed loop exercises",
        "",
        "The rule of section 2 takes all paths of the mapped netlist, and some of them cannot be exercised once "
        "the cut at Q is closed. A path is exercised when a single input change from a held state of the closed "
        "loop moves the output, and with it each net along the path in the path's direction. Net values are "
        "taken from each kit cell's Liberty function. The truth table of each composition is checked against the "
        "function of section 2 in the same way before any figure is written. The paths below are not "
        "exercised.",
        "",
        "| cell | path not exercised |",
        "|---|---|",
    ]
    kit = kits[corners[0]]
    for name in COMPOSITIONS:
        keep, seen = exercised(kit, name), []
        for _, _, steps in paths(kit, name, LOADS[0]):
            text = path_text(steps, whens=False)
            if not keep(steps) and text not in seen:
                seen.append(text)
        lines += [f"| {name} | {text} |" for text in seen]
    lines += [
        "",
        "The kit's figure over the exercised paths, with all arcs and `when` conditions of a stage still counted, "
        "is given below beside ours. Our arcs were measured on such changes only, so this ratio sets like against "
        "like.",
        "",
        "| cell | corner | edge | load (fF) | ours (ps) | kit, all paths (ps) | kit, exercised (ps) | ratio |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        if "real" in r:
            lines.append(f"| {r['cell']} | {r['corner']} | {r['edge']} | {_ff(r['load'])} | {_ps(r['ours'])} | "
                         f"{_ps(r['kit'])} | {_ps(r['real'])} | {r['real_ratio']:.3f} |")
    number += 1

    lines += [
        "",
        f"## {number}. Slowest kit paths",
        "",
        "The slowest path of each composition, over all paths and over the exercised ones, is listed below. A "
        "path is given as the input and its edge, then each stage's pin (with the arc's `when`) and the net it "
        "drives with the edge there.",
        "",
        "| cell | corner | edge | load (fF) | slowest path | slowest exercised path |",
        "|---|---|---|---|---|---|",
    ]
    for r in rows:
        if "path" in r:
            lines.append(f"| {r['cell']} | {r['corner']} | {r['edge']} | {_ff(r['load'])} | {r['path']} | "
                         f"{r['real_path']} |")
    number += 1

    lines += [
        "",
        f"## {number}. Energy per output cycle",
        "",
        "The energy of one output cycle, a rising and then a falling output, is compared at the kit's grid point "
        f"of an input slew of {SLEW * 1000:g} ps and a load of {_ff(ENERGY_LOAD)} fF, at both corners. Liberty "
        "holds the internal energy of each output edge in rise_power and fall_power, in pJ from the libraries' "
        "1 V and 1 pF units. The charge of the external load is left out of both libraries' figures, so its "
        "`C*V^2` is left out here as well. Our figure, and that of sg13g2_xnor2_1, is the greatest sum of "
        "rise_power and fall_power over the timing arcs of the output, each arc read from the internal_power group "
        "of the same related pin and `when`. A timing arc without that group stops the run. An arc that moves the "
        "output one way only (c2a_x1 from B) takes the other edge from the arc with the greatest energy there. Both "
        "libraries hold the point on their index values.",
        "",
        "A composition's figure is built on the slowest exercised path of section 5 to each output edge at "
        f"{_ff(ENERGY_LOAD)} fF. Along each path, every kit cell adds the rise_power or fall_power of its arc, "
        "interpolated at the slew on its input and the load on the net it drives, as for the delay. That load is "
        f"the kit pins on the net, with the external {_ff(ENERGY_LOAD)} fF added on the output only. Every net "
        "that either path moves then adds `C*V^2` once, since it is charged from the supply once in each output "
        "cycle. C is the rise_capacitance of the kit pins on the net and V the corner's nom_voltage. This includes "
        "the pins that a C-element's output feeds back to, which the drawn cell charges inside itself, but never "
        "the external load. Energy that the kit cells draw off the two paths is not counted, for instance when an "
        "input moves a kit cell whose output stays. The kit's figure of a composition is therefore a lower bound.",
        "",
        f"The ratio is ours over the kit's. A ratio above {POWER_LIMIT:g} is printed by the generator for the "
        "pending list of sign-off. The two edges of xnr2_x1's arc from A when B are simulated again from the "
        "extracted netlist by a testbench of its own in tests/test_kit_compare.py, which must agree with our "
        "Liberty within 15% or 0.5 fJ. The energies are given in the table below.",
        "",
        "| cell | neighbour | corner | our arc | ours, rise (fJ) | ours, fall (fJ) | ours (fJ) | kit (fJ) | ratio |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in energy:
        lines.append(f"| {r['cell']} | {neighbour_text(r['cell'])} | {r['corner']} | {r['our_arc']} | "
                     f"{_fj(r['our_rise'])} | {_fj(r['our_fall'])} | {_fj(r['our_energy'])} | {_fj(r['energy'])} | "
                     f"{r['ratio']:.3f} |")
    lines += [
        "",
        "The kit's figures are made up as in the table below. The rising and falling outputs are the arcs of "
        "sg13g2_xnor2_1 or the paths of a composition, written as in section 6. The nets are those that the paths "
        "move inside the composition, and the fed-back pins are those on a C-element's output.",
        "",
        "| cell | corner | rising output | falling output | cells (fJ) | nets | nets (fJ) | fed-back pins (fJ) | "
        "kit (fJ) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in energy:
        lines.append(f"| {r['cell']} | {r['corner']} | {r['paths']['rise']} | {r['paths']['fall']} | "
                     f"{_fj(r['internal'])} | {', '.join(r['nets']) or 'none'} | {_fj(r['inner'])} | "
                     f"{_fj(r['fed_back'])} | {_fj(r['energy'])} |")
    number += 1

    lines += [
        "",
        f"## {number}. Leakage",
        "",
        "In both libraries a cell's cell_leakage_power is the mean of its leakage_power values, one for each "
        "state named by a `when`, with equal weights. The generator checks this on every cell it reads and stops "
        "otherwise. Our states are the held states of the drawn cell, so a C-element lists only those in which Q "
        "holds, and each value is the power of every source at the operating point, the inputs' gate leakage "
        "with the supply's. The kit lists every input state of each of its cells.",
        "",
        "The kit's cell_leakage_power of a composition is the sum over its cells, each a mean over that cell's own "
        "input states, some of which the composition never holds. Beside it is a like-for-like figure. In each of "
        "our states the composition's nets are evaluated from the kit cells' functions, the leakage_power of each "
        "kit cell in its state is summed, and the mean is taken over our states. For sg13g2_xnor2_1 the two kit "
        "figures are the same, since both cells list the same four states. A ratio above "
        f"{POWER_LIMIT:g} in either column is printed by the generator for the pending list. The leakage is "
        "given in the table below.",
        "",
        "| cell | neighbour | corner | our states | ours (pW) | kit cell_leakage_power (pW) | ratio | "
        "kit in our states (pW) | ratio |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in leaks:
        lines.append(f"| {r['cell']} | {neighbour_text(r['cell'])} | {r['corner']} | {r['states']} | "
                     f"{r['ours']:.1f} | {r['kit']:.1f} | {r['ratio']:.3f} | {r['kit_states']:.1f} | "
                     f"{r['state_ratio']:.3f} |")
    number += 1

    lines += [
        "",
        f"## {number}. Liberty files",
        "",
        "The figures come from the Liberty files below, the project's committed lib/ and the kit's sg13g2_stdcell.",
        "",
        "| file | library | revision | sha256 |",
        "|---|---|---|---|",
    ]
    for path, library, revision, digest in files:
        lines.append(f"| {path} | {library} | {revision or 'n/a'} | {digest[:16]} |")
    lines.append("")
    return "\n".join(lines)


def above(rows):
    """One line for each ratio above LIMIT, the exercised one where its path differs."""
    lines = []
    for r in rows:
        for key, ratio, note in (("kit", "ratio", ""), ("real", "real_ratio", " (exercised paths)")):
            if r.get(ratio, 0) > LIMIT and (key == "kit" or r["real_path"] != r["path"]):
                lines.append(f"{r['cell']} {r['corner']} {r['edge']} {_ff(r['load'])} fF ours {_ps(r['ours'])} ps "
                             f"kit {_ps(r[key])} ps ratio {r[ratio]:.3f}{note}")
    return lines


def misses(energy, leaks):
    """One line for each energy or leakage ratio above POWER_LIMIT."""
    lines = []
    for r in energy:
        if r["ratio"] > POWER_LIMIT:
            lines.append(f"{r['cell']} {r['corner']} energy per cycle ours {_fj(r['our_energy'])} fJ ({r['our_arc']}) "
                         f"kit {_fj(r['energy'])} fJ ratio {r['ratio']:.3f}")
    for r in leaks:
        for key, ratio, note in (("kit", "ratio", ""), ("kit_states", "state_ratio", " (kit in our states)")):
            if r[ratio] > POWER_LIMIT:
                lines.append(f"{r['cell']} {r['corner']} leakage ours {r['ours']:.1f} pW kit {r[key]:.1f} pW "
                             f"ratio {r[ratio]:.3f}{note}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.kit_compare",
                                     description="Write doc/delay.md, the cells' delay, energy and leakage beside the kit's.")
    parser.add_argument("--check", action="store_true", help="write nothing; exit 1 if doc/delay.md differs")
    parser.add_argument("--out", default=OUT, help="document to write or check")
    args = parser.parse_args(argv)

    try:
        result = run()
        text = markdown(*result)
    except (CompareError, spice.SpiceError) as e:
        print(f"kit compare: FAIL: {e}", file=sys.stderr)
        return 1

    for line in above(result[1]) + misses(result[4], result[5]):
        print(line)

    if args.check:
        try:
            with open(args.out) as f:
                current = f.read()
        except OSError:
            current = None
        if current != text:
            print(f"kit compare: {os.path.relpath(args.out, ROOT)} differs from what {COMMAND} writes")
            return 1
        return 0
    with open(args.out, "w") as f:
        f.write(text)
    print(f"wrote {os.path.relpath(args.out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
