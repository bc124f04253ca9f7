from .function import conditions


def _values(numbers):
    return ", ".join(f"{value:.6g}" for value in numbers)


def _table(kind, template, transitions, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} (\"{template}\") {{",
             f"{pad}    index_1(\"{_values(transitions)}\");"]
    if loads is not None:
        lines.append(f"{pad}    index_2(\"{_values(loads)}\");")
        lines.append(f"{pad}    values(" + ", \\\n{0}           ".format(pad).join(
            f"\"{_values(row)}\"" for row in rows) + ");")
    else:
        lines.append(f"{pad}    values(\"{_values(rows)}\");")
    lines.append(f"{pad}}}")
    return lines


def liberty(name, corner, results, grid, areas, digests, generator, command="make lib"):
    """One Liberty library for one corner."""
    count = len(grid.transitions)
    lines = [f"/* Written by {generator}; `{command}` writes it again. Netlists from signoff extract:"]
    lines += [f"   {cell} sha256 {digest}" for cell, digest in digests.items()]
    lines += ["*/",
              f"library (\"{name}\") {{",
              "    technology (\"cmos\");",
              "    delay_model : \"table_lookup\";",
              "    time_unit : \"1ns\";",
              "    voltage_unit : \"1V\";",
              "    current_unit : \"1mA\";",
              "    leakage_power_unit : \"1nW\";",
              "    pulling_resistance_unit : \"1kohm\";",
              "    capacitive_load_unit (1.0, \"pf\");",
              "    default_cell_leakage_power : 0.0;",
              "    default_fanout_load : 1.0;",
              "    default_inout_pin_cap : 0.0;",
              "    default_input_pin_cap : 0.0;",
              "    default_output_pin_cap : 0.0;",
              f"    default_max_transition : {grid.max_transition:.6g};",
              "    input_threshold_pct_rise : 50.0;",
              "    input_threshold_pct_fall : 50.0;",
              "    output_threshold_pct_rise : 50.0;",
              "    output_threshold_pct_fall : 50.0;",
              "    slew_lower_threshold_pct_rise : 20.0;",
              "    slew_lower_threshold_pct_fall : 20.0;",
              "    slew_upper_threshold_pct_rise : 80.0;",
              "    slew_upper_threshold_pct_fall : 80.0;",
              "    slew_derate_from_library : 1.0;",
              "    in_place_swap_mode : \"match_footprint\";",
              f"    nom_process : 1.0;",
              f"    nom_temperature : {corner.temp:.6g};",
              f"    nom_voltage : {corner.vdd:.6g};",
              f"    voltage_map (\"VPWR\", {corner.vdd:.6g});",
              f"    voltage_map (\"VPB\", {corner.vdd:.6g});",
              "    voltage_map (\"VGND\", 0.0);",
              "    voltage_map (\"VNB\", 0.0);",
              f"    operating_conditions (\"{corner.name}\") {{",
              f"        process : 1.0;",
              f"        voltage : {corner.vdd:.6g};",
              f"        temperature : {corner.temp:.6g};",
              "    }",
              f"    default_operating_conditions : \"{corner.name}\";",
              f"    lu_table_template (\"delay_{count}x{grid.load_count}\") {{",
              "        variable_1 : input_net_transition;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1 (\"{_values(range(1, count + 1))}\");",
              f"        index_2 (\"{_values(range(1, grid.load_count + 1))}\");",
              "    }",
              f"    power_lut_template (\"energy_{count}x{grid.load_count}\") {{",
              "        variable_1 : input_transition_time;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1 (\"{_values(range(1, count + 1))}\");",
              f"        index_2 (\"{_values(range(1, grid.load_count + 1))}\");",
              "    }",
              f"    power_lut_template (\"energy_{count}\") {{",
              "        variable_1 : input_transition_time;",
              f"        index_1 (\"{_values(range(1, count + 1))}\");",
              "    }"]
    for result in results:
        lines += _cell(result, grid, areas[result.cell.name], count)
    lines += ["}", ""]
    return "\n".join(lines)


