# Row template hv33

Every onrow cell sits on one row template, `templates/hv33.toml`. The template fixes the vertical stack of a 3.3 V thick-oxide cell: the rails with a tie stripe under each, an nMOS strip over the VSS rail, a gap of pin tracks, a pMOS strip under the VDD rail, and the wells and implants around them. The horizontal positions come from the compactor, cell by cell.

All values below are in um, with y measured from the cell's bottom edge. `onrow build` reads the rule values from the kit's KLayout DRC deck (see `onrow rules`) and checks every template value against them before it draws anything. A value that breaks its rule stops the build with the rule's name. The kit's DRC and signoff's abutment check then judge the drawn result.

## Site and height

| value | um | set by |
|---|---|---|
| site `onrow_hv33` width | 0.48 | the Metal2 PITCH of the kit's technology LEF, read at build time |
| track pitch | 0.42 | the Metal1 PITCH of the technology LEF |
| height | 6.30 (15 tracks) | the stack below |
| symmetry | Y (site), X Y (cells) | rows are flipped to share rails |

Cell widths are whole sites. The smallest cell, hvfill_1, is one site. A cell is drawn from its left edge, so that every column that carries Metal2 sits on a whole site from that edge, and the slack of less than one site lies on its right.

## Rails and tracks

| value | um | set by |
|---|---|---|
| VSS rail | Metal1, 0.44 wide, centred on y = 0 | stripes of other nets keep M1.b (0.18) from it |
| VDD rail | Metal1, 0.44 wide, centred on y = 6.30 | as VSS |
| usable tracks | 2 to 13 | a via landing (0.29 by 0.21, from V1.a, V1.c and V1.c1) on a track keeps M1.b from both rails |
| n strip tracks | 2, 3, 4 | via landings on n stripes |
| pin tracks (gap) | 5, 6, 7 (y = 2.10, 2.52, 2.94) | via landings keep M1.b from the stripes of both strips |
| p strip tracks | 8 to 13 | via landings on p stripes |

Each port has one pin on a gap track. The compactor runs each pin along its track until it is M1.b from the next Metal1 of another net or M1.b / 2 from a side edge, so that the block router has the longest reach and abutting pins keep M1.b. A pin must hold a Via1 landing of the block router at a whole site where the cell has no Metal2 of another net. A pin too short for that is widened to a site and a landing (0.77 um) and the positions are solved again.

## Rail stripes

Every cell carries its own ties, as the kit's own standard cells do. A `ptap1` stripe lies under the VSS rail and an `ntap1` stripe under the VDD rail, each across the cell's whole width and centred on its edge, so that abutting cells and flipped rows join them into one stripe along the row.

| value | um | set by |
|---|---|---|
| ptap stripe | Activ from y = -0.15 to 0.15, x from 0 to the cell's width | centred on the bottom edge; its height holds a contact and Cnt.c (0.07) on both sides |
| ptap stripe pSD | y -0.18 to 0.18, 0.075 past each side edge | pSD.c1 (0.03) around the stripe, also at a row's end; at least pSD.a (0.31) high |
| ntap stripe | Activ from y = 6.15 to 6.45, x from 0 to the cell's width | centred on the top edge, as the ptap stripe; pSD.d1 (0.03) above the pSD band |
| contacts | one on every site, at x = 0.24 + 0.48 k, centred on the edge | under the rail, which covers each by M1.c1 (0.05) or more |

The ptap stripe carries a Substrate marker over its pSD with a TEXT label `sub!`, and the cell's NWell a TEXT label `well`, as hvtap's ties always had. The kit's KLayout LVS deck extracts the two stripes as an `ntap1` and a `ptap1` from these labels. The netlist does not list the rail ties. Their length follows the compacted width, so the CDL writer adds them after compaction as `Rrail_ntap VDD well ntap1` and `Rrail_ptap VSS sub! ptap1`, with w the stripe's height (0.30) and l the cell's width, and puts the MOS bodies on the nets behind them (`well` for the pMOS, `sub!` for the nMOS). A netlist device named `rail_ntap` or `rail_ptap`, or a MOS terminal on `well` or `sub!`, stops the CDL writer.

## Strips

