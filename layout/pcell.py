# One kit PCell into its own GDS file, flattened under the given cell name.
# Run by layout/comparator.py as: klayout -zz -r layout/pcell.py -rd device=.. -rd params=JSON -rd name=.. -rd out=..
import json

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
device_cell = layout.create_cell(device, "SG13_dev", json.loads(params))
if device_cell is None:
    raise SystemExit(f"the kit has no PCell {device}")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))
top.flatten(True)
if top.bbox().empty():
    raise SystemExit(f"the PCell {device} {params} drew nothing")

options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
options.write_context_info = False
layout.write(out, options)
