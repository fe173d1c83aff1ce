# klayout -zz -r layout/npn13G2.py -rd widths=4,8 -rd out=build/layout/npn13G2_nx.gds
# the kit's npn13G2 pcell, one flat cell npn13G2_nxN for each width
import os
import sys

import pya

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(tech, "python"))
sys.path.append(os.path.join(tech, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402, registers the SG13_dev library

layout = pya.Layout()
layout.dbu = 0.001
for nx in [int(one) for one in widths.split(",")]:
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    cell = layout.create_cell(f"npn13G2_nx{nx}")
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    cell.flatten(True)
layout.write(out)
