# Run by klayout -zz with -rd spec=JSON -rd out=GDS and the kit's KLAYOUT_PATH.
import json

layout = pya.Layout()
layout.technology_name = "sg13g2"
with open(spec) as handle:
    variants = json.load(handle)

# ONE PCELL AT A TIME
for name, device, parameters in variants:
    variant = layout.create_cell(device, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {device}")
    flat = layout.create_cell(name)
    flat.copy_tree(variant)

# KEEP ONLY THE NAMED CELLS
for index in [cell.cell_index() for cell in layout.each_cell() if cell.is_proxy()]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
