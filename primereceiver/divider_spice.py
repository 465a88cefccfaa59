# ==========================================================================
# divider_spice.py   Divider subcircuit from the flow's routed netlist
# ==========================================================================
"""Divider subcircuit written from the flow's routed netlist.

python3 -m primereceiver.divider_spice 6_final.v 6_final.spef --output FILE

The netlist gives the kit cells and their nets, the kit's SPICE library the
port order of each cell, and the extraction the wire capacitance of each net.
"""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

NAME = "divider"
PORTS = ("CK4", "RESET_N", "LOI", "LOIB", "LOQ", "LOQB")
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Cells with no logic, which the channel does not need
PHYSICAL_ONLY = re.compile(r"^sky130_(fd|ef)_sc_hd__(fill|tapvpwrvgnd|decap|lpflow_decapkapwr)_")

# Nets that must load I and Q alike, named by the pins that they join
MATCHED = (
    ("flip-flop outputs", (("ff_i", "Q"), ("ff_i", "Q_N"), ("ff_q", "Q"), ("ff_q", "Q_N"))),
    ("LO outputs",        (("drive_i", "X"), ("drive_ib", "X"), ("drive_q", "X"), ("drive_qb", "X"))),
    ("clock pins",        (("ff_i", "CLK"), ("ff_q", "CLK"))),
)

CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


class NetlistError(ValueError):
    """A netlist, library or extraction that cannot be read as expected."""


@dataclass
class Instance:
    master: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def _read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text file") from error


def _identifier(token, where):
    """A Verilog identifier as a plain name; escaped names lose the backslash."""
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    if not token or not re.fullmatch(r"[A-Za-z_][\w$\[\].]*", token):
        raise NetlistError(f"{where}: '{token}' is not a net or cell name")
    return token


# --------------------------------------------------------------------------
# Routed netlist
# --------------------------------------------------------------------------

INSTANCE = re.compile(r"^(\S+)\s+(\S+)\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(r"\.\s*(\w+)\s*\(\s*([^()]*?)\s*\)")


def read_verilog(path):
    """Return the one module of a flat gate-level netlist."""
    text = _read_text(path)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)

    module = None
    ended = False
    for statement in (part.strip() for part in text.split(";")):
        if not statement:
            continue
        if ended:
            raise NetlistError(f"{path}: text after endmodule ('{statement[:40]}')")
        if statement.startswith("endmodule"):
            if module is None:
                raise NetlistError(f"{path}: endmodule with no module")
            ended = True
            statement = statement[len("endmodule"):].strip()
            if statement:
                raise NetlistError(f"{path}: text after endmodule ('{statement[:40]}')")
            continue

        keyword = statement.split(None, 1)[0]
        if keyword == "module":
            if module is not None:
                raise NetlistError(f"{path}: more than one module")
            found = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", statement, re.DOTALL)
            if not found:
                raise NetlistError(f"{path}: unreadable module header")
            ports = [_identifier(port, path) for port in found.group(2).split(",") if port.strip()]
            module = Module(_identifier(found.group(1), path), ports)
            continue
        if module is None:
            raise NetlistError(f"{path}: '{statement[:40]}' before the module header")
        if keyword in ("input", "output", "inout", "wire"):
            if "[" in statement.split(None, 1)[1].split()[0]:
                raise NetlistError(f"{path}: bus '{statement[:40]}' (only single nets are read)")
            continue
        if keyword == "assign":
            raise NetlistError(f"{path}: '{statement[:40]}' (assignments are not read)")

        found = INSTANCE.fullmatch(statement)
        if not found:
            raise NetlistError(f"{path}: unreadable statement '{statement[:40]}'")
        master = _identifier(found.group(1), path)
        name = _identifier(found.group(2), path)
        body = found.group(3)
        pins = {}
        for pin, net in CONNECTION.findall(body):
            if pin in pins:
                raise NetlistError(f"{path}: pin {pin} of {name} connected twice")
            pins[pin] = _identifier(net, path) if net else None
        if CONNECTION.sub("", body).replace(",", "").strip():
            raise NetlistError(f"{path}: unreadable connections of {name}")
        module.instances.append(Instance(master, name, pins))

    if module is None or not ended:
        raise NetlistError(f"{path}: no complete module")
    if not module.instances:
        raise NetlistError(f"{path}: module {module.name} has no cells")
    return module


