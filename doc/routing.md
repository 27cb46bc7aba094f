# Routing inside a cell

The placer orders the fingers into columns, the router wires every signal net on a grid of columns and tracks, and the compactor turns columns into x positions. This note gives the rules that decide how much wiring a cell can hold. The template's values are in the row template note, and the figures of the probes are at its end.

## Grid

The router works on the placement's columns before any x position is known. A node is a column, a Metal1 track (0.42 um pitch) and a layer.

| layer | direction | moves |
|---|---|---|
| Metal1 | along its track, and up or down within a column | every column, tracks 2 to 13 |
| Via1 | between the layers at one node | any node whose column carries Metal2 |
| Metal2 | up or down within its column; along its track only in the second try | tracks 2 to 13 |

Metal1 runs along the tracks of both strips and of the gap. A Metal1 step up or down within a column is drawn as a short vertical piece in that column. The router tries first with Metal2 only up and down within a column, as before. Where that try fails, it tries again with Metal2 along the tracks as well (horizontal Metal2). Horizontal Metal2 inside a cell is OBS in the LEF (or part of its port's pin) and cuts the block's vertical Metal2 tracks over its span, so it is the second try and costs 3 per step against 2 for Metal1. A run along a track is one shape, M2.a (0.20 um) high, from 0.10 um before the centre of its first column to 0.10 um past its last. Its end columns carry a Via1 or vertical Metal2 and lie on whole sites; the columns it passes over need not.

Every column that carries Via1 or Metal2 is placed on a whole site from the cell's left edge (a multiple of 0.48 um), so that in-cell Metal2 lies on the block's vertical Metal2 tracks and takes exactly one of them. Cells are drawn from the left edge and are no longer centred in their width.

## Contacts on source and drain

A source/drain contact column gets contacts only where its net needs them, so that the rest of its strip is free for Metal1 along the strip.

- A signal net reaches a source/drain at one access track, chosen by the router from the tracks of that strip. The contacts are centred on the track where the diffusion allows it, and otherwise as close to it as Cnt.c allows, with Metal1 from the contacts to the track. Only the node of the access track is taken, unless the Metal1 over the contacts comes within M1.b of the largest shape that another net can put on a neighbouring track of the same column (a Via1 landing, 0.21 um high). Such a neighbouring node is then taken as well.
- A supply net (VSS in the n strip, VDD in the p strip) takes its contacts next to its rail and a Metal1 stripe out to the rail. Its stripe takes the tracks it comes within M1.b of. With one contact this is track 2 in the n strip and track 13 in the p strip.
- A finger too narrow to hold a contact centred on any track gets its contacts where the diffusion allows and Metal1 out to the nearest track of its strip. It needs no Via1 landing on the diffusion, because its net reaches it on Metal1.

Every source/drain gets one contact in this template. The rule behind the count is in the row template note (Contacts on source and drain).

## Gates

A gate is reached by a poly contact on a gap track, as before. Where the n and p fingers of a column share a gate net, the contact may sit on any gap track. Where they differ, the n gate is contacted on the lowest gap track and the p gate on the highest, and only the middle track passes that column in the gap.

## Shapes of different nets in one column

The compactor keeps shapes of different columns apart, but shapes of one column share an x position and must be kept apart by the router. In one column:

- Metal1 of different nets may take neighbouring tracks. A wire is 0.16 um high, a Via1 landing 0.21 um, a poly contact pad 0.16 um and a diffusion contact pad 0.26 um, and every pair of these on neighbouring tracks keeps M1.b (0.18 um) except two diffusion contact pads, which belong to one net.
- Metal2 of different nets keeps one free track between them where either is tall. A Metal2 node of a net is tall where the net has a Via1 or a step to another track there, because its Metal2 ends 0.145 um past the track (M2.c1 past Via1): two such ends on neighbouring tracks are 0.13 um apart and a tall end and a wire 0.175 um, under M2.b (0.21 um). A flat node (a wire along its track that passes the column) may stand beside another flat node, because two wires 0.20 um high on tracks 0.42 um apart are 0.22 um apart. A Via1 at the end of a run keeps its vertical landing, so run ends are tall.
- Metal2 of different columns is kept M2.b apart by the compactor's solve, which moves a column and widens the cell where two run ends face on one track.
- The Metal1 at a Via1 with no wire along the track (a pad and a landing, 0.069 um2) is under M1.d. The compactor widens it in x like any other short piece (row template note, Minimum areas).

## Placer

The placer pairs n and p fingers into columns and orders the pairs into chains of shared diffusion. The crossing count of a boundary between two columns is the number of signal nets with a terminal (a source/drain or a gate) on each side of it. A port is not counted for its pin, because the pin can sit anywhere on the gap tracks. The free tracks of a boundary are the usable tracks (2 to 13) less those that a supply or tie stripe takes in either of its two columns, and the overflow is the crossing count less the free tracks. One function gives the free tracks to the placer, the router, the report and the tests. The placer minimises, in this order:

1. the critical pairs' shortfall (a cell with no pairs file has none, see doc/stahl.md),
2. the largest overflow over all boundaries, where every overflow of −3 or less counts as −3,
3. the largest crossing count,
4. the number of columns (each diffusion break adds one),
5. the sum of the crossing counts.

The free tracks are an upper bound, because a net that ends at a column also takes a track there, and the two columns of a boundary can lose up to four tracks that way (two access stripes and two poly contacts). Below −3 more room gains nothing, and without the floor the placer added diffusion breaks for it (an AND2 grew from 7 to 8 columns). The floor of 3 was chosen on the probes: `onrow build` of the latch probe with the floor set to 1, 2, 3 and 4 in turn, on the tree of commit db34759 with only the floor changed, did not route at 1 or 2 and routed at 3 and 4.

The search runs from two starts, or three for a cell whose critical pairs divide it in two halves, and the placements are routed in order of cost, the earlier start first where the costs are equal. Where one does not route (in either try of the router), the next is routed, and where none routes the error is that of the first.

- The greedy chaining that shares the most diffusion, with ties broken by netlist order.
- The chaining along the signal flow. Each column pair gets a position between the inputs (0) and the outputs (1): the one that minimises the sum over signal nets of the squared distances between the pairs a net joins, each net of k pairs joining every two of them at weight 1/(k − 1), and each pair on an input port's net held to 0 and on an output port's net held to 1 by a spring of weight 1. Nets on more than an eighth of the pairs, and on more than four, are left out with their springs (clocks and enables span the cell in any order). A weight of 10⁻⁶ to 0.5 keeps the system regular, which Gaussian elimination with partial pivoting solves. Positions are rounded to steps of 10⁻⁶ and sorted, netlist order among equals. The chaining then takes, among the next 6 pairs of that order, the pair and orientation that shares the most diffusion with the last one. The share of an eighth and the window of 6 were chosen on the two-latch and flip-flop probes, and the margin is thin: at commit 4bf0482, with the two constants read from the environment in a build that was not kept, the flip-flop probe routed with 2 of 12 settings (a share of a sixth, an eighth or a tenth, a window of 4, 6, 8 or 12), an eighth with a window of 4 (176 sites) or 6 (171 sites).
- For a cell whose critical pairs divide its nets into two halves, the same flow order with the columns of one half on the left and of the other on the right, chained with the same window (doc/stahl.md, Placement of the pairs).

Every cell has its ties in the rail stripes (Row template hv33, section Rail stripes), so the placer has no tie column to place for reach. Ties that a netlist lists go into one column at the right end of every arrangement, where their Metal1 stripes to the rails take four tracks of that column only.

From each start, the search takes moves (swap two pairs, move a pair, reverse a run of pairs, flip a finger, exchange the p fingers of two pairs) drawn from an in-tree SplitMix64 generator with a fixed seed, and keeps a move that does not make the cost worse. A move that lowers the pairs' shortfall is kept whatever it does to the overflow. A reversed run is mirrored, so that diffusion shared inside it stays shared, and a pair left empty by an exchange is dropped, so that an n-only and a p-only pair can merge into one column. The search stops after 20,000 moves and returns the first placement it met at the least cost, so the same netlist always gives the same placement and a greedy order that cannot be improved stays as it is. `onrow build` prints, for every cell, the columns, the largest crossing count with its boundary, the free tracks there and the Metal1 tracks that the routes use, and the horizontal Metal2 tracks used at the busiest boundary with the block Metal2 tracks (whole sites) that their OBS cuts, or `no horizontal Metal2`.

## Router

The router is a negotiated-congestion router in the manner of PathFinder. Each round routes every net in a fixed order (most terminals first, then by name), and nets may share nodes at a price. A node's cost is its base cost plus its history cost, times one plus the present factor for each other net in conflict with it. Another net is in conflict with a node when it holds that node, or, for Metal2, a neighbouring track of the same column where either node is tall. A step that leaves a Metal2 node by a Via1 or to another track makes that node tall and pays for the flat neighbours it then conflicts with. After each round, every node in conflict raises its history cost by one, and the present factor grows by half. The rounds stop when every net is complete, no conflict remains and every port has, among the columns its pin can run over along its gap track (up to another net's Metal1), one that holds no Metal2 of another net; a port without one raises the history of the Metal2 in those columns like a conflict. A count of rounds (120) bounds the run. The count was raised from 60 and the cost of Metal2 along a track set to 3 on the two new probes, on a working tree (not committed) that routed with Metal2 along the tracks from the first try and had neither the pin rule nor the tie column's window: of 18 settings tried (60 or 120 rounds, 2.5, 3 or 4 per step, present growth 1.3, 1.5 or 2), the two-latch probe (then without ties) routed with 14 and the flip-flop probe with 3, this one among them. In the committed design both probes route in the first try, without Metal2 along the tracks, so these two settings are not what they route on; they were not chosen again. Equal costs are broken by column, then track, then layer.

