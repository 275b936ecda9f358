#!/usr/bin/env python3
# ---- verilog_to_spice.py : gate netlist to SPICE subcircuit of kit cells ----

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"


class NetlistError(Exception):
    pass


def fail(message):
    print(f"verilog_to_spice: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read {what}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: {what} is not text: {error.reason}") from None


# ---- Kit cells ---------------------------------------------------------------------------

def read_subckt_pins(path):
    pins = {}
    lines = read_text(path, "kit SPICE").splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 2:
            raise NetlistError(f"{path}:{index}: .subckt line without a name")
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found in the kit SPICE")
    return pins


def read_pin_directions(path):
    text = read_text(path, "Liberty")
    directions = {}
    cells = list(re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', text))
    for number, match in enumerate(cells):
        end = cells[number + 1].start() if number + 1 < len(cells) else len(text)
        body = text[match.end():end]
        pins = {}
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)", body[pin.end():])
            if direction:
                pins[pin.group(1)] = direction.group(1)
        directions[match.group(1)] = pins
    if not directions:
        raise NetlistError(f"{path}: no cell found in the Liberty file")
    return directions


# ---- Verilog tokens ----------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBhHdDoO]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
""", re.VERBOSE | re.DOTALL)


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line

    def __repr__(self):
        return repr(self.text)


def tokenize(path, text):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:].splitlines()[0][:40]
            raise NetlistError(f"{path}:{line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            value = match.group()
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append(Token(kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    tokens.append(Token("end", "", line))
    return tokens


def constant_bits(path, token):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBhHdDoO])\s*([0-9a-fA-FxXzZ_?]+)", token.text)
    size = int(match.group(1)) if match.group(1) else 32
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "").lower()
    if re.search(r"[xz?]", digits):
        raise NetlistError(f"{path}:{token.line}: unknown or floating constant {token.text} "
                           "cannot be tied to a rail")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    if size == 0 or value >= 1 << size:
        raise NetlistError(f"{path}:{token.line}: constant {token.text} does not fit its size")
    return ["1'b1" if value >> bit & 1 else "1'b0" for bit in reversed(range(size))]


# ---- Verilog netlist ---------------------------------------------------------------------

class Module:
    def __init__(self, name, line):
        self.name, self.line = name, line
        self.ports = []            # port names in header order
        self.directions = {}       # name -> input/output/inout
        self.ranges = {}           # name -> (msb, lsb) or None
        self.assigns = []          # (line, lhs bits, rhs bits)
        self.instances = []        # (line, cell, name, {pin: bits})


class Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = tokenize(path, text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self, text=None, kind=None):
        token = self.tokens[self.position]
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            wanted = f"'{text}'" if text is not None else f"a {kind}"
            found = f"'{token.text}'" if token.kind != "end" else "end of file"
            raise NetlistError(f"{self.path}:{token.line}: cannot parse: expected {wanted}, "
                               f"found {found}")
        self.position += 1
        return token

    def modules(self):
        modules = []
        while self.peek().kind != "end":
            modules.append(self.module())
        if not modules:
            raise NetlistError(f"{self.path}: no module found")
        return modules

    def module(self):
        start = self.take("module")
        module = Module(self.take(kind="name").text, start.line)
        if self.peek().text == "(":
            self.take("(")
            while self.peek().text != ")":
                module.ports.append(self.take(kind="name").text)
                if self.peek().text == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while self.peek().text != "endmodule":
            token = self.peek()
            if token.kind == "end":
                raise NetlistError(f"{self.path}:{token.line}: module {module.name} has no "
                                   "endmodule")
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.assign(module)
            elif token.kind == "name" and token.text in ("reg", "always", "initial", "parameter",
                                                         "localparam", "function", "generate"):
                raise NetlistError(f"{self.path}:{token.line}: cannot parse: '{token.text}' "
                                   "is not part of a mapped gate netlist")
            elif token.kind == "name":
                self.instance(module)
            else:
                raise NetlistError(f"{self.path}:{token.line}: cannot parse: unexpected "
                                   f"'{token.text}'")
        self.take("endmodule")
        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"{self.path}:{module.line}: port {port} has no direction")
        return module

    def declaration(self, module):
        kind = self.take().text
        if self.peek().text == "signed":
            self.take()
        width = None
        if self.peek().text == "[":
            self.take("[")
            msb = int(self.take(kind="number").text)
            self.take(":")
            lsb = int(self.take(kind="number").text)
            self.take("]")
            width = (msb, lsb)
        while True:
            name = self.take(kind="name")
            if self.peek().text == "=":
                raise NetlistError(f"{self.path}:{name.line}: cannot parse: declaration with "
                                   "an initial value")
            if kind != "wire":
                module.directions[name.text] = kind
            previous = module.ranges.get(name.text, width)
            if previous != width:
                raise NetlistError(f"{self.path}:{name.line}: {name.text} declared with two "
                                   "widths")
            module.ranges[name.text] = width
            if self.peek().text != ",":
                break
            self.take(",")
        self.take(";")

    def assign(self, module):
        start = self.take("assign")
        lhs = self.expression(module)
        self.take("=")
        rhs = self.expression(module)
        self.take(";")
        if len(lhs) != len(rhs):
            raise NetlistError(f"{self.path}:{start.line}: assign of {len(rhs)} bits to "
                               f"{len(lhs)} bits")
        if any(bit.startswith("1'b") for bit in lhs):
            raise NetlistError(f"{self.path}:{start.line}: assign to a constant")
        module.assigns.append((start.line, lhs, rhs))

    def instance(self, module):
        cell = self.take(kind="name")
        if self.peek().text == "#":
            raise NetlistError(f"{self.path}:{cell.line}: cannot parse: parameterised instance")
        name = self.take(kind="name").text
        self.take("(")
        pins = {}
        while self.peek().text != ")":
            self.take(".")
            pin = self.take(kind="name").text
            self.take("(")
            bits = [] if self.peek().text == ")" else self.expression(module)
            self.take(")")
            if pin in pins:
                raise NetlistError(f"{self.path}:{cell.line}: pin {pin} of {name} connected "
                                   "twice")
            pins[pin] = bits
            if self.peek().text == ",":
                self.take(",")
            elif self.peek().text != ")":
                self.take(")")
        self.take(")")
        self.take(";")
        module.instances.append((cell.line, cell.text, name, pins))

    def expression(self, module):
        token = self.peek()
        if token.text == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression(module)
                if self.peek().text != ",":
                    break
                self.take(",")
            self.take("}")
            return bits
        if token.kind == "constant":
            self.take()
            return constant_bits(self.path, token)
        name = self.take(kind="name")
        if name.text not in module.ranges:
            raise NetlistError(f"{self.path}:{name.line}: {name.text} is not declared")
        width = module.ranges[name.text]
        if self.peek().text != "[":
            if width is None:
                return [name.text]
            msb, lsb = width
        else:
            self.take("[")
            msb = lsb = int(self.take(kind="number").text)
            if self.peek().text == ":":
                self.take(":")
                lsb = int(self.take(kind="number").text)
            self.take("]")
            if width is None:
                raise NetlistError(f"{self.path}:{name.line}: {name.text} is not a vector")
            low, high = sorted(width)
            if not (low <= msb <= high and low <= lsb <= high):
                raise NetlistError(f"{self.path}:{name.line}: {name.text}[{msb}:{lsb}] is out "
                                   "of range")
        step = -1 if msb >= lsb else 1
        return [f"{name.text}[{bit}]" for bit in range(msb, lsb + step, step)]


def port_bits(module, port):
    width = module.ranges[port]
    if width is None:
        return [port]
    msb, lsb = width
    step = -1 if msb >= lsb else 1
    return [f"{port}[{bit}]" for bit in range(msb, lsb + step, step)]


# ---- Nets --------------------------------------------------------------------------------

class Nets:
    """Union of the nets joined by assigns; the kept name prefers a port, then a rail."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = ports

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            if self.rank(second) > self.rank(first):
                first, second = second, first
            self.parent[second] = first

    def rank(self, net):
        if net in self.ports:
            return 3
        if net.startswith("1'b"):
            return 2
        return 0 if net.startswith("_") else 1


