# ==================================================================================================
#  liberty.py
#  Liberty writer of the characterised cells
# ==================================================================================================
from liberty.types import Attribute, Define, EscapedString, Group

LIBRARY   = "ichor7t"
HASH_ATTR = "ichor_netlist_sha256"
FAST_ATTR = "ichor_fastest_cell_{edge}"         # fastest walk's delay at the search point, in ns
WALK_ATTR = "ichor_fastest_walk_{edge}"
DELAY     = "ichor_delay_{slews}x{loads}"
POWER     = "ichor_power_{slews}x{loads}"

# units of every figure written: ns, pF, pJ, pW
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def library_name(corner):
    return f"{LIBRARY}_{corner}"


def _q(text):
    return EscapedString(text)


def _num(v):
    return float(f"{v:.6g}")


def _index(values, scale):
    return [_q(", ".join(f"{v * scale:.6g}" for v in values))]


def templates(slews, loads):
    """Names of the delay and power templates of a grid."""
    return (DELAY.format(slews=len(slews), loads=len(loads)), POWER.format(slews=len(slews), loads=len(loads)))


def _table(kind, template, slews, loads, grid, scale):
    rows = [_q(", ".join(f"{grid[i][j] * scale:.6g}" for j in range(len(loads)))) for i in range(len(slews))]
    return Group(kind, [template], attributes=[
        Attribute("index_1", _index(slews, NS)),
        Attribute("index_2", _index(loads, PF)),
        Attribute("values", rows),
    ])


def _sdf_cond(when):
    """Liberty when, a product of literals, as the Verilog condition of its specify path."""
    terms = []
    for lit in when.split("&"):
        lit = lit.strip()
        terms.append(f"{lit[1:]} == 1'b0" if lit.startswith("!") else f"{lit} == 1'b1")
    return " && ".join(terms)


def state_when(pins, levels, output, q):
    return "&".join(("" if levels[p] else "!") + p for p in pins) + "&" + ("" if q else "!") + output


# --------------------------------------------------------------------------------------------------
#  Cells
# --------------------------------------------------------------------------------------------------

def cell_group(cell, data, slews, loads):
    """Liberty cell group from the figures that ichor.char.run assembles."""
    attrs = [Attribute("area", _num(data["area"])),
             Attribute(HASH_ATTR, _q(data["netlist_sha256"]))]
    groups = []

    if not cell.logic:
        attrs += [Attribute("cell_leakage_power", 0.0),
                  Attribute("dont_touch", "true"),
                  Attribute("dont_use", "true")]
        if cell.name.startswith("fill"):
            attrs.append(Attribute("is_filler_cell", "true"))
        return Group("cell", [cell.name], attributes=attrs)

    # leakage by state
    leak = data["leakage"]
    attrs.append(Attribute("cell_leakage_power", _num(sum(v for _, _, v in leak) / len(leak) * PW)))
    for levels, q, v in leak:
        groups.append(Group("leakage_power", [], attributes=[
            Attribute("value", _num(v * PW)),
            Attribute("when", _q(state_when(cell.inputs, levels, cell.output, q)))]))

    # input pins
    for p in cell.inputs:
        cap = data["capacitance"][p]
        groups.append(Group("pin", [p], attributes=[
            Attribute("direction", "input"),
            Attribute("capacitance", _num(max(cap["rise"], cap["fall"]) * PF)),
            Attribute("rise_capacitance", _num(cap["rise"] * PF)),
            Attribute("fall_capacitance", _num(cap["fall"] * PF))]))

    # state
    if cell.statetable:
        nodes, internal, rows = cell.statetable
        groups.append(Group("statetable", [_q(nodes), _q(internal)], attributes=[
            Attribute("table", _q(", ".join(rows)))]))

    # output pin, its arcs and internal energy
    out_attrs = [Attribute("direction", "output")]
    if cell.statetable:
        out_attrs.append(Attribute("internal_node", _q(cell.statetable[1])))
    else:
        out_attrs.append(Attribute("function", _q(cell.function)))
    out_attrs += [Attribute("max_capacitance", _num(loads[-1] * PF)),
                  Attribute("min_capacitance", _num(loads[0] * PF))]
    out_groups = []
    for arc in data["arcs"]:
        timing = [Attribute("related_pin", _q(arc["pin"])),
                  Attribute("timing_sense", arc["sense"]),
                  Attribute("timing_type", "combinational")]
        if arc["when"]:
            timing += [Attribute("when", _q(arc["when"])), Attribute("sdf_cond", _q(_sdf_cond(arc["when"])))]
        for edge in ("rise", "fall"):
            if edge in arc.get("early", {}):
                delay, walk = arc["early"][edge]
                timing += [Attribute(FAST_ATTR.format(edge=edge), _num(delay * NS)),
                           Attribute(WALK_ATTR.format(edge=edge), _q(walk))]
        tables, power = [], []
        delay_t, power_t = templates(slews, loads)
        for edge in ("rise", "fall"):
            if edge not in arc["tables"]:
                continue
            t = arc["tables"][edge]
            tables.append(_table(f"cell_{edge}", delay_t, slews, loads, t["delay"], NS))
            tables.append(_table(f"{edge}_transition", delay_t, slews, loads, t["slew"], NS))
            power.append(_table(f"{edge}_power", power_t, slews, loads, t["energy"], PJ))
        out_groups.append(Group("timing", [], attributes=timing, groups=tables))
        head = [Attribute("related_pin", _q(arc["pin"]))]
        if arc["when"]:
            head.append(Attribute("when", _q(arc["when"])))
        out_groups.append(Group("internal_power", [], attributes=head, groups=power))
    groups.append(Group("pin", [cell.output], attributes=out_attrs, groups=out_groups))

    return Group("cell", [cell.name], attributes=attrs, groups=groups)


