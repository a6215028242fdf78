import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# Magic writes rhigh and rppd without EXTBlock, and rhigh without nSD. The kit's PCells draw
# EXTBlock over pSD and SalBlock together, so it is copied from those layers. nSD goes on rhigh
# only, exactly over pSD as in its PCell: the kit's deck reads GatPoly under pSD and nSD as
# rhigh, so nSD on an rppd would turn it into one.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
nsd = layout.layer(*NSD)
salblock = layout.layer(*SALBLOCK)
extblock = layout.layer(*EXTBLOCK)

resistors = [cell for cell in layout.each_cell() if cell.name.startswith(("rhigh", "rppd"))]
if not resistors:
    sys.exit(f"{path}: no rhigh or rppd cell")

for cell in resistors:
    implant = db.Region(cell.shapes(psd))
    if implant.is_empty():
        sys.exit(f"{path}: {cell.name} has no pSD")
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(implant)
    cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())

layout.write(path)
counts = {kind: sum(cell.name.startswith(kind) for cell in resistors) for kind in ("rhigh", "rppd")}
print(f"{path}: nSD and EXTBlock added to {counts['rhigh']} rhigh cell(s), EXTBlock to {counts['rppd']} rppd cell(s)")