# --------------------------------------------------------------------------
# Kit library and extraction
# --------------------------------------------------------------------------

def read_kit_ports(path, masters):
    """Return {cell: [ports in the kit's SPICE order]} for every cell named."""
    wanted = set(masters)
    found = {}
    lines = _read_text(path).splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] not in wanted:
            continue
        ports = fields[2:]
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            ports += follow[1:].split()
        found[fields[1]] = [port for port in ports if "=" not in port]
    missing = sorted(wanted - set(found))
    if missing:
        raise NetlistError(f"{path}: no subcircuit for {', '.join(missing)}")
    return found


def read_wire_capacitance(path):
    """Return {net: total capacitance in F} from the D_NET lines of a SPEF file."""
    text = _read_text(path)
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in CAPACITANCE_UNITS:
        raise NetlistError(f"{path}: no readable *C_UNIT line")
    try:
        scale = float(unit.group(1)) * CAPACITANCE_UNITS[unit.group(2).upper()]
    except ValueError:
        raise NetlistError(f"{path}: *C_UNIT '{unit.group(1)}' is not a number") from None

    names = {}
    capacitance = {}
    section = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if re.fullmatch(r"\*[A-Z_]+", fields[0]):
            section = fields[0]
        if section == "*NAME_MAP" and len(fields) == 2 and re.fullmatch(r"\*\d+", fields[0]):
            names[fields[0]] = fields[1]
        elif fields[0] == "*D_NET":
            if len(fields) != 3:
                raise NetlistError(f"{path}: unreadable line '{line}'")
            net = names.get(fields[1], fields[1]).replace("\\", "")
            try:
                farads = float(fields[2]) * scale
            except ValueError:
                raise NetlistError(f"{path}: capacitance '{fields[2]}' of {net} "
                                   "is not a number") from None
            if not math.isfinite(farads) or farads < 0:
                raise NetlistError(f"{path}: capacitance {fields[2]} of {net}")
            if net in capacitance:
                raise NetlistError(f"{path}: net {net} given twice")
            capacitance[net] = farads
    if not capacitance:
        raise NetlistError(f"{path}: no *D_NET entries")
    return capacitance


# --------------------------------------------------------------------------
# Subcircuit
# --------------------------------------------------------------------------

def _wire_loads(module, capacitance):
    """Return {net: F}, with every matched group at its largest member."""
    connections = {}
    for instance in module.instances:
        for net in instance.pins.values():
            if net is not None:
                connections[net] = connections.get(net, 0) + 1
    for port in module.ports:
        connections[port] = connections.get(port, 0) + 1
    routed = [net for net, count in connections.items() if count > 1]
    missing = sorted(net for net in routed if net not in capacitance)
    if missing:
        raise NetlistError(f"routed net(s) {', '.join(missing)} missing from the extraction")
    loads = {net: capacitance[net] for net in routed}

    cells = {instance.name: instance for instance in module.instances}
    for group, pins in MATCHED:
        nets = []
        for cell, pin in pins:
            if cell not in cells or cells[cell].pins.get(pin) is None:
                raise NetlistError(f"{group}: pin {pin} of {cell} is missing from the netlist")
            nets.append(cells[cell].pins[pin])
        largest = max(loads[net] for net in nets)
        for net in nets:
            loads[net] = largest
    return loads


def _node(name):
    return re.sub(r"\W", "_", name)


