from pathlib import Path

import klayout.db as kdb
from c4m.pdk.ihpsg13g2 import cktfab, gds_layers, layoutfab, textgds_layers
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry as geo

from cistack import tech


class Drawing:
    """One cell's shapes in the PDKMaster layout model; coordinates in nm."""

    def __init__(self, name, ports):
        self.name = name
        self.circuit = cktfab.new_circuit(name=name)
        self.nets = {port: self.circuit.new_net(name=port, external=True) for port in ports}
        self.layout = layoutfab.new_layout()
        self.outline = None
        self.devices = []                # requests drawn, for the naming test

    def net(self, name):
        if name is None:
            return None
        if name not in self.nets:
            self.nets[name] = self.circuit.new_net(name=name, external=False)
        return self.nets[name]

    def rect(self, layer, box, net=None):
        left, bottom, right, top = box
        if right <= left or top <= bottom:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        off = [value for value in box if value % tech.GRID]
        if off:
            raise ValueError(f"{self.name}: {layer} box {box} is off the {tech.GRID} nm grid")
        primitive = tech.primitives[layer.split(".")[0]]
        if layer.endswith(".pin"):
            primitive = primitive.pin
        shape = geo.Rect(left=left * tech.DBU, bottom=bottom * tech.DBU, right=right * tech.DBU, top=top * tech.DBU)
        self.layout.add_shape(layer=primitive, net=self.net(net), shape=shape)

    def pin(self, net, box):
        self.rect("Metal1", box, net)
        self.rect("Metal1.pin", box, net)

    def export(self):
        """A KLayout layout of the cell. The outline layer, which PDKMaster lacks, is added with klayout.db."""
        layout = export2db(self.layout, gds_layers=gds_layers, textgds_layers=textgds_layers,
                           cell_name=self.name, merge=True, add_pin_label=True)
        cell = layout.cell(self.name)
        if self.outline is not None:
            cell.shapes(layout.layer(*tech.outline_layer())).insert(kdb.Box(*self.outline))
        return layout

    def write(self, path):
        return save(self.export(), path)


def save(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    # No time stamps, so a rebuild gives the same bytes
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def read_cell(path, name, error=ValueError):
    """(layout, cell) of one cell of a GDS file; a missing or unreadable file or cell raises error with one line."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: can't be read as GDS ({str(problem).splitlines()[0] if str(problem) else 'no reason given'})") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path}: no cell {name}")
    return layout, cell