| value | um | set by |
|---|---|---|
| n active | 0.58 to 1.86 | bottom: pSD.j1 (0.40) above the ptap stripe's pSD, which also keeps pSD.d, Act.b from the stripe and Gat.d from the gate end caps; top: via landings on track 5 keep M1.b from the stripes, and a poly contact on track 5 keeps Cnt.e (0.14) from the active (bounds 1.835 and 1.88) |
| n contacts | 0.65 to 1.765 | Cnt.c (0.07) inside the active, and the stripe end M1.c1 (0.05) past the last contact keeps M1.b from a landing on track 5 |
| p active | 3.18 to 5.72 | bottom: Cnt.e from a poly contact on track 7, NW.c1 (0.62) inside the NWell; top: pSD.i1 (0.40) inside the pSD band, which ends pSD.d1 below the ntap stripe |
| p contacts | 3.275 to 5.65 | as for the n contacts, against track 7 and the p active |

The strip heights are the largest finger widths: 1.28 for the nMOS and 2.54 for the pMOS. The netlist reader folds wider devices into fingers. The gate end caps (Gat.c, 0.18) of two flipped rows keep Gat.b apart, and those of each strip keep Gat.d (0.07) from the stripe beside them.

## Wells, implant and thick oxide

| layer | extent | set by |
|---|---|---|
| NWell | y 2.48 to 7.07, 0.62 past each side edge | bottom: NW.d1 (0.62) above the n active; top: NW.e1 (0.62) above the ntap stripe, so that flipped rows merge; sides: NW.e1 past the ntap stripe's ends, which also gives NW.c1 around P+ diffusion at the edge margin |
| pSD band | y 2.48 to 6.12, 0.075 past each side edge | bottom: pSD.j1 (0.40) above the n gates and pSD.i1 below the p gates, placed on the NWell edge; top: pSD.d1 (0.03) below the ntap stripe, which leaves bands of flipped rows 0.36 apart (pSD.b, 0.31); sides: pSD.c (0.18) less Act.b / 2 |
| ThickGateOx | y -0.42 to 6.72, 0.27 past each side edge | TGO.a (0.27) past each stripe, below, above and at the side edges; TGO.c (0.34) around every gate; TGO.f (0.86) for a one-site cell |

Layers that reach past a side edge or past the top and bottom edges overlap the neighbour's and merge with them. The stripes run to the side edges, so the NWell and ThickGateOx must reach past them by NW.e1 and TGO.a wherever a row ends. The kit's deck does not flag a stripe that crosses the ThickGateOx edge, so the template keeps TGO.a by its own check, and the row array of `check/rowarray.py` measures it on every free edge (Taps and rows below). The pSD band once reached the top edge, and bands of flipped rows then met along the VDD rail. Where one band ended beside a tap cell, the two made necks 0.15 wide, which signoff's abutment check found under pSD.a. The band has stopped short of the top edge since.

No cell carries DigiBnd or any other marker that selects relaxed rules in the kit's deck.

## Taps

hvtap is the row's end cell. It carries the rail stripes like every cell and holds one more `ntap1` and one more `ptap1` of its own (0.30 by 1 um), in one column. Their tie zones are bounded by the stripes.

| value | um | set by |
|---|---|---|
| ptap zone | y 0.36 to 1.86 | Act.b (0.21) above the ptap stripe; its pSD (below) then meets the stripe's pSD and merges with it; NW.f1 (0.62) below the NWell |
| ptap pSD | 0.18 around the ptap | pSD.c1 at least; in x at least pSD.b / 2 from a side edge, so that two abutting hvtaps keep pSD.b |
| ntap zone | y 3.18 to 5.94 | Act.b below the ntap stripe; NW.e1 inside the NWell |
| pSD notch over an ntap | 0.03 beside and below the ntap, up through the band's top | pSD.d1, widened where needed so that the notch is pSD.b (0.31) wide |

The template check also takes the other side of the ptap's choice: a ptap pSD that does not merge with the stripe's must stand pSD.b from it. Every tie that a netlist lists is checked at the netlist, with file and line. Its w and l must each hold a contact and its enclosure (Cnt.a + 2 Cnt.c, 0.30 um), w × l must reach Act.d, l must fit the tie zone, and w must be an even count of grid steps because the tie is centred on its column. The PyCell library gives 0.78 um as the least size of its own `ntap1` and `ptap1`. That figure sizes the PyCell's drawing and is not applied here, and the kit's DRC accepts hvtap's 0.30 um ties.

