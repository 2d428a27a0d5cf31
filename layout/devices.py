import os
import pya

name = os.environ["DEVICE_NAME"]
pcell = os.environ["DEVICE_PCELL"]
output = os.environ["DEVICE_GDS"]
parameters = dict(item.split("=") for item in os.environ["DEVICE_PARAMETERS"].split())

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev PCell library not found")
declaration = library.layout().pcell_declaration(pcell)
if declaration is None:
    raise SystemExit(f"no PCell {pcell} in SG13_dev")

variant = layout.create_cell(pcell, "SG13_dev", parameters)
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())
layout.write(output)