def _cell(result, grid, area, count):
    cell = result.cell
    delay, energy = f"delay_{count}x{grid.load_count}", f"energy_{count}x{grid.load_count}"
    lines = [f"    cell (\"{cell.name}\") {{", f"        area : {area:.6g};"]
    if cell.footprint:
        lines.append(f"        cell_footprint : \"{cell.footprint}\";")
    average = sum(power for _, power in result.leakage) / len(result.leakage)
    lines.append(f"        cell_leakage_power : {average:.6g};")
    for state, power in result.leakage:
        lines += ["        leakage_power () {",
                  f"            when : \"{conditions([state])}\";",
                  f"            value : {power:.6g};",
                  "        }"]
    for pin, kind in (("VGND", "primary_ground"), ("VNB", "primary_ground"),
                      ("VPB", "primary_power"), ("VPWR", "primary_power")):
        lines += [f"        pg_pin (\"{pin}\") {{", f"            pg_type : \"{kind}\";",
                  f"            voltage_name : \"{pin}\";", "        }"]
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        lines += [f"        pin (\"{pin}\") {{",
                  "            direction : \"input\";",
                  f"            capacitance : {max(rise, fall):.6g};",
                  f"            rise_capacitance : {rise:.6g};",
                  f"            fall_capacitance : {fall:.6g};",
                  f"            max_transition : {grid.max_transition:.6g};",
                  "            related_power_pin : \"VPWR\";",
                  "            related_ground_pin : \"VGND\";"]
        if pin in result.hidden:
            lines.append("            internal_power () {")
            for edge in ("rise", "fall"):
                lines += _table(f"{edge}_power", f"energy_{count}", grid.transitions, None,
                                result.hidden[pin][edge], 16)
            lines.append("            }")
        lines.append("        }")
    lines += [f"        pin (\"{cell.output}\") {{",
              "            direction : \"output\";",
              f"            function : \"{cell.function.liberty(cell.inputs)}\";",
              f"            max_capacitance : {result.loads[-1]:.6g};",
              "            power_down_function : \"(!VPWR + VGND)\";",
              "            related_power_pin : \"VPWR\";",
              "            related_ground_pin : \"VGND\";"]
    for arc in result.arcs:
        when = conditions(arc.sides)
        lines += ["            timing () {",
                  f"                related_pin : \"{arc.pin}\";",
                  f"                timing_sense : \"{arc.sense}_unate\";",
                  f"                when : \"{when}\";",
                  f"                sdf_cond : \"{when}\";"]
        for kind, tables in (("cell_rise", arc.delay["rise"]), ("rise_transition", arc.transition["rise"]),
                             ("cell_fall", arc.delay["fall"]), ("fall_transition", arc.transition["fall"])):
            lines += _table(kind, delay, grid.transitions, result.loads, tables, 16)
        lines.append("            }")
    for arc in result.arcs:
        when = conditions(arc.sides)
        lines += ["            internal_power () {",
                  f"                related_pin : \"{arc.pin}\";",
                  f"                when : \"{when}\";"]
        for edge in ("rise", "fall"):
            lines += _table(f"{edge}_power", energy, grid.transitions, result.loads, arc.energy[edge], 16)
        lines.append("            }")
    lines += ["        }", "    }"]
    return lines


# VERILOG
def interpolate(transitions, loads, table, transition, load):
    """Bilinear in the table, clamped to its edges."""
    def bracket(index, value):
        value = min(max(value, index[0]), index[-1])
        for k in range(len(index) - 1):
            if value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        return len(index) - 2, 1.0
    i, u = bracket(transitions, transition)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def verilog(result, grid, source, generator, command="make lib"):
    cell = result.cell
    lines = [f"// Written by {generator} from the delays of {source} at "
             f"{grid.nominal_transition:g} ns and {grid.nominal_load * 1000:g} fF; `{command}` writes it again.",
             "`timescale 1ns / 1ps",
             "`celldefine",
             f"module {cell.name} ({', '.join([cell.output] + cell.inputs)});",
             f"  output {cell.output};"]
    lines += [f"  input {pin};" for pin in cell.inputs]
    lines += ["", f"  assign {cell.output} = {cell.function.verilog()};", "", "  specify"]
    for arc in result.arcs:
        rise, fall = (interpolate(grid.transitions, result.loads, arc.delay[edge],
                                  grid.nominal_transition, grid.nominal_load) for edge in ("rise", "fall"))
        polarity = "+" if arc.sense == "positive" else "-"
        condition = conditions(arc.sides).replace("!", "~").replace("|", "||").replace("&", "&&")
        lines.append(f"    if ({condition}) ({arc.pin} {polarity}=> {cell.output}) = ({rise:.3f}, {fall:.3f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
