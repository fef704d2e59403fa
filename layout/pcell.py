# Kit device generator
#
# Runs under KLayout's Python ($PYTHON_EXE) and draws one device of the
# kit's SG13_dev library into its own GDS, flattened, without text.
import os
import sys

import klayout.db as db

# Load the kit library
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Parse the call
output, device, name = sys.argv[1:4]
params = dict(item.split("=", 1) for item in sys.argv[4:])
print(f"pcell: {name} = {device} {' '.join(sys.argv[4:])}", flush=True)

# Draw the device
layout = db.Layout()
layout.dbu = 0.001
pcell = layout.create_cell(device, "SG13_dev", params)
if pcell is None:
    sys.exit(f"pcell: no device {device} in SG13_dev")
top = layout.create_cell(name)
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
top.flatten(True)

# Drop labels, the top cell labels its own ports
for index in layout.layer_indexes():
    shapes = top.shapes(index)
    texts = [shape for shape in shapes.each() if shape.is_text()]
    for shape in texts:
        shapes.erase(shape)

layout.write(output)
