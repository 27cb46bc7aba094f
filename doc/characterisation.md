# Characterisation

The Liberty files come from our own ngspice runs on the netlists that `signoff extract` writes, which are the netlists that signoff's own arcs check simulates. `make char` extracts every cell, runs `char/characterise.py` for every corner of the locked limits file, and writes `build/lib/onrow_hv_tt_3p3V_25C.lib` and `build/lib/onrow_hv_ss_3p0V_125C.lib`. `char/verilog.py` then writes the Verilog models into `build/models/` from the tt file. `make views` copies both into the committed `lib/` and `verilog/`, and the `[[rebuilt]]` entries of `signoff/onrow.toml` hold the committed files equal to the rebuilt ones.

## Corners and models

The corners are the `[[corner]]` entries of `signoff/onrow.limits.toml`. Each deck loads the kit's corner libraries with the sections that signoff loads for the same corner (MOSlv and MOShv at the process, RES and CAP at the corner's res and cap, HBT, DIO and the bond pad file), sets `.temp` and the supply, and loads the kit's OSDI models with `pre_osdi` in its control block. ngspice runs with `-n`, so that no start-up file (such as the kit's, which reads `$PDK`) is read.

| corner | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 3.3 V | 25 C | typ |
| ss | ss | 3.0 V | 125 C | wcs |

## Runs

Every logic cell gets one DC run and one transient for each table point, at each corner. A cell with latches gets setup and hold searches on top (Latches below).

- The DC run steps through every input state. It fails when an output is more than 10 % of the supply away from the level that the cell's function in `char/cells.toml` gives. It records the leakage of each state (VDD times the supply current) and saves the voltage of every net of the cell in the all-low state.
- Each transient starts from that saved state, given to ngspice as `.ic` on every net. The inputs then walk through every arc: for each input and each side state in which the output follows it, the other inputs are set and the input rises and falls. hvxor2 needs eleven edges, eight of them measured.
- Each edge is a straight ramp from rail to rail that lasts the slew divided by 0.6, so that its 20 to 80 % time equals the table's slew. Its window lasts the ramp plus 2 ns, plus 60 ns per pF of load where the edge switches an output (every edge of hvinv_1 and hvxor2 does). Every output must be within 0.2 % of the supply of the level that the function gives at the end of every window, measured or not, or the run fails. This bounds the error of the load's energy at 0.2 % of C VDD^2, and in `make char` at commit 7993060 the worst window of both corners ended 0.044 % away (hvxor2 at ss, slew 0.02 ns, load 0.3 pF).
- ngspice integrates by Gear's method with the tolerances of signoff's own runs (`klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`), at time steps up to 1 ns that its truncation error sets; the print step is 10 ps and at most a tenth of the ramp. Up to commit 3783419 the time step was at most 10 ps and at most a tenth of the ramp, with ngspice's default trapezoidal method and tolerances. Against that rule every delay and transition of hvinv_1 and hvxor2 moved by less than 2 ps or 1 % (the most: 14.8 ps on a transition of 2.40 ns at ss) and every energy by at most 3.9 fJ, while both cells at both corners took 41 s in place of 124 s on two cores (`char/characterise.py --cell hvinv_1 --cell hvxor2 --jobs 2` pinned to two cores, of commit 3783419 and of that commit with uncommitted changes, the same extracted netlists, other work on the machine's other cores). Leaving out `chgtol`, so that ngspice's own charge tolerance of 10 fC holds, took 29 s but moved transitions by up to 3.4 % and energies by up to 16 fJ against the fine run, so the tables keep the fine tolerance.

The measurements of each edge are ngspice `meas` lines. A measure that fails or is missing, a value that is not a number, an ngspice error (such as a singular matrix or a time step too small) and a non-zero exit all fail the run with the cell, corner and table point.

