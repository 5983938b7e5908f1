#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gate_netlist.py       Routed controller netlist as an ngspice subcircuit
# ------------------------------------------------------------------------------
"""Writes the flow's structural Verilog as a SPICE subcircuit on the kit's
standard-cell transistor netlists.

The subcircuit takes its name and port order from the d_cosim wrapper, so the
top cell runs either view unchanged. Verilog port bits map to SPICE ports by
name (``preset_code[3]`` is ``PRESET_CODE_3``), and every cell's VDD and VSS
join the subcircuit's own.
"""

import argparse
import os
import re
import sys


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d+'[bdhoBDHO][0-9a-fA-FxXzZ_]+)
  | (?P<integer>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.=])
  | (?P<other>\S)
""", re.VERBOSE)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    result = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r} in the netlist")
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        result.append((kind, value))
    return result


class Reader:
    def __init__(self, items):
        self.items = items
        self.index = 0

    def peek(self):
        return self.items[self.index][1] if self.index < len(self.items) else None

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise NetlistError("netlist ends inside a statement")
        kind, value = self.items[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "integer":
            raise NetlistError(f"expected a number, found {value!r}")
        return int(value)


def bits(reader):
    """Read an optional [msb:lsb] range and return its bit indices."""
    if reader.peek() != "[":
        return None
    reader.take("[")
    msb = reader.integer()
    reader.take(":")
    lsb = reader.integer()
    reader.take("]")
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def net_reference(reader, widths):
    """Read one net, bit or constant and return its bit name."""
    kind, value = reader.take()
    if kind == "number":
        if value.lower() in ("1'b0", "1'h0"):
            return "1'b0"
        if value.lower() in ("1'b1", "1'h1"):
            return "1'b1"
        raise NetlistError(f"constant {value} wider than one bit")
    if kind != "name":
        raise NetlistError(f"expected a net, found {value!r}")
    if reader.peek() == "[":
        reader.take("[")
        index = reader.integer()
        reader.take("]")
        return f"{value}[{index}]"
    if widths.get(value) is not None:
        raise NetlistError(f"whole bus {value} on a single-bit pin")
    return value


def parse_verilog(text, module):
    """Return (ports, instances, aliases) of one flat module.

    ports is a list of (direction, bit name); instances a list of
    (cell, instance, {pin: bit name or None}); aliases a list of bit pairs.
    """
    reader = Reader(tokens(text))
    while reader.peek() is not None:
        if reader.peek() == "module":
            reader.take()
            if reader.name() == module:
                break
        else:
            reader.take()
    else:
        raise NetlistError(f"no module {module}")

    if reader.peek() == "(":
        while reader.take()[1] != ")":
            pass
    reader.take(";")

    widths, directions, instances, aliases = {}, {}, [], []
    order = []
    while True:
        word = reader.peek()
        if word is None:
            raise NetlistError(f"module {module} has no endmodule")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            reader.take()
            indices = bits(reader)
            while True:
                name = reader.name()
                widths[name] = indices
                if word != "wire":
                    directions[name] = word
                    order.append(name)
                if reader.take()[1] == ";":
                    break
        elif word == "assign":
            reader.take()
            left = net_reference(reader, widths)
            reader.take("=")
            right = net_reference(reader, widths)
            reader.take(";")
            aliases.append((left, right))
        else:
            cell = reader.name()
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                pins[pin] = None if reader.peek() == ")" else net_reference(reader, widths)
                reader.take(")")
                if reader.peek() == ",":
                    reader.take()
            reader.take(")")
            reader.take(";")
            instances.append((cell, instance, pins))

    ports = []
    for name in order:
        indices = widths[name]
        if indices is None:
            ports.append((directions[name], name))
        else:
            ports.extend((directions[name], f"{name}[{index}]") for index in indices)
    return ports, instances, aliases


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

def cell_pins(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    if not os.path.isfile(path):
        raise NetlistError(f"no cell library {path}")
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt line")
    return pins


def wrapper_ports(path, name):
    """Return the port list of subcircuit name in a SPICE file, with continuations."""
    if not os.path.isfile(path):
        raise NetlistError(f"no wrapper {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports.extend(following[1:].split())
            return ports
    raise NetlistError(f"{path}: no subcircuit {name}")


def spice_port(bit):
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?", bit)
    if not match:
        raise NetlistError(f"port {bit} has no SPICE name")
    base, index = match.groups()
    return base.upper() if index is None else f"{base.upper()}_{index}"


def spice_net(bit):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", bit)


# Output pin names of the kit's cells. The flow leaves these out of an
# instance where they drive nothing, such as on a clock tree's dummy loads.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO"}


class Nets:
    """Union of nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


