# hvstahl

hvstahl is the library's scan-test-aware hardened latch, after the reference paper (STAHL: A Novel Scan-Test-Aware Hardened Latch Design, Section II). It stores one bit twice, in two halves FL0 (D0 to Q0) and FL1 (D1 to Q1), with 36 of the kit's thick-oxide devices. It is transparent while CK = 0 and holds while CK = 1, with Q0 = D0 and Q1 = D1.

| port | direction | function |
|---|---|---|
| D0, D1 | input | data of FL0 and FL1 |
| CK, CKB | input | clock and its complement, transparent while CK = 0. They must switch together, as the Liberty's constraints were measured, and a CKB made from CK by an inverter fails the Liberty's hold |
| EN, ENB | input | scan enable and its complement, shift mode while EN = 1 |
| Q0, Q1 | output | outputs of the two C-elements |
| VDD, VSS | supply | |

The netlist is `cells/hvstahl.sp` and its critical pairs are `cells/hvstahl.pairs`.

## Topology

The paper's figure of the latch is not available to us, so the topology is the plan's, with the paper's count of 36 transistors.

| block | devices | from | to | conducts when |
|---|---|---|---|---|
| TG1 | XT1N, XT1P | D0 | N1 | CK = 0 |
| TG2 | XT2N, XT2P | D1 | N2 | CK = 0 |
| I2 | XI2N, XI2P | N1 | N3 | always |
| I3 | XI3N, XI3P | N2 | N4 | always |
| MUX0 function path | XM0N, XM0P | N4 | M0 | EN = 0 |
| MUX0 shift path | XS0A, XS0B in series | N3 | A0, then M0 | EN = 1 |
| MUX1 function path | XM1N, XM1P | N3 | M1 | EN = 0 |
| MUX1 shift path | XS1A, XS1B in series | N4 | A1, then M1 | EN = 1 |
| CE0 | XC0P1, XC0P2, XC0N2, XC0N1 | N3, M0 | Q0 | inverting C-element |
| CE1 | XC1P1, XC1P2, XC1N2, XC1N1 | N4, M1 | Q1 | inverting C-element |
| I5 | XI5N, XI5P | Q0 | N5 | always |
| I1 | XI1N, XI1P | N5 | N8 | always |
| TG3 | XT3N, XT3P | N8 | N1 | CK = 1 |
| I6 | XI6N, XI6P | Q1 | N6 | always |
| I4 | XI4N, XI4P | N6 | N7 | always |
| TG4 | XT4N, XT4P | N7 | N2 | CK = 1 |

The count is 8 (TG1 to TG4) + 12 (I1 to I6) + 8 (CE0, CE1) + 8 (MUX0, MUX1) = 36.

## Modes

| mode | EN | inputs of CE0 | inputs of CE1 | what the latch is |
|---|---|---|---|---|
| function | 0 | N3, M0 = N4 | N4, M1 = N3 | one hardened latch, D0 = D1 |
| shift | 1 | N3, M0 = N3 | N4, M1 = N4 | two plain latches, D0 to Q0 and D1 to Q1 |

