# SPICE netlist reading and MIM unit resizing

import math
import re
from dataclasses import dataclass

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CORE = "capmon_core"

_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(um|u)?", re.IGNORECASE)
_PARAMETER = re.compile(r"(?<!\S)([a-z_]\w*)(\s*=\s*)(\S+)", re.IGNORECASE)
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?",
                     re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    """A netlist edit or lookup that cannot be made unambiguously."""


def resized_width(w, l, dw, dcc, units=2):
    """Width of one MIM unit that changes the total of `units` units by dcc.

    Each unit is taken as ca (w + dw)(l + dw), so the new width w' solves
    (w' + dw)(l + dw) = (w + dw)(l + dw)(1 + units dcc). Lengths are in um.
    """
    for name, value in (("w", w), ("l", l), ("dw", dw), ("dcc", dcc)):
        if not math.isfinite(value):
            raise NetlistError(f"{name} must be finite, got {value!r}")
    if int(units) != units or units < 1:
        raise NetlistError(f"units must be a whole number of at least 1, got {units!r}")
    if w + dw <= 0 or l + dw <= 0:
        raise NetlistError(f"drawn size {w} x {l} um with dw {dw} um has no area")
    factor = 1.0 + units * dcc
    if factor <= 0:
        raise NetlistError(f"dcc {dcc} over {units} units removes the whole capacitor")
    width = (w + dw) * factor - dw
    if width <= 0:
        raise NetlistError(f"dcc {dcc} needs a unit width of {width:.6g} um, which is not positive")
    return width


def _code_end(line):
    # Stop at an inline comment ($ or ; after whitespace, or ; anywhere)
    match = re.search(r"(\s\$|;)", line)
    return match.start() if match else len(line)


def _statements(lines):
    groups = []
    in_control = False
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if stripped.startswith("+"):
            if not groups:
                raise NetlistError(f"line {index + 1} continues nothing")
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def _parse_length(instance, name, token):
    match = _VALUE.fullmatch(token)
    if not match:
        raise NetlistError(f"{instance}: {name}={token} is not a plain number in um")
    value = float(match.group(1))
    suffix = match.group(2) or ""
    if not suffix and value < 0.01:
        raise NetlistError(
            f"{instance}: {name}={token} reads as metres, the kit expects um")
    return value, suffix


def _tokens(lines, group):
    """Node and name tokens, and name=value parameters, of one statement."""
    code = []
    for index in group:
        line = lines[index][: _code_end(lines[index])]
        if index != group[0]:
            line = line.lstrip()[1:]
        code.append(line)
    joined = " ".join(code)
    parameters = _PARAMETER.findall(joined)
    head = _PARAMETER.sub(" ", joined).split()
    return head, [(name, value) for name, _, value in parameters]


def _owners(lines, groups):
    """Name of the subcircuit that holds each statement, None at the top level."""
    owners = []
    stack = []
    for group in groups:
        words = lines[group[0]].split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {group[0] + 1}: .subckt without a name")
            stack.append(words[1])
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(f"line {group[0] + 1}: .ends without a .subckt")
            stack.pop()
        owners.append(stack[-1] if stack else None)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1]} has no .ends")
    return owners


def resize_instance(text, instance, dcc, units=2, dw=0.15, subckt=None):
    """Rewrite w= of one sky130_fd_pr__cap_mim_m3_1 instance to change the total by dcc.

    With subckt given, only that subcircuit's body is searched, since a flat netlist
    numbers its devices X0, X1 and so on in every cell.
    """
    lines = text.splitlines(keepends=True)
    groups = _statements(lines)

    # Keep to one subcircuit if asked
    where = ""
    if subckt is not None:
        owners = _owners(lines, groups)
        if subckt.lower() not in {owner.lower() for owner in owners if owner}:
            raise NetlistError(f"no subcircuit {subckt} in the netlist")
        groups = [group for group, owner in zip(groups, owners)
                  if owner and owner.lower() == subckt.lower()]
        where = f" of {subckt}"

    # Find exactly one instance line
    wanted = instance.lower()
    matches = [group for group in groups if lines[group[0]].split()[0].lower() == wanted]
    if not matches:
        raise NetlistError(f"no instance named {instance} in the netlist{where}")
    if len(matches) > 1:
        places = ", ".join(str(group[0] + 1) for group in matches)
        raise NetlistError(f"instance {instance} appears {len(matches)} times (lines {places})")
    group = matches[0]
    head, parameters = _tokens(lines, group)

    # Check the device
    if len(head) < 2:
        raise NetlistError(f"{instance}: no device name on the instance line")
    model = head[-1]
    if model.lower() != MIM_MODEL:
        raise NetlistError(f"{instance} is a {model}, not a {MIM_MODEL}")

    # Read w and l
    sizes = {}
    for key in ("w", "l"):
        found = [value for name, value in parameters if name.lower() == key]
        if not found:
            raise NetlistError(f"{instance}: no {key}= parameter")
        if len(found) > 1:
            raise NetlistError(f"{instance}: {key}= is given {len(found)} times")
        sizes[key] = _parse_length(instance, key, found[0])
    (w, suffix), (l, _) = sizes["w"], sizes["l"]
    width = resized_width(w, l, dw, dcc, units)

    # Rewrite the w value in place
    for index in group:
        line = lines[index]
        end = _code_end(line)
        start = 0
        if index == group[0]:
            start = len(line) - len(line.lstrip()) + len(line.split()[0])
        for match in _PARAMETER.finditer(line, start, end):
            if match.group(1).lower() == "w":
                value = f"{width:.9g}{suffix}"
                lines[index] = line[: match.start(3)] + value + line[match.end(3):]
                return "".join(lines)
    raise NetlistError(f"{instance}: w= found but could not be rewritten")


