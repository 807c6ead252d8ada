# ----------------------------------------------------------------------
# reader.py
# Shipped Liberty to template, attributes only
# ----------------------------------------------------------------------

from decimal import Decimal, InvalidOperation
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .lookup import VARIABLES
from .model import (DELAY_TABLES, CellTemplate, LibraryTemplate, LookupTemplate, PinTemplate,
                    TableTemplate, TimingTemplate, table_edge)


class TemplateError(Exception):
    pass


# Header attributes carried into written files; wire loads, power defaults
# and the kit's own date and revision are not.
HEADER_KEPT = (
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit",
    "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_max_capacitance", "default_max_fanout", "default_max_transition",
    "default_output_pin_cap", "in_place_swap_mode",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
CELL_KEPT = ("cell_footprint", "dont_touch", "dont_use")
DIRECTIONS = ("input", "output", "inout", "internal")
NUMERIC_HEADER = ("default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
                  "default_max_capacitance", "default_max_fanout", "default_max_transition",
                  "default_output_pin_cap", "input_threshold_pct_fall", "input_threshold_pct_rise",
                  "nom_process", "nom_temperature", "nom_voltage", "output_threshold_pct_fall",
                  "output_threshold_pct_rise", "slew_derate_from_library",
                  "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                  "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
PIN_LIMITS = ("max_capacitance", "min_capacitance", "max_transition")


def text(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return ", ".join(text(v) for v in value)
    return str(value)


def form(value):
    """How an attribute is written: quoted string, complex attribute or plain word."""
    if isinstance(value, EscapedString):
        return "quoted"
    if isinstance(value, list):
        return "complex"
    return "plain"


def numbers(value):
    joined = text(value)
    try:
        return tuple(float(x) for x in joined.replace(",", " ").split())
    except ValueError:
        raise TemplateError(f"not a number list: {joined!r}")


def _attribute(group, name):
    value = group.get(name)
    return None if value is None else text(value)


def number(value, where):
    try:
        return float(text(value))
    except ValueError:
        raise TemplateError(f"{where}: not a number: {text(value)!r}")


# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------

def _table(group, where, offsets=None):
    index_1 = group.get("index_1")
    if index_1 is None:
        raise TemplateError(f"{where}: {group.group_name} has no index_1")
    index_2 = group.get("index_2")
    table = TableTemplate(template=text(group.args[0]) if group.args else "scalar",
                          index_1=numbers(index_1),
                          index_2=numbers(index_2) if index_2 is not None else ())
    if offsets and index_2 is not None:
        table.index_2 = external(table.index_2, offsets[table_edge(group.group_name)], decimals(index_2))
    return table


def _timing(group, where, offsets=None):
    related = _attribute(group, "related_pin")
    if related is None:
        raise TemplateError(f"{where}: timing group without related_pin")
    timing = TimingTemplate(
        related_pin  = related,
        timing_type  = _attribute(group, "timing_type") or "combinational",
        timing_sense = _attribute(group, "timing_sense") or "",
        when         = _attribute(group, "when"),
        sdf_cond     = _attribute(group, "sdf_cond"),
        sdf_edges    = _attribute(group, "sdf_edges"),
    )
    for table in group.groups:
        if table.group_name in DELAY_TABLES:
            timing.tables[table.group_name] = _table(table, f"{where} {related}", offsets)
    return timing


# ----------------------------------------------------------------------
# Load axis of a three-state output
# ----------------------------------------------------------------------
# The kit's index_2 of such an output is the total net capacitance, the
# external load plus the pin's own capacitance for that edge. Templates
# keep the external load, so that every corner shares one grid, and the
# shipped capacitance is dropped once it has been taken off. The
# difference is rounded to the decimals the kit printed for each point,
# which turns 0.134099 - 0.0044993 back into 0.1296.

def decimals(value):
    """Decimals of each number of a vector as the kit printed it."""
    places = []
    for word in text(value).replace(",", " ").split():
        try:
            places.append(max(0, -Decimal(word).as_tuple().exponent))
        except InvalidOperation:
            raise TemplateError(f"not a number list: {text(value)!r}")
    return places


def external(index_2, offset, places):
    loads = tuple(round(value - offset, digits) for value, digits in zip(index_2, places))
    if loads and loads[0] <= 0:
        raise TemplateError(f"index_2 {list(index_2)} does not lie above the pin's own capacitance {offset}")
    return loads


def _offsets(group, where):
    """Own capacitance of a three-state output per edge, in library units."""
    offsets = {}
    for edge in ("rise", "fall"):
        value = group.get(f"{edge}_capacitance")
        if value is None:
            value = group.get("capacitance")
        if value is None:
            raise TemplateError(f"{where}: three-state output without capacitance, so its load axis is unknown")
        offsets[edge] = number(value, f"{where} {edge}_capacitance")
    return offsets


def _pin(group, where):
    pin = PinTemplate(name=text(group.args[0]), direction=_attribute(group, "direction") or "")
    where = f"{where}/{pin.name}"
    if pin.direction not in DIRECTIONS:
        raise TemplateError(f"{where}: pin direction {pin.direction!r} is not one of {', '.join(DIRECTIONS)}")
    pin.function    = _attribute(group, "function")
    pin.three_state = _attribute(group, "three_state")
    for name in PIN_LIMITS:
        value = group.get(name)
        if value is not None:
            pin.limits[name] = number(value, f"{where} {name}")
    offsets = _offsets(group, where) if pin.three_state else None
    pin.timing = [_timing(t, where, offsets) for t in group.get_groups("timing")]
    return pin


def _cell(group):
    name = text(group.args[0])
    area = group.get("area")
    if area is None:
        raise TemplateError(f"{name}: cell without area")
    cell = CellTemplate(name=name, area=number(area, f"{name} area"))
    for key in CELL_KEPT:
        value = group.get(key)
        if value is not None:
            cell.attributes[key] = (text(value), form(value))
    cell.pins = [_pin(p, name) for p in group.get_groups("pin")]
    return cell


def _lookup(group):
    index_2 = group.get("index_2")
    variable_2 = group.get("variable_2")
    return LookupTemplate(name=text(group.args[0]),
                          variable_1=text(group.get("variable_1")),
                          variable_2=text(variable_2) if variable_2 is not None else None,
                          index_1=numbers(group.get("index_1")),
                          index_2=numbers(index_2) if index_2 is not None else ())


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def table_rows(group):
    """Values of a table group, one number list per index_1 point."""
    values = group.get("values")
    return [numbers(row) for row in (values if isinstance(values, list) else [values])]


def template_axes(library):
    """lu_table_template name -> (variable_1, variable_2) of a parsed library."""
    axes = {}
    for template in library.get_groups("lu_table_template"):
        one, two = template.get("variable_1"), template.get("variable_2")
        axes[text(template.args[0])] = (text(one) if one is not None else None,
                                        text(two) if two is not None else None)
    return axes


def slew_load_tables(group, names, variables, where, error):
    """Tables of a timing group among names, each on a slew and load template with its own axes.

    Returns name -> (index_1, index_2, rows); any other form raises error.
    """
    tables = {}
    for table in group.groups:
        if table.group_name not in names:
            continue
        template = text(table.args[0]) if table.args else ""
        if variables.get(template) != VARIABLES:
            raise error(f"{where}: {table.group_name} template {template!r} is not a table of "
                        f"{VARIABLES[0]} and {VARIABLES[1]}")
        if table.get("index_1") is None or table.get("index_2") is None:
            raise error(f"{where}: {table.group_name} without its own index_1 and index_2")
        tables[table.group_name] = (numbers(table.get("index_1")), numbers(table.get("index_2")),
                                    table_rows(table))
    return tables


# ----------------------------------------------------------------------
# Written tables
# ----------------------------------------------------------------------
# Read from a written Liberty file itself, so that a consumer holds what
# STA reads. A three-state output's index_2 is the total net capacitance,
# so its printed capacitance for the table's edge is taken off again.

def written_arcs(library, path, error, names=DELAY_TABLES):
    """Cell -> (related, output, timing_type, when) -> table name -> (index_1, external loads, values).

    A delay table must have two axes. Any other table named may have one,
    which is given as (index_1, None, values).
    """
    cells = {}
    try:
        for cell in library.get_groups("cell"):
            arcs = cells.setdefault(text(cell.args[0]), {})
            for pin in cell.get_groups("pin"):
                output = text(pin.args[0])
                own = {}
                if pin.get("three_state") is not None:
                    for edge in ("rise", "fall"):
                        value = pin.get(f"{edge}_capacitance")
                        if value is None:
                            raise error(f"{path}: three-state {output} has no {edge}_capacitance")
                        own[edge] = number(value, f"{output} {edge}_capacitance")
                for timing in pin.get_groups("timing"):
                    when = timing.get("when")
                    key = (text(timing.get("related_pin")), output,
                           text(timing.get("timing_type") or "combinational"),
                           text(when) if when is not None else "")
                    if key in arcs:
                        raise error(f"{path}: {text(cell.args[0])} {key} is given twice")
                    tables = {}
                    for table in timing.groups:
                        name = table.group_name
                        if name not in names:
                            continue
                        if name in tables:
                            raise error(f"{path}: {text(cell.args[0])} {key} {name} is given twice")
                        if table.get("index_1") is None or (name in DELAY_TABLES and table.get("index_2") is None):
                            raise error(f"{path}: {key} {name} is not a table of slew and load")
                        index_1, rows = numbers(table.get("index_1")), table_rows(table)
                        if table.get("index_2") is None:
                            if len(rows) != 1 or len(rows[0]) != len(index_1):
                                raise error(f"{path}: {key} {name} is not one row of {len(index_1)} values")
                            tables[name] = (index_1, None, rows[0])
                            continue
                        loads = numbers(table.get("index_2"))
                        if own and name in DELAY_TABLES:
                            loads = tuple(load - own[table_edge(name)] for load in loads)
                        if len(rows) != len(index_1) or any(len(values) != len(loads) for values in rows):
                            raise error(f"{path}: {text(cell.args[0])} {key} {name} is not {len(index_1)} rows "
                                        f"of {len(loads)}")
                        tables[name] = (index_1, loads, rows)
                    arcs[key] = tables
    except TemplateError as failure:
        raise error(f"{path}: {failure}")
    return cells


def parse_file(path, error):
    """A Liberty file as liberty-parser reads it; any failure raises error."""
    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}")
    except Exception as failure:
        raise error(f"{path}: not a readable Liberty file ({type(failure).__name__})")


def read_template(path):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: {error.strerror}")
    try:
        library = parse_liberty(source)
    except Exception as error:
        # liberty-parser reports through lark; keep its position text
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise TemplateError(f"{path}: not a readable Liberty file ({first})")
    if library.group_name != "library":
        raise TemplateError(f"{path}: top group is {library.group_name}, not library")

    template = LibraryTemplate(name=text(library.args[0]), source=str(path))
    try:
        for attribute in library.attributes:
            if attribute.name in HEADER_KEPT:
                if attribute.name in NUMERIC_HEADER:
                    number(attribute.value, attribute.name)
                template.header.append((attribute.name, text(attribute.value)))
                template.forms[attribute.name] = form(attribute.value)
        for group in library.groups:
            if group.group_name == "lu_table_template":
                lookup = _lookup(group)
                template.lookups[lookup.name] = lookup
            elif group.group_name == "cell":
                cell = _cell(group)
                template.cells[cell.name] = cell
    except TemplateError as error:
        raise TemplateError(f"{path}: {error}")
    if not template.cells:
        raise TemplateError(f"{path}: no cells")
    missing = [name for name in ("time_unit", "capacitive_load_unit", "slew_derate_from_library")
               if name not in dict(template.header)]
    if missing:
        raise TemplateError(f"{path}: header lacks {', '.join(missing)}")
    return template