| figure | measurement |
|---|---|
| delay | input at 50 % to output at 50 % |
| transition | output 20 % to 80 % (rising) or 80 % to 20 % (falling) |
| internal energy | VDD times the supply's charge in the window, less the leakage of the state after the edge over the window, less C VDD^2 on an output rise |
| pin capacitance | the input source's charge in the window over VDD, at slew 0.1 ns and load 1 fF, the mean over side states for each input edge |
| leakage | one entry for each input state, the cell's figure their mean |

The load's energy is taken out on the rise only, because that is when the supply delivers it. A fall can therefore have a negative internal energy, which is the charge that the input's gate coupling returns to the supply (hvinv_1 at tt: -15 fJ at the fastest slew and lightest load).

## Tables and arcs

The tables are 5 × 5, input slew by load, with one grid for every cell:

| index | values |
|---|---|
| input_net_transition (ns) | 0.02, 0.1, 0.4, 1.2, 3.0 |
| total_output_net_capacitance (pF) | 0.001, 0.01, 0.04, 0.1, 0.3 |

An input that moves the output in one side state only (the input of hvinv_1) gets one arc with no `when`. An input that moves it in several side states (each input of hvxor2) gets a conditional arc for each side state, with `when` and `sdf_cond`, and an arc with no `when` whose every table holds, at each point, the greatest value over the side states. That default arc is `non_unate` where the senses differ, as in hvxor2. The internal_power groups follow the conditional arcs where there are any.

Every input has `max_transition` equal to the last slew index. Every output's `max_capacitance` is the load at which the slowest output transition over all arcs and input slews reaches that slew (linear between load points), or the last load index when it never does. The characteriser prints a line for each output whose limit is set by the slew. At the CI corners these are hvxor2's output (0.293 pF at tt, 0.178 pF at ss) and hvstahl's Q0 and Q1 (0.260 and 0.267 pF at tt, 0.134 and 0.140 pF at ss, in the `make char` run of the Latches section), while hvinv_1 keeps 0.3 pF. A look-up past either index (`char/logic.py`, used for `doc/results.md`) is an error, never an extrapolation.

## Latches

hvstahl, the scan-test-aware hardened latch, is the first cell with storage. Its entry in the characteriser's configuration gives its outputs as functions of two latch states, each with Liberty's `enable` and `data_in`:

| output | function | latch | enable | data_in |
|---|---|---|---|---|
| Q0 | IQ0 | IQ0 | !CK | D0 |
| Q1 | IQ1 | IQ1 | !CK | D1 |

Each latch is transparent while CK = 0 and holds from the rising edge of CK. The legal inputs are the `legal` of the cell's `[[cell]]` in the signoff configuration, read from there so that the characteriser and signoff drive the same inputs: CKB = !CK, ENB = !EN, and D0 = D1 while EN = 0 (function mode). EN = 1 is shift mode, where the halves are two latches.

### The state machine

The characteriser takes the cell as a state machine whose state is the input levels with the stored values. A pin moves alone where the move keeps the inputs legal; two pins of which neither may move alone move together where that keeps them legal (CK with CKB, EN with ENB, and D0 with D1 in function mode), as signoff's own machine moves them, and such a pair is two complementary ramps at one time. The machine starts at the first legal vector in which both latches take their data (D0 = D1 = 0, CK = 0, EN = 0), whose operating point is unique, and its moves reach 30 states, from which 28 changes switch an output.

In function mode, halves that store different values leave each C-element with inputs that disagree, so that neither output is driven. Such a state is held by charge alone and has no DC operating point. The entry's `static = "EN | !(IQ0 ^ IQ1)"` names the 26 states that the cell holds statically. The characteriser measures no change that starts or ends in one of the other four states (the opening edge of CK in function mode with halves that disagree, 4 changes) and prints their count. signoff's arcs check simulates them as it finds them. In those states each output is floating and held by charge, so both views say that its value is unknown: the Liberty gives each output `x_function : "!(EN | !(IQ0 ^ IQ1))"`, the complement of `static`, and the Verilog model assigns `1'bx` to the output while it holds.

### Runs of the latch

