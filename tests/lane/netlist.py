import re

SUPPLIES = ("vcc", "vdd")


def statements(path):
    """Lines of a netlist with comments cut and continuations joined."""
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def subcircuits(paths):
    """Ports of every subcircuit and the supply ports its body uses."""
    found = {}
    for path in paths:
        name = None
        for line in statements(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                found[name] = {"ports": ports, "body": [], "file": path.name}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name]["body"].append(words)
    for cell in found.values():
        nodes = {word for words in cell["body"] for word in words[1:]}
        cell["uses"] = {supply for supply in SUPPLIES if supply in nodes}
    return found


def instances(cell, cells):
    """(name, subcircuit, {port: net}) of every subcircuit instance in a cell's body."""
    found = []
    for words in cell["body"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        inner = cells.get(nodes[-1])
        pins = dict(zip(inner["ports"], nodes[:-1])) if inner else {}
        found.append((words[0], nodes[-1], pins))
    return found
