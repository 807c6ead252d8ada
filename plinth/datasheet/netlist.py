# ----------------------------------------------------------------------
# netlist.py
# Mapped netlists as Yosys writes them
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


# Yosys writes one flat module: port and wire declarations and instances
# with named single-bit connections. Anything else fails.

NAME       = r"(?:\\\S+|[A-Za-z_][\w$]*)"
BIT        = rf"{NAME}(?:\[\d+\])?"
MODULE     = re.compile(rf"^module\s+({NAME})\s*\((.*)\)$", re.S)
DECLARE    = re.compile(rf"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({NAME}(?:\s*,\s*{NAME})*)$", re.S)
INSTANCE   = re.compile(rf"^({NAME})\s+({NAME})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\s*\.(\w+)\s*\(\s*({BIT})\s*\)\s*(?:,|$)")


@dataclass
class Netlist:
    top:       str
    ports:     dict             # port bit -> input or output
    instances: dict             # name -> (cell, {pin: net})

    def on(self, net):
        """(instance, pin) of every cell pin on a net, in netlist order."""
        return [(name, pin) for name, (_, pins) in self.instances.items()
                for pin, found in pins.items() if found == net]


def _bits(name, high, low):
    if high is None:
        return [name]
    high, low = int(high), int(low)
    step = 1 if high >= low else -1
    return [f"{name}[{index}]" for index in range(low, high + step, step)]


def read_mapped(netlist_path, top=None):
    """The one module of a mapped netlist; top, where given, must be its name."""
    path = Path(netlist_path)
    try:
        source = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")
    source = re.sub(r"/\*.*?\*/", " ", source, flags=re.S)
    source = re.sub(r"//[^\n]*", " ", source)
    statements = [s.strip() for s in source.split(";")]
    if not statements or statements[-1] != "endmodule":
        raise NetlistError(f"{path.name}: does not end with endmodule")

    module, ports, instances = None, {}, {}
    for statement in statements[:-1]:
        match = MODULE.match(statement)
        if match:
            if module is not None:
                raise NetlistError(f"{path.name}: more than one module")
            module = match.group(1)
            continue
        match = DECLARE.match(statement)
        if match:
            kind, high, low, names = match.groups()
            if kind == "inout":
                raise NetlistError(f"{path.name}: inout ports are not read")
            if kind != "wire":
                for name in (n.strip() for n in names.split(",")):
                    for bit in _bits(name, high, low):
                        ports[bit] = kind
            continue
        match = INSTANCE.match(statement)
        if match and module is not None:
            cell, name, body = match.groups()
            pins, position = {}, 0
            while position < len(body.strip()):
                connection = CONNECTION.match(body, position)
                if not connection:
                    raise NetlistError(f"{path.name}: instance {name}: cannot read {body[position:].strip()[:40]!r}")
                pins[connection.group(1)] = connection.group(2)
                position = connection.end()
            if name in instances:
                raise NetlistError(f"{path.name}: instance {name} twice")
            instances[name] = (cell, pins)
            continue
        raise NetlistError(f"{path.name}: cannot read {' '.join(statement.split())[:60]!r}")
    if module is None:
        raise NetlistError(f"{path.name}: no module")
    if top is not None and module != top:
        raise NetlistError(f"{path.name}: module {module}, not {top}")
    if not instances:
        raise NetlistError(f"{path.name}: no instance")
    return Netlist(top=module, ports=ports, instances=instances)
