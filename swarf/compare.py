import re

import numpy as np

from swarf import liberty, logic
from swarf.project import SwarfError
from swarf.size import section, table

TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9}
POWER_UNITS = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6}
VOLTAGE_UNITS = {"1v": 1.0, "1mv": 1e-3}


class CompareError(SwarfError):
    pass


# KIT LIBERTY

def groups(body, kind):
    """The bodies of every group of a kind directly or deeper inside body, in order."""
    found = []
    for header in re.finditer(rf"\b{kind}\s*\([^)]*\)\s*\{{", body):
        depth = 1
        for token in liberty.TOKEN.finditer(body, header.end()):
            if token[0] == "{":
                depth += 1
            elif token[0] == "}":
                depth -= 1
                if depth == 0:
                    found.append(body[header.end():token.start()])
                    break
    return found


def listed_numbers(body, name, where):
    found = re.search(rf'\b{name}\s*\([\s\\]*((?:"[^"]*"[\s,\\]*)+)\)', body)
    if found is None:
        raise CompareError(f"{where} gives no {name}")
    try:
        return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found[1])]
    except ValueError:
        raise CompareError(f"{where}: {name} holds a value that is not a number") from None


def read_table(body, kind, where):
    tables = groups(body, kind)
    if len(tables) != 1:
        raise CompareError(f"{where} holds {len(tables)} {kind} tables, not one")
    index_1 = listed_numbers(tables[0], "index_1", f"{where}, {kind}")[0]
    index_2 = listed_numbers(tables[0], "index_2", f"{where}, {kind}")[0]
    values = np.array(listed_numbers(tables[0], "values", f"{where}, {kind}"))
    if values.shape != (len(index_1), len(index_2)):
        raise CompareError(f"{where}, {kind}: {values.shape[0]} rows of values for {len(index_1)} slews "
                           f"and {len(index_2)} loads")
    return np.array(index_1), np.array(index_2), values


def unit(body, name, units, where):
    found = re.search(rf'\b{name}\s*:\s*"?([^";]+)"?\s*;', liberty.own_text(body))
    if found is None or found[1].strip().lower() not in units:
        raise CompareError(f"{where} gives no {name} in {', '.join(units)}")
    return units[found[1].strip().lower()]


def kit_library(path):
    """The library group of a kit Liberty, and its name, which is the file's."""
    library = path.stem
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise CompareError(f"there is no kit Liberty {path}") from None
    body = liberty.group(text, "library", library)
    if body is None:
        raise CompareError(f"{path} holds no complete library ({library})")
    return library, body


def kit_cell(library, body, cell):
    cell_body = liberty.group(body, "cell", cell)
    if cell_body is None:
        raise CompareError(f"the kit's Liberty {library} has no cell {cell}")
    return cell_body


def leakage_groups(library, body, cell, cell_body):
    """Each leakage_power group of a kit cell as its when and its value in watts."""
    watts = unit(body, "leakage_power_unit", POWER_UNITS, f"the kit's Liberty {library}")
    where = f"the kit's Liberty {library}, cell {cell}"
    leakage = []
    for group_body in groups(cell_body, "leakage_power"):
        when = re.search(r'\bwhen\s*:\s*"([^"]*)"', group_body)
        if when is None:
            raise CompareError(f"{where}: a leakage_power group has no when")
        leakage.append((logic.parse(when[1], where), liberty.attribute(group_body, "value", where) * watts))
    return leakage


def kit_figures(path, cell, output, pin, function):
    """The kit's own tables and figures of one arc, in seconds, farads, joules and watts."""
    library, body = kit_library(path)
    where = f"the kit's Liberty {library}"
    seconds = unit(body, "time_unit", TIME_UNITS, where)
    farads = liberty.capacitance_unit(body, where)
    # energy tables are in the load's unit times the square of the voltage unit
    volts = unit(body, "voltage_unit", VOLTAGE_UNITS, where)
    joules = farads * volts * volts
    cell_body = kit_cell(library, body, cell)
    leakage = leakage_groups(library, body, cell, cell_body)
    where = f"{where}, cell {cell}"

    # the arc
    output_body = liberty.group(cell_body, "pin", output)
    input_body = liberty.group(cell_body, "pin", pin)
    if output_body is None or input_body is None:
        raise CompareError(f"{where} has no pin {output if output_body is None else pin}")
    timings = [body for body in groups(output_body, "timing") if re.search(rf'\brelated_pin\s*:\s*"{pin}"', body)]
    powers = [body for body in groups(output_body, "internal_power")
              if re.search(rf'\brelated_pin\s*:\s*"{pin}"', body)]
    if len(timings) != 1 or len(powers) != 1:
        raise CompareError(f"{where}: pin {output} has {len(timings)} timing and {len(powers)} internal_power "
                           f"groups from {pin}, not one each")
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        slews, loads, values = read_table(timings[0], kind, f"{where}, pin {output}")
        tables[kind] = (slews * seconds, loads * farads, values * seconds)
    for kind in ("rise_power", "fall_power"):
        slews, loads, values = read_table(powers[0], kind, f"{where}, pin {output}")
        tables[kind] = (slews * seconds, loads * farads, values * joules)
    capacitances = {sense: liberty.attribute(input_body, f"{sense}_capacitance", f"{where}, pin {pin}") * farads
                    for sense in ("rise", "fall")}
    return {"library": library, "tables": tables, "capacitance": capacitances, "leakage": leakage,
            "function": function}


