# Cells

Every cell is a netlist in `cells/` taken through the same synthesis path. This note records the choice of topology and the sizing of each logic cell. The lengths are the least that the kit allows for the thick-oxide devices (0.45 um nMOS, 0.40 um pMOS), and the widths are given per device before folding. Every cell also carries an `ntap1` and a `ptap1` in its rail stripes, which its netlist does not list (Row template hv33, section Rail stripes).

| cell | function | devices | nMOS w (um) | pMOS w (um) | sites |
|---|---|---|---|---|---|
| hvinv_1 | Y = !A | 2 | 1.0 | 2.0 | 3 |
| hvxor2 | X = A ^ B | 12 | 0.6 (inverters), 1.0 (stacks) | 1.2 (inverters), 2.0 (stacks) | 13 |
| hvstahl | Q0 = D0, Q1 = D1 while CK = 0 | 36 | see doc/stahl.md | see doc/stahl.md | 54 |
| hvtap | none | one `ntap1`, one `ptap1` of its own | | | 3 |
| hvfill_1 | none | none | | | 1 |

## hvinv_1

The pMOS is twice as wide as the nMOS. At 3.3 V and 27 C the typical pMOS gives 0.251 mA/um against 0.533 mA/um for the nMOS (`make on-current`), so the two edges of hvinv_1 are close to equal.

## hvxor2

hvxor2 is a static complementary gate with its own input inverters:

| device | gate | from | to |
|---|---|---|---|
| inverters | A, B | rails | AN, BN |
| pull-down stack 1 | A, then B | X | VSS |
| pull-down stack 2 | AN, then BN | X | VSS |
| pull-up stack 1 | A, then BN | X | VDD |
| pull-up stack 2 | AN, then B | X | VDD |

We chose it over the two other common forms:

- A transmission-gate XOR (eight devices) passes an input to the output in some states, so the output is not restored from the rails, its drive depends on the driver of the other input, and an input pin sees a load that changes with the state. The characterised tables would then depend on the driver that a block happens to use.
- A NOR2 feeding an AOI21 (ten devices) saves two devices, but the output of the NOR drives a gate of the AOI in series with the inputs, so every input has two gate delays on one of its edges as well, and the NOR's internal node joins the output stack's.

The static form has one output stage, gates only on its inputs, and the same structure for A and B. The price is twelve devices and two stacks of two in each network.

The stacks use the widths of hvinv_1 (1.0 um and 2.0 um), so each series pair drives about half as strongly as hvinv_1. A stack of two 1.0 um nMOS carries 0.344 mA against 0.533 mA for one device (0.65), and a stack of two 2.0 um pMOS 0.250 mA against 0.503 mA (0.50), with the typical models at 3.3 V and 27 C (`make on-current`, bench/on_current.sp). Doubling the stack widths would match hvinv_1's drive, but each device would then fold into two fingers, and the cell would grow by about eight columns. The input inverters drive only the four stack gates inside the cell, so they are kept small (0.6 um and 1.2 um).

The cost shows in the characterised views. The output transition of hvxor2 passes the tables' largest slew (3 ns) inside the load range, so its max_capacitance is set by that slew, while hvinv_1's stays at the last load index. `doc/results.md` compares both cells with the kit's.