- The DC run is two operating points of a copy of the cell for each held state. The first takes the 6 states in which both latches take their data. The second takes the other 20, each copy started (`.nodeset` on every net) from the first run's state that stores the same values with the fewest inputs apart, and so settling where its latches hold them; an output more than 10 % of the supply from the level it should hold fails the run. ngspice may find such an operating point by gmin stepping after a singular matrix, which the check of levels then judges. Each held state gets a leakage group whose `when` names the fewest of its inputs and outputs that single it out among all 30 states; the cell's figure is their mean.
- The transient of each table point holds a copy of the cell for each of the 24 changes between held states that switch an output. Each copy starts from the saved operating point of its change's start (`.nodeset` on every net), makes its change at one time with the others, and has its own sources, supply and loads. A copy whose outputs do not start within 0.2 % of the supply of the levels that its state holds fails the run, as does one that does not end there. At the capacitance point three more copies make the edges that move no output (the closing edge of CK, both edges of EN) for the pins' capacitance. An edge that switches no output has no window time per pF.
- Starting each change from its operating point matters: in shift mode a node of the shift path that holds a high level is driven through nMOS devices only, so a run of edges leaves it near VDD less a threshold, while at its operating point the other half's leakage has lifted it to VDD. An earlier form of this transient, one copy taken from change to change along the shortest moves (62 edges), gave CK to Q0 rising at ss, slew 0.02 ns, load 0.04 pF, 972 ps as its greatest over the states, and signoff's arcs check found 1092 ps there and failed the entry; the copies give 1072 ps on the same extracted netlist, and the check passes (both `taskset -c 4,5 make char` at commit 3783419 with uncommitted changes, each followed by the signoff run of Figures of the latch).
- Every input's capacitance is the mean over the measured edges of that pin and direction, or over all its edges where none is measured (the rising edge of CK, and EN and ENB, which move no output).

### Arcs of the latch

D0 to Q0 and D1 to Q1 are `positive_unate` arcs through the open latch, one for each side state with its `when` and one without `when` that holds the greatest value: function mode (`!CK&!EN`, where D1 moves with D0), and shift mode with the other data pin low (`!D1&!CK&EN`) or high (`D1&!CK&EN`). A conditional arc's `when` names the pins of its side state less those that the legal inputs imply, such as CKB and ENB. CK to Q0 and CK to Q1 are `falling_edge` arcs, `non_unate`, without `when`, whose tables hold at each point the greatest value over every measured state in which the opening edge of CK switches that output (10 for each output). Where one edge switches both outputs, each output's arc takes half of the edge's internal energy. CK has `clock : true`.

### Setup and hold

The setup and hold of D0 and D1 are found against the closing edge of CK (`setup_rising`, `hold_rising`, related_pin CK) by bisection with a fixed count of steps.

