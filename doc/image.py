# GDS of a cell turned 180 degrees about its middle, partner labels swapped:
# klayout -zz -r doc/image.py -rd gds=IN -rd out=OUT -rd partners="GA GB"
import pya

names = partners.split()
if len(names) % 2:
    raise RuntimeError("partners must be net pairs, not '%s'" % partners)
swap = {}
for first, second in zip(names[0::2], names[1::2]):
    swap[first] = second
    swap[second] = first

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
top.flatten(True)
box = top.bbox()
turn = pya.Trans(pya.Trans.R180, pya.Vector(box.left + box.right, box.bottom + box.top))
for layer in layout.layer_indexes():
    shapes = top.shapes(layer)
    shapes.transform(turn)
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string in swap:
            shape.text_string = swap[shape.text_string]
layout.write(out)
