# Row template hv33

Every onrow cell sits on one row template, `templates/hv33.toml`. The template fixes the vertical stack of a 3.3 V thick-oxide cell: the rails, an nMOS strip over the VSS rail, a gap of pin tracks, a pMOS strip under the VDD rail, and the wells and implants around them. The horizontal positions come from the compactor, cell by cell.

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

## Strips

| value | um | set by |
|---|---|---|
| n active | 0.40 to 1.86 | bottom: stripes start at 0.42, M1.b above the rail (lowest bound 0.38); top: via landings on track 5 keep M1.b from the stripes, and a poly contact on track 5 keeps Cnt.e (0.14) from the active (bounds 1.835 and 1.88) |
| n contacts | 0.47 to 1.765 | Cnt.c (0.07) inside the active, and the stripe end M1.c1 (0.05) past the last contact keeps M1.b from a landing on track 5 |
| p active | 3.18 to 5.745 | bottom: Cnt.e from a poly contact on track 7, NW.c1 (0.62) inside the NWell; top: pSD.i1 (0.40) inside the pSD band |
| p contacts | 3.275 to 5.675 | as for the n contacts, against track 7 and the p active |

The strip heights are the largest finger widths: 1.46 for the nMOS and 2.565 for the pMOS. The netlist reader folds wider devices into fingers. The n active also keeps TGO.c (0.34) from the bottom edge, and the gate end caps (Gat.c, 0.18) of two flipped rows keep Gat.b apart.

## Wells, implant and thick oxide

| layer | extent | set by |
|---|---|---|
| NWell | y 2.48 to 6.58, 0.515 past each side edge | bottom: NW.d1 (0.62) above the n active; top: NW.c1 and NW.e1 (0.62) past the p active and the ntap, and past the top edge so that flipped rows merge; sides: NW.c1 less the Act.b / 2 edge margin of diffusion |
| pSD band | y 2.48 to 6.145, 0.075 past each side edge | bottom: pSD.j1 (0.40) above the n gates and pSD.i1 below the p gates, placed on the NWell edge; top: pSD.b / 2 (0.155) under the top edge, so that bands of flipped rows stay pSD.b apart; sides: pSD.c (0.18) less Act.b / 2 |
| ThickGateOx | whole cell height, 0.19 past each side edge | top and bottom on the boundary, where TGO.a and TGO.c hold inside the cell; sides: TGO.a (0.27) less Act.b / 2, and TGO.f (0.86) for a one-site cell |

Layers that reach past a side edge overlap the neighbour's and merge with them. The pSD band first reached the top edge, and bands of flipped rows then met along the VDD rail. Where one band ended beside a tap cell, the two made necks 0.15 wide, which signoff's abutment check found under pSD.a. The band now stops pSD.b / 2 below the edge.

No cell carries DigiBnd or any other marker that selects relaxed rules in the kit's deck.

## Taps

| value | um | set by |
|---|---|---|
| ptap zone | y 0.40 to 1.86 | TGO.a (0.27) from the bottom edge; NW.f1 (0.62) below the NWell |
| ptap pSD | 0.18 around the ptap | pSD.c; in x at least pSD.b / 2 from a side edge, so that two abutting hvtaps keep pSD.b |
| ntap zone | y 3.18 to 5.96 | NW.e1 inside the NWell, TGO.a under the top edge |
| pSD notch over an ntap | 0.03 beside and below the ntap, up through the band's top | pSD.d1, widened where needed so that the notch is pSD.b (0.31) wide |

Every tie is checked at the netlist, with file and line. Its w and l must each hold a contact and its enclosure (Cnt.a + 2 Cnt.c, 0.30 um), w × l must reach Act.d, l must fit the tie zone, and w must be an even count of grid steps because the tie is centred on its column. The PyCell library gives 0.78 um as the least size of its own `ntap1` and `ptap1`. That figure sizes the PyCell's drawing and is not applied here, and the kit's DRC accepts hvtap's 0.30 um ties.

