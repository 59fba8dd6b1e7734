"""Encoder cell netlist writer."""
import re
import sys
import tomllib

PORTS = (["CLKD", "RST_N", "TEST"] + [f"T{i}" for i in range(1, 16)]
         + ["DCLK", "DOUT3", "DOUT2", "DOUT1", "DOUT0", "TOUT3", "TOUT2", "TOUT1", "TOUT0",
            "TSTB", "DVDD", "VSS"])
RTL_PORTS = {"clk": "CLKD", "rst_n": "RST_N", "test": "TEST", "tstb": "TSTB"}
RTL_PORTS.update({f"therm[{i}]": f"T{i}" for i in range(1, 16)})
RTL_PORTS.update({f"dout[{k}]": f"DOUT{k}" for k in range(4)})
RTL_PORTS.update({f"tout[{k}]": f"TOUT{k}" for k in range(4)})
CONSTANTS = {"1'b0": "VSS", "1'b1": "DVDD"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO", "GCLK", "SH"}
CLOCK_BUFFER = "sg13g2_buf_4"

IDENTIFIER = r"(\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?)"

# SPEF capacitance units in farads
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
               "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*R_UNIT", "*L_UNIT"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WIRE_MODEL = "cparasitic"


def fail(message):
    sys.exit(f"write_cells: {message}")


def read_extracted_cells(path):
    """Cells that the sign-off configuration takes from the kit's layout."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    return {cell.get("name") for cell in config.get("cell", []) if cell.get("parasitics") == "c"}


def read_pin_orders(path):
    orders = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def plain(name):
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def read_netlist(path):
    text = re.sub(r"/\*.*?\*/", "", open(path).read(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    body = re.search(r"\bmodule\s+encoder\s*\(.*?\);(.*)\bendmodule", text, re.S)
    if not body:
        fail(f"no module encoder in {path}")
    instances = []
    aliases = []
    for statement in body.group(1).split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        assign = re.fullmatch(rf"assign\s+{IDENTIFIER}\s*=\s*(\S+)", statement, re.S)
        if assign:
            aliases.append((plain(assign.group(1)), plain(assign.group(2))))
            continue
        cell = re.fullmatch(rf"(\w+)\s+{IDENTIFIER}\s*\((.*)\)", statement, re.S)
        if not cell:
            fail(f"cannot read statement '{statement[:60]}'")
        pins = {pin: plain(net) for pin, net in
                re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", cell.group(3))}
        instances.append((cell.group(1), plain(cell.group(2)), pins))
    return instances, aliases


def spef_name(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance of each net in farads, by its netlist name."""
    farads_per_unit = None
    names = {}
    totals = {}
    section = None
    net = None

    def bad(number, line, why):
        fail(f"{path}:{number}: {why}: '{line.strip()[:60]}'")

    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields or fields[0].startswith("//"):
                continue
            key = fields[0]

            # Header and section starts
            if key in SPEF_HEADER and net is None:
                continue
            if key == "*C_UNIT":
                if len(fields) != 3 or not re.fullmatch(NUMBER, fields[1]) \
                        or fields[2].upper() not in SPEF_UNITS:
                    bad(number, line, "unknown capacitance unit")
                farads_per_unit = float(fields[1]) * SPEF_UNITS[fields[2].upper()]
                continue
            if key in ("*NAME_MAP", "*PORTS") and net is None and len(fields) == 1:
                section = key
                continue

            # Start of a net
            if key == "*D_NET":
                if net is not None:
                    bad(number, line, "net starts before the last one ends")
                if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]):
                    bad(number, line, "cannot read the net's total capacitance")
                if farads_per_unit is None:
                    bad(number, line, "net comes before *C_UNIT")
                name = names.get(fields[1], fields[1])
                if name.startswith("*"):
                    bad(number, line, "net is not in the name map")
                name = spef_name(name)
                if name in totals:
                    bad(number, line, f"net {name} appears twice")
                net = {"name": name, "total": float(fields[2]), "sum": 0.0}
                section = None
                continue

            # Lines inside a net
            if net is not None:
                if key in ("*CONN", "*CAP", "*RES") and len(fields) == 1:
                    section = key
                elif key == "*END" and len(fields) == 1:
                    # The writer rounds each value to six digits
                    if abs(net["sum"] - net["total"]) > 1e-4 * abs(net["total"]) + 1e-12:
                        bad(number, line, f"capacitors of {net['name']} add up to {net['sum']:g}, "
                                          f"not its total {net['total']:g}")
                    totals[net["name"]] = net["total"] * farads_per_unit
                    net = None
                    section = None
                elif section == "*CONN" and key in ("*P", "*I") and len(fields) >= 3:
                    pass
                elif section == "*CAP" and fields[0].isdigit() and len(fields) in (3, 4) \
                        and re.fullmatch(NUMBER, fields[-1]):
                    net["sum"] += float(fields[-1])
                elif section == "*RES" and fields[0].isdigit() and len(fields) == 4 \
                        and re.fullmatch(NUMBER, fields[-1]):
                    pass
                else:
                    bad(number, line, "cannot read this line of a net")
                continue

            # Name map and ports
            if section == "*NAME_MAP" and re.fullmatch(r"\*\d+", key) and len(fields) == 2:
                names[key] = fields[1]
            elif section == "*PORTS" and len(fields) >= 2 and fields[1] in ("I", "O", "B"):
                pass
            else:
                bad(number, line, "cannot read this line")

    if net is not None:
        fail(f"{path}: net {net['name']} has no *END")
    if not totals:
        fail(f"{path}: no nets")
    return totals


