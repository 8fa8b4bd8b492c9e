# ==============================================================================
# liberty.py  Liberty writer of the characterised corners
# ==============================================================================

import pathlib
import re

import numpy as np

from avrel import pinaccess
from avrel.characterise import cells, jobs

PG_TYPES = {"VDD": "primary_power", "VDDH": "primary_power", "VSS": "primary_ground"}

# Liberty units against SI
NS, PF, PW, PJ = 1e-9, 1e-12, 1e-12, 1e-12


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def sdf_condition(when):
    """The SDF condition of a when that joins literals with &, in the form of the kit's Liberty."""
    terms = [literal.strip() for literal in when.split("&")]
    if not all(re.fullmatch(r"!?[A-Za-z_]\w*", term) for term in terms):
        raise LibertyError(f"when {when!r} is no conjunction of pins")
    return " && ".join(f"{term.lstrip('!')} == 1'b{0 if term.startswith('!') else 1}" for term in terms)


def row(values, scale):
    return ", ".join(number(value / scale) for value in values)


def area(lef, cell):
    """Width times height of the macro's SIZE in its LEF, in um2."""
    try:
        macros = [macro for macro in pinaccess.read_lef(lef) if macro.name == cell]
    except pinaccess.LefError as error:
        raise LibertyError(str(error)) from None
    if len(macros) != 1:
        raise LibertyError(f"{lef}: {len(macros)} MACRO {cell}, not one")
    width, height = macros[0].size
    return width * height / 1e6


def table(kind, template, values, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{row(jobs.SLEWS, NS)}");', f'{pad}  index_2 ("{row(jobs.LOADS, PF)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row(values[at], scale)}"' + (", \\" if at < len(values) - 1 else " \\") for at in range(len(values))]
    return lines + [f"{pad}  );", f"{pad}}}"]


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def header(name, corner):
    lines = [
        f"library ({name}) {{",
        '  comment : "Written by avrel.characterise from ngspice runs on the netlists of signoff extract; not to be edited";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(jobs.LOADS[-1] / PF)};",
        f"  default_max_transition : {number(jobs.SLEWS[-1] / NS)};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        f"  voltage_map (VDDH, {corner.vddh:g});",
        "  voltage_map (VSS, 0);",
    ]
    for kind, template in (("lu_table_template", "delay_7x7"), ("power_lut_template", "energy_7x7")):
        lines += [f"  {kind} ({template}) {{", "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{row(jobs.SLEWS, NS)}");', f'    index_2 ("{row(jobs.LOADS, PF)}");', "  }"]
    return lines


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def cell_group(cell, corner, found, size, run):
    leakage = found["leakage"]
    lines = [f"  /* {cell.name}: decks and logs of this corner under {run} */", f"  cell ({cell.name}) {{",
             f"    area : {size:.6g};", f"    cell_leakage_power : {number(np.mean([watts for _, watts in leakage]) / PW)};"]
    used = sorted({supply for supply in list(cell.inputs.values()) + [supply for _, supply in cell.outputs.values()]} | {"VSS"})
    lines += [f"    pg_pin ({supply}) {{ voltage_name : {supply}; pg_type : {PG_TYPES[supply]}; }}" for supply in used]
    lines += [f'    leakage_power () {{ value : {number(watts / PW)}; when : "{when}"; }}' for when, watts in leakage if when]

    # stored state
    if cell.nodes:
        rows = (", \\\n" + " " * 15).join(cells.statetable(cell))
        lines += [f'    statetable ("{" ".join(cell.inputs)}", "{" ".join(cell.nodes)}") {{', f'      table : "{rows}";', "    }"]
        for node in cell.nodes:
            lines += [f"    pin ({node}) {{", "      direction : internal;", f'      internal_node : "{node}";', "    }"]

    for pin, (function, supply) in cell.outputs.items():
        kind = "state_function" if set(cells.names(function)) & set(cell.nodes) else "function"
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      {kind} : "{function}";',
                  f"      related_power_pin : {supply};", "      related_ground_pin : VSS;"]
        arcs = [(arc, tables) for arc, tables in found["arcs"] if arc.pin == pin]
        if arcs:
            lines.append(f"      max_capacitance : {number(jobs.LOADS[-1] / PF)};")
        groups, covered = {}, {}
        for arc, tables in arcs:
            groups.setdefault((arc.related, arc.sense, arc.when), {})[arc.edge] = tables
            covered.setdefault(arc.related, set()).add(arc.edge)

        # A cell that stores state makes each output edge under its own when,
        # so a group may hold one edge, and each pin must make both somewhere.
        for related, edges in covered.items():
            if edges != {0, 1}:
                raise LibertyError(f"{cell.name} {related} to {pin}: only one output edge was characterised")
        for (related, sense, when), edges in groups.items():
            if set(edges) != {0, 1} and not cell.nodes:
                raise LibertyError(f"{cell.name} {related} to {pin}: only one output edge was characterised under when {when!r}")
            condition = [f'        when : "{when}";', f'        sdf_cond : "{sdf_condition(when)}";'] if when else []
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
                      "        timing_type : combinational;", *condition]
            for edge, word in ((1, "rise"), (0, "fall")):
                if edge in edges:
                    lines += table(f"cell_{word}", "delay_7x7", edges[edge]["delay"], NS, 8)
                    lines += table(f"{word}_transition", "delay_7x7", edges[edge]["slew"], NS, 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{related}";',
                      *([f'        when : "{when}";'] if when else [])]
            for edge, word in ((1, "rise"), (0, "fall")):
                if edge in edges:
                    lines += table(f"{word}_power", "energy_7x7", edges[edge]["energy"], PJ, 8)
            lines.append("      }")
        lines.append("    }")

    for pin, supply in cell.inputs.items():
        edges = found["capacitance"].get(pin)
        if not edges or set(edges) != {0, 1}:
            raise LibertyError(f"{cell.name} {pin}: no capacitance of both input edges was measured")
        rise, fall = (float(np.mean(edges[edge])) for edge in (1, 0))
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      related_power_pin : {supply};", "      related_ground_pin : VSS;",
                  f"      max_transition : {number(jobs.SLEWS[-1] / NS)};", f"      capacitance : {number((rise + fall) / 2 / PF)};",
                  f"      rise_capacitance : {number(rise / PF)};", f"      fall_capacitance : {number(fall / PF)};", "    }"]
    return lines + ["  }"]


def write(path, corner, names, found, sizes, work, table=cells.CELLS):
    name = pathlib.Path(path).stem
    lines = header(name, corner)
    for cell_name in names:
        lines += cell_group(table[cell_name], corner, found[corner.name, cell_name], sizes[cell_name], f"{work}/{corner.name}/{cell_name}")
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(path).write_text("\n".join(lines + ["}"]) + "\n")
