import argparse
import json
import re
import sys
from pathlib import Path

from dikeep import characterise, spice

GENERATOR = "written by dikeep.liberty from the characterisation of the extracted cells"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


class LibertyError(Exception):
    pass


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.9f}".rstrip("0").rstrip(".")
    return text


def row(values):
    return ", ".join(number(value) for value in values)


def table(name, template, slews, loads, values, indent):
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise LibertyError(f"{name} is not {len(slews)} by {len(loads)}")
    lines = [f'{indent}{name}({template}) {{',
             f'{indent}  index_1("{row(slews)}");',
             f'{indent}  index_2("{row(loads)}");',
             f'{indent}  values(' + f', \\\n{indent}         '.join(f'"{row(line)}"' for line in values) + ");",
             f"{indent}}}"]
    return lines


def library_name(corner):
    return f"dikeep_hv_{corner.label}"


def area(lef):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.M)
    if not match:
        raise LibertyError(f"{lef}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


# the templates carry the domino grid, and every table states its own axes
def header(corner, grid, max_transition):
    slews, loads = grid
    return [
        f"/* {GENERATOR} */",
        f"library({library_name(corner)}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit(1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  operating_conditions({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map(VDD, {number(corner.vdd)});",
        "  voltage_map(VSS, 0);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.002;",
        "  default_input_pin_cap : 0.002;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(max_transition)};",
        "  lu_table_template(delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1("{row(slews)}");',
        f'    index_2("{row(loads)}");',
        "  }",
        "  power_lut_template(energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1("{row(slews)}");',
        f'    index_2("{row(loads)}");',
        "  }",
        "  lu_table_template(constraint_template) {",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        '    index_1("1");',
        '    index_2("1");',
        "  }",
    ]


def constraint_lines(constraint, indent):
    kind = constraint["type"]
    if kind not in CONSTRAINT_TYPES:
        raise LibertyError(f"constraint type {kind} on {constraint['pin']} is not one of {', '.join(CONSTRAINT_TYPES)}")
    if constraint["edge"] not in ("rise", "fall"):
        raise LibertyError(f"constraint edge {constraint['edge']} on {constraint['pin']} is neither rise nor fall")
    slew = number(constraint["slew"])
    return [f"{indent}timing() {{",
            f'{indent}  related_pin : "{constraint["related"]}";',
            f"{indent}  timing_type : {kind};",
            f"{indent}  {constraint['edge']}_constraint(constraint_template) {{",
            f'{indent}    index_1("{slew}");',
            f'{indent}    index_2("{slew}");',
            f'{indent}    values("{number(constraint["value"])}");',
            f"{indent}  }}",
            f"{indent}}}"]


def liberty_function(text):
    return re.sub(r"\s+", " ", text.strip())


def cell_lines(data, lef):
    name = data["cell"]
    lines = [f"  cell({name}) {{", f"    area : {area(lef):g};"]
    if data["type"] == "none":
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    lines += ['    pg_pin(VDD) {', '      voltage_name : VDD;', '      pg_type : primary_power;', '    }',
              '    pg_pin(VSS) {', '      voltage_name : VSS;', '      pg_type : primary_ground;', '    }']
    for state in data.get("leakage", []):
        if state["when"]:
            lines += ["    leakage_power() {", f'      when : "{state["when"]}";', f"      value : {number(state['value'])};", "    }"]
    if "leakage_average" in data:
        lines.append(f"    cell_leakage_power : {number(data['leakage_average'])};")
    if data["type"] == "none":
        return lines + ["  }"]

    clock, output = data.get("clock"), data["output"]
    logic = liberty_function(data["logic"])
    if data["type"] == "latch":
        lines += ['    latch(IQ, IQN) {', f'      enable : "{clock}";', f'      data_in : "{logic}";', "    }"]

    constraints = {}
    for constraint in data.get("constraints", []):
        constraints.setdefault(constraint["pin"], []).append(constraint)
    for pin in data["inputs"]:
        if pin not in data["capacitance"]:
            raise LibertyError(f"{name}: no capacitance for {pin}")
        lines += [f"    pin({pin}) {{", "      direction : input;", f"      capacitance : {number(data['capacitance'][pin])};"]
        if pin == clock and data["type"] == "latch":
            lines.append("      clock : true;")
        for constraint in constraints.pop(pin, []):
            lines += constraint_lines(constraint, "      ")
        lines.append("    }")
    if constraints:
        raise LibertyError(f"{name}: constraints on {', '.join(sorted(constraints))}, which are not inputs")

    function = {"latch": "IQ", "static": logic}.get(data["type"], f"{clock} & ({logic})")
    slews, loads = data["slews"], data["loads"]
    if data.get("max_capacitance") != loads[-1]:
        raise LibertyError(f"{name}: max_capacitance {data.get('max_capacitance')} is not the last load {loads[-1]}")
    lines += [f"    pin({output}) {{", "      direction : output;", f'      function : "{function}";',
              f"      max_capacitance : {number(data['max_capacitance'])};"]
    for arc in data["arcs"]:
        present = [key for key in TABLES if key in arc]
        if not present:
            raise LibertyError(f"{name}: arc from {arc['related']} has no table")
        lines += ["      timing() {", f'        related_pin : "{arc["related"]}";']
        if arc["type"] == "combinational":
            lines.append(f"        timing_sense : {arc['sense']};")
        else:
            lines.append(f"        timing_type : {arc['type']};")
        for key in present:
            lines += table(key, "delay_template", slews, loads, arc[key], "        ")
        lines.append("      }")
    for arc in data["arcs"]:
        energies = [key for key in ("rise_power", "fall_power") if key in arc]
        if not energies:
            continue
        lines += ["      internal_power() {", f'        related_pin : "{arc["related"]}";']
        for key in energies:
            lines += table(key, "energy_template", slews, loads, arc[key], "        ")
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def read(folder, corner):
    files = sorted((Path(folder) / corner.name).glob("*.json"))
    if not files:
        raise LibertyError(f"no characterisation in {Path(folder) / corner.name}")
    found = []
    for path in files:
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path}: {error}") from None
        if data.get("corner") != corner.name:
            raise LibertyError(f"{path}: characterised at {data.get('corner')}, not {corner.name}")
        found.append(data)
    return found


# max_transition is stated once, so every table must end at the same slew
def max_transition(cells):
    tops = {data["slews"][-1] for data in cells if data["type"] != "none"}
    if len(tops) != 1:
        raise LibertyError(f"the tables end at {len(tops)} different slews, one is needed: {sorted(tops)}")
    return tops.pop()


def write(corner, cells, lef_folder):
    lines = header(corner, (characterise.SLEWS, characterise.LOADS), max_transition(cells))
    for data in sorted(cells, key=lambda data: data["cell"]):
        lines += cell_lines(data, Path(lef_folder) / f"{data['cell']}.lef")
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dikeep.liberty")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    try:
        chosen = spice.chosen(args.corner)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            path = out / f"{library_name(corner)}.lib"
            path.write_text(write(corner, read(args.char, corner), args.lef))
            print(f"liberty: {path}")
    except (LibertyError, spice.SpiceError, OSError, KeyError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
