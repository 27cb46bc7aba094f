# GDS layers of the kit's layer table, and the template's site, for the cells that tests draw
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
TEXT = (63, 0)
PRBOUNDARY = (189, 0)

SITE = 0.48
HEIGHT = 6.30
