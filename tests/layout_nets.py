"""Nets of a built GDS from its metals alone, for tests that judge the wiring a row drew."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rhomatch.kit import layer_number

# conductors bottom to top, each joined to the next through the cut between them
STACK = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# layers whose shapes are kept for each instance, to find its terminals
PARTS = ["Activ", "GatPoly", "Metal1", "Metal5", "TopMetal1"]


@dataclass
class Instance:
    name: str
    box: object
    parts: dict


class LayoutNets:
    """A GDS flattened and its nets extracted from GatPoly up to TopMetal2.

    Active area is left out, so a transistor's gate does not join its source and drain, and an
    rppd body is left out, so a resistor's two heads stay two nets.
    """

    def __init__(self, gds):
        gds = Path(gds)
        if not gds.is_file():
            raise FileNotFoundError(f"{gds} was not written")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()
        self.instances = self._instances()
        self.top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name in STACK:
            # each conductor on a layer of its own, GatPoly without the resistor bodies
            region = self.region(name)
            if name == "GatPoly":
                region -= self.region("PolyRes")
            index = self.layout.layer()
            self.top.shapes(index).insert(region)
            self.layers[name] = self.l2n.make_layer(index, name)
        for name in STACK:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def _instances(self):
        """Every instance at any depth before flattening: its cell's name, its box in um, and
        the boxes in um of its own cell's shapes on the layers of PARTS."""
        found = []
        iterator = self.top.begin_instances_rec()
        while not iterator.at_end():
            cell = self.layout.cell(iterator.inst_cell().cell_index())
            trans = (iterator.trans() * iterator.inst_trans()).to_itrans(self.layout.dbu)
            parts = {}
            for name in PARTS:
                index = self.layout.find_layer(*layer_number(name))
                region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
                parts[name] = [trans * polygon.bbox().to_dtype(self.layout.dbu)
                               for polygon in region.merged().each()]
            box = trans * cell.bbox().to_dtype(self.layout.dbu)
            found.append(Instance(cell.basic_name().split("$")[0], box, parts))
            iterator.next()
        return found

    def of(self, name):
        return [instance for instance in self.instances if instance.name == name]

    def net(self, layer, x, y):
        """The net of the layer's shape at (x, y) um, as a number, or None where there is none."""
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))
        return None if net is None else net.cluster_id

    def region(self, name):
        index = self.layout.find_layer(*layer_number(name))
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
