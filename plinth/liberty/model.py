# ----------------------------------------------------------------------
# model.py
# Shipped template and written tables: object model
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_key(related, output, timing_type):
    """Name of the arcs of one related pin, output and type, which stand or fall together."""
    if timing_type == "combinational":
        return f"{related}-{output}"
    return f"{related}-{output}-{timing_type.removeprefix('three_state_')}"


def table_edge(table):
    return "rise" if table in ("cell_rise", "rise_transition") else "fall"


# ----------------------------------------------------------------------
# Template (attributes of a shipped file, no table values)
# ----------------------------------------------------------------------

@dataclass
class TableTemplate:
    template: str                   # lu_table_template name
    index_1:  tuple
    index_2:  tuple = ()


@dataclass
class TimingTemplate:
    related_pin:  str
    timing_type:  str
    timing_sense: str
    when:         str | None = None
    sdf_cond:     str | None = None
    sdf_edges:    str | None = None
    tables:       dict = field(default_factory=dict)     # name -> TableTemplate

    def key(self):
        return (self.related_pin, self.timing_type, self.when or "")


@dataclass
class PinTemplate:
    name:        str
    direction:   str
    function:    str | None = None
    three_state: str | None = None
    limits:      dict = field(default_factory=dict)      # max_capacitance and the like
    timing:      list = field(default_factory=list)


@dataclass
class CellTemplate:
    name:       str
    area:       float
    attributes: dict = field(default_factory=dict)       # cell_footprint and the like: (text, form)
    pins:       list = field(default_factory=list)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name}: no pin {name}")

    def inputs(self):
        return [p.name for p in self.pins if p.direction == "input"]

    def outputs(self):
        return [p for p in self.pins if p.direction in ("output", "inout")]


@dataclass
class LookupTemplate:
    name:       str
    variable_1: str
    variable_2: str | None
    index_1:    tuple
    index_2:    tuple = ()


@dataclass
class LibraryTemplate:
    name:      str
    source:    str
    header:    list = field(default_factory=list)        # (attribute, value text) in file order
    forms:     dict = field(default_factory=dict)        # attribute -> quoted, complex or plain
    lookups:   dict = field(default_factory=dict)        # lu_table_template name -> LookupTemplate
    cells:     dict = field(default_factory=dict)

    def cell(self, name):
        if name not in self.cells:
            raise KeyError(f"{self.source}: no cell {name}")
        return self.cells[name]

    def attribute(self, name):
        for key, value in self.header:
            if key == name:
                return value
        raise KeyError(f"{self.source}: no header attribute {name}")
