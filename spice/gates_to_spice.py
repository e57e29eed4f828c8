import argparse
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "VDDD", "VPB": "VDDD", "KAPWR": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
CONSTANT = {"1'b0": "VSSD", "1'b1": "VDDD"}

# The kit's cell netlist gives no junction areas, so each device gets one contacted diffusion
# (0.29 um from gate to diffusion edge) on both sides. Series stacks share a smaller one, so
# this overstates the logic's junctions a little.
DIFFUSION_UM = 0.29


class NetlistError(Exception):
    pass


# CELL LIBRARY
def read_cells(paths):
    cells = {}
    for path in paths:
        name = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name, cells[words[1]] = words[1], {"pins": words[2:], "lines": [line]}
            elif keyword == ".ends":
                if name:
                    cells[name]["lines"].append(line)
                name = None
            elif name:
                cells[name]["lines"].append(line)
    return cells


def value_um(text):
    number = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not number:
        raise NetlistError(f"cannot read the size {text}")
    return float(number.group(1)) * (1e-6 if number.group(2) else 1)


def with_junctions(line):
    words = line.split()
    if not words or words[0][0].upper() != "X" or not any("fet" in word for word in words):
        return line
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    if "w" not in sizes or "ad" in sizes:
        return line
    width = value_um(sizes["w"])
    area, perimeter = width * DIFFUSION_UM, 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def has_devices(cell):
    return any(line.split()[0][0].upper() in "XMRCD" for line in cell["lines"][1:-1] if line.split())


# VERILOG
def bit_range(high, low):
    """Bit indices of a [high:low] range, in the order written."""
    step = -1 if high >= low else 1
    return range(high, low + step, step)


def strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)


def tokens(text):
    pattern = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhd][0-9a-fA-FxXzZ_]+|\d+|\S")
    return pattern.findall(text)


def net_name(reference):
    """SPICE node for a Verilog net or bit; bits of a port are named as the subcircuit's pins."""
    if reference.startswith("\\"):
        reference = reference[1:]
    bit = re.fullmatch(r"(.+)\[(\d+)\]", reference)
    if bit:
        reference = f"{bit.group(1)}_{bit.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", reference)


def parse(text, module):
    words = tokens(strip(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise NetlistError("unexpected end of the netlist")
        word = words[position]
        if expected is not None and word != expected:
            raise NetlistError(f"expected '{expected}' but found '{word}' near token {position}")
        position += 1
        return word

    def peek():
        if position >= len(words):
            raise NetlistError("unexpected end of the netlist")
        return words[position]

    widths = {}

    def bits(name, high, low):
        return [f"{name}[{bit}]" for bit in bit_range(high, low)]

    def constant(word):
        size, digits = word.split("'")
        if digits[0] != "b":
            digits = "b" + format(int(digits[1:], 16 if digits[0] == "h" else 10), f"0{size}b")
        digits = digits[1:].replace("_", "").zfill(int(size))[-int(size):]
        if set(digits) - {"0", "1"}:
            raise NetlistError(f"constant {word} has unknown bits")
        return [f"1'b{digit}" for digit in digits]

    def expression():
        """Bits of a net, a bit or part select, a constant or a concatenation, most significant first."""
        word = take()
        if word == "{":
            result = []
            while True:
                result.extend(expression())
                if take() == "}":
                    return result
        if "'" in word:
            return constant(word)
        name = word.lstrip("\\")
        if peek() == "[" and not word.startswith("\\"):
            take("[")
            high = low = int(take())
            if peek() == ":":
                take(":")
                low = int(take())
            take("]")
            return bits(name, high, low)
        if name in widths:
            return bits(name, *widths[name])
        return [name]

    def reference():
        result = expression()
        if len(result) != 1:
            raise NetlistError(f"a pin connected to {len(result)} bits near token {position}")
        return result[0]

    while position < len(words) and not (words[position] == "module" and words[position + 1] == module):
        position += 1
    if position >= len(words):
        raise NetlistError(f"no module {module}")
    take("module")
    take(module)
    while take() != ";":
        pass

    ports, aliases, instances = [], [], []
    while True:
        word = take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            width = None
            if peek() == "[":
                take("[")
                high = int(take())
                take(":")
                low = int(take())
                take("]")
                width = (high, low)
            while True:
                name = take().lstrip("\\")
                if width is not None:
                    widths[name] = width
                if word != "wire":
                    ports.append((word, name, width))
                if take() == ";":
                    break
        elif word == "assign":
            left = expression()
            take("=")
            right = expression()
            take(";")
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)} near token {position}")
            aliases.extend(zip(left, right))
        else:
            cell, name = word, take()
            take("(")
            pins = {}
            while peek() != ")":
                take(".")
                pin = take()
                take("(")
                pins[pin] = None if peek() == ")" else reference()
                take(")")
                if peek() == ",":
                    take(",")
            take(")")
            take(";")
            instances.append((cell, name.lstrip("\\"), pins))
    return ports, aliases, instances


