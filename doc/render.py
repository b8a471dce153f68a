# PNG of one GDS cell: klayout -zz -r doc/render.py -rd gds=IN -rd png=OUT
import math
import os
import pya

# picture scale
CELL_PX = 640
LETTER_PX = 16
# labels, leaders and the scale bar go on a layer that the kit does not use, drawn solid black
INK = pya.LayerInfo(1000, 0)

layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# KLayout draws the cell's own labels in an 8 px font, so they are hidden and drawn again as shapes
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(layer_props)
layout = view.cellview(index).layout()
top = layout.top_cell()
cell = top.dbbox()
scale = CELL_PX / max(cell.width(), cell.height())
height = LETTER_PX / scale
gap = height / 2
ink = top.shapes(layout.layer(INK))
font = pya.TextGenerator.default_generator()
# KLayout's font sizes its text by the glyph cell, in which a capital is 0.7 of the height
letter = font.text("M", layout.dbu, 1.0).bbox().height() * layout.dbu


def write(string, x, y, align="left"):
    region = font.text(string, layout.dbu, height / letter)
    box = region.bbox()
    left = x if align == "left" else x - box.width() * layout.dbu
    region.move(int(round(left / layout.dbu)) - box.left, int(round((y - height / 2) / layout.dbu)) - box.bottom)
    ink.insert(region)
    return region.bbox().to_dtype(layout.dbu)


# drawn layers
legend = []
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    name = props.name.split(" - ")[0]
    if (not props.has_children() and props.visible and props.layer_index() >= 0
            and not name.endswith(".label") and not top.bbox_per_layer(props.layer_index()).empty()):
        legend.append((props.layer_index(), name.replace(".drawing", "").replace(".", " ")))
    node.next()

# port labels with leaders
ports = {"left": [], "right": []}
for layer in layout.layer_indexes():
    shapes = top.begin_shapes_rec(layer)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            point = pya.DPoint(text.x * layout.dbu, text.y * layout.dbu)
            ports["left" if point.x < cell.center().x else "right"].append((point, text.string))
        shapes.next()
edges = {"left": cell.left - 4 * gap, "right": cell.right + 4 * gap}
outer = cell.right
for side, entries in ports.items():
    # labels closer than a line and a half are pushed upwards so that none overlaps another
    floor = -math.inf
    for point, string in sorted(entries, key=lambda entry: entry[0].y):
        y = max(point.y, floor + 1.5 * height)
        floor = y
        box = write(string, edges[side], y, "right" if side == "left" else "left")
        end = pya.DPoint(box.right + gap / 2 if side == "left" else box.left - gap / 2, y)
        ink.insert(pya.DPath([end, point], height / 8))
        ink.insert(pya.DBox(point.x - height / 6, point.y - height / 6, point.x + height / 6, point.y + height / 6))
        outer = max(outer, box.right)

# scale bar, a 1-2-5 step within 30 % of the width
decade = 10 ** math.floor(math.log10(0.3 * cell.width()))
length = max(step * decade for step in (1, 2, 5) if step * decade <= 0.3 * cell.width())
y = cell.bottom - 2 * height
ink.insert(pya.DBox(cell.left, y - height / 8, cell.left + length, y + height / 8))
for x in (cell.left, cell.left + length):
    ink.insert(pya.DBox(x - height / 16, y - height / 3, x + height / 16, y + height / 3))
write("%g um" % length, cell.left + length + gap, y)

# legend
x = outer + 3 * height
for row, (layer, name) in enumerate(legend):
    y = cell.top - height / 2 - 1.5 * height * row
    top.shapes(layer).insert(pya.DBox(x, y - height / 2, x + 2 * height, y + height / 2))
    write(name, x + 2 * height + gap, y)

write(top.name, cell.left, cell.top + 1.5 * height)

props = pya.LayerPropertiesNode()
props.source = str(INK)
props.fill_color = props.frame_color = 0x000000
props.dither_pattern = 0
view.insert_layer(view.end_layers(), props)

view.max_hier()
frame = top.dbbox().enlarged(height, height)
view.zoom_box(frame)
view.save_image(png, int(round(frame.width() * scale)), int(round(frame.height() * scale)))
