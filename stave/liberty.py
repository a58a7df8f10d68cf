import re
from pathlib import Path

import numpy as np

from .corners import BUILD, ROOT, StaveError, rails, write_file
from .thresholds import LOWER, MIDDLE, UPPER

LIMIT_LOAD = 20e-15
# the data-slew points that a reduced setup or hold table keeps (stave/char.py)
KEPT = (0, 2, 4)
CLOCK_PINS = ("PHI", "PHI_B")


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def lef_area(cell, folder=BUILD / "lef"):
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise StaveError(f"{path} is missing, so the cell has no area yet; run `stave cell {cell}` first")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", path.read_text())
    found = macro and re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1])
    if not found:
        raise StaveError(f"{path} gives no SIZE for {cell}")
    try:
        width, height = float(found[1]), float(found[2])
    except ValueError:
        raise StaveError(f"{path}: cannot read the SIZE of {cell}: {found[0].strip()}") from None
    if not (width > 0 and height > 0):
        raise StaveError(f"{path}: the SIZE of {cell} is not positive")
    return width * height


def lef_directions(cell, folder=BUILD / "lef"):
    """{pin: direction} of the cell's LEF, so that Liberty and Verilog name the same ones."""
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        return {}
    return {name: direction.lower() for name, direction in
            re.findall(r"(?s)PIN\s+(\S+)\s.*?DIRECTION\s+(\w+)", path.read_text())}


def clock_direction(cell, directions=None):
    """PHI and PHI_B are inout where the LEF says so, because a power clock sources and sinks current."""
    found = lef_directions(cell) if directions is None else directions
    return "inout" if found.get("PHI") == "inout" else "input"


def numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def table(kind, template, values, scale, indent):
    pad = " " * indent
    rows = np.atleast_2d(values)
    lines = [f"{pad}{kind} ({template}) {{"]
    if rows.shape[0] == 1:
        lines.append(f'{pad}  values ("{numbers(rows[0], scale)}");')
    else:
        body = ", \\\n".join(f'{pad}    "{numbers(row, scale)}"' for row in rows)
        lines.append(f"{pad}  values ( \\\n{body});")
    lines.append(f"{pad}}}")
    return lines


def latch_data(spec):
    """The gate's function with each dual-rail input X read as (X & !X_N).

    Both rails then take part in the latch's data, so that a timer stops the complement's arcs at the
    closed latch as it does the true input's. With legal inputs the value is the function's.
    """
    inputs = {name for name in spec.inputs if f"{name}_N" in spec.ports}
    return re.sub(r"[A-Za-z_]\w*", lambda match: f"({match[0]} & !{match[0]}_N)" if match[0] in inputs else match[0],
                  spec.function)


