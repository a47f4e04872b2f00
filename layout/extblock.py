import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)
MARGIN_UM = 0.2    # as far as the kit's own rppd cell draws its pSD


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    poly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    margin = int(round(MARGIN_UM / layout.dbu))

    # Magic leaves the block layer out of rppd and rhigh, so the deck reads
    # their bodies as gate poly. Each resistor cell gets one box over its poly.
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "rhigh")):
            continue
        body = db.Region(cell.shapes(poly))
        if body.is_empty():
            sys.exit(f"extblock.py: {cell.name} has no poly")
        cell.shapes(extblock).insert(body.bbox().enlarged(margin, margin))

        # rhigh also needs nSD, drawn identical to its pSD, which Magic leaves out as well.
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(cell.shapes(psd))
        marked += 1

    layout.write(argv[2])
    print(f"extblock.py: {marked} resistor cells marked")


if __name__ == "__main__":
    main(sys.argv)