The drawn size of a tie is the w (across) and l (along the strip) of the netlist, so that the CDL matches the area and perimeter that the kit's LVS deck extracts. hvtap's own ties and its rail stripes join the same two nets, and the deck combines such parallel ties into one device by adding their areas and perimeters. `check/tapcheck.py` therefore combines the CDL's ties the same way before it compares them with the extracted ones, and passes only when every group agrees in area and perimeter to far less than one grid step and the comparison is clean. It runs on every cell in `make checks`, because signoff's lvs treats ties as wires. For hvinv_1 (1.44 um wide) it reports A = 0.432 um2 and P = 3.48 um for each stripe on both sides, which are 0.30 × 1.44 and 2 × (0.30 + 1.44), and for hvtap A = 0.732 um2 and P = 6.08 um for two ties combined into one, which adds the 0.30 by 1 um tie (0.30 um2, 2.6 um) to the stripe (`make tapcheck` at commit 76973a9). hvtap has no pSD band, so its ntap keeps pSD.d1 from the bands that its neighbours extend into it.

The kind of a cell follows its devices. A cell with any MOS device is a logic cell (LEF CLASS CORE), a cell whose netlist lists ties and no MOS device is the tap (CORE WELLTAP), and a cell whose only devices are the rail ties is fill (CORE SPACER). A logic cell whose netlist lists its own `ntap1` and `ptap1` still builds. They are extra ties in one column at the cell's right end, drawn as in hvtap, with a notch in the pSD band over the ntap. The notch runs up through the top of the band, because the band above the ntap would be narrower than pSD.a. Where the notch comes within pSD.a of a band end, it runs out to that end. The column's Metal1 stripes to the rails block the tracks that they cross in that column (tracks 2 and 3 for a ptap 1 um long, 12 and 13 for an ntap).

## Tap policy

Every cell is checked for latch-up reach after compaction. Every point of MOS diffusion inside the NWell (P+) must lie within LU.a of an ntap, and every point of MOS diffusion outside it (N+) within LU.b of a ptap. LU.a and LU.b are 20 um each. The ties counted are the cell's own: its rail stripes and any ties that its netlist lists. Distances are straight lines, and each tie is measured from the row of the diffusion that lies farther from it in y, which can only overstate a distance. A cell out of reach stops the build with an error that names LU.a or LU.b, the cell and the farthest point.

With the stripes, every point of MOS diffusion lies straight below or above a stripe, at most 2.97 um from the ntap stripe (the bottom of the p strip) and 1.71 um from the ptap stripe (the top of the n strip). No cell is refused for its width, and an inverter of 92 fingers (wider than two reaches of LU.a) builds. This follows the usual layout practice of hardened libraries against single-event latch-up, with every transistor within about 3 um of a tie. We claim no single-event latch-up figure, because none was measured.

A block therefore needs no tap column. OpenROAD places the flip-flop probe, 89.28 um wide, in rows ended by hvtap with no tap between (`make placement`, Taps and rows below).

## What the stripes cost

The height stays 15 tracks. The n active now starts at 0.58 um instead of 0.40, so the largest nMOS finger falls from 1.46 to 1.28 um, and the p active ends at 5.72 um instead of 5.745, so the largest pMOS finger falls from 2.565 to 2.54 um. hvinv_1, hvxor2, hvstahl, hvtap and hvfill_1 keep their widths (3, 13, 54, 3 and 1 sites), because none of their fingers is wider than 1.28 um. The two-stage buffer probe grew from 7 to 11 sites: its 2.8 um nMOS took two fingers of 1.4 um and now takes four of 0.7 um, since three fingers of 2.8/3 um are off the grid. The two-latch probe grew from 109 to 112 sites with its tie column taken out, on the placement that the search now finds.

## Taps and rows

Three checks stand for the rows that a block makes of these cells.

