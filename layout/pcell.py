# ----------------------------------------------------------------------------
# pcell.py  one SG13_dev PCell, flattened, written as GDS
# ----------------------------------------------------------------------------

import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

out, name, device, parameters = sys.argv[1], sys.argv[2], sys.argv[3], json.loads(sys.argv[4])

layout = pya.Layout()
layout.dbu = 0.001
device_cell = layout.create_cell(device, "SG13_dev", parameters)
if device_cell is None:
    sys.exit(f"SG13_dev has no PCell {device}")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out, pya.SaveLayoutOptions())