hvtap holds one `ntap1` and one `ptap1`. Their drawn sizes are the w (across) and l (along the strip) of the netlist, so that the CDL written from the netlist matches the area and perimeter that the kit's LVS deck extracts. The ntap sits at the top of its zone and the ptap at the bottom of its zone. The kit's deck extracts them as devices from a TEXT label `well` on the ntap's NWell and a TEXT label `sub!` on a Substrate shape over the ptap. hvtap has no pSD band, so the ntap keeps pSD.d1 from the bands that its neighbours extend into it.

The kind of a cell follows its devices. A cell with any MOS device is a logic cell (LEF CLASS CORE), a cell with ties and no MOS device is a tap (CORE WELLTAP), and a cell with neither is fill (CORE SPACER).

A logic cell may hold its own `ntap1` and `ptap1` in one tie column, drawn as in hvtap. The cell keeps its pSD band, with a notch over the ntap. The notch runs up through the top of the band, because the 0.155 um of band above the ntap would be narrower than pSD.a (0.31). Where the notch comes within pSD.a of a band end, it runs out to that end. The compactor keeps the P+ diffusion beside the ntap pSD.c inside the band and the p gates pSD.i1 inside it. The tie column's stripes to the rails block the Metal1 tracks that they cross, so that routes pass the column on the other tracks. With ties 1 um long, the ptap blocks tracks 2 and 3 and the ntap blocks tracks 12 and 13.

## Tap policy

Every cell is checked for latch-up reach after compaction. Every point of MOS diffusion inside the NWell (P+) must lie within LU.a of an ntap, and every point of MOS diffusion outside it (N+) within LU.b of a ptap. LU.a and LU.b are 20 um each. The ties counted are the cell's own and those of two hvtaps assumed to abut it, one on each side. Each hvtap tie is placed at the larger of its two offsets from hvtap's side edges, so that either orientation of hvtap is covered. Distances are straight lines, and each tie is measured from the row of the diffusion that lies farther from it in y, which can only overstate a distance. A cell out of reach stops the build with an error that names LU.a or LU.b, the cell and the farthest point.

A cell without ties relies on the hvtaps alone. Every point of its diffusion then lies within half its width plus the tie's offset in hvtap of a tie, which gives a tapless width of 2 × (LU − offset), in whole sites. hvtap's ties are 0.335 um from its left edge and 0.805 um from its right edge, which gives 37.92 um. While cells were centred the ties stood 0.57 um from both edges and the width was 38.40 um. A wider tapless cell stops with an error that names LU.a and asks for a tap column.

A wider cell holds its own ties. The placer puts the tie column at the diffusion break nearest the middle of the cell's columns, so that the cell's ties serve both halves and the hvtaps serve the ends. Where the middle falls inside a chain of shared diffusion, the chain is split at a contact column, which then stands on both sides of the ties. A column on the rails is taken before one on a signal net, because the rails join the two halves without a route. The position is chosen by column count, not by width, so a cell close to the limit may be refused where another position would have held.

With one tie column in the middle, an inverter of 91 fingers (77.76 um) lies within 19.91 um of a tie and builds, and one of 92 fingers reaches 20.18 um and is refused (`cargo test --release --test compact`, at commit 5dd4995). Placed between two hvtaps, the 91-finger inverter and the refused 92-finger one both have no error in the kit's DRC (`run_drc.py` with both decks and without the density rules, on the drawing of commit 9d07f10; the 92-finger cell was drawn without our reach check for this run). Our measure of LU.a is therefore stricter than the kit's by at least one finger. On the centred drawing of an earlier commit, a 92-finger inverter (19.81 um) had no error and a 93-finger one (20.25 um) had an LU.a error and no LU.b error, so our measure of LU.b is the stricter of the two as well.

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

A gate length must be an even count of grid steps, because the gate is centred on its column. A device wider than its strip (1.46 um for the nMOS, 2.565 um for the pMOS) is folded into fingers of equal width on the grid. The count is the fewest that fit the strip, or the next larger count that splits the width equally, up to three more than the fewest. A 4 um nMOS therefore takes four fingers of 1.0 um, because three fingers of 4/3 um are off the grid. A width that no count in that range splits stops the build and names the nearest widths that do, each with its finger count. In the n strip, 2.93 um is 586 grid steps and splits into none of three to six fingers, while 2.925 um and 2.94 um split into three. An explicit `ng` whose fingers fit the strip is kept. The body of an nMOS must be VSS and that of a pMOS VDD, because the cell has no other wells.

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

