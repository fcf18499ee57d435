# Runs inside klayout -zz -r with $PCELL_LIST (JSON) and $PCELL_GDS set.
import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001

# one variant at a time
with open(os.environ["PCELL_LIST"]) as handle:
    variants = json.load(handle)
for variant in variants:
    declaration = library.layout().pcell_id(variant["pcell"])
    cell_index = layout.add_pcell_variant(library, declaration, variant["params"])
    holder = layout.create_cell(variant["name"])
    holder.insert(pya.CellInstArray(cell_index, pya.Trans()))
    holder.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in {variant["name"] for variant in variants}:
        layout.delete_cell(cell.cell_index())
layout.write(os.environ["PCELL_GDS"])
