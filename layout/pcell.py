# Run by KLayout: klayout -zz -r layout/pcell.py -rd kind=nmosHV -rd params='{"w": "2u"}' -rd name=CELL -rd out=FILE
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(kind, "SG13_dev", json.loads(params))
if device is None:
    raise SystemExit(f"no PCell {kind} in SG13_dev")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(out, options)
