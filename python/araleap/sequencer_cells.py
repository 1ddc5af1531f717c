# ------------------------------------------------------------------------------
# sequencer_cells.py : gate-level netlist to a SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

RULE = "* " + "-" * 78
SUPPLIES = {"VDD": "dvdd", "VSS": "avss"}
CONSTANTS = {"1'b1": "dvdd", "1'h1": "dvdd", "1'b0": "avss", "1'h0": "avss"}
# Pins that may be left open, by the kit's naming
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^(?:{IDENTIFIER}(?:\s*\[\d+\])?|\d+'[bh][0-9a-fxz]+)$", re.I)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(r"^\.([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$", re.S)


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_cells(text):
    """Pin order of every .subckt in the kit's SPICE view."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError("no .subckt in the cell library")
    return cells


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    pieces = re.split(r"(?<!\\);", text)
    tail = pieces.pop().strip()
    if tail != "endmodule":
        raise NetlistError(f"netlist does not end with endmodule: {tail[:60]!r}")
    return [" ".join(piece.split()) for piece in pieces if piece.strip()]


def check_net(net, where):
    if not NET.match(net):
        raise NetlistError(f"{where}: cannot read net {net!r}")
    if re.match(r"^\d+'", net) and net not in CONSTANTS:
        raise NetlistError(f"{where}: constant {net} is neither 0 nor 1")
    return net


def connections(body, where):
    pins = {}
    for item in split_pins(body):
        match = PIN.match(item.strip())
        if not match:
            raise NetlistError(f"{where}: cannot read connection {item.strip()!r}")
        pin, net = match.group(1), match.group(2).strip()
        if pin in pins:
            raise NetlistError(f"{where}: pin {pin} connected twice")
        pins[pin] = check_net(net, where) if net else None
    return pins


def split_pins(body):
    items, depth, start = [], 0, 0
    for index, char in enumerate(body):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == "," and depth == 0:
            items.append(body[start:index])
            start = index + 1
    items.append(body[start:])
    return [item for item in items if item.strip()]


def read_verilog(text):
    """Module name, port order, instances (cell, name, pins) and assigns of a flat netlist."""
    found = statements(text)
    header = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", found[0]) if found else None
    if not header:
        raise NetlistError("netlist does not start with a module header")
    name = header.group(1)
    ports = [port.strip() for port in header.group(2).split(",")]
    instances, assigns, directions = [], [], {}
    for statement in found[1:]:
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            declared = re.match(rf"^\w+\s+(?:\[\d+:\d+\]\s+)?({IDENTIFIER})$", statement)
            if not declared:
                raise NetlistError(f"cannot read declaration {statement!r}")
            if keyword != "wire":
                directions[declared.group(1)] = keyword
        elif keyword == "assign":
            assigned = re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", statement)
            if not assigned:
                raise NetlistError(f"cannot read {statement!r}")
            assigns.append((check_net(assigned.group(1), statement), check_net(assigned.group(2), statement)))
        elif keyword == "endmodule" or keyword == "module":
            raise NetlistError("one flat module is expected")
        else:
            instance = INSTANCE.match(statement)
            if not instance:
                raise NetlistError(f"cannot read {statement[:80]!r}")
            instances.append((instance.group(1), instance.group(2), connections(instance.group(3), instance.group(2))))
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    if not instances:
        raise NetlistError("netlist holds no cells")
    return name, ports, instances, assigns


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def spice_name(name):
    plain = name.lstrip("\\").strip()
    plain = re.sub(r"\[(\d+)\]", r"_\1", plain)
    return re.sub(r"[^A-Za-z0-9_]", "_", plain)


class Names:
    """SPICE names for Verilog names, unique without regard to case as ngspice reads them."""

    def __init__(self, reserved):
        self.given = {}
        self.taken = {word.lower() for word in reserved}

    def __call__(self, name, prefix=""):
        if name not in self.given:
            candidate = prefix + spice_name(name)
            if candidate.lower() in self.taken:
                raise NetlistError(f"{name!r} and another name both become {candidate}")
            self.taken.add(candidate.lower())
            self.given[name] = candidate
        return self.given[name]


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def subcircuit(verilog, cells, ports, source="netlist"):
    name, order, instances, assigns = read_verilog(verilog)
    if order != list(ports):
        raise NetlistError(f"module ports {' '.join(order)} differ from {' '.join(ports)}")

    # assigns join nets, so each joined set takes a port's name or a supply
    joined = {}

    def root(net):
        while net in joined:
            net = joined[net]
        return net

    fixed = set(order) | set(CONSTANTS)
    for left, right in assigns:
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in fixed and right in fixed:
            raise NetlistError(f"assign joins {left} and {right}, which a subcircuit cannot short")
        if left in fixed:
            joined[right] = left
        else:
            joined[left] = right

    nets = Names(list(order) + list(SUPPLIES.values()))
    for port in order:
        nets.given[port] = port
    for constant, supply in CONSTANTS.items():
        nets.given[constant] = supply
    devices = Names([])

    lines = []
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} is not in the library")
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {' '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(nets(root(pins[pin])))
            elif pin in OUTPUT_PINS:
                nodes.append(nets(f"{instance}.{pin}", "open_"))
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        lines.append(" ".join([devices(instance, "x")] + nodes + [cell]))

    out = [
        RULE,
        f"* {name}_cells.sp : {name} in sg13g2_stdcell cells",
        RULE,
        f"* Generated by python/araleap/sequencer_cells.py from {source}.",
        "",
        f".subckt {name} {' '.join(order)} {' '.join(SUPPLIES.values())}",
        *lines,
        f".ends {name}",
        "",
    ]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a gate-level netlist as a SPICE subcircuit")
    parser.add_argument("netlist", help="flat structural Verilog from synthesis")
    parser.add_argument("--cells", required=True, help="SPICE view of the standard cells")
    parser.add_argument("--ports", default="clk en pre rst ready", help="expected module ports, in order")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.netlist, arguments.cells):
            if not pathlib.Path(path).is_file():
                raise NetlistError(f"no file {path}")
        cells = read_cells(pathlib.Path(arguments.cells).read_text())
        text = subcircuit(pathlib.Path(arguments.netlist).read_text(), cells, arguments.ports.split(),
                          source=pathlib.Path(arguments.netlist).name)
    except (NetlistError, OSError) as error:
        print(f"sequencer_cells: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
