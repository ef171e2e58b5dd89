import klayout.db as db

# GDS numbers are written out here rather than read from the kit's layer map, so that a
# wrong layer in the script shows up
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write(path, boxes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))


def tie_reach(path, reach):
    # substrate tie at x 0 to 1, N+ strip ending reach um beyond it, and an NWell
    # beside the strip end holding P+ (no tie) and an N+ tap (not checked)
    end = 1 + reach
    write(path, [
        (ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5)),
        (ACTIV, (2, 0, end, 1)),
        (NWELL, (end + 1, -5, end + 20, 6)),
        (ACTIV, (end + 3, 0, end + 4, 1)), (PSD, (end + 2.5, -0.5, end + 4.5, 1.5)),
        (ACTIV, (end + 15, 0, end + 16, 1)),
    ])


def isolated_well(path):
    # N+ in the isolated p-well of an nBuLay box, 30 um from the only substrate tie
    write(path, [
        (ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5)),
        (NWELL, (20, -10, 42, -8)), (NWELL, (20, 9, 42, 11)),
        (NWELL, (20, -10, 22, 11)), (NWELL, (40, -10, 42, 11)),
        (NBULAY, (20, -10, 42, 11)),
        (ACTIV, (30, 0, 31, 1)),
    ])


def untied(path):
    write(path, [(ACTIV, (0, 0, 2, 1)), (ACTIV, (10, 0, 12, 1))])


def wide_pair(path, layer, width, space, run, inductor=False):
    # a line width um wide and run + 2 um long, with a neighbor space um away over run um
    neighbor = min(width, 2.0)
    boxes = [
        (METALS[layer], (0, 0, run + 2, width)),
        (METALS[layer], (1, width + space, 1 + run, width + space + neighbor)),
    ]
    if inductor:
        boxes.append((IND, (-5, -5, run + 7, width + space + neighbor + 5)))
    write(path, boxes)


def two_tops(path):
    write(path, [(METALS["Metal1"], (0, 0, 1, 1))], cells=("LEFT", "RIGHT"))


def empty(path):
    write(path, [])


POLYRES = (128, 0)


def resistor_bodies(path):
    # two poly resistor bodies, 1 by 20 um, at x 0 and 10 um; no device near a tie matters
    write(path, [(POLYRES, (0, 0.6, 1, 20.6)), (POLYRES, (10, 0.6, 11, 20.6)),
                 (ACTIV, (30, 0, 31, 1)), (PSD, (29.5, -0.5, 31.5, 1.5))])


def ambiguous_bodies(path):
    # two small bodies placed so that net_0_5_10 reads as (0.5, 10) in the first and as
    # (0, 5.1) in the second; no device near a tie matters
    write(path, [(POLYRES, (0.2, 9, 1, 11)), (POLYRES, (-0.5, 4, 0.1, 6)),
                 (ACTIV, (30, 0, 31, 1)), (PSD, (29.5, -0.5, 31.5, 1.5))])
