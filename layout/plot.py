# Datasheet picture of one GDS cell, drawn by KLayout in batch mode:
#   klayout -zz -r layout/plot.py -rd gds=build/gds/qcore.gds -rd png=doc/qcore_layout.png [-rd cell=NAME]

import os
import sys

import pya

# Layers drawn (GDS layer, datatype)
SHOWN = {
    (64, 18),  # dnwell
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 44),  # licon1
    (67, 20),  # li1
    (67, 44),  # mcon
    (68, 20),  # met1
    (68, 44),  # via
    (69, 20),  # met2
    (69, 44),  # via2
    (70, 20),  # met3
    (70, 44),  # via3
    (71, 20),  # met4
    (89, 44),  # capm
}

MAX_HEIGHT = 900
MARGIN = 0.02


# Under KLayout, sys.exit with a message string exits with status 0 and drops the
# message, so the message is written first and the exit is given a number.
def fail(message):
    sys.stderr.write("plot.py: " + message + "\n")
    sys.exit(1)


def argument(name, default=None):
    value = globals().get(name, default)
    if value is None:
        fail("missing -rd %s=..." % name)
    return value


gds = argument("gds")
png = argument("png")
cell_name = argument("cell", "")
width = int(argument("width", "1200"))
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.isfile(gds):
    fail("GDS file not found: " + gds)
if not os.path.isfile(layer_file):
    fail("layer properties not found: " + layer_file)

# Load and pick the cell
view = pya.LayoutView()
try:
    index = view.load_layout(gds, False)
except RuntimeError as error:
    fail("cannot read %s (%s)" % (gds, error))
cellview = view.cellview(index)
layout = cellview.layout()

if cell_name:
    cell = layout.cell(cell_name)
    if cell is None:
        fail("no cell %s in %s" % (cell_name, gds))
else:
    tops = layout.top_cells()
    if not tops:
        fail("no top cell in " + gds)
    if len(tops) > 1:
        fail("%d top cells in %s, pick one with -rd cell=NAME" % (len(tops), gds))
    cell = tops[0]
cellview.cell = cell

box = cell.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    fail("cell %s in %s has no shapes" % (cell.name, gds))

# Layer colours and visibility
view.load_layer_props(layer_file)
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    node.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Image size from the cell outline
box = box.enlarged(MARGIN * max(box.width(), box.height()))
height = round(width * box.height() / box.width())
if height > MAX_HEIGHT:
    height = MAX_HEIGHT
    width = round(height * box.width() / box.height())

directory = os.path.dirname(png)
if directory:
    os.makedirs(directory, exist_ok=True)
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print("plot.py: %s of %s to %s, %d x %d pixels" % (cell.name, gds, png, width, height))
