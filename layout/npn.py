# npn13G2 with ten emitters from the kit's KLayout PCell, for Magic to read as it is.
# Run with: klayout -b -r layout/npn.py -rd out=build/layout/npn13g2_nx10.gds
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 10})
if device is None:
    sys.exit("npn.py: the kit's npn13G2 PCell did not load")
top = layout.create_cell("npn13g2_nx10")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.write(out)
