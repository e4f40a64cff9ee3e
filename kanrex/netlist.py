"""Flattens a SPICE netlist far enough to list every MOS device's terminal nets."""

import re
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_deck(path, seen=None):
    """Lines of a deck with its .include files inlined, where they exist and hold no models."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        if line.lower().startswith(".include"):
            target = Path(line.split(None, 1)[1].strip().strip('"'))
            if not target.is_absolute():
                target = path.parent / target
            if target.is_file() and "libs.tech" not in str(target):
                lines += read_deck(target, seen)
            continue
        lines.append(line)
    return lines


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 14u or 2.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def parameter(lines, name):
    """Value of a plain-number .param in the deck's lines."""
    pattern = re.compile(rf"(?i)(?:^|\s){re.escape(name)}\s*=\s*([^\s{{}}]+)")
    for line in lines:
        if line.lower().startswith(".param"):
            match = pattern.search(line)
            if match:
                return number(match.group(1))
    raise ValueError(f"no .param {name} in the deck")


def parse(lines):
    """Subcircuit definitions and the top-level instance lines."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": [word.lower() for word in words[2:] if "=" not in word],
                       "body": []}
            subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
        else:
            top.append(words)
    return subcircuits, top


def _instance_nodes(words):
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[:-1], nodes[-1].lower()


def mos_devices(lines):
    """(flat name, {d, g, s, b: flat net}) for every kit MOS below the top level."""
    subcircuits, top = parse(lines)
    devices = []

    def net(name, prefix, mapping):
        name = name.lower()
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd") and not prefix:
            return "0"
        return f"{prefix}{name}" if prefix else name

    def expand(instances, prefix, mapping):
        for words in instances:
            if not words[0].lower().startswith("x"):
                continue
            nodes, model = _instance_nodes(words)
            flat = [net(node, prefix, mapping) for node in nodes]
            name = f"{prefix}{words[0].lower()}"
            if MOS.match(model):
                devices.append((name, dict(zip("dgsb", flat))))
            elif model in subcircuits:
                inner = subcircuits[model]
                expand(inner["body"], name + ".", dict(zip(inner["ports"], flat)))

    expand(top, "", {})
    return devices
