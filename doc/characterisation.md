# Characterisation

The Liberty files come from our own ngspice runs on the netlists that `signoff extract` writes, which are the netlists that signoff's own arcs check simulates. `make char` extracts every cell, runs `char/characterise.py` for every corner of the locked limits file, and writes `build/lib/onrow_hv_tt_3p3V_25C.lib` and `build/lib/onrow_hv_ss_3p0V_125C.lib`. `char/verilog.py` then writes the Verilog models into `build/models/` from the tt file. `make views` copies both into the committed `lib/` and `verilog/`, and the `[[rebuilt]]` entries of `signoff/onrow.toml` hold the committed files equal to the rebuilt ones.

## Corners and models

The corners are the `[[corner]]` entries of `signoff/onrow.limits.toml`. Each deck loads the kit's corner libraries with the sections that signoff loads for the same corner (MOSlv and MOShv at the process, RES and CAP at the corner's res and cap, HBT, DIO and the bond pad file), sets `.temp` and the supply, and loads the kit's OSDI models with `pre_osdi` in its control block. ngspice runs with `-n`, so that no start-up file (such as the kit's, which reads `$PDK`) is read.

| corner | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 3.3 V | 25 C | typ |
| ss | ss | 3.0 V | 125 C | wcs |

## Runs

Every logic cell gets one DC run and one transient for each table point, at each corner.

- The DC run steps through every input state. It fails when an output is more than 10 % of the supply away from the level that the cell's function in `char/cells.toml` gives. It records the leakage of each state (VDD times the supply current) and saves the voltage of every net of the cell in the all-low state.
- Each transient starts from that saved state, given to ngspice as `.ic` on every net. The inputs then walk through every arc: for each input and each side state in which the output follows it, the other inputs are set and the input rises and falls. hvxor2 needs eleven edges, eight of them measured.
- Each edge is a straight ramp from rail to rail that lasts the slew divided by 0.6, so that its 20 to 80 % time equals the table's slew. Its window lasts the ramp plus 2 ns plus 60 ns per pF of load. Every output must be within 0.2 % of the supply of the level that the function gives at the end of every window, measured or not, or the run fails. This bounds the error of the load's energy at 0.2 % of C VDD^2, and in `make char` at commit 7993060 the worst window of both corners ended 0.044 % away (hvxor2 at ss, slew 0.02 ns, load 0.3 pF).
- The time step is at most 10 ps and at most a tenth of the ramp.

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

Every input has `max_transition` equal to the last slew index. Every output's `max_capacitance` is the load at which the slowest output transition over all arcs and input slews reaches that slew (linear between load points), or the last load index when it never does. The characteriser prints a line for each output whose limit is set by the slew. At the CI corners these are hvxor2's output (0.293 pF at tt, 0.178 pF at ss), while hvinv_1 keeps 0.3 pF. A look-up past either index (`char/logic.py`, used for `doc/results.md`) is an error, never an extrapolation.

## Workers

The runs are shared by a fixed count of workers, by default the count that `nproc` gives. Each worker has its own run folder (`build/char/workerN`) and its own core (`taskset`), and each ngspice run uses one thread. The results do not depend on the count of workers. `build/char/CORNER/CELL.json` holds every measured edge.

## Checks of our own figures

signoff's arcs check simulates the delays, slews, pin capacitances, leakage and energies again. Two figures that it does not simulate are compared with a hand calculation in `char/test_hand.py`:

- The load's share of the energy. For hvinv_1 at tt and the fastest slew, the supply's energy over one rise and one fall grows by C VDD^2 from the lightest to the heaviest load (within 3 %), and the Liberty's rise_power plus fall_power grows by less than 5 % of that.
- hvxor2's max_capacitance at tt. Its weaker network is the pMOS stack, two 2 um devices in series that carry about half of one, with the pMOS current per um from `bench/on_current.sp`. At that constant current the output moves 20 to 80 % in 3 ns with 0.381 pF. The current falls below saturation near the end of the swing, so that figure is an upper bound, and the stated 0.293 pF must lie between 0.6 and 1.0 times it.