- A race is a move of a latch's data (D0, D1, or both in function mode) against the move that closes the latch (CK rising with CKB falling), from a state in which the latch takes its data: 10 races, each with a setup trial (the data moves first, CK the gap later, between 50 % crossings) and a hold trial (CK first, the data the gap later).
- Each trial is its own transient in one ngspice run of all the trials of a step, from the operating point of its start, with the data's ramp at the constrained slew, CK's and CKB's at the related slew, and the same load on each output.
- The setup is searched at every load of its load index (`constraint_loads_pf`: 0.001, 0.04, 0.1 and 0.3 pF), and the hold at the first load alone. The latch's storage loop runs through its outputs (hvstahl, Views), so the setup grows with the load (table below).
- A trial passes when every output ends within 10 % of the supply of the level that the order of the moves gives, 2 ns and 60 ns per pF of load after the later ramp; an output that should stand moves toward the other rail by at most 10 % of the supply (`hold_glitch`); and an output that switches does so at most 10 % later from the data edge than it does with the data early (`setup_push_out`), both at its 50 % crossing and at its last entry into the band within 10 % of the supply of its new level.
- The second delay matters because hvstahl's output follows the data while the latch is open and can fall back after CK rises, when the loop through the outputs decides (hvstahl, Views). Near that point its 50 % crossing hardly moves, so the 50 % criterion alone puts the setup at the very edge of losing the value, and a setup interpolated between two loads can fall short of it. With the 50 % criterion alone, the setup bench (hvstahl, Setup bench) lost the value at tt in shift mode for a falling D0 and a falling D1 with each output at its max_capacitance (`taskset -c 2,3 make char` and `signoff run signoff/onrow.toml --only spec` at commit c381f15 with the load index uncommitted).
- The bracket is both ramps' halves and 1.5 ns on either side of zero, and its late end moves out by a further 30 ns per pF of load (`bracket_ns_per_pf`). Its late end must pass and its early end fail, or the run fails with the race. Then come 10 halvings (`bisection_steps`), each one ngspice run; the value is the passing end of the last bracket, above the edge by at most the resolution (from 3.0 ps at the fastest slews and 1 fF to 21.5 ps at the slowest slews and 0.3 pF). A race whose passing end lies below the failing end of another race of every table that it feeds cannot be the greatest and is halved no further.
- Each hold table is 3 × 3 (`constraint_3x3`), the data pin's slew (constrained_pin_transition) by CK's (related_pin_transition) over 0.02, 0.4 and 3.0 ns, rise and fall by the data pin's edge, each value the greatest over its races. Each setup table is 3 × 3 × 4 (`constraint_3x3x4`), with the load of the output of the pin's own latch (related_out_total_output_net_capacitance, `related_output_pin` Q0 for D0 and Q1 for D1) as its third index.
- The setup grows with the load, set by shift mode at every load but the lightest, where CE0's pull-down sees M0 through the nMOS shift path. The setup of D0 at data and CK slews of 0.4 ns, from the committed Liberty of commit 0af451c:

| load on Q0 and Q1 (pF) | tt, rise / fall (ns) | ss, rise / fall (ns) |
|---|---|---|
| 0.001 | 0.377 / 0.300 | 0.488 / 0.437 |
| 0.04 | 0.595 / 0.730 | 0.957 / 1.357 |
| 0.1 | 0.949 / 1.385 | 1.543 / 2.546 |
| 0.3 | 2.117 / 3.432 | 3.419 / 6.141 |

- The hold grows more negative with the load. At data and CK slews of 0.4 ns its greatest value over the races was -0.305 ns at tt and -0.448 ns at ss with 0.3 pF on both outputs, against -0.245 ns and -0.292 ns with 1 fF (`char/characterise.py --cell hvstahl --corner CORNER --one search 1 1` with `constraint_loads_pf = [0.3, 0.31]`, at commit c381f15 with the characteriser of commit 0af451c uncommitted). Only this pair of slews was run at a load.
- The races run with ngspice's own charge tolerance (`klu method=gear reltol=1e-3 trtol=0.15`). Against the fine tolerance at the fastest slews their delays moved by at most 1.0 ps and their levels by at most 20 mV, far inside the 10 % of the criteria, in less than half the time.

### The Verilog model of the latch

Each latch group is a `reg` written while its enable holds, `always @* if (~CK) IQ0 = D0;`, and the outputs are assigned from it. The D paths carry their conditions, CK's paths are edge-sensitive, `(negedge CK => (Q0 : D0))`, and each data pin gets `$setuphold(posedge CK, D0, setup, hold)`, each limit the greater of its rise and fall constraints at the slew of the specify delays (0.4 ns at the default position, the middle index of the constraint tables), the setup at their load as well (0.04 pF).

### Figures of the latch

From the committed Liberty of commit 0af451c, at the middle of the tables (slew 0.4 ns, load 0.04 pF; setup and hold at data and CK slews of 0.4 ns, the setup with 0.04 pF on both outputs):

