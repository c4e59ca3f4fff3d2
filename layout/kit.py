"""The kit's KLayout side, shared by the layout scripts (layout/core.py, layout/ea.py):
the PCell library SG13_dev registered, a layout in the kit's technology with one top
cell, and the docs' picture of a GDS."""
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
KL = KIT + "/libs.tech/klayout"
sys.path += [KL + "/python", KL + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

# The marker, text and recognition layers only clutter a picture.
CLUTTER = (51, 52, 63, 40, 128, 99)


def new_layout(top_name):
    """A layout in the kit's technology (1 nm database unit) and its top cell."""
    tech = db.Technology.create_technology("sg13g2")
    tech.load(KL + "/tech/sg13g2.lyt")
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly, ly.create_cell(top_name)


def picture(gds, png, width, height, hidden=CLUTTER):
    """A PNG of the GDS with the kit's layer colours, every level shown, hidden's layers
    and every non-drawing datatype left out."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(KL + "/tech/sg13g2.lyp")
    view.max_hier()
    for it in view.each_layer():
        if it.source_layer in hidden or it.source_datatype != 0:
            it.visible = False
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