@dataclass(frozen=True)
class Device:
    """A device of the flattened core, with its nets named as Magic names them."""

    name: str
    subckt: str
    path: str
    nodes: tuple
    model: str
    value: str = ""


def _subcircuits(text):
    lines = text.splitlines()
    groups = _statements(lines)
    owners = _owners(lines, groups)
    subckts = {}
    for group, owner in zip(groups, owners):
        head, parameters = _tokens(lines, group)
        keyword = head[0].lower()
        if keyword == ".subckt":
            name = head[1].lower()
            if name in subckts:
                raise NetlistError(f"subcircuit {head[1]} is defined twice")
            ports = [port for port in head[2:] if port.lower() != "params:"]
            subckts[name] = {"name": head[1], "ports": ports, "body": []}
        elif owner and not keyword.startswith("."):
            subckts[owner.lower()]["body"].append((group[0] + 1, head, parameters))
    return subckts


def _base(net):
    # A net split by resistance extraction has its pieces named NET__*
    return net.split("__")[0] if "__" in net.strip("_") else net


def devices(text, core=CORE):
    """Leaf devices of subcircuit core, flattened through the subcircuits the text defines.

    A net inside instance xpair is named xpair_t2, as in Magic's flat extraction, and
    every name is in lower case, as ngspice reads it.
    """
    subckts = _subcircuits(text)
    if core.lower() not in subckts:
        raise NetlistError(f"no subcircuit {core} in the netlist")
    found = []

    def visit(subckt, prefix, ports):
        for line, head, parameters in subckt["body"]:
            name = head[0].lower()
            if len(head) < 3:
                raise NetlistError(f"line {line}: {head[0]} has too few nodes")

            # Split nodes from the model or value
            if name.startswith("x"):
                nodes, model, value = head[1:-1], head[-1].lower(), ""
            elif name.startswith("m"):
                nodes, model, value = head[1:5], (head[5] if len(head) > 5 else "").lower(), ""
            else:
                nodes, model = head[1:3], ""
                value = head[3] if len(head) > 3 else ""
                if not value:
                    value = next((v for key, v in parameters if key.lower() == name[0]), "")

            # Name nets as seen from the core
            nets = []
            for node in nodes:
                node = node.lower()
                if node in ports:
                    nets.append(ports[node])
                elif node in ("0", "gnd") or not prefix:
                    nets.append(_base(node))
                else:
                    nets.append(_base("_".join(prefix + [node])))

            # Descend into subcircuits of the text, keep the rest
            if name.startswith("x") and model in subckts:
                child = subckts[model]
                if len(prefix) > 20:
                    raise NetlistError(f"line {line}: subcircuits nest too deep at {head[0]}")
                if len(nets) != len(child["ports"]):
                    raise NetlistError(f"line {line}: {head[0]} has {len(nets)} nodes, "
                                       f"{child['name']} has {len(child['ports'])} ports")
                inner = {port.lower(): net for port, net in zip(child["ports"], nets)}
                visit(child, prefix + [name], inner)
            else:
                found.append(Device(head[0], subckt["name"], ".".join(prefix + [name]),
                                    tuple(nets), model, value))

    top = subckts[core.lower()]
    visit(top, [], {port.lower(): port.lower() for port in top["ports"]})
    return found


def find_net(nets, name, core=CORE):
    """The one net that is name itself or ends in _name (xpair_t2 for T2)."""
    pattern = re.compile(rf"(?:^|[_/.]){re.escape(name.lower())}$")
    matches = sorted({net for net in nets if pattern.search(net)})
    if not matches:
        raise NetlistError(f"no net {name} in {core}, nor one ending in _{name.lower()}")
    if len(matches) > 1:
        raise NetlistError(f"net {name} is ambiguous in {core}: {', '.join(matches)}")
    return matches[0]


