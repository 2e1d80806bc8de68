# Writes the IHP PCells that layout/ota.py asks for, one variant at a time
# Run as: klayout -zz -r layout/pcells.py -rd spec=LIST.json -rd out=PCELLS.gds
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pcells")

for name, device, params in json.load(open(spec)):
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"pcells.py: SG13_dev has no PCell {device}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))

layout.write(out)