# --------------------------------------------------------------------------------------------------
#  Library
# --------------------------------------------------------------------------------------------------

def library(corner, vdd, temp, slews, loads, cells):
    """The library group of one corner around its cell groups."""
    name = library_name(corner)
    attrs = [
        Attribute("delay_model", "table_lookup"),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("current_unit", _q("1uA")),
        Attribute("leakage_power_unit", _q("1pW")),
        Attribute("pulling_resistance_unit", _q("1kohm")),
        Attribute("time_unit", _q("1ns")),
        Attribute("voltage_unit", _q("1V")),
        Attribute("default_cell_leakage_power", 0),
        Attribute("default_fanout_load", 1),
        Attribute("default_inout_pin_cap", 0),
        Attribute("default_input_pin_cap", 0),
        Attribute("default_output_pin_cap", 0),
        Attribute("default_max_transition", _num(slews[-1] * NS)),
        Attribute("input_threshold_pct_fall", 50),
        Attribute("input_threshold_pct_rise", 50),
        Attribute("output_threshold_pct_fall", 50),
        Attribute("output_threshold_pct_rise", 50),
        Attribute("slew_derate_from_library", 1),
        Attribute("slew_lower_threshold_pct_fall", 20),
        Attribute("slew_lower_threshold_pct_rise", 20),
        Attribute("slew_upper_threshold_pct_fall", 80),
        Attribute("slew_upper_threshold_pct_rise", 80),
        Attribute("nom_process", 1),
        Attribute("nom_temperature", _num(temp)),
        Attribute("nom_voltage", _num(vdd)),
        Attribute("default_operating_conditions", name),
    ]
    groups = [
        Group("operating_conditions", [name], attributes=[
            Attribute("process", 1), Attribute("temperature", _num(temp)), Attribute("voltage", _num(vdd))]),
        Group("lu_table_template", [templates(slews, loads)[0]], attributes=[
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", _index(slews, NS)),
            Attribute("index_2", _index(loads, PF))]),
        Group("power_lut_template", [templates(slews, loads)[1]], attributes=[
            Attribute("variable_1", "input_transition_time"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", _index(slews, NS)),
            Attribute("index_2", _index(loads, PF))]),
    ]
    groups += cells
    defines = [Define(HASH_ATTR, "cell", "string")]
    for edge in ("rise", "fall"):
        defines += [Define(FAST_ATTR.format(edge=edge), "timing", "float"),
                    Define(WALK_ATTR.format(edge=edge), "timing", "string")]
    return Group("library", [name], attributes=attrs, groups=groups, defines=defines)


def text(lib, corner, generator):
    rule = "=" * 98
    head = [f"/* {rule}", f"    {library_name(corner)}.lib",
            f"    Liberty of the ichor7t cells at {corner}",
            f"   {rule}",
            f"    Generated by {generator} from the netlists of signoff extract; do not edit.",
            "*/", ""]
    return "\n".join(head) + str(lib) + "\n"