def interpolated(table, slew, load):
    """Bilinear in slew and load, as a timer reads a table, extrapolating past its edges."""
    slews, loads, values = table

    def weights(index, value):
        at = int(np.clip(np.searchsorted(index, value) - 1, 0, len(index) - 2))
        share = (value - index[at]) / (index[at + 1] - index[at])
        return at, share

    row, across = weights(slews, slew)
    column, down = weights(loads, load)
    low = values[row, column] * (1 - down) + values[row, column + 1] * down
    high = values[row + 1, column] * (1 - down) + values[row + 1, column + 1] * down
    return float(low * (1 - across) + high * across)


def kit_leakage(figures, levels, output, function, where):
    """The kit's leakage_power whose when holds in this input state."""
    state = {**levels, output: function.value(levels)}
    matching = [power for when, power in figures["leakage"] if when.value({name: state[name] for name in when.inputs})]
    if len(matching) != 1:
        raise CompareError(f"{where}: {len(matching)} leakage_power groups of the kit hold in the state "
                           f"{logic.condition(levels)}, not one")
    return matching[0]


# DOCUMENT

def ratio(ours, theirs):
    return f"{ours / theirs:.2f}" if theirs else "n/a"


def compare_text(command, description, ours, kit, kit_libraries, stated_slew, loads, stated_load, netlists):
    """ours and kit: Result dicts by corner; kit_libraries: the kit's figures by corner."""
    name, nearest = description.name, description.nearest
    output, text = next(iter(description.function.items()))
    function = logic.parse(text, name)
    pin = function.inputs[0]
    lines = [f".. generated by {command}", "", f"{name} beside {nearest}", "=" * len(f"{name} beside {nearest}"), ""]
    lines += [f"We ran {name} and the kit's {nearest} through one bench, the one that writes our Liberty, on the "
              f"netlists that signoff extract makes: {netlists[0]} and {netlists[1]}. Each figure below is at an "
              f"input slew of {stated_slew * 1e9:g} ns (20% to 80% of a straight ramp) on {pin}. The loads are "
              f"those of our grid, from 0.005 to 4 times our design load of {description.design_load:g} pF. "
              "The ratio is ours over the kit cell's, and the last column is the kit cell's figure over the "
              "kit's own Liberty, read at the same slew and load by bilinear interpolation.",
              "",
              "The energy per cycle is the internal energy of a rising and a falling output together, drawn from "
              "the supplies less their leakage and less the load's C VDD squared. Leakage counts every source, "
              "the input's too. The input capacitance is the charge into the pin over its swing at the design "
              "load."]
    header = ["Figure", "Load (pF)", name, nearest, "Ratio", "Liberty", "Kit over Liberty"]
    for corner, result in ours.items():
        theirs, figures = kit[corner], kit_libraries[corner]
        where = f"{nearest} at {corner}"
        row_of = result["slews"].index(stated_slew)
        kit_row = theirs["slews"].index(stated_slew)
        arc = next(arc for arc in result["arcs"] if arc["output"] == output and arc["pin"] == pin)
        kit_arc = next(arc for arc in theirs["arcs"] if arc["output"] == output and arc["pin"] == pin)
        rows = []
        for label, kind, scale, unit_name in (("rise delay", "cell_rise", 1e12, "ps"),
                                              ("fall delay", "cell_fall", 1e12, "ps"),
                                              ("rise slew", "rise_transition", 1e12, "ps"),
                                              ("fall slew", "fall_transition", 1e12, "ps")):
            for load in loads:
                mine = arc[kind][row_of][result["loads"].index(load)]
                bench = kit_arc[kind][kit_row][theirs["loads"].index(load)]
                listed = interpolated(figures["tables"][kind], stated_slew, load)
                rows.append([f"{label} ({unit_name})", f"{load * 1e12:g}", f"{mine * scale:.1f}",
                             f"{bench * scale:.1f}", ratio(mine, bench), f"{listed * scale:.1f}", ratio(bench, listed)])
        for load in loads:
            column, kit_column = result["loads"].index(load), theirs["loads"].index(load)
            mine = arc["rise_power"][row_of][column] + arc["fall_power"][row_of][column]
            bench = kit_arc["rise_power"][kit_row][kit_column] + kit_arc["fall_power"][kit_row][kit_column]
            listed = (interpolated(figures["tables"]["rise_power"], stated_slew, load)
                      + interpolated(figures["tables"]["fall_power"], stated_slew, load))
            rows.append(["energy per cycle (fJ)", f"{load * 1e12:g}", f"{mine * 1e15:.1f}", f"{bench * 1e15:.1f}",
                         ratio(mine, bench), f"{listed * 1e15:.1f}", ratio(bench, listed)])
        for sense in ("rise", "fall"):
            mine = result["capacitance"][pin][sense][1]
            bench = theirs["capacitance"][pin][sense][1]
            listed = figures["capacitance"][sense]
            rows.append([f"{pin} {sense} capacitance (fF)", f"{stated_load * 1e12:g}", f"{mine * 1e15:.2f}",
                         f"{bench * 1e15:.2f}", ratio(mine, bench), f"{listed * 1e15:.2f}", ratio(bench, listed)])
        for levels in logic.states(function.inputs):
            when = logic.condition(levels)
            mine, bench = result["leakage"][when], theirs["leakage"][when]
            listed = kit_leakage(figures, levels, output, function, where)
            rows.append([f"leakage {when} (pW)", "", f"{mine * 1e12:.1f}", f"{bench * 1e12:.1f}",
                         ratio(mine, bench), f"{listed * 1e12:.1f}", ratio(bench, listed)])
        lines += section(f"{corner}, {result['vdd']:g} V, {result['temp']:g} C")
        lines.append(f"The kit's Liberty is {figures['library']}.")
        lines.append("")
        lines += table(header, rows)
    return "\n".join(lines) + "\n"
