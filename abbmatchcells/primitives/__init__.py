# Layout primitives

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import netlist


@dataclass
class Primitive:
    """A drawn cell, its subcircuit, and the met1 boxes of its ports in dbu.

    It holds its layout too, because a cell dies with the layout that owns it.
    """

    layout: kdb.Layout
    cell: kdb.Cell
    subcircuit: netlist.Subcircuit
    ports: dict = field(default_factory=dict)
    children: list = field(default_factory=list)
    metals: dict = field(default_factory=dict)

    def metal(self, port):
        """The metal that a port is labelled on."""
        return self.metals.get(port, "met1")

    @property
    def name(self):
        return self.cell.name

    def subcircuits(self):
        """Every subcircuit that this one needs, children first."""
        ordered = []
        for child in self.children:
            for subcircuit in child.subcircuits():
                if subcircuit.name not in [s.name for s in ordered]:
                    ordered.append(subcircuit)
        ordered.append(self.subcircuit)
        return ordered
