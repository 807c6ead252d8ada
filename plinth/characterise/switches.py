# ----------------------------------------------------------------------
# switches.py
# Switch-level evaluation of a cell's transistor netlist
# ----------------------------------------------------------------------

from dataclasses import dataclass

RISE = "rise"
FALL = "fall"


class SwitchError(Exception):
    pass


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    kind:   str                 # "n" or "p"

    def conducts(self, values):
        return values.get(self.gate) == (1 if self.kind == "n" else 0)

    def across(self, node):
        """The channel terminal opposite node."""
        return self.source if node == self.drain else self.drain


def devices(lines):
    """MOSFETs of device lines as plinth.kit.subckt returns them."""
    found = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        found.append(_device(text))
    return found


def _device(text):
    if text.startswith("+"):
        raise SwitchError(f"{text}: continuation lines are not read")

    words = text.split()
    if words[0][0].lower() not in ("m", "x"):
        raise SwitchError(f"{text}: not a MOSFET or sub-circuit line")
    if len(words) < 6:
        raise SwitchError(f"{text}: too few words for a four-terminal MOSFET")

    terminals, model, parameters = words[1:5], words[5], words[6:]
    if any("=" in word for word in terminals) or not all("=" in word for word in parameters):
        raise SwitchError(f"{text}: not four terminals, a model and parameters")

    kinds = [kind for kind in ("n", "p") if f"{kind}mos" in model.lower()]
    if len(kinds) != 1:
        raise SwitchError(f"{text}: model {model} is not one of nmos or pmos")

    drain, gate, source, _ = terminals
    return Device(name=words[0], drain=drain, gate=gate, source=source, kind=kinds[0])


# ----------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------

def _channels(found):
    """Node to the devices whose drain or source it is."""
    touching = {}
    for device in found:
        touching.setdefault(device.drain, []).append(device)
        if device.source != device.drain:
            touching.setdefault(device.source, []).append(device)
    return touching


def _inputs(found, touching, power, ground):
    return sorted({device.gate for device in found} - set(touching) - {power, ground})


def _state(levels):
    return " ".join(f"{pin}={value}" for pin, value in levels.items()) or "no levels"


def _check_levels(levels, inputs, touching, power, ground):
    for rail in (power, ground):
        if rail not in touching:
            raise SwitchError(f"rail {rail} is on no device's drain or source")

    missing = [pin for pin in inputs if pin not in levels]
    if missing:
        raise SwitchError(f"no level for input {', '.join(missing)}")

    for pin, value in levels.items():
        if pin not in inputs:
            raise SwitchError(f"level for {pin}, which is no input ({', '.join(inputs)} are)")
        if value not in (0, 1):
            raise SwitchError(f"level {value!r} for {pin} is not 0 or 1")


def _driven(node, touching, values, fixed):
    """Level reached from node through conducting devices, up to a fixed node."""
    reached, seen, joined, waiting = set(), {node}, set(), [node]
    while waiting:
        here = waiting.pop()
        for device in touching.get(here, ()):
            if not device.conducts(values):
                continue
            joined.add(device.name)
            there = device.across(here)
            if there in seen:
                continue
            seen.add(there)
            if there in fixed:
                reached.add(fixed[there])
            else:
                waiting.append(there)

    if reached == {0, 1}:
        raise SwitchError(f"{node} is joined to both rails through {', '.join(sorted(joined))}, a fight")
    return reached.pop() if reached else None


def evaluate(devices, levels, power="VDD", ground="VSS"):
    """Level of every node of the devices, None where it floats."""
    touching = _channels(devices)
    inputs   = _inputs(devices, touching, power, ground)
    _check_levels(levels, inputs, touching, power, ground)

    fixed  = {**levels, power: 1, ground: 0}
    nodes  = sorted(set(touching) | {device.gate for device in devices} | set(fixed))
    values = {node: fixed.get(node) for node in nodes}

    limit = len(nodes) + 1
    for _ in range(limit):
        following = {node: fixed[node] if node in fixed else _driven(node, touching, values, fixed)
                     for node in nodes}
        if following == values:
            return values
        changing = [node for node in nodes if following[node] != values[node]]
        values   = following

    raise SwitchError(f"no fixed point in {limit} rounds at {_state(levels)}, "
                      f"still changing: {', '.join(changing)}")


# ----------------------------------------------------------------------
# Output device turning off
# ----------------------------------------------------------------------

@dataclass
class TurnOff:
    device: str                 # several names joined when they share the gate
    gate:   str
    edge:   str                 # RISE or FALL of the gate


def _chains(found, values, start, rail, rails):
    """Every chain of conducting devices from start to rail, as lists of devices."""
    touching = _channels(found)
    chains   = []

    def walk(here, seen, chain):
        for device in touching.get(here, ()):
            if not device.conducts(values) or device in chain:
                continue
            there = device.across(here)
            if there == rail:
                chains.append(chain + [device])
            elif there not in seen and there not in rails:
                walk(there, seen | {there}, chain + [device])

    walk(start, {start}, [])
    return chains


def _names(found):
    return ", ".join(sorted(device.name for device in found))


def turning_off(device_lines, output, before, after, power="VDD", ground="VSS"):
    """The device that cuts the output from the rail it leaves, its gate and the gate's edge."""
    found = devices(device_lines)
    first = evaluate(found, before, power, ground)
    then  = evaluate(found, after, power, ground)

    if output not in first:
        raise SwitchError(f"output {output} is on no device")
    if first[output] is None:
        raise SwitchError(f"output {output} is not driven at {_state(before)}")
    rail  = ground if first[output] == 0 else power
    rails = {power, ground}

    on_chain = {device.name for chain in _chains(found, first, output, rail, rails) for device in chain}
    leaving  = [device for device in found if device.name in on_chain and not device.conducts(then)]
    if not leaving:
        raise SwitchError(f"output {output}: no device between it and {rail} turns off "
                          f"from {_state(before)} to {_state(after)}")

    still = _chains(found, then, output, rail, rails)
    if still:
        raise SwitchError(f"output {output} still drives: {_names(still[0])} to {rail} "
                          f"conducts at {_state(after)}")

    gates = sorted({device.gate for device in leaving})
    if len(gates) != 1:
        raise SwitchError(f"output {output}: {_names(leaving)} turn off with gates "
                          f"{', '.join(gates)}, ambiguous")

    gate = gates[0]
    if then[gate] is None:
        raise SwitchError(f"gate {gate} of {_names(leaving)} is not driven at {_state(after)}")
    return TurnOff(device=_names(leaving), gate=gate, edge=RISE if then[gate] > first[gate] else FALL)


# ----------------------------------------------------------------------
# Probe names
# ----------------------------------------------------------------------

def probe_node(node, ports, instance="xdut"):
    """ngspice name of a cell node where the cell is instanced with its ports on nets of their names."""
    if node in ports:
        return node
    # ngspice keeps node names in lower case, so the probe does too.
    return f"{instance}.{node}".lower()
