#-------------------------------------------------------------------------------
# pcell.py  one IHP PCell variant written as a flat GDS cell
#-------------------------------------------------------------------------------
# klayout -zz -rd device=rppd -rd params=w=0.5u,l=2u,b=0 -rd name=CELL -rd out=FILE -r layout/pcell.py

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcell.py: the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

values = dict(item.split("=", 1) for item in params.split(",")) if params else {}
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(device, "SG13_dev", values)
if variant is None:
    raise SystemExit(f"pcell.py: no PCell {device} in SG13_dev")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