def header(name, corner, levels, netlist, clock_slews, data_slews, loads, widths=(), remarks=(), width_slews=()):
    vphi = corner.vphi
    lower, middle, upper = (round(100 * share) for share in (LOWER, MIDDLE, UPPER))
    notes = (
        f"Boost Logic cells at {corner.name} ({corner.process}, {vphi:g} V, {corner.temp:g} C), "
        f"characterised in ngspice on {relative(netlist)} with cornerMOSlv.lib {corner.section} and the PSP 103 models. "
        "Every input is driven by the raised cosine of [models] waveform in signoff/stave.toml, "
        f"scaled so that the slew runs between {lower} % and {upper} % of Vphi. "
        f"Delays run from the {middle} % crossing of the related pin to the {middle} % crossing of the output, "
        f"and output slews between {lower} % and {upper} % of Vphi, because while PHI is low an output moves only "
        "between its evaluated low level and VDDP. "
        "Energy is taken from every source (VDDP, VSSP, VDD, VSS, PHI, PHI_B and the data inputs that hold still) over the event, "
        "less the standing power at its end and less half of C Vphi^2 for each output load that switches, "
        "and is shared equally by Y and Y_N. Leakage is the settled power of every source in each state, "
        "which while PHI is low includes the ratioed current of the logic stage. "
        "Setup and hold are the passing end of a bisection on the stored value with PHI rising, at the lightest load."
    )
    if clock_slews is not None:
        notes += (
            " The min_pulse_width of PHI is the least width of its low pulse, between its 50 % crossings, with which "
            "both outputs reach their chain rows' bounds at the next PHI peak from the other value, worst over every "
            "change of the inputs, with every data input driven at full swing by the waveform of the other phase's "
            "clock and both outputs at the load of the table. The same table is checked on the low pulse against the "
            "load of Y and on the high pulse, which the complementary sinusoids make as long, against the load of Y_N. "
            "A width of 10 ns marks a point that no pulse reaches."
            " The clock slew index holds the edge of a sinusoidal PHI at the corner's frequency floor. "
            "A setup or hold table keeps data slews 1, 3 and 5 of the index where the cell's full 5 by 5 table "
            "(lib/grid) shows every dropped point within 5 % or 2 ps of the value interpolated from the kept ones, "
            "and all five otherwise. Where more than one side value sensitises a pin, every side value is searched at "
            "the table's four corners and its middle, and the other points for the side values worst there."
        )
    if remarks:
        notes += " " + " ".join(f"{remark[0].upper()}{remark[1:]}." for remark in remarks)
    if '"' in notes:
        raise StaveError("a Liberty comment cannot hold a double quote")
    lines = [
        "/* generated by stave char (stave/char.py and stave/liberty.py); do not edit */",
        f"library ({name}) {{",
        f'  comment : "{notes}";',
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_voltage : {vphi:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {vphi:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {vphi:g});",
        f"  voltage_map (VDDP, {levels['vddp']:.6g});",
        f"  voltage_map (VSSP, {levels['vssp']:.6g});",
        "  voltage_map (VSS, 0);",
        *(f"  {kind}_threshold_pct_{edge} : {value};" for kind, value in
          (("slew_lower", lower), ("slew_upper", upper), ("input", middle), ("output", middle)) for edge in ("rise", "fall")),
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_capacitance : {LIMIT_LOAD * 1e15:g};",
    ]
    if clock_slews is not None:
        clock_index, data_index = (f'"{numbers(slews, 1e-9)}"' for slews in (clock_slews, data_slews))
        load_index = f'"{numbers(loads, 1e-15)}"'
        for name, kind, index in (("delay_template", "lu_table_template", data_index),
                                  ("clock_delay_template", "lu_table_template", clock_index),
                                  ("energy_template", "power_lut_template", data_index),
                                  ("clock_arc_energy_template", "power_lut_template", clock_index)):
            slew = "input_net_transition" if kind == "lu_table_template" else "input_transition_time"
            lines += [f"  {kind} ({name}) {{", f"    variable_1 : {slew};", "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({index});", f"    index_2 ({load_index});", "  }"]
        for width in sorted(set(widths), reverse=True):
            kept = data_slews if width == len(data_slews) else [data_slews[k] for k in KEPT]
            if len(kept) != width:
                raise StaveError(f"a constraint table {width} data slews wide has no template")
            lines += [f"  lu_table_template ({constraint_template(width, len(data_slews))}) {{",
                      "    variable_1 : related_pin_transition;", "    variable_2 : constrained_pin_transition;",
                      f"    index_1 ({clock_index});", f'    index_2 ("{numbers(kept, 1e-9)}");', "  }"]
        lines += [
            "  power_lut_template (clock_energy_template) {",
            "    variable_1 : input_transition_time;", f"    index_1 ({clock_index});", "  }",
            "  lu_table_template (width_template) {",
            "    variable_1 : related_pin_transition;", "    variable_2 : related_out_total_output_net_capacitance;",
            f'    index_1 ("{numbers(width_slews, 1e-9)}");', f"    index_2 ({load_index});", "  }",
        ]
    return lines


def constraint_template(width, every):
    """constraint_template for the whole data-slew index, constraint_kept_template for the kept points."""
    return "constraint_template" if width == every else "constraint_kept_template"


def pg_pins():
    lines = []
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VDDP", "primary_power"), ("VSSP", "primary_ground")):
        lines += [f"    pg_pin ({pin}) {{", f"      voltage_name : {pin};", f"      pg_type : {kind};", "    }"]
    return lines


def when_text(phi, levels, stored=None, single=()):
    words = ["PHI & !PHI_B" if phi else "!PHI & PHI_B"]
    for name, value in levels.items():
        if name in single:
            words.append(name if value else f"!{name}")
        else:
            words.append(f"{name} & !{name}_N" if value else f"!{name} & {name}_N")
    if stored is not None:
        words.append("Y" if stored else "!Y")
    return " & ".join(words)


def write(result, path):
    """One whole library for one cell at one corner."""
    from .circuits import cell as find

    spec = find(result.cell)
    corner = result.corner
    levels = rails(corner)
    area = result.area if getattr(result, "area", None) is not None else lef_area(result.cell)
    widths = [np.shape(table)[1] for constraint in result.constraints for table in constraint.tables.values()]
    notes = list(getattr(result, "notes", []))
    if getattr(result, "full", False):
        notes.insert(0, "this file comes from a full-grid run, so every setup and hold table keeps all five data "
                        "slews and every side value was searched at every point")
    lines = header(f"stave_{result.cell}_{corner.name}", corner, levels, result.netlist, result.clock_slews,
                   result.data_slews, result.loads, widths, notes, result.width_slews)
    lines += [f"  cell ({result.cell}) {{", f"    area : {area:.6g};", *pg_pins()]

    # leakage
    watts = [value for *_, value in result.leakage]
    lines.append(f"    cell_leakage_power : {np.mean(watts) * 1e9:.6g};")
    for phi, stored, inputs, value in result.leakage:
        single = [name for name in spec.inputs if f"{name}_N" not in spec.ports]
        lines += ["    leakage_power () {", f'      when : "{when_text(phi, inputs, stored if phi else None, single)}";',
                  f"      value : {value * 1e9:.6g};", "    }"]
    lines += ["    latch (IQ, IQN) {", '      enable : "!PHI & PHI_B";', f'      data_in : "{latch_data(spec)}";', "    }"]

    # inputs
    for name in spec.ports:
        if name in ("Y", "Y_N") or name in ("VDDP", "VSSP", "VDD", "VSS"):
            continue
        direction = clock_direction(result.cell) if name in ("PHI", "PHI_B") else "input"
        lines += [f"    pin ({name}) {{", f"      direction : {direction};",
                  f"      capacitance : {result.capacitance[name] * 1e15:.6g};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if name in ("PHI", "PHI_B"):
            lines.append("      clock : true;")
        if name == "PHI":
            # OpenSTA 3.1.0 keeps one pulse-width check of a pin for each edge, so the check at the load of Y_N
            # stands on the high pulse, which the complementary sinusoids make as long as the low one
            for output, edge in (("Y", "fall"), ("Y_N", "rise")):
                lines += ["      timing () {", '        related_pin : "PHI";', f'        related_output_pin : "{output}";',
                          "        timing_type : min_pulse_width;"]
                lines += table(f"{edge}_constraint", "width_template", result.width, 1e-9, 8)
                lines.append("      }")
            lines += ["      internal_power () {"]
            lines += table("rise_power", "clock_energy_template", result.clock_energy["rise"], 1e-15, 8)
            lines += table("fall_power", "clock_energy_template", result.clock_energy["fall"], 1e-15, 8)
            lines += ["      }"]
        for constraint in (item for item in result.constraints if item.pin == name):
            lines += ["      timing () {", f'        related_pin : "{constraint.related}";',
                      f"        timing_type : {constraint.kind}_rising;"]
            for value, edge in ((1, "rise"), (0, "fall")):
                template = constraint_template(np.shape(constraint.tables[value])[1], len(result.data_slews))
                lines += table(f"{edge}_constraint", template, constraint.tables[value], 1e-9, 8)
            lines.append("      }")
        lines.append("    }")

    # outputs
    for name in ("Y", "Y_N"):
        lines += [f"    pin ({name}) {{", "      direction : output;", f'      function : "{"IQ" if name == "Y" else "IQN"}";',
                  f"      max_capacitance : {LIMIT_LOAD * 1e15:g};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        for arc in (item for item in result.arcs if item.pin == name):
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_type : {arc.kind};"]
            if arc.sense:
                lines.append(f"        timing_sense : {arc.sense};")
            template = "clock_delay_template" if arc.related in CLOCK_PINS else "delay_template"
            for value, edge in ((1, "rise"), (0, "fall")):
                lines += table(f"cell_{edge}", template, arc.delay[value], 1e-9, 8)
                lines += table(f"{edge}_transition", template, arc.slew[value], 1e-9, 8)
            lines.append("      }")
        for arc in (item for item in result.arcs if item.pin == name):
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            template = "clock_arc_energy_template" if arc.related in CLOCK_PINS else "energy_template"
            for value, edge in ((1, "rise"), (0, "fall")):
                lines += table(f"{edge}_power", template, arc.energy[value], 1e-15, 8)
            lines.append("      }")
        lines.append("    }")
    lines += ["  }", "}", ""]
    return write_file(path, "\n".join(lines))


def write_tap(cell, corner, capacitance, netlist, path, area=None):
    """A tap slice: no logic, its clock rails as pins so that every port is named."""
    area = lef_area(cell) if area is None else area
    lines = header(f"stave_{cell}_{corner.name}", corner, rails(corner), netlist, None, None, None)
    lines += [f"  cell ({cell}) {{", f"    area : {area:.6g};", "    dont_touch : true;", "    dont_use : true;", *pg_pins()]
    for name in ("PHI", "PHI_B"):
        lines += [f"    pin ({name}) {{", f"      direction : {clock_direction(cell)};", f"      capacitance : {capacitance[name] * 1e15:.6g};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
    lines += ["  }", "}", ""]
    return write_file(path, "\n".join(lines))
