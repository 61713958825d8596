# ==============================================================================
# extblock.py              Adds EXTBlock over the rppd strips of a GDS
# ==============================================================================
# Magic writes rppd without EXTBlock (111/0), and without it neither the kit's
# decks nor Magic's own GDS reader see a resistor. The block is drawn as the
# kit's PCell draws it, over the strip's pSD. Run as
#   klayout -b -r layout/extblock.py -rd gds=FILE

import sys

import klayout.db as db

PSD      = (14, 0)
SALBLOCK = (28, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    index = {name: layout.layer(*pair) for name, pair in
             (("psd", PSD), ("salblock", SALBLOCK), ("polyres", POLYRES), ("extblock", EXTBLOCK))}

    added = 0
    for cell in layout.each_cell():
        local = {name: db.Region(cell.shapes(layer)) for name, layer in index.items()}
        bodies = local["polyres"] & local["salblock"] & local["psd"]
        if bodies.is_empty():
            continue
        block = local["psd"].merged().interacting(bodies) - local["extblock"]
        if block.is_empty():
            continue
        cell.shapes(index["extblock"]).insert(block)
        added += 1

    layout.write(path)
    print(f"extblock: added in {added} cells of {path}")


if __name__ == "__main__":
    if "gds" not in globals():
        print("extblock: give the GDS with -rd gds=FILE", file=sys.stderr)
        sys.exit(1)
    main(globals()["gds"])
