# Wire resistors of an extracted netlist

import pathlib
import re

# node count of each element kind whose nodes lead its line
NODES = {"c": 2, "d": 2, "i": 2, "l": 2, "r": 2, "v": 2, "m": 4}
VALUE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(t|g|meg|k|m|u|n|p|f|mil)?", re.IGNORECASE)
PIECE = "__"


class WireError(ValueError):
    pass


class Line:
    """One logical line of a netlist: its words and the file's line number where it starts."""

    def __init__(self, number, text):
        self.number, self.text = number, text
        self.words = text.split()

    @property
    def kind(self):
        return self.words[0][0].lower() if self.words and not self.text.lstrip().startswith(("*", ".")) else ""


class Scope:
    """A subcircuit, or the lines outside every subcircuit (name None, no ports)."""

    def __init__(self, name, ports, first=None):
        self.name, self.ports, self.first = name, ports, first
        self.lines = []


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and found:
            found[-1] = Line(found[-1].number, found[-1].text + " " + raw[1:].strip())
        else:
            found.append(Line(number, raw))
    return found


def parse(text):
    """The netlist's scopes in order: the top level first, then each subcircuit."""
    top = Scope(None, [])
    scopes, current = [top], top
    for line in logical_lines(text):
        head = line.words[0].lower() if line.words else ""
        if head == ".subckt":
            if current is not top:
                raise WireError(f"line {line.number}: .subckt inside subcircuit {current.name}")
            if len(line.words) < 2:
                raise WireError(f"line {line.number}: .subckt with no name")
            ports = [word for word in line.words[2:] if "=" not in word]
            current = Scope(line.words[1], ports, line)
            scopes.append(current)
        elif head == ".ends":
            if current is top:
                raise WireError(f"line {line.number}: .ends outside a subcircuit")
            current.lines.append(line)
            current = top
        else:
            current.lines.append(line)
    if current is not top:
        raise WireError(f"subcircuit {current.name} has no .ends")
    return scopes


def resistance(line):
    """A wire resistor's two nodes and its value in ohm; a garbled line fails with its number."""
    words = line.words
    if len(words) < 4 or "=" in words[1] or "=" in words[2]:
        raise WireError(f"line {line.number}: a resistor needs two nodes and a value: {line.text.strip()}")
    value = words[3]
    match = VALUE.fullmatch(value)
    if not match:
        raise WireError(f"line {line.number}: resistor value {value!r} is no number: {line.text.strip()}")
    if value.startswith("-"):
        raise WireError(f"line {line.number}: negative resistor: {line.text.strip()}")
    return words[1], words[2]


def nodes(line):
    """Indices in line.words of an element's nodes; an element of unknown kind fails."""
    kind = line.kind
    if kind == "x":
        plain = [index for index, word in enumerate(line.words) if index and "=" not in word]
        if len(plain) < 2:
            raise WireError(f"line {line.number}: an instance needs nodes and a subcircuit: {line.text.strip()}")
        return plain[:-1]
    if kind in NODES:
        count = NODES[kind]
        if len(line.words) <= count:
            raise WireError(f"line {line.number}: too few nodes: {line.text.strip()}")
        return list(range(1, count + 1))
    raise WireError(f"line {line.number}: can't tell the nodes of element {line.words[0]}")


