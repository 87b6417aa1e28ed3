"""Capacitor array weights read from a SPICE netlist of the cdac cell."""

import re
from collections import defaultdict

UNIT_SIZE_UM = (1.2, 1.2)
PLATES = ("p9", "p8", "p7", "p6", "p5", "p4", "p3", "p2", "p1", "p0", "pt", "ps", "pqa", "pqb")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """name -> (ports, [instance and capacitor token lists]) for every .subckt in the text."""
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword[0] in "xc":
            current[2].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def split_instance(tokens):
    """(nodes, model, parameters) of an instance line 'xname n1 n2 ... model k=v ...'."""
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
    if not positional:
        raise NetlistError(f"instance {tokens[0]} names no subcircuit")
    return positional[:-1], positional[-1].lower(), parameters


def leaves(cells, name, mapping, path=""):
    """(path, model, nodes, parameters) of every instance below subcircuit name that is no
    subcircuit of cells, with each node renamed: a mapped port as mapping says, ground as it is,
    any other net by its instance path (x1.x2.net)."""
    def walk(name, mapping, path, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests too deep")
        for tokens in cells[name][1]:
            if not tokens[0].lower().startswith("x"):
                continue
            nodes, model, parameters = split_instance(tokens)
            nodes = [node.lower() for node in nodes]
            nodes = [node if node == "0" else mapping.get(node, f"{path}{node}") for node in nodes]
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes):
                    raise NetlistError(f"{path}{tokens[0]} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)}")
                yield from walk(model, {port.lower(): node for port, node in zip(inner_ports, nodes)},
                                f"{path}{tokens[0].lower()}.", depth + 1)
            else:
                yield f"{path}{tokens[0].lower()}", model, nodes, parameters

    return walk(name, mapping, path, 0)


def top_units(text, cell="cdac"):
    """(path, plate) of every cap_cmim unit on the cell's top plate, in netlist order.

    The path is the unit's instance path inside the cell, lower case and dot separated (x0, or
    xa9.xa.xb.xa.xa.xb.xa.xa.xb.xa.xc), and the plate is the other net as the cell names it. Every
    unit must have the drawn unit size, so that a count is a capacitance ratio.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    found = []

    # the cell's own nets keep their names, inner ones get their instance path
    for path, model, nodes, parameters in leaves(cells, cell, {}):
        if model != "cap_cmim" or "top" not in nodes:
            continue
        size = tuple(number(parameters.get(key, "0")) * 1e6 for key in ("w", "l"))
        if any(abs(got - want) > 1e-6 for got, want in zip(size, UNIT_SIZE_UM)):
            raise NetlistError(f"{path} on the top plate is not a unit ({size[0]:g} x {size[1]:g} um)")
        found.append((path, nodes[1] if nodes[0] == "top" else nodes[0]))
    return found


def mim_units(text, cell="cdac"):
    """Units of cap_cmim between the cell's top plate and each bottom-plate net, flattened.

    Returns {net: units} for nets inside the cell, named as the cell names them.
    """
    units = defaultdict(int)
    for _, plate in top_units(text, cell):
        units[plate] += 1
    missing = [plate for plate in PLATES if plate not in units]
    if missing:
        raise NetlistError(f"no unit capacitors found on {', '.join(missing)} of {cell}")
    return dict(units)


def top_couplings(text, cell="cdac"):
    """Plain capacitors between the cell's top plate and each other net, in farads.

    These are the extracted wiring capacitances. Instances such as the kit's cparasitic, the
    schematic's estimated wire loads, are not counted.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    found = defaultdict(float)
    for tokens in cells[cell][1]:
        if not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) < 4:
            raise NetlistError(f"capacitor {tokens[0]} has no value")
        first, second = tokens[1].lower(), tokens[2].lower()
        if first == second or "top" not in (first, second):
            continue
        found[second if first == "top" else first] += number(tokens[3].split("=")[-1])
    return dict(found)


def plate_weights(text, unit_farads, cell="cdac"):
    """Each bottom-plate net's capacitance to the top plate in units: its MIM units plus strays."""
    if not unit_farads > 0:
        raise NetlistError(f"a unit of {unit_farads} F is not a capacitance")
    units = mim_units(text, cell)
    strays = top_couplings(text, cell)
    return {net: count + strays.get(net, 0.0) / unit_farads for net, count in units.items()}


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def mos_devices(text, instances):
    """(path, model, drain, gate, source, bulk) of every MOS under the given instances.

    instances lists the deck's top-level (name, cell, [nets]) entries. Nets are named as ngspice
    names them: a top-level net and ground as they are, an inner net by its instance path
    (xadc.xdp.rg). The path is the device's instance path.
    """
    cells = subcircuits(text)
    found = []
    for name, cell, nets in instances:
        cell = cell.lower()
        if cell not in cells:
            raise NetlistError(f"the netlist has no subcircuit {cell}")
        ports = cells[cell][0]
        if len(ports) != len(nets):
            raise NetlistError(f"{name} gives {len(nets)} nodes to {cell}, which has {len(ports)}")
        mapping = {port.lower(): net.lower() for port, net in zip(ports, nets)}
        for path, model, nodes, _ in leaves(cells, cell, mapping, f"{name.lower()}."):
            if model not in MOS_MODELS:
                continue
            if len(nodes) != 4:
                raise NetlistError(f"{path} has {len(nodes)} terminals, not 4")
            found.append((path, model, *nodes))
    return found
