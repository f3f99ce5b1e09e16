# KLayout steps of the sielu_core build, run by layout/sielu_core.tcl:
#   klayout -zz -r layout/sielu_core_kit.py -rd root=. -rd step=cin       Cin unit from the kit's cmim PCell
#   klayout -zz -r layout/sielu_core_kit.py -rd root=. -rd step=extblock  EXTBlock over every rppd
#   klayout -zz -r layout/sielu_core_kit.py -rd root=. -rd step=png       picture for the documents
import os
import sys
import tempfile
import pya

build = os.path.join(root, "build")

if step == "cin":
    # Magic's cap_cmim generator stops at 30 um a side
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path.append(kit)
    sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))

    # The kit's PCell library writes and deletes modules of fixed names in the temporary folder,
    # so two builds at once (the planted faults' copies) delete each other's files.
    private = os.path.join(build, "layout", "tmp")
    os.makedirs(private, exist_ok=True)
    tempfile.tempdir = private
    import sg13g2_pycell_lib

    layout = pya.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "64.5u", "l": "64.5u"})
    if unit is None:
        raise RuntimeError("the kit's cmim PCell was not found")
    top = layout.create_cell("sielu_cin_unit")
    top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(build, "layout", "sielu_cin_unit.gds"))

elif step == "extblock":
    # Magic writes rppd without EXTBlock (111/0), which the kit's decks need to see a resistor
    layout = pya.Layout()
    layout.read(os.path.join(build, "layout", "sielu_core_magic.gds"))
    top = layout.cell("sielu_core")
    poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    # one block over each resistor and its heads, as the kit's rppd cell draws it; the blocks of
    # neighbouring strips are closed into one, because EXTBlock needs 0.31 um of space
    block = (poly.interacting(body) + body).merged().sized(180).sized(200).sized(-200)
    top.shapes(layout.layer(111, 0)).insert(block.merged())
    layout.write(os.path.join(build, "gds", "sielu_core.gds"))

elif step == "png":
    view = pya.LayoutView()
    view.load_layout(os.path.join(build, "gds", "sielu_core.gds"), 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(os.path.join(root, "doc", "sielu_core_layout.png"), 900, 700)

else:
    raise ValueError("step must be cin, extblock or png")