class Union:
    """Disjoint sets of nodes, by lower-case name."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def groups(self):
        found = {}
        for node in self.parent:
            found.setdefault(self.find(node), []).append(node)
        return list(found.values())


def _name(scope, members, spelling):
    """The name a group of pieces takes: ground, a port, a name that is no piece, then the shortest."""
    ports = [port for port in scope.ports if port.lower() in members] + (["0"] if "0" in members else [])
    if len(ports) > 1:
        raise WireError(f"subcircuit {scope.name}: ports {' and '.join(ports)} are joined by wire resistors "
                        f"(line {scope.first.number})")
    if ports:
        return ports[0]
    whole = [node for node in members if PIECE not in node] or members
    return spelling[min(whole, key=lambda node: (len(node), node))]


def _merge_scope(scope):
    """The scope's lines with its wire resistors merged, and the count of resistors."""
    resistors = [line for line in scope.lines if line.kind == "r"]
    if not resistors:
        return [line.text for line in scope.lines], 0
    union, spelling = Union(), {}
    for line in resistors:
        a, b = resistance(line)
        spelling.setdefault(a.lower(), a)
        spelling.setdefault(b.lower(), b)
        union.join(a.lower(), b.lower())
    rename = {}
    for members in union.groups():
        if len(members) > 1:
            name = _name(scope, members, spelling)
            rename.update({member: name for member in members})

    # drop the resistors and any element left with both ends on one node
    kept = []
    for line in scope.lines:
        if line.kind == "r":
            continue
        if not line.kind:
            kept.append(line.text)
            continue
        words = list(line.words)
        for index in nodes(line):
            words[index] = rename.get(words[index].lower(), words[index])
        if line.kind in "cl" and words[1].lower() == words[2].lower():
            continue
        kept.append(" ".join(words))
    return kept, len(resistors)


def _merged(text):
    """The merged netlist and the count of resistors merged."""
    scopes = parse(text)
    merged = [_merge_scope(scope) for scope in scopes]
    count = sum(found for _, found in merged)
    if not count:
        return text, 0
    lines = []
    for scope, (kept, _) in zip(scopes, merged):
        if scope.first is not None:
            lines.append(scope.first.text)
        lines += kept
    return "\n".join(lines) + "\n", count


def merge(text):
    """The netlist with every wire resistor merged, so each net is one node again.

    A group of pieces takes the name of a port (or ground), or the name that is no
    piece (NET beside NET__3), or else its shortest name. Capacitors that fall on
    one node are dropped. A netlist with no resistor comes back unchanged.
    """
    return _merged(text)[0]


def resistors(text):
    """The count of resistors in a netlist."""
    return sum(1 for scope in parse(text) for line in scope.lines if line.kind == "r")


def write_merged(netlist, folder):
    """Write the netlist with its wire resistors merged into folder/merged.spice; returns the path."""
    netlist = pathlib.Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise WireError(f"can't read the netlist: {error}") from error
    try:
        merged, count = _merged(text)
    except WireError as error:
        raise WireError(f"{netlist.name}: {error}") from None
    path = pathlib.Path(folder) / "merged.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* Written by abbmatchcells.bench.wires from {netlist.name}, {count} wire "
                    "resistors merged\n" + merged)
    return path


def pieces(text, top="vco"):
    """Every node under the top cell, by its ngspice name below the instance, mapped to the
    sorted names of all the pieces of its net.

    Ports join a subcircuit's nodes to the nets of the instance, and wire resistors
    join pieces, so a net's pieces in every cell come together (xstage1.out and
    ring1 alike). Names are lower case, as ngspice gives them.
    """
    scopes = {scope.name.lower(): scope for scope in parse(text) if scope.name}
    if top.lower() not in scopes:
        raise WireError(f"the netlist holds no subcircuit {top}")
    union = Union()

    def walk(scope, prefix, bound, depth):
        if depth > 20:
            raise WireError(f"subcircuit {scope.name} nests too deep")

        def local(node):
            node = node.lower()
            return "0" if node == "0" else bound.get(node, prefix + node)

        for port in scope.ports:
            union.find(local(port))
        for line in scope.lines:
            if not line.kind:
                continue
            if line.kind == "r":
                a, b = resistance(line)
                union.join(local(a), local(b))
                continue
            indices = nodes(line)
            inner = scopes.get(line.words[indices[-1] + 1].lower()) if line.kind == "x" else None
            if inner is None:
                for index in indices:
                    union.find(local(line.words[index]))
                continue
            if len(indices) != len(inner.ports):
                raise WireError(f"line {line.number}: {len(indices)} nodes for the {len(inner.ports)} ports "
                                f"of {inner.name}")
            walk(inner, f"{prefix}{line.words[0].lower()}.",
                 {port.lower(): local(line.words[index]) for port, index in zip(inner.ports, indices)}, depth + 1)

    cell = scopes[top.lower()]
    walk(cell, "", {}, 0)
    found = {}
    for members in union.groups():
        members = tuple(sorted(members))
        found.update({member: members for member in members})
    return found