- `check/rowarray.py` builds three rows of every cell, in both flips, with hvtap beside every cell and at both ends of every row, from the built GDS. Rows alternate R0 and MX, so that neighbouring rows share a rail. It runs the kit's DRC with both decks and without the density rules, and measures on the merged layers that every Activ lies TGO.a inside ThickGateOx and every N+ tie NW.e1 inside NWell, which covers the outermost rows' free edges and the row ends. It runs in `make checks` through its test.
- `check/place_rows.py` runs `check/place_rows.tcl` in OpenROAD on two flip-flop probes, two hvstahl and some hvinv_1 and hvxor2 (`tests/cases/placement/placement_rows.v`) in three rows at 0.88 utilisation. hvtap ends every row as the end cap, and no tap is inserted inside a row. Global and detailed placement run, then `check_placement`, and the check fails when a row holds another hvtap or the probe sits in a row alone. It runs in `make checks` (`make placement`).
- `check/tapcheck.py` runs on every cell (above).

## Contacts on source and drain

A source/drain gets contacts only where its net needs them, so that the rest of its strip is free for Metal1 along the strip. A signal net reaches it at one access track, and a supply net takes its contacts next to its rail with a stripe out to the rail (Routing inside a cell, section Contacts on source and drain).

The count of contacts follows the resistance that they add. A contact to diffusion has 22 ohm in the kit's technology LEF (Cont RESISTANCE), the larger of the kit's two figures (its parasitic technology file gives 17 ohm for ContIntActiv). The on-resistance of a finger is VDD over its saturation current, 6.19 kohm um for the nMOS (0.533 mA/um) and 13.13 kohm um for the pMOS (0.251 mA/um). The currents come from the kit's typical models at 3.3 V and 27 C with the least lengths (`make on-current`, bench/on_current.sp). A column gets the fewest contacts whose parallel resistance is at most 2 % of the on-resistance of the fingers it serves, because the characterised delays are compared within 5 %:

    contacts = ceil(22 ohm / (0.02 × R_on / (w_left + w_right)))

An nMOS column between two fingers needs a second contact only above 2.81 um per finger, and a pMOS column above 5.96 um. In this template every source/drain therefore gets one contact. A second contact on a 0.34 um pitch would take both neighbouring tracks of its access track, which is why the count is kept to what the resistance asks. The average current is small beside the stripe's limit: an inverter that toggles 50 fF at 100 MHz draws 16.5 uA, and the technology LEF allows 1 mA per um of Metal1 width, 160 uA for a 0.16 um stripe.

## Devices

The netlist reader takes the limits of `sg13_hv_nmos` and `sg13_hv_pmos` from the technology JSON that the kit's PyCells read (`nmosHV_minL`, `nmosHV_minW`, `nmosHV_maxL`, `nmosHV_maxW`, `nmosHV_maxNG` and the same for `pmosHV`). The least lengths must equal Gat.a3 (0.45 um, nMOS) and Gat.a4 (0.40 um, pMOS) of the extra deck, or the build stops. `onrow rules` prints every limit with its source.

| limit | nMOS | pMOS |
|---|---|---|
| l | 0.45 to 10 um | 0.40 to 10 um |
| w of one finger | 0.30 to 10 um | 0.30 to 10 um |
| fingers (ng × m) | at most 100 | at most 100 |

A gate length must be an even count of grid steps, because the gate is centred on its column. A device wider than its strip (1.28 um for the nMOS, 2.54 um for the pMOS) is folded into fingers of equal width on the grid. The count is the fewest that fit the strip, or the next larger count that splits the width equally, up to three more than the fewest. A 4 um nMOS takes four fingers of 1.0 um, and a 2.8 um nMOS four of 0.7 um, because three fingers of 2.8/3 um are off the grid. A width that no count in that range splits stops the build and names the nearest widths that do, each with its finger count. In the n strip, 2.93 um is 586 grid steps and splits into none of three to six fingers, while 2.925 um and 2.94 um split into three. An explicit `ng` whose fingers fit the strip is kept. The body of an nMOS must be VSS and that of a pMOS VDD in the netlist, because the cell has no other wells. The CDL puts them on the nets behind the rail ties (Rail stripes).

Rail names are matched as the kit's KLayout LVS matches them, without regard to case, so a port vdd is the VDD rail. Every cell must have both rails. The port directions come from the netlist's `*.PININFO` line in the kit's CDL form (I, O, B, and P or G on the rails), which is copied into the CDL and sets the LEF directions.

## Minimum areas