In function mode both halves carry the same value and each C-element compares N3 with N4. A strike that flips one node of FL0 makes the C-elements float their outputs, and the value kept on Q0 returns through I5, I1 and TG3 to restore N1. In shift mode each C-element sees one node on both inputs and acts as an inverter, so the halves can hold complementary values (the scan chain's D and SI). The shift path passes a high level less one threshold, which still switches the C-element because its other input is at the full level. Only the function paths of MUX0 and MUX1 go untested in shift mode, as the paper says of its cross connections.

## The shift path

The shift path of each multiplexer is two nMOS devices in series rather than one transmission gate. With a single device, N3 (an FL0 node) and M0 (an FL1 node in function mode) would be the source and drain of one gate, one gate length apart, and a strike on that device would flip both inputs of CE0. No placement could separate them. With two devices, A0 lies between them and the devices can be placed apart. The pairs reader refuses any pair whose nets are the two diffusion terminals of one device, so this rule holds for every cell.

## Sizing

| devices | nMOS W/L (um) | pMOS W/L (um) | reason |
|---|---|---|---|
| TG1, TG2 | 0.6/0.45 | 1.0/0.40 | write path, stronger than the feedback it overrides |
| I2, I3 | 0.6/0.45 | 1.2/0.40 | drive both multiplexers and a C-element input |
| MUX0, MUX1 function paths | 0.6/0.45 | 1.0/0.40 | |
| MUX0, MUX1 shift paths | 0.6/0.45 each | | |
| CE0, CE1 | 1.0/0.45 | 2.0/0.40 | strong, so that a C-element restores Q0 or Q1 before a strike on it reaches N3 or N4 |
| I5, I1, I6, I4 | 0.3/0.45 | 0.3/0.40 | slow feedback, the smallest width the kit's devices take |
| TG3, TG4 | 0.3/0.45 | 0.3/0.40 | the feedback gates, overridden by TG1 and TG2 |

These are the sizes of the routing probe hvstahl_probe (tests/cases/build), which built clean in the kit's DRC and LVS, unchanged. They follow the plan's direction for the weak nodes (strong C-elements, slow I5 and I1). The plan's strike probes are not recorded with their sizes, so nothing here rests on them. The hardening proof, not built yet, is what will move the sizes.

## Weak nodes

Q0 and Q1 are the weak nodes. A long strike on Q0 can reach N3 through I5, I1 and I2 before CE0 restores Q0, and then both C-elements float with Q0 at the wrong value. Strong C-elements and slow feedback inverters are the levers, and the schematic probes of the plan found the slower feedback the stronger of the two. The hardening proof on the extracted cell will measure this (todo:study:hardening in the pending list).

## Critical pairs

In function mode the storage nets of FL0 are N1, N3, N5, N8, M1 and Q0, and those of FL1 are N2, N4, N6, N7, M0 and Q1 (M1 carries N3 and M0 carries N4). A strike that flips one net of each half can upset the latch, as N3 with N4 did in the plan's schematic probe. `cells/hvstahl.pairs` therefore lists every pair of one FL0 and one FL1 net, 36 pairs, with Q0 against Q1 among them. Each pair must keep 3.0 um between its drawn diffusions, edge to edge.

The bound is twice a charge-collection radius r = 1.5 um. A junction collects the charge of a track that passes within r of its diffusion, so one track can reach both diffusions of a pair only where they lie closer than 2r. The radius is our own assumption. None of the documents we hold states one for a bulk process at this node: Comparative Soft Error Evaluation of Layout Cells in FinFET Technology (Section 3.1) models the radial spread of the charge and its collection at several nodes but gives no length, and the STAHL paper (Section IV.A) injects its pulses at nodes with no layout. The pending list holds this as todo:stahl:radius_source until the radius has a source, and the hardening proof's pair strikes will set which pairs stay in the file.

Note that the n and p strips of the template lie 1.3 um apart at full width, so a pair across the strips also needs distance along the row unless its devices are narrow.

## Placement of the pairs

The pairs divide the nets of the cell into two halves. The placer works with them as follows.

- An n and a p device share a gate column only when their diffusions lie on the same half or on neither.
- A third start of the local search places the first half's columns on the left and the second half's on the right, each in its order along the signal flow. A column on neither half goes to the mean place of the columns that share its diffusion nets (CE0's inner devices stay with CE0), or to the middle.
- The cost of a placement has the pairs' shortfall first: the sum over pairs of what each misses at positions estimated from the rules. Overflow, crossing count, columns and the crossing sum follow as before, so a cell with no pairs places exactly as it did.
- A pair whose two nets share one contact column, one in each strip, closer than its bound cannot be met by any widening, and the placer stops with an error that names it.

The compactor keeps each pair at its bound. It first widens the diffusion break nearest the right-hand net of a short pair, so that no chain is stretched, and solves again. A pair with no break between its diffusions is kept by a constraint of the solve itself, which lengthens the diffusion of a chain. After the solve every pair is measured on the drawn extents and a short one stops the build, naming it. `onrow build` prints the closest pair.

hvstahl is 54 sites wide (25.92 um by 6.30 um), against 50 sites for the same netlist placed without pairs (hvstahl_probe), both from `onrow build` at commit 710448f. Every pair is met by the placement alone: in a build of the same tree that printed the compactor's widening (not kept), no break was widened and the solve's own pair constraints moved no column. The closest pair is M1 against M0 at 3.875 um, as `onrow build hvstahl` prints it at commit 710448f and as the separation check measures it (doc/results.md).

## Separation check

`check/separation.py` measures every pair on the built GDS, apart from the synthesiser. It runs the kit's KLayout LVS deck on the built cell against its CDL and requires a clean comparison. The cell carries its own labelled rail ties (Row template hv33, section Rail stripes), so its wells are tied and the comparison holds on the cell alone. The run is flat. The script then reads the cross-reference, takes the source and drain layers of the deck's MOS extraction for each schematic net, and measures the least edge-to-edge distance of every pair. `make separation` prints the table and CI runs it in `make checks`. `doc/results.md` holds the measured table.

Before the rail stripes, a tapless cell alone extracted floating wells, and the check measured a test-only wrapper of the cell with a column of plain ties beside it. The wrapper went with the stripes.

## Views

The Liberty files hold hvstahl as two latch groups with enable `!CK`, IQ0 from D0 and IQ1 from D1, with Q0 = IQ0 and Q1 = IQ1. The arcs are D0 to Q0 and D1 to Q1 through the open latch (with a `when` for function mode and for each level of the other data pin in shift mode), CK to Q0 and CK to Q1 on the opening edge, and setup and hold of D0 and D1 against the closing edge of CK. The signoff configuration gives the cell's legal inputs: CK and CKB complementary, EN and ENB complementary, and D0 = D1 when EN = 0. `doc/characterisation.md` (Latches) gives the runs and the figures.

The setup and hold were measured with CK and CKB as two simultaneous complementary ramps, and the Liberty has no arc from CKB, so STA cannot see a skew between them. CK and CKB must therefore switch together. A CKB made from CK by an inverter falls late, so TG1's and TG2's nMOS devices stay on after CK rises and the data still passes, and the Liberty's hold does not hold. The block must drive CKB so that its edges meet CK's, and our own runs have measured no skew that the hold tolerates.

The setup of D0 and D1 depends on the load of the outputs, because the storage loop takes its input from them. When CK rises, TG3 joins N8 to N1, and N8 follows Q0 through I5 and I1. A new value must therefore reach N8 through Q0 soon after TG3 turns on, or N8 writes the old value back into N1. A load on Q0 slows that path, most of all in shift mode, where CE0's pull-down sees M0 through the nMOS shift path at a level one threshold below VDD. The setup tables are therefore indexed by the load of the pin's own output as well as by the two slews (`related_output_pin` Q0 for D0 and Q1 for D1), and STA takes the setup at the load that it finds on that output. The hold tables have no load index, because the hold moves the safe way (more negative) with load.

When function mode is entered while the halves hold different values (after a shift that left Q0 = 1 and Q1 = 0, for example), both C-elements see inputs that disagree and float their outputs. Q0 and Q1 then rest on charge until the next transparent phase, and the edge of EN lifts the low one to about 0.39 V. hvstahl stays the paper's 36 transistors, so both views give the outputs as unknown in that state: `x_function` in the Liberty, and `1'bx` in the Verilog model. hvstahlsdff, where a scan load leaves latch B in exactly that state, gets weak keepers on its outputs for it in the plan.

## Modes bench

`study/benches/stahl_modes.sp` is a signoff bench with eight `[[spec]]` rows, so that `signoff run` simulates it on the extracted cell at tt and ss. It writes both values in function mode and both complementary pairs in shift mode, and holds each for 1 s with the clock stopped and the data inputs moved to the other value. Each figure is the error of the worse output from the level it should hold, and each row holds it to at most 0.3 V (a tenth of the ss supply). A copy of the schematic without TG3 and TG4 fails all four hold rows at tt and three at ss, because a storage node left floating loses its level through leakage within about 0.2 s at tt and 1 ms at ss.

| row | worst at tt (V) | worst at ss (V) |
|---|---|---|
| function-mode write of 1 | 1e-10 | 2e-8 |
| function-mode hold of 1 | 0.054 | 0.069 |
| function-mode write of 0 | 0.0023 | 0.0021 |
| function-mode hold of 0 | 0.037 | 0.050 |
| shift-mode write of Q0 = 1, Q1 = 0 | 0.0003 | 0.0002 |
| shift-mode hold of Q0 = 1, Q1 = 0 | 0.050 | 0.068 |
| shift-mode write of Q0 = 0, Q1 = 1 | 0.0015 | 0.0003 |
| shift-mode hold of Q0 = 0, Q1 = 1 | 0.054 | 0.070 |

The holds' worst errors are the coupling of the clock edge into Q on the extracted netlist. The figures are from the `signoff run signoff/onrow.toml` of `.ci/run` on a clean clone of commit 76973a9, with the rail stripes. At commit 2326cc5, before them, every figure lay within 0.001 V of these. The bench does not cover write speed, setup and hold (the arcs check does), the return from shift mode to function mode, or function mode with D0 ≠ D1.

## Setup bench

`study/benches/setup_load.py` is a signoff command bench with 20 `[[spec]]` rows, so that `signoff run` simulates it on the extracted cell at tt and ss. It reads the corner's Liberty, starts each case from the open latch holding the old value, and moves the data the Liberty's setup before CK (data and CK slews of 0.4 ns, CK and CKB as two simultaneous complementary ramps). The setup is looked up at the load of each data pin's own output, as STA does. Each row holds the error of the worse output from its new level, 50 ns after CK, to at most 0.3 V.

| cases | EN | data | loads on Q0 and Q1 |
|---|---|---|---|
| function mode | 0 | D0 = D1, rising and falling | 0.04 pF on both, each output at its max_capacitance, and one output at its max_capacitance with 0.001 pF on the other (both ways) |
| shift mode, one pin | 1 | D0 or D1 rising or falling, the other standing | 0.04 pF on both, and each output at its max_capacitance |
| shift mode, opposite | 1 | D0 and D1 moving the opposite way, each at its own setup | 0.04 pF on both, and each output at its max_capacitance |

In function mode one net drives D0 and D1, so the case takes the greater of their two setups, as STA does on that net.

Every row holds at tt and ss except the two shift-mode rows with opposite data at max_capacitance, which lose a value at both corners. Each pin moving alone at the same setup keeps its value, so the other half's edge, which comes closer to CK, slows the capture of the half with the larger setup. The characteriser and signoff's arcs check move one data pin at a time, so no table covers that case, and the two rows stay in the pending list. The same pair of moves at 0.04 pF holds.

| rows | worst at tt (V) | worst at ss (V) |
|---|---|---|
| function mode, 8 rows | 5e-6 | 8e-6 |
| shift mode, one pin, 8 rows | 4e-6 | 9e-6 |
| shift mode, opposite, 0.04 pF, 2 rows | 4e-6 | 8e-6 |
| shift mode, opposite, max_capacitance, 2 rows | 3.3 | 3.0 |

The figures are from `taskset -c 0-3 signoff run signoff/onrow.toml` on the tree of commit 0af451c. On the Liberty of commit c381f15, whose setup was measured with 1 fF on each output, all 12 rows of the bench at that commit failed at both corners (function mode and the opposite shift moves). Ten kept the old value, and the four function-mode rows with unequal loads ended with the halves split at 2.3 to 3.0 V.