def _nets(found, text, core):
    ports = _subcircuits(text)[core.lower()]["ports"]
    return {port.lower() for port in ports} | {net for device in found for net in device.nodes}


def _probe(kind, top, device, inner, quantity):
    # A kit device is a subcircuit, so its element sits one level further down
    parts = [part for part in top.lower().split(".") if part] + device.path.split(".")
    if device.name.lower().startswith("x"):
        parts.append(inner)
    return f"@{kind}.{'.'.join(parts)}[{quantity}]"


def c2_units(text, core=CORE):
    """MIM units whose top plate is C2's net T2, in netlist order."""
    found = devices(text, core)
    plate = find_net(_nets(found, text, core), "T2", core)
    units = [device for device in found if device.model == MIM_MODEL and device.nodes[0] == plate]
    if not units:
        raise NetlistError(f"no {MIM_MODEL} in {core} has its top plate on {plate}")
    return units


def c2_element(text, top, units=None, core=CORE):
    """First unit of C2 and the ngspice path of its capacitance, seen from top.

    top is the core's instance path in the testbench, such as xdut.xcore. With units
    given, C2 must have exactly that many units.
    """
    found = c2_units(text, core)
    if units is not None and len(found) != units:
        names = ", ".join(device.name for device in found)
        raise NetlistError(f"expected {units} units of C2 in {core}, found {len(found)} ({names})")
    unit = found[0]
    return unit, _probe("c", top, unit, "c1", "capacitance")


def start_injector(text, top, core=CORE):
    """The start-up injector (the nfet from VBP gated by SU) and the path of its drain current."""
    found = devices(text, core)
    nets = _nets(found, text, core)
    start = find_net(nets, "SU", core)
    bias = find_net(nets, "VBP", core)
    matches = [device for device in found
               if "nfet" in device.model and len(device.nodes) >= 3 and device.nodes[1] == start
               and bias in (device.nodes[0], device.nodes[2])]
    if not matches:
        raise NetlistError(f"no nfet in {core} has its gate on {start} and its drain on {bias}")
    if len(matches) > 1:
        names = ", ".join(device.name for device in matches)
        raise NetlistError(f"start-up injector is ambiguous in {core}: {names}")
    device = matches[0]
    return device, _probe("m", top, device, "m" + device.model, "id")


def spice_number(token):
    """Value of a SPICE number such as 6.5e-16, 1.2f or 0.5fF.

    SPICE would skip any other letters after the number, but here they fail, since a
    garbled capacitance should stop the report.
    """
    match = _NUMBER.fullmatch(token)
    if not match:
        raise NetlistError(f"{token!r} is not a SPICE number")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def couplings(text, core=CORE):
    """Capacitance between each pair of nets of the core, from its plain capacitors, in F."""
    found = devices(text, core)
    result = {}
    for device in found:
        if not device.name.lower().startswith("c"):
            continue
        if not device.value:
            raise NetlistError(f"capacitor {device.name} of {device.subckt} has no value")
        first, second = device.nodes
        if first != second:
            pair = frozenset((first, second))
            result[pair] = result.get(pair, 0.0) + spice_number(device.value)
    return result


def coupling_differences(text, lines, core=CORE):
    """C(line, T1) - C(line, T2) in F for each named line of the core."""
    found = devices(text, core)
    nets = _nets(found, text, core)
    plates = [find_net(nets, plate, core) for plate in ("T1", "T2")]
    caps = couplings(text, core)
    differences = {}
    touched = False
    for line in lines:
        net = find_net(nets, line, core)
        sides = [caps.get(frozenset((net, plate))) for plate in plates]
        touched = touched or any(side is not None for side in sides)
        differences[line] = (sides[0] or 0.0) - (sides[1] or 0.0)
    if not touched:
        raise NetlistError(f"no capacitor in {core} couples {', '.join(lines)} to "
                           f"{plates[0]} or {plates[1]}, so the netlist is not extracted")
    return differences


def referred_coupling(differences, swings, delta_v, capacitance):
    """Sum of the line differences times swing over delta_v, in % of capacitance."""
    if delta_v <= 0 or capacitance <= 0:
        raise NetlistError(f"delta_v {delta_v} and capacitance {capacitance} must be positive")
    missing = sorted(set(differences) - set(swings))
    if missing:
        raise NetlistError(f"no swing given for {', '.join(missing)}")
    total = sum(value * swings[line] / delta_v for line, value in differences.items())
    return 100.0 * total / capacitance


