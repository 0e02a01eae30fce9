#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gds_layers.py    add EXTBlock and pSD over rppd resistors
# -----------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
MARGIN   = 0.18

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
index = {pair: layout.layer(*pair) for pair in (GATPOLY, NSD, PSD, EXTBLOCK, POLYRES)}
grow = round(MARGIN / layout.dbu)

# Body and heads, cell by cell
# rhigh shares PolyRes but carries nSD, so any PolyRes under nSD is left alone.
count = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(index[POLYRES]))
    if body.is_empty():
        continue
    body -= db.Region(cell.shapes(index[NSD]))
    heads = db.Region(cell.shapes(index[GATPOLY])).interacting(body)
    cover = (body + heads).merged().sized(grow)
    cell.shapes(index[EXTBLOCK]).insert(cover)
    cell.shapes(index[PSD]).insert(cover - db.Region(cell.shapes(index[PSD])))
    count += cover.count()

layout.write(target)
print(f'{target}: EXTBlock and pSD over {count} rppd region(s)')
