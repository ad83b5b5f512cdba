# EXTBlock over rppd resistors
#
# Run with klayout -zz -r layout/extblock.py -rd gds=FILE. Magic leaves
# EXTBlock (111/0) out of its GDS, so the rule of its own output style is
# redone here: the resistor body and its contact heads, grown by 0.18 um.

import pya

layout = pya.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)

# add the layer in every cell that holds a resistor body
count = 0
for cell in layout.each_cell():
    resistors = pya.Region(cell.shapes(body))
    if resistors.is_empty():
        continue
    heads = pya.Region(cell.shapes(poly)).interacting(resistors)
    grown = (resistors + heads).merged().sized(int(round(0.18 / layout.dbu)))
    cell.shapes(block).insert(grown)
    count += resistors.count()

layout.write(gds)
print(f"extblock: {count} resistor(s) in {gds}")