| rule | um2 | met by |
|---|---|---|
| M1.d | 0.09 | widening a Metal1 piece in x |
| Act.d | 0.122 | widening a piece of MOS diffusion in x |
| M2.d | 0.144 | lengthening a Metal2 run at both ends |

Metal2 runs are vertical, and each run is lengthened evenly at both ends before the positions are solved. A one-step run (0.71 um with its via landings) grows to 0.72 um.

Metal1 and Activ pieces are measured after the positions are solved and the pins are drawn. The tallest shape of each short piece is widened past both ends of the piece by the least whole-grid width that makes up the area, and the positions are solved again, so that every spacing sees the wider shape. Widening in x never moves a shape in y, so shapes in one column stay apart. This repeats for at most 8 rounds. A piece still short after the last round stops the build with an error that names the rule and the piece.

The usual short piece is the Metal1 pad of a poly contact (0.26 by 0.16 um, 0.0416 um2) whose pin is hemmed in by the stripes of other nets. In a single transmission gate, the pad of the p gate between the stripes of its two terminals grows to 0.565 um.

Ties are never widened, because their drawn size must match the w and l of the netlist. The netlist reader therefore stops a tie under Act.d with its file and line, and the compactor stops one that reaches it by another way.

## hvfill_1

hvfill_1 is the template's empty site: rails, rail stripes, NWell, pSD band and ThickGateOx, and nothing else. It is drawn with the template and comes before any other cell, because a placed row with a one-site gap has NWell 0.48 apart (NW.b is 0.62), ThickGateOx 0.48 apart (TGO.e is 0.86), and an NWell island with no tap. With the stripes it also keeps the ties, wells and implants of a row unbroken.

## Routing probes

Six probes in `tests/cases/build` measure how much wiring the template holds: an XOR of two inverters and two stacks, the 36-transistor STAHL latch of the plan's topology with small feedback devices, a static two-input multiplexer (an AOI22 and an output inverter) with a small select inverter, a two-stage buffer with a small first stage, two STAHL latches that share CK, CKB, EN and ENB (hvstahlsdff without its multiplexers), and the plan's hvstahlsdff topology (a CKB inverter for each half of each latch, weak keepers on Q0 and Q1 of both latches, the input and output multiplexers as AOI22s with inverters, buffers on Q and SO, and the ENB inverter). Since the rail stripes came, no probe lists ties of its own. The crossing count of a boundary is the number of signal nets with a terminal on each side of it; the Metal1 tracks used are the Metal1 wires of distinct nets across the busiest boundary, and the Metal2 tracks those that run along a track there (Routing inside a cell, sections Placer and Router).

| probe | devices | columns | largest crossing | Metal1 tracks used (of 12) | Metal2 tracks along | width (sites) | area (um2) | kit DRC | kit LVS |
|---|---|---|---|---|---|---|---|---|---|
| hvxor2_probe | 12 | 13 | 4 | 4 | 0 | 13 | 39.312 | pass | pass |
| hvstahl_probe | 36 | 49 | 6 | 6 | 0 | 50 | 151.200 | pass | pass |
| hvmux2_probe | 12 | 17 | 3 | 3 | 0 | 17 | 51.408 | pass | pass |
| hvbuf_2_probe | 4 | 12 | 2 | 2 | 0 | 11 | 33.264 | pass | pass |
| hvstahl2_probe | 72 | 98 | 10 | 10 | 0 | 112 | 338.688 | pass | pass |
| hvstahlsdff_probe | 114 | 155 | 9 | 9 | 0 | 186 | 562.464 | pass | pass |

The figures are the output of `onrow build` in `make probes`, and the DRC and LVS results those of the same run (`signoff run signoff/probes.toml --only drc,lvs`), at commit 76973a9. Before the rail stripes, hvbuf_2_probe was 7 sites, hvstahl2_probe 109 sites with a tie column, and the flip-flop probe stopped at 171 sites on LU.a, because its one tie column could not serve both halves.

Both wide probes route in the router's first try (Metal1, with Metal2 only within a column). No probe needs Metal2 along the tracks. The router's own capacity case (fourteen nets across a tie column) does, and its written GDS had no Metal1, Via1 or Metal2 finding in the kit's DRC (design review, Fourth review).