hvfill_1 is the template's empty site: rails, NWell, pSD band and ThickGateOx, and nothing else. It is drawn with the template and comes before any other cell, because a placed row with a one-site gap has NWell 0.48 apart (NW.b is 0.62), ThickGateOx 0.48 apart (TGO.e is 0.86), and an NWell island with no tap.

## Routing probes

Six probes in `tests/cases/build` measure how much wiring the template holds: an XOR of two inverters and two stacks, the 36-transistor STAHL latch of the plan's topology with small feedback devices, a static two-input multiplexer (an AOI22 and an output inverter) with a small select inverter, a two-stage buffer with a small first stage, two STAHL latches that share CK, CKB, EN and ENB with their own ties (hvstahlsdff without its multiplexers), and the plan's hvstahlsdff topology (a CKB inverter for each half of each latch, weak keepers on Q0 and Q1 of both latches, the input and output multiplexers as AOI22s with inverters, buffers on Q and SO, the ENB inverter and its own ties). The crossing count of a boundary is the number of signal nets with a terminal on each side of it; the Metal1 tracks used are the Metal1 wires of distinct nets across the busiest boundary, and the Metal2 tracks those that run along a track there (Routing inside a cell, sections Placer and Router).

| probe | devices | columns | largest crossing | Metal1 tracks used (of 12) | Metal2 tracks along | width (sites) | area (um2) | kit DRC | kit LVS |
|---|---|---|---|---|---|---|---|---|---|
| hvxor2_probe | 12 | 13 | 4 | 4 | 0 | 13 | 39.312 | pass | pass |
| hvstahl_probe | 36 | 49 | 6 | 6 | 0 | 50 | 151.200 | pass | pass |
| hvmux2_probe | 12 | 17 | 3 | 3 | 0 | 17 | 51.408 | pass | pass |
| hvbuf_2_probe | 4 | 7 | 1 | 1 | 0 | 7 | 21.168 | pass | pass |
| hvstahl2_probe | 72 and 2 ties | 98 | 9 | 9 | 0 | 109 | 329.616 | pass | pass |
| hvstahlsdff_probe | 114 and 2 ties | 150 | 9 | not reported | 0 | 171 | 517.104 | not run | not run |

The figures are the output of `onrow build` in `make probes`, and the DRC and LVS results those of the same run (`signoff run signoff/probes.toml --only drc,lvs`), at commit d6ae156. The first four rows are unchanged from commit f1bc7ff. The four cells and the 14 netlists of `tests/cases/build` that existed at commit 4af0d05 were built with `onrow build` at 4af0d05 and at d6ae156, and the 51 GDS, LEF, CDL and Verilog files that the first build wrote compared equal with `cmp` to those of the second; the build reports differ only by the new line on horizontal Metal2.

The two-latch probe routes on its second placement, the one along the signal flow, in the router's first try (Metal1, with Metal2 only within a column). Before this change it stopped with "nets AN3, AN7 cannot be routed in 60 rounds" at a boundary of 10 crossing nets and 12 free tracks, and after its ties were added, on the greedy placement alone, at the tie column. The flip-flop probe is a listed miss (signoff/pending, todo:review3:flipflop_route): it places (150 columns, largest crossing 9) and routes in the first try, but at 171 sites (82.08 um) its one tie column cannot serve both halves, and `onrow build` stops with "P+ diffusion to an ntap is 21.119 um at (61.767, 4.745), past LU.a's 20.000 um". One tie column in the middle serves at most 77.76 um (Tap policy). Its width and columns were read from a build that stopped there, so its Metal1 tracks used are not reported; it was not put through the kit's DRC or LVS. In the last position solve of that build, 73 of its columns carry Via1 or Metal2 and are rounded up to whole sites, which adds 12.715 um of its 82.08 um (summed by a temporary print in the solve, not kept); fewer such columns is the next remedy to weigh against a second tie column.

No probe needs Metal2 along the tracks. The router's own capacity case (fourteen nets across a tie column) does, and its written GDS had no Metal1, Via1 or Metal2 finding in the kit's DRC (design review, Fourth review). The template was not changed, so hvinv_1 keeps 3 sites and hvxor2 13.
