import re

from swarf import kit
from swarf.project import SwarfError

CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
TOKEN = re.compile(r'"[^"]*"|[{}]')


class LibertyError(SwarfError):
    pass


# READING

def group(text, kind, name):
    """The body of the first group kind (name), nested groups included, or None."""
    header = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if header is None:
        return None
    depth = 1
    for token in TOKEN.finditer(text, header.end()):
        if token[0] == "{":
            depth += 1
        elif token[0] == "}":
            depth -= 1
            if depth == 0:
                return text[header.end():token.start()]
    return None


def own_text(body):
    """A group's body without its nested groups."""
    own, depth, last = [], 0, 0
    for token in TOKEN.finditer(body):
        if token[0] == "{":
            if depth == 0:
                own.append(body[last:token.start()])
            depth += 1
        elif token[0] == "}":
            depth -= 1
            if depth == 0:
                last = token.end()
    own.append(body[last:])
    return "".join(own)


def attribute(body, name, where):
    """A number of the group itself, outside its nested groups."""
    found = re.search(rf"\b{name}\s*:\s*([^;]+);", own_text(body))
    if found is None:
        raise LibertyError(f"{where} gives no {name}")
    try:
        return float(found[1].strip().strip('"'))
    except ValueError:
        raise LibertyError(f"{where} gives {name} : {found[1].strip()}, not a number") from None


def capacitance_unit(body, where):
    """Farads per unit of the library's capacitive_load_unit."""
    unit = re.search(r"\bcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", own_text(body))
    if unit is None or unit[2].lower() not in CAPACITANCE_UNITS:
        raise LibertyError(f"{where} gives no capacitive_load_unit in ff or pf")
    return float(unit[1]) * CAPACITANCE_UNITS[unit[2].lower()]


def corner_tag(corner):
    """The corner's process, VDD and temperature as the kit writes them in its file names."""
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"{corner.temp:g}".replace("-", "m")
    return f"{corner.role}_{volts}V_{temperature}C"


def kit_file(kit_root, corner):
    """The kit's Liberty at the corner's process, VDD and temperature, as the kit names its files."""
    path = kit_root / kit.STDCELL_LIBERTY / f"sg13g2_stdcell_{corner_tag(corner)}.lib"
    if not path.is_file():
        raise LibertyError(f"the kit has no Liberty for the corner {corner.name} at {corner.vdd:g} V and "
                           f"{corner.temp:g} C: there is no {path}")
    return path


# WRITING
# Liberty units: ns, pF, pJ (pF times V squared) and pW.

NANOSECOND = 1e9
PICOFARAD = 1e12
PICOJOULE = 1e12
PICOWATT = 1e12
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1}
FIRST_LINE = "/* swarf char wrote this library from the extracted netlists that signoff signs off on. */"
RAMP = ("Every input edge is a straight ramp, and a table's input transition is its 20% to 80% time. "
        "cell_leakage_power is the worst input state.")


def number(value):
    return f"{value:.6g}"


def numbers(values, scale):
    return ", ".join(number(value * scale) for value in values)


def library_name(corner):
    """Named as the kit names its files, so that two slow corners of different temperatures each have their own."""
    return f"swarf_{corner_tag(corner)}"


def table_lines(kind, template, slews, loads, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{numbers(slews, NANOSECOND)}");',
             f'{pad}  index_2 ("{numbers(loads, PICOFARAD)}");',
             f"{pad}  values ( \\"]
    for number_of_row, row in enumerate(rows):
        ending = ", \\" if number_of_row < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{numbers(row, scale)}"{ending}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def cell_lines(result, worst, area, function, order):
    """One cell's group: templates first, as Liberty wants them before use."""
    name = result["name"]
    timing, energy = f"{name}_timing", f"{name}_energy"
    slews, loads = result["slews"], result["loads"]
    lines = [f"  lu_table_template ({timing}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{numbers(slews, NANOSECOND)}");',
             f'    index_2 ("{numbers(loads, PICOFARAD)}");',
             "  }",
             f"  power_lut_template ({energy}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{numbers(slews, NANOSECOND)}");',
             f'    index_2 ("{numbers(loads, PICOFARAD)}");',
             "  }",
             f"  cell ({name}) {{",
             f"    area : {number(area)};"]

    # leakage
    leakage = result["leakage"]
    lines.append(f"    cell_leakage_power : {number(worst * PICOWATT)};")
    for when, power in leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(power * PICOWATT)};", "    }"]

    # pins
    for pin in order:
        if pin in result["capacitance"]:
            rise, fall = result["capacitance"][pin]["rise"], result["capacitance"][pin]["fall"]
            lines += [f"    pin ({pin}) {{", "      direction : input;",
                      f"      capacitance : {number((rise[1] + fall[1]) / 2 * PICOFARAD)};",
                      f"      rise_capacitance : {number(rise[1] * PICOFARAD)};",
                      f"      rise_capacitance_range ({number(rise[0] * PICOFARAD)}, {number(rise[2] * PICOFARAD)});",
                      f"      fall_capacitance : {number(fall[1] * PICOFARAD)};",
                      f"      fall_capacitance_range ({number(fall[0] * PICOFARAD)}, {number(fall[2] * PICOFARAD)});",
                      f"      max_transition : {number(slews[-1] * NANOSECOND)};",
                      "    }"]
        elif pin in function:
            lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function[pin]}";',
                      f"      max_capacitance : {number(loads[-1] * PICOFARAD)};"]
            arcs = [arc for arc in result["arcs"] if arc["output"] == pin]
            for arc in arcs:
                lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                          f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines += table_lines(kind, timing, slews, loads, arc[kind], NANOSECOND, 8)
                lines.append("      }")
            for arc in arcs:
                lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
                for kind in ("rise_power", "fall_power"):
                    lines += table_lines(kind, energy, slews, loads, arc[kind], PICOJOULE, 8)
                lines.append("      }")
            lines.append("    }")
    lines.append("  }")
    return lines


def library_text(corner, cells):
    """cells: (result, area, function, pin order) for each cell, in order."""
    name = library_name(corner)
    lines = [FIRST_LINE,
             f"library ({name}) {{",
             f'  comment : "{RAMP}";',
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1, pf);",
             '  pulling_resistance_unit : "1kohm";',
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             *(f"  {key} : {value};" for key, value in THRESHOLDS.items()),
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {name};"]
    for cell in cells:
        lines += cell_lines(*cell)
    lines.append("}")
    return "\n".join(lines) + "\n"
