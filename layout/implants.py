import klayout.db as db

# input and output come from -rd on the klayout command line
layout = db.Layout()
layout.read(input)
gatpoly = layout.layer(5, 0)
polyres = layout.layer(52, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)

# Magic writes rhigh without nSD and EXTBlock, and rppd without EXTBlock.
# Both cover the resistor body and its heads, as the kit's own cell draws them.
for cell in layout.each_cell():
    if not cell.name.startswith(("rhigh", "rppd")):
        continue
    body = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
    cover = body.merged().sized(180)
    cell.shapes(extblock).insert(cover)
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(cover)

layout.write(output)
