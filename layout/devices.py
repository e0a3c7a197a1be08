# Writes each device of a list to its own GDS from IHP's SG13_dev PCells.
# klayout -zz -r layout/devices.py -rd devices=build/layout/devices.txt
# A list line is "NAME PCELL KEY=VALUE ...", as printed by layout/mdac_core.py --devices.
import os
import sys

import pya

out = os.path.dirname(devices)

with open(devices) as file:
    lines = [line.split() for line in file if line.strip()]
if not lines:
    sys.exit(f"{devices}: no devices")

# the kit's PCells misbehave when several are open at once, so each device gets its own layout
for name, pcell, *pairs in lines:
    params = dict(pair.split("=", 1) for pair in pairs)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        sys.exit(f"{name}: PCell {pcell} drew nothing with {params}")

    device = layout.create_cell(name)
    device.copy_tree(variant)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(device.cell_index())
    layout.write(os.path.join(out, f"{name}.gds"), options)
    print(f"{name}: {pcell} {' '.join(pairs)}")
