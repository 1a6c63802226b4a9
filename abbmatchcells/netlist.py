# SPICE subcircuit writer

import re

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def number(value):
    """Format a size in um or um2 for a device line."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def _check_name(kind, name):
    if not isinstance(name, str) or not _NAME.match(name):
        raise ValueError(f"{kind} name {name!r} must be a SPICE identifier")


class Subcircuit:
    """A subcircuit built line by line from parameters, never from drawn shapes."""

    def __init__(self, name, ports, comment=None):
        _check_name("subcircuit", name)
        for port in ports:
            _check_name("port", port)
        if len(set(ports)) != len(ports):
            raise ValueError(f"ports of {name} repeat a name: {' '.join(ports)}")
        self.name = name
        self.ports = list(ports)
        self.comment = comment
        self.lines = []
        self._names = set()

    def _claim(self, name):
        if name in self._names:
            raise ValueError(f"instance {name} appears twice in {self.name}")
        self._names.add(name)

    def mos(self, name, drain, gate, source, body, model, w, l, ad, as_, pd, ps):
        """One transistor finger of a kit model, sizes in um."""
        self._claim(name)
        self.lines.append(
            f"X{name} {drain} {gate} {source} {body} {model} "
            f"w={number(w)} l={number(l)} ad={number(ad)} as={number(as_)} "
            f"pd={number(pd)} ps={number(ps)}")

    def capacitor(self, name, a, b, farads):
        """A plain capacitor in F, for a study's stand-in of extracted wiring only."""
        self._claim(name)
        if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not 0 < farads < 1e-9:
            raise ValueError(f"capacitor {name} must be a positive number of F under 1 nF, not {farads!r}")
        self.lines.append(f"C{name} {a} {b} {farads:.6g}")

    def instance(self, name, nets, subcircuit):
        """An instance of another subcircuit; repeat it rather than set m."""
        self._claim(name)
        if len(nets) != len(subcircuit.ports):
            raise ValueError(
                f"instance {name} of {subcircuit.name} has {len(nets)} nets "
                f"for {len(subcircuit.ports)} ports")
        self.lines.append(f"X{name} {' '.join(nets)} {subcircuit.name}")

    def text(self):
        lines = []
        if self.comment:
            lines.append(f"* {self.comment}")
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines.extend(self.lines)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def write(path, subcircuits, title):
    """Write subcircuits to one file, children before parents, under a title line."""
    seen = set()
    parts = [f"* {title}\n"]
    for subcircuit in subcircuits:
        if subcircuit.name in seen:
            continue
        seen.add(subcircuit.name)
        parts.append(subcircuit.text())
    with open(path, "w") as handle:
        handle.write("\n".join(parts))
