# Cell pictures

The PNG files here are drawn by `draw.py` through `make pictures`, which builds every cell of the Makefile's CELLS list and draws each one in KLayout with the kit's own layer properties. The committed pictures were generated at commit acd639f. They are not hand-edited, so a change to a cell or to `draw.py` is followed by a new run of `make pictures`.
