# npn13G2 with several emitters

import os
import sys

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path.append(kit_python)
sys.path.append(os.path.join(kit_python, "pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

if len(sys.argv) != 3:
    sys.exit("usage: npn_cell.py OUTPUT.gds EMITTERS")
output = sys.argv[1]
emitters = int(sys.argv[2])
name = f"npn13G2_nx{emitters}"

# draw the kit's PCell at its default emitter
# sg13g2_pr.gds holds the device with one emitter only.
print(f"npn_cell: {name}, the npn13G2 PCell with Nx={emitters} and its default emitter")
layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration("npn13G2")
values = {"Nx": emitters}
parameters = [values.get(p.name, p.default) for p in declaration.get_parameters()]
variant = layout.add_pcell_variant(library, declaration.id(), parameters)

# keep a static copy under a fixed name
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)
layout.cleanup()
box = top.dbbox()
layout.write(output)
print(f"npn_cell: wrote {output}, {box.width():.3f} x {box.height():.3f} um")
