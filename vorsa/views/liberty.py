# ----------------------------------------------------------------------
# liberty.py            Liberty stub: pins, functions, area, supplies
# ----------------------------------------------------------------------


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def library_name(corner):
    return f"vorsa_hv_{corner.name}"


def stub(entries, corner):
    """Liberty without timing for [(cell, area_um2), ...] at one corner."""
    name = library_name(corner)
    lines = [
        f"/* {name}.lib  written by vorsa cell (stub without timing) */",
        f"library ({name}) {{",
        "  delay_model : table_lookup ;",
        '  time_unit : "1ns" ;',
        '  voltage_unit : "1V" ;',
        '  current_unit : "1mA" ;',
        '  pulling_resistance_unit : "1kohm" ;',
        '  leakage_power_unit : "1pW" ;',
        "  capacitive_load_unit (1, pf) ;",
        "  nom_process : 1 ;",
        f"  nom_voltage : {number(corner.vdd)} ;",
        f"  nom_temperature : {number(corner.temp)} ;",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1 ;",
        f"    voltage : {number(corner.vdd)} ;",
        f"    temperature : {number(corner.temp)} ;",
        "  }",
        f"  default_operating_conditions : {corner.name} ;",
        f"  voltage_map (VDD, {number(corner.vdd)}) ;",
        "  voltage_map (VSS, 0) ;",
    ]
    for cell, area in entries:
        lines += cell_group(cell, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_group(cell, area):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)} ;"]
    if not cell.has_logic:
        lines += ["    dont_touch : true ;", "    dont_use : true ;"]
    power = [s.name for s in cell.supplies if s.kind != "primary_ground"][0]
    ground = [s.name for s in cell.supplies if s.kind == "primary_ground"][0]
    for supply in cell.supplies:
        lines += [f"    pg_pin ({supply.name}) {{",
                  f"      pg_type : {supply.kind} ;",
                  f"      voltage_name : {supply.name} ;",
                  "    }"]
    for pin in cell.pins:
        lines += [f"    pin ({pin.name}) {{",
                  f"      direction : {pin.direction} ;",
                  f"      related_power_pin : {power} ;",
                  f"      related_ground_pin : {ground} ;"]
        if pin.function:
            lines.append(f'      function : "{pin.function}" ;')
        lines.append("    }")
    lines.append("  }")
    return lines
