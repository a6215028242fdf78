import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# Magic writes rhigh without nSD and EXTBlock. The kit's PCell draws nSD exactly over pSD,
# and EXTBlock over pSD and SalBlock together, so both are copied from those layers here.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
nsd = layout.layer(*NSD)
salblock = layout.layer(*SALBLOCK)
extblock = layout.layer(*EXTBLOCK)

resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
if not resistors:
    sys.exit(f"{path}: no rhigh cell")

for cell in resistors:
    implant = db.Region(cell.shapes(psd))
    if implant.is_empty():
        sys.exit(f"{path}: {cell.name} has no pSD")
    cell.shapes(nsd).insert(implant)
    cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())

layout.write(path)
print(f"{path}: nSD and EXTBlock added to {len(resistors)} rhigh cell(s)")
