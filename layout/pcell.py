import os
import sys

import pya

# under -zz the kit's autorun macro may not have registered the library
if pya.Library.library_by_name("SG13_dev") is None:
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [root, os.path.join(root, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

# kind, params, name and out are given by klayout -rd
layout = pya.Layout()
layout.dbu = 0.001
values = dict(item.split("=") for item in params.split(","))
variant = layout.create_cell(kind, "SG13_dev", values)
if variant is None:
    raise SystemExit(f"no PCell {kind} in SG13_dev")
cell = layout.create_cell(name)
cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
cell.flatten(True)
layout.write(out)
