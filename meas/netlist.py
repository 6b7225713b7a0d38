# ---------------------------------------------------------------------------
# netlist.py  fan-in cones of a flat gate-level netlist
# ---------------------------------------------------------------------------
import re
from collections import namedtuple


class NetlistError(Exception):
    pass


Cell = namedtuple("Cell", "outputs sequential")
Cone = namedtuple("Cone", "registers inputs")

LIB_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{")
LIB_PIN = re.compile(r"^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{")
LIB_DIRECTION = re.compile(r"\bdirection\s*:\s*\"?(\w+)\"?\s*;")
LIB_STATE = re.compile(r"^\s*(ff|latch|ff_bank|latch_bank)\s*\(")

PORT = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?([^;]+);", re.M)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def liberty_cells(text):
    """Output pins of every cell of a Liberty file, and whether it holds state."""
    cells = {}
    name = pin = None
    for line in text.splitlines():
        match = LIB_CELL.match(line)
        if match:
            name, pin = match.group(1), None
            cells[name] = Cell(set(), False)
            continue
        if name is None:
            continue
        match = LIB_PIN.match(line)
        if match:
            pin = match.group(1)
        match = LIB_DIRECTION.search(line)
        if match and pin is not None and match.group(1) == "output":
            cells[name].outputs.add(pin)
            continue
        if LIB_STATE.match(line):
            cells[name] = Cell(cells[name].outputs, True)
    if not cells:
        raise NetlistError("no cells in the Liberty text")
    return cells


def net_name(text):
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def register_name(instance):
    """A synthesised register's own name: gain_s1[0]$_DFF_PN0_ gives gain_s1[0]."""
    return net_name(instance).split("$", 1)[0]


def read_netlist(text, cells):
    """Ports and the driver of every net: ({port: direction}, {net: (instance, cell)})."""
    ports = {}
    for direction, high, low, names in PORT.findall(text):
        for name in names.split(","):
            name = name.strip()
            if high:
                top, bottom = int(high), int(low)
                for bit in range(min(top, bottom), max(top, bottom) + 1):
                    ports[f"{name}[{bit}]"] = direction
            else:
                ports[name] = direction
    if not ports:
        raise NetlistError("no ports in the netlist")

    drivers, inputs_of = {}, {}
    for cell, instance, body in INSTANCE.findall(text):
        if cell in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        if cell not in cells:
            raise NetlistError(f"instance {instance} of cell {cell}, which the Liberty lacks")
        connections = CONNECTION.findall(body)
        if not connections and body.strip():
            raise NetlistError(f"unparsed connections of {instance}")
        inputs_of[instance] = []
        for pin, net in connections:
            if not net:
                continue
            net = net_name(net)
            if pin in cells[cell].outputs:
                if net in drivers:
                    raise NetlistError(f"net {net} has two drivers")
                drivers[net] = (instance, cell)
            else:
                inputs_of[instance].append(net)
    return ports, drivers, inputs_of


def output_cones(text, cells):
    """For every output port, the registers and input ports of its combinational fan-in."""
    ports, drivers, inputs_of = read_netlist(text, cells)
    cones = {}
    for port, direction in ports.items():
        if direction != "output":
            continue
        registers, inputs = set(), set()
        seen, stack = set(), [port]
        while stack:
            net = stack.pop()
            if net in seen:
                continue
            seen.add(net)
            if net in drivers:
                instance, cell = drivers[net]
                if cells[cell].sequential:
                    registers.add(register_name(instance))
                else:
                    stack.extend(inputs_of[instance])
            elif ports.get(net) == "input":
                inputs.add(net)
            elif net not in ports:
                raise NetlistError(f"net {net} in the cone of {port} has no driver")
        cones[port] = Cone(registers, inputs)
    if not cones:
        raise NetlistError("no output ports")
    return cones
