import sys

import klayout.db as kdb

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_NM = 180


def main(path):
    layout = kdb.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = kdb.Region(cell.shapes(polyres))
        if body.is_empty():
            sys.exit(f"{path}: {cell.name} has no PolyRes")
        if cell.shapes(extblock).is_empty():
            grown = body.sized(int(GROW_NM / (layout.dbu * 1000)))
            cell.shapes(extblock).insert(grown.merged())
            fixed += 1
    layout.write(path)
    print(f"{path}: EXTBlock added to {fixed} resistor cells")


if __name__ == "__main__":
    main(sys.argv[1])
