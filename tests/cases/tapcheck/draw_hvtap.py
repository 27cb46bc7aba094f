import argparse

import klayout.db as db

WIDTH = 1.92  # four sites
HEIGHT = 6.30  # fifteen Metal1 tracks
TIE = (0.81, 1.11)  # tie Activ, left and right

ACTIV = (1, 0)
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


def draw(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hvtap")

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))

    def tie(bottom):
        left, right = TIE
        box(ACTIV, left, bottom, right, bottom + 0.64)
        for y in (bottom + 0.07, bottom + 0.41):
            box(CONT, left + 0.07, y, left + 0.23, y + 0.16)

    box(THICKGATEOX, 0, 0, WIDTH, HEIGHT)
    box(PRBOUNDARY, 0, 0, WIDTH, HEIGHT)

    # rails
    for y, name in ((0, "VSS"), (HEIGHT, "VDD")):
        box(METAL1, 0, y - 0.24, WIDTH, y + 0.24)
        box(METAL1_PIN, 0, y - 0.24, WIDTH, y + 0.24)
        label(METAL1_TEXT, name, WIDTH / 2, y)

    # NWell tie
    box(NWELL, 0, 3.30, WIDTH, HEIGHT + 0.42)
    tie(5.20)
    box(METAL1, TIE[0], 5.22, TIE[1], HEIGHT)

    # substrate tie
    tie(0.46)
    box(PSD, TIE[0] - 0.18, 0.28, TIE[1] + 0.18, 1.28)
    box(METAL1, TIE[0], 0, TIE[1], 1.08)
    box(SUBSTRATE, TIE[0], 0.46, TIE[1], 1.10)

    if labels:
        label(TEXT, "sub!", WIDTH / 2, 0.78)
        label(TEXT, "well", WIDTH / 2, 5.52)

    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--no-labels", action="store_true")
    args = parser.parse_args()
    draw(args.gds, not args.no_labels)
