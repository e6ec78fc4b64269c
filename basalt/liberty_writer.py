NANOSECOND = 1e-9
PICOFARAD = 1e-12
PICOJOULE = 1e-12
PICOWATT = 1e-12


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values, scale):
    return ", ".join(number(value / scale) for value in values)


def group(head, body):
    return [f"{head} {{", *(f"  {line}" for line in body), "}"]


def table(kind, template, values, scale, indices):
    """A table with its own index lines. values is a list of rows, or one row for a table of one index."""
    body = [f'index_{at} ("{row(index, index_scale)}");' for at, (index, index_scale) in enumerate(indices, 1)]
    rows = values if isinstance(values[0], (list, tuple)) else [values]
    body.append("values ( \\")
    body += [f'  "{row(line, scale)}"' + (", \\" if at < len(rows) - 1 else " \\") for at, line in enumerate(rows)]
    body.append(");")
    return group(f"{kind} ({template})", body)


def template(kind, name, variables):
    body = [f"variable_{at} : {variable};" for at, (variable, _, _) in enumerate(variables, 1)]
    body += [f'index_{at} ("{row(index, scale)}");' for at, (_, index, scale) in enumerate(variables, 1)]
    return group(f"{kind} ({name})", body)


def header(corner, index):
    vdd, temperature = number(corner.vdd), number(corner.temp)
    slews, loads, constraints = (index.slews, NANOSECOND), (index.loads, PICOFARAD), (index.constraint_slews, NANOSECOND)
    return [
        "delay_model : table_lookup;",
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        'pulling_resistance_unit : "1kohm";',
        'leakage_power_unit : "1pW";',
        "capacitive_load_unit (1, pf);",
        "nom_process : 1;",
        f"nom_temperature : {temperature};",
        f"nom_voltage : {vdd};",
        f"voltage_map (VDD, {vdd});",
        "voltage_map (VSS, 0);",
        "default_cell_leakage_power : 0;",
        "default_fanout_load : 1;",
        "default_inout_pin_cap : 0;",
        "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;",
        "default_leakage_power_density : 0;",
        *(f"{kind}_threshold_pct_{edge} : 50;" for kind in ("input", "output") for edge in ("rise", "fall")),
        *(f"slew_{end}_threshold_pct_{edge} : {value};" for end, value in (("lower", 20), ("upper", 80)) for edge in ("rise", "fall")),
        "slew_derate_from_library : 1;",
        *group(f"operating_conditions ({corner.name})", ["process : 1;", f"temperature : {temperature};", f"voltage : {vdd};"]),
        f"default_operating_conditions : {corner.name};",
        *template("lu_table_template", "delay_7x7", [("input_net_transition", *slews), ("total_output_net_capacitance", *loads)]),
        *template("lu_table_template", "constraint_3x3", [("related_pin_transition", *constraints), ("constrained_pin_transition", *constraints)]),
        *template("power_lut_template", "energy_7x7", [("input_transition_time", *slews), ("total_output_net_capacitance", *loads)]),
        *template("power_lut_template", "energy_7", [("input_transition_time", *slews)]),
    ]


def supplies():
    return [*group("pg_pin (VDD)", ["pg_type : primary_power;", 'voltage_name : "VDD";']),
            *group("pg_pin (VSS)", ["pg_type : primary_ground;", 'voltage_name : "VSS";'])]


def timing(arc, index):
    body = [f'related_pin : "{arc.related}";', f"timing_type : {arc.kind};", f"timing_sense : {arc.sense};"]
    indices = ((index.slews, NANOSECOND), (arc.loads, PICOFARAD))
    for edge in ("rise", "fall"):
        delays, transitions = arc.tables[edge]
        body += table(f"cell_{edge}", "delay_7x7", delays, NANOSECOND, indices)
        body += table(f"{edge}_transition", "delay_7x7", transitions, NANOSECOND, indices)
    return group("timing ()", body)


def constraint(entry, index):
    body = [f'related_pin : "{entry.related}";', f"timing_type : {entry.kind};"]
    indices = ((index.constraint_slews, NANOSECOND),) * 2
    for edge in ("rise", "fall"):
        body += table(f"{edge}_constraint", "constraint_3x3", entry.tables[edge], NANOSECOND, indices)
    return group("timing ()", body)


def power(entry, index):
    body = [f'related_pin : "{entry.related}";'] * bool(entry.related) + [f'when : "{entry.when}";'] * bool(entry.when)
    indices = ((index.slews, NANOSECOND),) + ((entry.loads, PICOFARAD),) * bool(entry.loads)
    for edge in ("rise", "fall"):
        body += table(f"{edge}_power", "energy_7x7" if entry.loads else "energy_7", entry.tables[edge], PICOJOULE, indices)
    return group("internal_power ()", body)


def pin(figures, name, entry, index):
    target = figures.target
    body = [f"direction : {entry['direction']};", 'related_power_pin : "VDD";', 'related_ground_pin : "VSS";']
    if entry["direction"] == "input":
        rise, fall = figures.capacitance[name]
        body += ["clock : true;"] * bool(target.flop and name == target.flop["clocked_on"])
        body += [f"capacitance : {number((rise + fall) / 2 / PICOFARAD)};", f"rise_capacitance : {number(rise / PICOFARAD)};",
                 f"fall_capacitance : {number(fall / PICOFARAD)};", f"max_transition : {number(index.slews[-1] / NANOSECOND)};"]
    else:
        body += [f'function : "{entry["function"]}";', f"max_capacitance : {number(target.loads[-1] / PICOFARAD)};"]
    body += [line for arc in figures.arcs if arc.pin == name for line in timing(arc, index)]
    body += [line for found in figures.constraints if found.pin == name for line in constraint(found, index)]
    body += [line for found in figures.power if found.pin == name for line in power(found, index)]
    return group(f"pin ({name})", body)


def cell(figures, index):
    target = figures.target
    body = [f"area : {number(target.area)};"]
    if target.kind != "logic":
        body += ["dont_touch : true;", "dont_use : true;"] + ["is_filler_cell : true;"] * (target.kind == "fill")
        return group(f"cell ({target.name})", body + supplies())
    mean = sum(watts for _, watts in figures.leakage) / len(figures.leakage)
    body += [f"cell_leakage_power : {number(mean / PICOWATT)};", *supplies()]
    for when, watts in figures.leakage:
        body += group("leakage_power ()", [f'when : "{when}";', f"value : {number(watts / PICOWATT)};"])
    if target.flop:
        state = target.flop["state"]
        body += group(f"ff ({state}, {state}N)", [f'next_state : "{target.flop["next_state"]}";', f'clocked_on : "{target.flop["clocked_on"]}";'])
    for name, entry in target.pins.items():
        body += pin(figures, name, entry, index)
    return group(f"cell ({target.name})", body)


def library(name, corner, everything, index, command):
    lines = header(corner, index)
    for figures in everything:
        lines += cell(figures, index)
    return f"/* generated by {command}; do not edit */\n" + "\n".join(group(f"library ({name})", lines)) + "\n"