def resolve_aliases(aliases):
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    # Prefer a port or a constant as the name of a merged net
    def rank(net):
        return 0 if net in CONSTANTS else 1 if net in RTL_PORTS else 2

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if rank(a) == rank(b) < 2:
            fail(f"ports or constants {a} and {b} are joined; buffer them in synthesis")
        if rank(b) <= rank(a):
            parent[a] = b
        else:
            parent[b] = a
    return root


def spice_name(net, names):
    if net in CONSTANTS:
        return CONSTANTS[net]
    if net in RTL_PORTS:
        return RTL_PORTS[net]
    if net not in names:
        base = "n_" + re.sub(r"\W", "_", net).strip("_")
        name = base
        while name in names.values():
            name += "_"
        names[net] = name
    return names[net]


def main():
    if len(sys.argv) != 6:
        fail("usage: write_cells.py ENCODER_V ENCODER_SPEF STDCELL_SPICE CONFIG OUTPUT_SPICE")
    source, parasitics, library, config, output = sys.argv[1:]
    orders = read_pin_orders(library)
    extracted = read_extracted_cells(config)
    instances, aliases = read_netlist(source)
    root = resolve_aliases(aliases)
    print(f"write_cells: {len(instances)} cells read from {source}")
    wires = read_spef(parasitics)
    print(f"write_cells: {len(wires)} nets read from {parasitics}")

    # Merge aliased nets
    instances = [(cell, name, {pin: root(net) for pin, net in pins.items()})
                 for cell, name, pins in instances]
    used = {net for _, _, pins in instances for net in pins.values()}
    for port in RTL_PORTS:
        if root(port) != port or port not in used:
            fail(f"port {port} is not connected to a cell")

    # Write the instances in the kit's pin order
    names = {}
    lines = []
    for cell, name, pins in instances:
        if cell not in orders:
            fail(f"cell {cell} is not in {library}")
        order = orders[cell]
        unknown = set(pins) - set(order)
        if unknown:
            fail(f"{name}: pins {sorted(unknown)} are not pins of {cell}")
        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append("DVDD")
            elif pin == "VSS":
                nodes.append("VSS")
            elif pin in pins:
                nodes.append(spice_name(pins[pin], names))
            elif pin in OUTPUT_PINS:
                nodes.append(spice_name(f"{name}_{pin}_open", names))
            else:
                fail(f"{name}: input {pin} of {cell} is not connected")
        instance = "X" + re.sub(r"\W", "_", name).strip("_")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # Pass the clock out through a buffer
    # The RTL has no DCLK port, so its pad driver is added here, beside the
    # flow's own clock tree on CLKD.
    if CLOCK_BUFFER not in orders:
        fail(f"cell {CLOCK_BUFFER} is not in {library}")
    buffer_nodes = {"X": "DCLK", "A": "CLKD", "VDD": "DVDD", "VSS": "VSS"}
    lines.append(f"Xdclk_buffer {' '.join(buffer_nodes[p] for p in orders[CLOCK_BUFFER])} "
                 f"{CLOCK_BUFFER}")

    # Check that every cell is simulated as extracted from the kit's layout
    # The kit's SPICE cells carry no wiring, so a cell missing from the
    # configuration would leave its inner capacitance out of the power figure.
    kinds = sorted({cell for cell, _, _ in instances} | {CLOCK_BUFFER})
    unlisted = [kind for kind in kinds if kind not in extracted]
    if unlisted:
        fail(f"{config} does not take {', '.join(unlisted)} from the kit's layout "
             f"(a [[cell]] with parasitics = \"c\")")
    print(f"write_cells: {len(kinds)} kinds of cell, each extracted from the kit's layout in {config}")

    # Load each routed net with its wire capacitance
    known = used | {name for pair in aliases for name in pair} | set(RTL_PORTS)
    wire_farads = {}
    for net, farads in wires.items():
        if net not in known:
            fail(f"net {net} of {parasitics} is not in {source}")
        wire_farads[root(net)] = wire_farads.get(root(net), 0.0) + farads
    missing = sorted(net for net in used if net not in CONSTANTS and net not in wire_farads)
    if missing:
        fail(f"{len(missing)} nets are missing from {parasitics}, first {missing[0]}")
    lines.append("")
    for net in sorted(wire_farads, key=lambda net: spice_name(net, names)):
        node = spice_name(net, names)
        if node in ("DVDD", "VSS"):
            continue
        lines.append(f"Xwire_{node} {node} VSS {WIRE_MODEL} c={wire_farads[net] * 1e15:.5g}f")
    total = sum(wire_farads.values())
    print(f"write_cells: {len(wire_farads)} nets carry {total * 1e12:.4f} pF of wire")

    flops = sum(cell.startswith("sg13g2_df") for cell, _, _ in instances)
    header = [
        "* Encoder on standard cells, as routed",
        f"* Generated by synth/write_cells.py from {source} and {parasitics}; do not edit.",
        "",
        ".subckt encoder " + " ".join(PORTS[:18]),
        "+ " + " ".join(PORTS[18:]),
    ]
    with open(output, "w") as stream:
        stream.write("\n".join(header + lines + [".ends encoder", ""]))
    cells = sum(line.startswith("X") and not line.startswith("Xwire_") for line in lines)
    print(f"write_cells: {cells} instances ({flops} flops) written to {output}")


if __name__ == "__main__":
    main()