def node_path(text, top, name, core=CORE):
    """ngspice path of net name inside the core at instance path top (xcore.s, xcore.xbias.s)."""
    found = devices(text, core)
    net = find_net(_nets(found, text, core), name, core)
    ports = {port.lower() for port in _subcircuits(text)[core.lower()]["ports"]}
    if net in ports:
        raise NetlistError(f"net {name} is a port of {core}, reach it from outside")
    if net == name.lower():
        return f"{top}.{net}"
    for device in found:
        prefix = device.path.split(".")[:-1]
        if net in device.nodes and net == "_".join(prefix + [name.lower()]):
            return ".".join([top] + prefix + [name.lower()])
    # A flat extraction names the net of an inner cell xbias_su in the core itself
    if any(net in device.nodes and "." not in device.path for device in found):
        return f"{top}.{net}"
    raise NetlistError(f"net {net} of {core} has no device that shows its hierarchy")


# Nets of the ring's bias chain, from its mirror legs to the starve gates
RING_BIAS_NETS = ("vdd", "vss", "vddr", "vbp", "vbn", "vp_filter", "vn_filter", "vp_ring", "vn_ring")
RING_STARVE_GATES = ("vp_ring", "vn_ring")
RING_STAGE_SOURCES = re.compile(r"(top|bottom)(\d+)$")


def ring_bias_chain(text, ring="capmon_ring", name="capmon_ring_bias"):
    """The ring's bias chain as a subcircuit of its own, for a .noise testbench.

    Every element whose nets all belong to the chain is kept. A starve device (gate on
    vp_ring or vn_ring) keeps its gate and source, and its drain becomes a port: the six
    stage devices get ports top1 to top3 and bottom1 to bottom3, the rest share hold_p and
    hold_n. Returns the subcircuit text and its port list after VDD VSS VBP VBN.
    """
    subckts = _subcircuits(text)
    if ring.lower() not in subckts:
        raise NetlistError(f"no subcircuit {ring} in the netlist")
    cell = subckts[ring.lower()]
    ports = [port.lower() for port in cell["ports"]]
    for needed in ("vdd", "vss", "vbp", "vbn"):
        if needed not in ports:
            raise NetlistError(f"{ring} has no port {needed.upper()}")
    lines = [f".subckt {name} VDD VSS VBP VBN"]
    stages = set()
    holds = set()
    elements = []
    for line, head, parameters in cell["body"]:
        element = head[0].lower()
        nodes = [node.lower() for node in (head[1:-1] if element.startswith("x") else head[1:3])]
        elements.append((head, parameters, element, nodes))

    # Take in inner nets of the chain, such as the middle of a stacked device
    starve_drains = {nodes[0] for _, _, element, nodes in elements
                     if element.startswith("x") and len(nodes) == 4 and nodes[1] in RING_STARVE_GATES}
    chain = set(RING_BIAS_NETS)
    grown = True
    while grown:
        grown = False
        for net in {node for *_, nodes in elements for node in nodes} - chain - starve_drains:
            touching = [nodes for *_, nodes in elements if net in nodes]
            if all(node in chain or node == net for nodes in touching for node in nodes):
                chain.add(net)
                grown = True

    for head, parameters, element, nodes in elements:
        rest = head[1 + len(nodes):]
        if all(node in chain for node in nodes):
            kept = nodes
        elif element.startswith("x") and len(nodes) == 4 and nodes[1] in RING_STARVE_GATES \
                and all(node in chain for node in nodes[1:]):
            drain = nodes[0]
            match = RING_STAGE_SOURCES.fullmatch(drain)
            if match:
                stages.add(drain)
            else:
                drain = "hold_p" if nodes[1] == "vp_ring" else "hold_n"
                holds.add(drain)
            kept = [drain] + nodes[1:]
        else:
            continue
        values = " ".join(f"{key}={value}" for key, value in parameters)
        lines.append(" ".join([head[0]] + kept + rest + ([values] if values else [])))
    expected = {f"{side}{stage}" for side in ("top", "bottom") for stage in (1, 2, 3)}
    if stages != expected:
        raise NetlistError(f"{ring}: starve devices drive {', '.join(sorted(stages)) or 'nothing'}, "
                           f"expected {', '.join(sorted(expected))}")
    extra = sorted(expected) + sorted(holds)
    lines[0] += " " + " ".join(extra)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", extra


def c2_capacitance_paths(text, top, core=CORE):
    """ngspice paths of the capacitance of each of C2's units, seen from top."""
    return [_probe("c", top, unit, "c1", "capacitance") for unit in c2_units(text, core)]