| figure | tt | ss |
|---|---|---|
| D0 to Q0, function mode, rise / fall (ns) | 0.683 / 0.638 | 1.022 / 0.943 |
| D0 to Q0, greatest, rise / fall (ns) | 0.787 / 0.956 | 1.197 / 1.651 |
| CK to Q0, rise / fall (ns) | 0.781 / 0.951 | 1.183 / 1.694 |
| setup of D0, rise / fall (ns) | 0.595 / 0.730 | 0.957 / 1.357 |
| hold of D0, rise / fall (ns) | -0.313 / -0.245 | -0.356 / -0.292 |
| max_capacitance of Q0 (pF) | 0.259 | 0.134 |
| leakage, mean of the 26 held states (pW) | 3.59 | 418 |

Before the rail stripes (`taskset -c 4,5 make char` at commit 3783419 with uncommitted changes, and the committed Liberty of 2326cc5), every delay and hold of this table lay within 0.05 ns of these, the largest change being CK to Q0 falling at ss (1.662 ns then), max_capacitance moved by 0.001 pF at tt, and leakage agreed to the digits shown.

signoff's liberty and arcs checks passed on these files and on their models (`taskset -c 0-3 signoff run signoff/onrow.toml` on the tree of commit 0af451c): every delay, slew, setup, hold, capacitance, energy and leakage item of hvstahl at both corners, each setup at the point of its load index that the check draws. Its logic check failed on the states held by charge alone, before the views gave them as unknown: after shift mode stores Q0 = 1 and Q1 = 0 and function mode is entered, Q1 is undriven and the edge of EN lifts it to 0.39 V at tt and ss, past a tenth of the supply. With `x_function` in the Liberty and `1'bx` in the model, signoff's logic check compares every other step and passes, and notes that the steps given as x were not compared.

### Limits of the latch's figures

- The four changes from states held by charge are not characterised.
- The closing edge of CK switches no output, so its energy is in no table (the pending row on input energy).
- The node of the shift path that holds a high level only by leakage and coupling (above) can also sit above VDD after a rising edge of EN lifts it, so a change made soon after such an edge can be slower than from its operating point. The tables hold the operating point's figure, which signoff's arcs check starts from too.
- Each setup was measured with the same load on both outputs. In function mode one net drives D0 and D1, so STA holds it to D0's setup at Q0's load and to D1's at Q1's. The setup bench holds that case with one output at its max_capacitance and 1 fF on the other, and no other pair of unequal loads was run.
- A setup holds for one data pin moving in shift mode. When D0 and D1 move the opposite way near CK with heavy loads, the half with the larger setup can lose its value (hvstahl, Setup bench).
- OpenSTA 3.1.0 reads the load of the related output when it times the check from scratch. In a script of one latch with a three-variable setup table, a `set_load` on the output after a first `report_checks` left the setup unchanged until `sta::delays_invalid`, so a flow that changes the load on Q0 or Q1 should time the check again from scratch.

## Workers

The runs are shared by a fixed count of workers, by default the count that `nproc` gives. Each worker has its own run folder (`build/char/workerN`) and its own core (`taskset`), and each ngspice run uses one thread. The results do not depend on the count of workers. `build/char/CORNER/CELL.json` holds every measured edge.

## Checks of our own figures

signoff's arcs check simulates the delays, slews, pin capacitances, leakage and energies again. Two figures that it does not simulate are compared with a hand calculation in `char/test_hand.py`:

- The load's share of the energy. For hvinv_1 at tt and the fastest slew, the supply's energy over one rise and one fall grows by C VDD^2 from the lightest to the heaviest load (within 3 %), and the Liberty's rise_power plus fall_power grows by less than 5 % of that.
- hvxor2's max_capacitance at tt. Its weaker network is the pMOS stack, two 2 um devices in series that carry about half of one, with the pMOS current per um from `bench/on_current.sp`. At that constant current the output moves 20 to 80 % in 3 ns with 0.381 pF. The current falls below saturation near the end of the swing, so that figure is an upper bound, and the stated 0.293 pF must lie between 0.6 and 1.0 times it.
