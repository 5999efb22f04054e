# MIM capacitor resizing in SPICE netlists

import math
import re

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(um|u)?", re.IGNORECASE)
_PARAMETER = re.compile(r"(?<!\S)([a-z_]\w*)(\s*=\s*)(\S+)", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist edit that cannot be made unambiguously."""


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


def resize_instance(text, instance, dcc, units=2, dw=0.15):
    """Rewrite w= of one sky130_fd_pr__cap_mim_m3_1 instance to change the total by dcc."""
    lines = text.splitlines(keepends=True)
    groups = _statements(lines)

    # Find exactly one instance line
    wanted = instance.lower()
    matches = [group for group in groups if lines[group[0]].split()[0].lower() == wanted]
    if not matches:
        raise NetlistError(f"no instance named {instance} in the netlist")
    if len(matches) > 1:
        places = ", ".join(str(group[0] + 1) for group in matches)
        raise NetlistError(f"instance {instance} appears {len(matches)} times (lines {places})")
    group = matches[0]

    # Collect tokens and parameters across continuation lines
    code = []
    for index in group:
        line = lines[index][: _code_end(lines[index])]
        if index != group[0]:
            line = line.lstrip()[1:]
        code.append(line)
    joined = " ".join(code)
    parameters = _PARAMETER.findall(joined)
    head = _PARAMETER.sub(" ", joined).split()

    # Check the device
    if len(head) < 2:
        raise NetlistError(f"{instance}: no device name on the instance line")
    model = head[-1]
    if model.lower() != MIM_MODEL:
        raise NetlistError(f"{instance} is a {model}, not a {MIM_MODEL}")

    # Read w and l
    sizes = {}
    for key in ("w", "l"):
        found = [value for name, _, value in parameters if name.lower() == key]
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