`make route-score` routes 1,500 orders of split-gate columns drawn from a fixed seed, as a score and not a gate of CI. All 1,500 route with the cost above (commit f1bc7ff). With the history cost added after the present factor instead, as at commit 9d07f10, 1,470 of 1,500 routed.

Each path search is bounded by a count of expansions, and a search that reaches it, or finds no path at all, is an error at once. A conflict left after the last round is an error too. The error names every net in conflict, in order of name, up to four places of conflict (column, track and layer) with the count of the others, and the boundary of largest overflow on Metal1 in the last round (the nets whose wires cross it less its free tracks, and the nets on Metal2 along its tracks), the leftmost where several are equal.

Each port must hold a Metal1 node on a gap track, where its pin is drawn. The pin must hold a Via1 landing with M1.b to other Metal1 at a whole site from the cell's edge where no Metal2 of another net lies, so that the block router can reach it. A pin without such a site is widened to a site and a landing (0.77 um) and the positions are solved again, within the compactor's rounds of widening. A pin still without one after the last round is an error. Supply nets are not routed, because their stripes run to the rails.

## Checks

- The crossing count of a small netlist whose best order is known is compared with a count made in the test.
- A boundary with exactly as many free tracks as nets that cross it routes on Metal1, and one net more fails the Metal1 try with that boundary named. With Metal2 along the tracks a tie column passes 14 nets (8 on Metal1, 6 on Metal2, since a Via1 at each end of a run takes the neighbouring Metal2 tracks), and 15 fail with the nets and the boundary named. No two nets stand on neighbouring Metal2 tracks of a column unless both are flat there.
- Every Metal2 shape of every built cell and probe that is higher than wide is 0.20 um wide and centred on a whole site from the cell's left edge, read back from the written GDS. At least one probe has Metal2, and the check fails on a made-up shape that is off the grid. A shape wider than high must be 0.20 um high on a track from 2 to 13 and covered by the Metal2 of the written LEF: its OBS, or the pin of the port whose net it belongs to, since the LEF draws all metal of a port's net in its pin. No cell or probe of this part needs horizontal Metal2, so that check reads the router's fourteen-net capacity case, compacted and written as GDS and LEF; it fails on a made-up wire 1 nm past the OBS at either end, with no OBS, 5 nm off its track or on track 1.
- The count of contacts is 1 at the widest finger of each strip, and 2 for an nMOS column between two 2.82 um fingers.
- Two builds of the XOR probe in two processes give the same GDS bytes.
- Merged Metal1 and Metal2 of every built cell and probe meet M1.d and M2.d.
- The probes (XOR, a 36-transistor STAHL latch, a static two-input multiplexer, a buffer with small first stages and two STAHL latches that share CK, CKB, EN and ENB) build and pass the kit's DRC and LVS through a second signoff configuration that lists only the probes. The two-latch probe builds in `cargo test` at its width. The flip-flop probe does not build (row template note, Routing probes) and its test holds that miss as listed.
