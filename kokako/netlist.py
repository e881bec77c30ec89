"""Enough of a SPICE reader to find every instance of a device subcircuit in a flattened deck."""

import re

from kokako.measure import MeasureError


def logical_lines(text, lower=True):
    """Lines with continuations joined, comments and blank lines dropped, lower case unless told."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines] if lower else lines


def _instance(line):
    # x<name> node ... node subckt [param=value ...]
    fields = re.sub(r"\s*=\s*", "=", line).split()
    words = [field for field in fields if "=" not in field]
    if len(words) < 3:
        raise MeasureError(f"instance with no nodes: {line!r}")
    return words[0], words[1:-1], words[-1]


def parse(text):
    """Subcircuits (name: (ports, instances)) and the top level's instances."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            fields = [field for field in re.sub(r"\s*=\s*", "=", line).split()[1:] if "=" not in field]
            if current is not None:
                raise MeasureError(f"nested .subckt {fields[0]}")
            current = fields[0]
            subckts[current] = (fields[1:], [])
        elif word == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif word.startswith("x"):
            (subckts[current][1] if current else top).append(_instance(line))
        elif word == ".control":
            break
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return subckts, top


def find(text, device, known=()):
    """Every instance of subcircuit device: (hierarchical name, {port: net as ngspice names it})."""
    subckts, top = parse(text)
    device = device.lower()
    found = []

    def walk(instances, prefix, nets, depth):
        if depth > 20:
            raise MeasureError("hierarchy deeper than 20 levels")
        for name, nodes, cell in instances:
            path = prefix + name
            actual = [nets.get(node, node if node == "0" or not prefix else prefix + node) for node in nodes]
            if cell == device:
                ports = ("c", "b", "e", "bn")[:len(actual)]
                found.append((path, dict(zip(ports, actual))))
            elif cell in subckts:
                ports, children = subckts[cell]
                if len(ports) != len(actual):
                    raise MeasureError(f"{path}: {len(actual)} nodes for {cell}'s {len(ports)} ports")
                walk(children, path + ".", dict(zip(ports, actual)), depth + 1)
            elif cell not in known:
                raise MeasureError(f"{path}: subcircuit {cell} is not defined")
    walk(top, "", {}, 0)
    return found