def build(verilog, module, library, wrapper, name, supply=("VDD", "VSS")):
    ports, instances, aliases = parse_verilog(verilog, module)
    pins = cell_pins(library)
    order = wrapper_ports(wrapper, name)
    power, ground = supply

    # Port bits against the wrapper
    signal_ports = [port for port in order if port not in supply]
    if power not in order or ground not in order:
        raise NetlistError(f"wrapper {name} has no {power} or {ground} port")
    names = {bit: spice_port(bit) for _, bit in ports}
    missing = sorted(set(signal_ports) - set(names.values()))
    extra = sorted(set(names.values()) - set(signal_ports))
    if missing or extra:
        raise NetlistError(f"ports differ from wrapper {name}: "
                           f"missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'}")

    # Net names, assigns joined onto ports and rails
    nets = Nets()
    for left, right in aliases:
        nets.join(left, right)
    fixed = {"1'b0": ground, "1'b1": power}
    fixed.update(names)
    representative, joins = {}, []
    for bit, spice in fixed.items():
        root = nets.find(bit)
        if root not in representative:
            representative[root] = spice
        elif representative[root] != spice:
            joins.append((spice, representative[root]))

    def node(bit):
        root = nets.find(bit)
        return representative.get(root) or spice_net(root)

    # Instances
    lines = []
    floating = 0
    counts = {}
    for cell, instance, connections in instances:
        if cell not in pins:
            raise NetlistError(f"cell {cell} ({instance}) is not in {library}")
        nodes = []
        for pin in pins[cell]:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin not in connections and pin not in OUTPUT_PINS:
                raise NetlistError(f"{instance} ({cell}) has no connection for input {pin}")
            elif connections.get(pin) is None:
                floating += 1
                nodes.append(f"n_open_{floating}")
            else:
                nodes.append(node(connections[pin]))
        unknown = sorted(set(connections) - set(pins[cell]))
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has pins {' '.join(unknown)} the library lacks")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', instance)} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    # A port that an assign joins to another port or a rail keeps its own
    # node, through a 0 V source, because a subcircuit can't name one node twice
    for number, (port, other) in enumerate(joins):
        if port in supply and other in supply:
            raise NetlistError(f"an assign shorts {port} to {other}")
        lines.append(f"vjoin{number} {port} {other} 0")

    header = [f".subckt {name}"]
    for start in range(0, len(order), 8):
        header.append("+ " + " ".join(order[start:start + 8]))
    return header, lines, counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gate_netlist.py")
    parser.add_argument("verilog", help="the flow's final netlist")
    parser.add_argument("output")
    parser.add_argument("--module", default="railkeep_ctrl")
    parser.add_argument("--wrapper", default="spice/railkeep_ctrl_cosim.spice")
    parser.add_argument("--name", default="railkeep_ctrl", help="subcircuit of the wrapper")
    parser.add_argument("--library", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
        "spice", "sg13g2_stdcell.spice"))
    args = parser.parse_args(argv)

    try:
        if not os.path.isfile(args.verilog):
            raise NetlistError(f"no netlist {args.verilog}")
        with open(args.verilog) as handle:
            text = handle.read()
        header, lines, counts = build(text, args.module, args.library, args.wrapper, args.name)
    except NetlistError as error:
        print(f"gate_netlist.py: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(f"* {os.path.basename(args.output)}: {args.module} from "
                     f"{os.path.basename(args.verilog)} on the kit's standard cells\n\n")
        handle.write(f".include {args.library}\n\n")
        handle.write("\n".join(header + lines) + f"\n.ends {args.name}\n")
    print(f"gate_netlist.py: {len(lines)} cells in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