def subcircuit(module, kit_ports, capacitance, sources):
    """Return the divider's SPICE text."""
    if module.name != NAME:
        raise NetlistError(f"module {module.name}, not {NAME}")
    if sorted(module.ports) != sorted(PORTS):
        raise NetlistError(f"ports {' '.join(module.ports)}, not {' '.join(PORTS)}")

    cells = [instance for instance in module.instances
             if not PHYSICAL_ONLY.match(instance.master)]
    loads = _wire_loads(module, capacitance)

    rows = []
    used = {}
    for instance in sorted(cells, key=lambda cell: cell.name):
        order = kit_ports[instance.master]
        unknown = sorted(set(instance.pins) - set(order))
        if unknown:
            raise NetlistError(f"{instance.name}: {instance.master} has no pin {', '.join(unknown)}")
        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif instance.pins.get(port) is not None:
                nodes.append(_node(instance.pins[port]))
            else:
                nodes.append(_node(f"{instance.name}_{port}_open"))
        name = "x" + _node(instance.name)
        if name.lower() in used:
            raise NetlistError(f"cells {used[name.lower()]} and {instance.name} share the name {name}")
        used[name.lower()] = instance.name
        rows.append([name, " ".join(nodes), instance.master])

    nodes = {}
    for net in [*module.ports, *(net for cell in cells for net in cell.pins.values() if net)]:
        node = _node(net)
        if node.lower() in ("vdd", "vss") or nodes.setdefault(node.lower(), net) != net:
            raise NetlistError(f"net {net} clashes with {nodes.get(node.lower(), node)}")

    wires = []
    for net in sorted(loads, key=str.lower):
        femtofarads = f"{loads[net] * 1e15:.2f}"
        if float(femtofarads) > 0:
            wires.append([f"cw_{_node(net)}", _node(net), "VSS", f"{femtofarads}f"])

    rule = "* " + "=" * 74
    section = "* " + "-" * 74
    lines = [
        f"* Generated by 'make divider-flow' (primereceiver/divider_spice.py from the flow's "
        f"{sources[0]} and {sources[1]}). Do not edit by hand.",
        rule,
        "* divider.spice   Johnson divide-by-4 and LO drivers",
        rule,
        "",
        f".subckt {NAME} {' '.join(PORTS)} VDD VSS",
        "",
        section,
        "* Kit cells of the routed layout",
        section,
        "",
        *_columns(rows),
        "",
        section,
        "* Wire loads",
        section,
        "",
        "* Routed wire capacitance from the flow's extraction, as estimates. The",
        "* flip-flop outputs, the LO outputs and the two clock pins each take the",
        "* largest of their group, so I and Q see equal loads.",
        *_columns(wires),
        "",
        f".ends {NAME}",
    ]
    return "\n".join(lines) + "\n"


def _columns(rows):
    """Rows of equal length, padded so that each column lines up."""
    if not rows:
        return []
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]) - 1)]
    return [" ".join([*(text.ljust(width) for text, width in zip(row, widths)), row[-1]])
            for row in rows]


def generate(netlist, spef, kit):
    module = read_verilog(netlist)
    masters = {instance.master for instance in module.instances
               if not PHYSICAL_ONLY.match(instance.master)}
    return subcircuit(module, read_kit_ports(kit, masters), read_wire_capacitance(spef),
                      (Path(netlist).name, Path(spef).name))


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def _write(path, text):
    """Replace path whole, so no reader ever sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w", encoding="utf-8") as stream:
        stream.write(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="divider_spice", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the flow's 6_final.v")
    parser.add_argument("spef", help="the flow's 6_final.spef")
    parser.add_argument("--kit", help="the kit's sky130_fd_sc_hd.spice (default: under $PDK_ROOT)")
    parser.add_argument("--output", help="file to write (default: standard output)")
    arguments = parser.parse_args(argv)

    kit = arguments.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            print("divider_spice: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 1
        kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        text = generate(arguments.netlist, arguments.spef, kit)
    except NetlistError as error:
        print(f"divider_spice: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        _write(arguments.output, text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