# NETS
def resolve(aliases, ports):
    """Union of assigned nets; a constant, then a port, names the joined net."""
    parent = {}

    def rank(net):
        return 2 if net in CONSTANT else 1 if net in ports else 0

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        left, right = find(left), find(right)
        if left != right:
            low, high = sorted((left, right), key=rank)
            parent[low] = high
    return find


def port_pins(ports):
    pins = []
    for _, name, width in ports:
        if width is None:
            pins.append((name, name))
        else:
            pins.extend((f"{name}[{bit}]", f"{name}{bit}") for bit in bit_range(*width))
    return pins


def write(ports, aliases, instances, cells, module, source, order):
    pins = port_pins(ports)
    if order:
        if sorted(order) != sorted(spice for _, spice in pins):
            raise NetlistError("the ports are not " + " ".join(order))
        pins.sort(key=lambda pin: order.index(pin[1]))
    find = resolve(aliases, {verilog for verilog, _ in pins})
    nodes = {verilog: spice for verilog, spice in pins}
    nodes.update(CONSTANT)

    def node(net):
        net = find(net)
        if net in nodes:
            return nodes[net]
        name = "n_" + net_name(net)
        if name in nodes.values():
            raise NetlistError(f"two nets become node {name}")
        nodes[net] = name
        return name

    # A port joined to another port or to a constant has no node of its own
    for verilog, _ in pins:
        if find(verilog) != verilog:
            raise NetlistError(f"port {verilog} is assigned from {find(verilog)}")

    lines = [f"* Generated by spice/gates_to_spice.py from {source}; edit the script, not this file.",
             f".subckt {module} " + " ".join(spice for _, spice in pins) + " VDDD VSSD"]
    used, dropped, unconnected = set(), 0, 0
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"instance {name}: cell {cell} is in no cell netlist")
        if not has_devices(cells[cell]):
            dropped += 1
            continue
        terminals = []
        for pin in cells[cell]["pins"]:
            if pin in SUPPLY:
                terminals.append(SUPPLY[pin])
            elif connections.get(pin) is not None:
                terminals.append(node(connections[pin]))
            else:
                unconnected += 1
                terminals.append(f"open_{unconnected}")
        unknown = set(connections) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {sorted(unknown)[0]}")
        used.add(cell)
        lines.append(f"x{net_name(name)} " + " ".join(terminals) + f" {cell}")
    lines.append(f".ends {module}")
    if not used:
        raise NetlistError("no cell with devices in the netlist")

    library = [f"* Generated by spice/gates_to_spice.py: the kit's cells that {module} uses, with junction areas."]
    for cell in sorted(used):
        library.extend(with_junctions(line) for line in cells[cell]["lines"])
    counts = f"{len(lines) - 3} cells, {dropped} without devices dropped, {len(used)} kinds"
    return "\n".join(lines) + "\n", "\n".join(library) + "\n", counts


def main(argv):
    parser = argparse.ArgumentParser(description="Type a gate-level Verilog netlist out as SPICE instances of the kit's standard cells.")
    parser.add_argument("verilog")
    parser.add_argument("--module", default="stovik_logic")
    parser.add_argument("--cells", nargs="+", required=True, help="the kit's cell netlists")
    parser.add_argument("--pins", nargs="+", help="order of the subcircuit's pins, each bus bit as NAME and index")
    parser.add_argument("--out", required=True, help="SPICE netlist of the module")
    parser.add_argument("--library", required=True, help="SPICE netlist of the cells it uses")
    arguments = parser.parse_args(argv)
    try:
        cells = read_cells(arguments.cells)
        ports, aliases, instances = parse(Path(arguments.verilog).read_text(), arguments.module)
        netlist, library, counts = write(ports, aliases, instances, cells, arguments.module, arguments.verilog, arguments.pins)
    except (NetlistError, OSError) as error:
        print(f"error: {arguments.verilog}: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(netlist)
    Path(arguments.library).write_text(library)
    print(f"{arguments.out}: {counts}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