def spice_name(net):
    name = re.sub(r"\[(\d+)\]", r"_\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist_path, spice_path, liberty_path, top, power, ground, output_path):
    text = read_text(netlist_path, "netlist")
    modules = Parser(netlist_path, text).modules()
    by_name = {module.name: module for module in modules}
    if top:
        if top not in by_name:
            raise NetlistError(f"{netlist_path}: no module {top}")
        module = by_name[top]
    elif len(modules) == 1:
        module = modules[0]
    else:
        raise NetlistError(f"{netlist_path}: {len(modules)} modules and no --top; "
                           "flatten the design")

    kit = read_subckt_pins(spice_path)
    directions = read_pin_directions(liberty_path) if liberty_path else {}

    ports = []
    for port in module.ports:
        ports += port_bits(module, port)
    nets = Nets(set(ports))
    for _line, lhs, rhs in module.assigns:
        for left, right in zip(lhs, rhs):
            nets.join(left, right)

    # Rails
    high, low = nets.find("1'b1"), nets.find("1'b0")
    if high == low:
        raise NetlistError(f"{netlist_path}: assigns short 1'b1 to 1'b0")

    # Port bits joined to a rail or to another port
    names = {}
    used = set()
    reserved = {spice_name(port) for port in ports} | {power, ground}
    if len(reserved) != len(ports) + 2:
        raise NetlistError(f"{netlist_path}: port names collide in SPICE or with "
                           f"{power}/{ground}")
    extra = []
    leaders = {}
    for port in ports:
        root = nets.find(port)
        if root in (high, low):
            tie = tie_nodes(kit, root == high, spice_name(port), power, ground)
            extra.append(f"Xtie_{spice_name(port)} {tie} {TIE_CELL}")
        elif root in leaders:
            extra.append(f"Rwire_{spice_name(port)} {spice_name(leaders[root])} "
                         f"{spice_name(port)} 0.1")
        else:
            leaders[root] = port

    def node(net):
        root = nets.find(net)
        if root == high:
            return power
        if root == low:
            return ground
        if root in leaders:
            return spice_name(leaders[root])
        if root in names:
            return names[root]
        name = spice_name(root)
        candidate, suffix = name, 1
        while candidate in used or candidate in reserved:
            candidate, suffix = f"{name}_{suffix}", suffix + 1
        used.add(candidate)
        names[root] = candidate
        return candidate

    # Cell instances
    lines = []
    instance_names = set()
    for line, cell, name, pins in module.instances:
        where = f"{netlist_path}:{line}"
        if cell not in kit:
            if cell in by_name:
                raise NetlistError(f"{where}: instance {name} of module {cell}: hierarchy is "
                                   "left, flatten the design")
            raise NetlistError(f"{where}: cell {cell} is not in {spice_path}")
        pin_order = kit[cell]
        for pin in pins:
            if pin not in pin_order:
                raise NetlistError(f"{where}: {cell} has no pin {pin}")
        nodes = []
        for pin in pin_order:
            if pin in POWER_PINS:
                if pin in pins:
                    raise NetlistError(f"{where}: supply pin {pin} of {name} is connected in "
                                       "the netlist")
                nodes.append(power if POWER_PINS[pin] == "power" else ground)
                continue
            if re.search(r"PWR|GND", pin) and pin not in pins:
                raise NetlistError(f"{where}: {cell} has supply pin {pin}, which is not "
                                   "mapped to a rail")
            bits = pins.get(pin, [])
            direction = directions.get(cell, {}).get(pin)
            if len(bits) > 1:
                raise NetlistError(f"{where}: pin {pin} of {name} gets {len(bits)} bits")
            if not bits:
                if direction != "output":
                    kind = direction or "pin of unknown direction (no --liberty)"
                    raise NetlistError(f"{where}: {kind} {pin} of {name} ({cell}) is not "
                                       "connected")
                nodes.append(f"nc_{spice_name(name)}_{pin}")
                continue
            nodes.append(node(bits[0]))
        instance = "X" + spice_name(name)
        if instance in instance_names:
            raise NetlistError(f"{where}: instance name {instance} repeats in SPICE")
        instance_names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    subckt_ports = [spice_name(port) for port in ports] + [power, ground]
    header = [
        f"* Generated by verilog_to_spice.py from {netlist_path}; do not edit.",
        f"* {len(module.instances)} cells, with the subcircuits and pin orders of "
        f"{os.path.basename(spice_path)}.",
        "",
        f".subckt {spice_name(module.name)} {' '.join(subckt_ports)}",
    ]
    body = header + lines + extra + [f".ends {spice_name(module.name)}", ""]
    try:
        with open(output_path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(body))
    except OSError as error:
        raise NetlistError(f"{output_path}: cannot write: {error.strerror}") from None
    return len(module.instances)


def tie_nodes(kit, is_high, port, power, ground):
    if TIE_CELL not in kit:
        raise NetlistError(f"{TIE_CELL} is missing from the kit SPICE; cannot tie {port}")
    nodes = []
    for pin in kit[TIE_CELL]:
        if pin in POWER_PINS:
            nodes.append(power if POWER_PINS[pin] == "power" else ground)
        elif pin == ("HI" if is_high else "LO"):
            nodes.append(port)
        else:
            nodes.append(f"nc_tie_{port}_{pin}")
    return " ".join(nodes)


def main():
    parser = argparse.ArgumentParser(
        description="Write a Yosys gate netlist as a SPICE subcircuit of kit standard cells.")
    parser.add_argument("netlist", help="Verilog netlist from write_verilog -noattr")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--spice", required=True, help="kit SPICE file with the cells' .subckt")
    parser.add_argument("--liberty", help="Liberty file, to check unconnected input pins")
    parser.add_argument("--top", help="module to convert when the file holds several")
    parser.add_argument("--power", default="VDD", help="node for VPWR and VPB")
    parser.add_argument("--ground", default="VSS", help="node for VGND and VNB")
    arguments = parser.parse_args()
    try:
        count = convert(arguments.netlist, arguments.spice, arguments.liberty, arguments.top,
                        arguments.power, arguments.ground, arguments.output)
    except NetlistError as error:
        fail(str(error))
    print(f"verilog_to_spice: {arguments.output}: {count} cells")


if __name__ == "__main__":
    main()
