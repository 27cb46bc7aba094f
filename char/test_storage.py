import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise  # noqa: E402
import spice  # noqa: E402
from logic import CharError, Function, Machine, arcs, races, reduce, timing_arcs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "char/cells.toml"
TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}
PINS = ["D0", "D1", "CK", "CKB", "EN", "ENB"]
LEGAL = "(CK ^ CKB) & (EN ^ ENB) & (EN | !(D0 ^ D1))"
STATIC = "EN | !(IQ0 ^ IQ1)"


def stahl(legal=LEGAL):
    """The state machine of hvstahl: two latches, transparent while CK = 0."""
    return Machine(PINS, {"Q0": Function("IQ0"), "Q1": Function("IQ1")},
                   {"IQ0": (Function("!CK"), Function("D0")), "IQ1": (Function("!CK"), Function("D1"))},
                   Function(legal) if legal else None)


def race_cell(machine):
    return SimpleNamespace(name="hvstahl", machine=machine, inputs=PINS, functions={"Q0": Function("IQ0"), "Q1": Function("IQ1")},
                           latches={"IQ0": (Function("!CK"), Function("D0")), "IQ1": (Function("!CK"), Function("D1"))})


def held(machine):
    static = Function(STATIC)
    return lambda state: static(machine.levels(state)) == 1


# STATE MACHINE

def test_the_latch_starts_open_with_every_pin_low_that_legal_allows():
    machine = stahl()
    assert machine.levels(machine.start) == {"D0": 0, "D1": 0, "CK": 0, "CKB": 1, "EN": 0, "ENB": 1, "IQ0": 0, "IQ1": 0}


def test_complementary_pins_move_together_and_data_in_function_mode():
    machine = stahl()
    function_mode = (0, 0, 0, 1, 0, 1)
    assert machine.moves(function_mode) == [("D0", "D1"), ("CK", "CKB"), ("EN", "ENB")]
    shift_mode = (1, 0, 0, 1, 1, 0)
    assert machine.moves(shift_mode) == [("D0",), ("D1",), ("CK", "CKB")]


def test_every_legal_state_and_the_changes_that_switch_an_output():
    machine = stahl()
    assert len(machine.states) == 30
    switching = [change for change in machine.changes if machine.shown(change[0]) != machine.shown(change[2])]
    assert len(switching) == 28
    assert sum(1 for _, moved, _ in switching if moved == ("CK", "CKB")) == 18


def test_the_latch_holds_while_ck_is_high():
    machine = stahl()
    closed = machine.step(machine.start, ("CK", "CKB"))
    moved = machine.step(machine.step(closed, ("EN", "ENB")), ("D0",))
    assert machine.shown(moved) == {"Q0": 0, "Q1": 0}
    assert machine.shown(machine.step(moved, ("CK", "CKB"))) == {"Q0": 1, "Q1": 0}


@pytest.mark.parametrize("latches, legal, reason", [
    ({"IQ": (Function("!CK"), Function("DX"))}, None, "data_in 'DX' names DX, which is no input"),
    ({"IQ": (Function("!CKX"), Function("D0"))}, None, "enable '!CKX' names CKX"),
    ({"IQ": (Function("!CK"), Function("D0"))}, "CK & X", "legal 'CK & X' names X"),
    ({"IQ": (Function("CK & !CK"), Function("D0"))}, None, "no legal input vector makes every latch take its data"),
])
def test_a_latch_or_legal_that_cannot_be_read_fails(latches, legal, reason):
    with pytest.raises(CharError, match=re.escape(reason)):
        Machine(["D0", "CK"], {"Q": Function("IQ")}, latches, Function(legal) if legal else None)


def test_an_unknown_name_in_a_function_fails():
    with pytest.raises(CharError, match="function of Q names IQX, which is no input or latch"):
        Machine(["D0", "CK"], {"Q": Function("IQX")}, {"IQ": (Function("!CK"), Function("D0"))})


# ARCS

@pytest.mark.parametrize("text, inputs", [("A^B", ["A", "B"]), ("!A", ["A"]), ("A&(B|C)", ["A", "B", "C"])])
def test_arcs_from_changes_equal_arcs_from_the_function(text, inputs):
    paths, edges = timing_arcs(Machine(inputs, {"Y": Function(text)}))
    assert paths["Y"] == arcs(Function(text), inputs) and edges == {}


def test_the_latch_has_three_side_states_of_data_and_the_opening_edge_of_ck():
    paths, edges = timing_arcs(stahl())
    assert edges == {"Q0": {"CK": "falling_edge"}, "Q1": {"CK": "falling_edge"}}
    assert [(side, sense) for side, sense in paths["Q0"]["D0"]] == [
        ({"CK": 0, "CKB": 1, "EN": 0, "ENB": 1}, "positive_unate"),
        ({"D1": 0, "CK": 0, "CKB": 1, "EN": 1, "ENB": 0}, "positive_unate"),
        ({"D1": 1, "CK": 0, "CKB": 1, "EN": 1, "ENB": 0}, "positive_unate")]
    assert list(paths["Q0"]) == ["D0"] and list(paths["Q1"]) == ["D1"]


def test_a_pin_that_is_data_and_enable_at_once_fails():
    machine = Machine(["D", "CK"], {"Q": Function("IQ")}, {"IQ": (Function("!CK"), Function("D^CK"))})
    with pytest.raises(CharError, match="CK is both data and enable"):
        timing_arcs(machine)


def test_when_drops_the_pins_that_legal_implies_and_no_other():
    legal = [machine_levels for machine_levels in (dict(zip(PINS, state[0])) for state in stahl().states)]
    assert reduce({"CK": 0, "CKB": 1, "EN": 0, "ENB": 1}, legal) == {"CK": 0, "EN": 0}
    assert reduce({"D1": 0, "CK": 0, "CKB": 1, "EN": 1, "ENB": 0}, legal) == {"D1": 0, "CK": 0, "EN": 1}
    every = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    assert reduce({"A": 1, "B": 0}, every) == {"A": 1, "B": 0}


# RACES

def test_ten_races_of_data_against_the_closing_edge():
    found = races(stahl())
    assert len(found) == 10
    both = [race for race in found if race[1] == ("D0", "D1")]
    assert len(both) == 2 and all(race[3] == {"IQ0": (["D0"], ["CK"]), "IQ1": (["D1"], ["CK"])} for race in both)
    assert all(race[2] == ("CK", "CKB") for race in found)


def test_logic_alone_has_no_race():
    assert races(Machine(["A", "B"], {"Y": Function("A^B")})) == []


# OUTCOME OF A RACE

def outcome(level, extreme, delay, before=0, after=0):
    return {"before": {"Q": before}, "after": {"Q": after}, "levels": {"Q": level}, "extremes": {"Q": extreme},
            "delays": {} if delay is None else {"Q": delay}}


LIMITS = {"hold_glitch": 0.1, "setup_push_out": 0.1}


@pytest.mark.parametrize("level, inside", [(0.33, True), (0.3301, False)])
def test_an_output_just_inside_and_just_past_its_level(level, inside):
    assert characterise.passes(outcome(level, (0.0, 0.0), None), None, 3.3, LIMITS) is inside


@pytest.mark.parametrize("high, inside", [(0.33, True), (0.3301, False)])
def test_a_glitch_of_a_standing_low_output_just_inside_and_just_past(high, inside):
    assert characterise.passes(outcome(0.0, (0.0, high), None), None, 3.3, LIMITS) is inside


@pytest.mark.parametrize("low, inside", [(2.97, True), (2.9699, False)])
def test_a_glitch_of_a_standing_high_output_just_inside_and_just_past(low, inside):
    assert characterise.passes(outcome(3.3, (low, 3.3), None, 1, 1), None, 3.3, LIMITS) is inside


@pytest.mark.parametrize("delay, inside", [(1.1e-9, True), (1.1001e-9, False)])
def test_a_push_out_just_inside_and_just_past(delay, inside):
    switching = outcome(3.3, (0.0, 3.3), delay, 0, 1)
    assert characterise.passes(switching, {"Q": 1e-9}, 3.3, LIMITS) is inside


def test_an_output_that_never_crosses_fails_the_race():
    assert not characterise.passes({**outcome(3.3, (0.0, 3.3), None, 0, 1), "delays": {"Q": None}}, None, 3.3, LIMITS)


# BISECTION

def bisect(monkeypatch, edges, steps=8, k=0):
    """constraint() with a stand-in for ngspice: a race passes where its gap is at least its edge."""
    machine = stahl()
    cell = race_cell(machine)
    table = {"constraint_slews": [0.1e-9], "constraint_loads": [1e-15, 1e-13], "ramp_per_slew": 1 / 0.6, "bracket_ns": 1.0,
             "bracket_ns_per_pf": 20.0, "bisection_steps": steps, "hold_glitch": 0.1, "setup_push_out": 0.1}
    runs, kinds, loads = [], set(), set()

    def run(cell, corner, table, slews, load, trials, folder, core, name):
        runs.append(name)
        loads.add(load)
        kinds.update(kind for _, kind, _ in trials)
        return [outcome(0.0 if gap >= edges[kind] else 3.3, (0.0, 0.0), None) for _, kind, gap in trials]

    monkeypatch.setattr(characterise, "race_run", run)
    found = characterise.constraint((cell, TT, table, 0, 0, k), Path("unused"), None)
    assert loads == {table["constraint_loads"][k]}
    return found, runs, kinds


def test_the_bisection_ends_on_the_passing_side_within_its_resolution(monkeypatch):
    found, runs, kinds = bisect(monkeypatch, {"setup": 0.1234e-9, "hold": -0.4321e-9})
    assert len(runs) == 9 and runs[0].endswith("_bracket") and kinds == {"setup", "hold"}
    span = 0.1e-9 / 0.6 + 1e-9 + 20.0 * 0.001e-9
    assert found["resolution"] == pytest.approx((span + 0.1e-9 / 0.6 + 1e-9) / 2 ** 8)
    for _, kind, value in found["values"]:
        edge = {"setup": 0.1234e-9, "hold": -0.4321e-9}[kind]
        assert edge <= value <= edge + found["resolution"]


@pytest.mark.parametrize("edge, end", [(1.2e-9, "late"), (-1.2e-9, "early")])
def test_an_edge_outside_the_bracket_fails(monkeypatch, edge, end):
    with pytest.raises(CharError, match=f"at .* ns, the {end} end of its bracket"):
        bisect(monkeypatch, {"setup": edge, "hold": 0.0})


@pytest.mark.parametrize("edge, inside", [(3.166e-9, True), (3.168e-9, False)])
def test_a_loaded_search_is_setup_alone_with_its_late_end_grown_by_the_load(monkeypatch, edge, inside):
    # late end at 0.1 pF: 0.1/0.6 + 1.0 + 20 x 0.1 = 3.1667 ns
    if not inside:
        with pytest.raises(CharError, match=r"at 0.1 pF fails at 3.167 ns, the late end of its bracket"):
            bisect(monkeypatch, {"setup": edge}, k=1)
        return
    found, runs, kinds = bisect(monkeypatch, {"setup": edge}, k=1)
    assert kinds == {"setup"} and found["k"] == 1 and runs[0].endswith("_0_1_bracket")
    assert all(kind == "setup" and edge <= value <= edge + found["resolution"] for _, kind, value in found["values"])


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_setup_trial_measures_the_output_into_the_band_of_its_new_level(monkeypatch, tmp_path, kind):
    machine = Machine(["D", "CK"], {"Q": Function("IQ")}, {"IQ": (Function("!CK"), Function("D"))})
    race = next(race for race in races(machine) if machine.levels(race[0])["D"] == 0)
    cell = SimpleNamespace(name="hvlatch", machine=machine, inputs=["D", "CK"], outputs=["Q"], netlist=tmp_path / "hvlatch.spice",
                           instance=lambda: "xdut D CK Q VDD VSS hvlatch", supplies=lambda vdd: [f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"])
    table = {"ramp_per_slew": 1 / 0.6, "settle_ns": 2.0, "settle_ns_per_pf": 60.0, "start_ns": 1.0, "step_ps": 10.0,
             "max_step_ps": 1000.0, "race_options": "klu"}
    decks = []

    def run(text, folder, name, core=None, recovered=False):
        decks.append(text)
        return "t0_q_v = 3.3\nt0_q_hi = 3.3\nt0_q_lo = 0\nt0_q_d = 1e-9\nt0_q_b = 2e-9\n"

    monkeypatch.setattr(spice, "run", run)
    found = characterise.race_run(cell, TT, table, (1e-10, 1e-10), 4e-14, [(race, kind, 5e-10)], tmp_path, None, "case")
    measures = re.findall(r"^meas tran t0_q_(\w) trig v\(D\) val=1.65 rise=1 targ v\(Q\) val=(\S+) rise=LAST$", decks[0], re.M)
    assert measures == ([("d", "1.65"), ("b", "2.97")] if kind == "setup" else [])
    assert "cq_load Q 0 4.000000e-14" in decks[0]
    assert found[0]["delays"] == ({("Q", "middle"): 1e-9, ("Q", "band"): 2e-9} if kind == "setup" else {})


@pytest.mark.parametrize("middle, band, inside", [(1.1e-9, 2.2e-9, True), (1.1001e-9, 2e-9, False), (1e-9, 2.2002e-9, False)])
def test_either_delay_pushed_out_just_past_its_share_fails_the_setup(middle, band, inside):
    reference = {("Q", "middle"): 1e-9, ("Q", "band"): 2e-9}
    found = {**outcome(3.3, (0.0, 3.3), None, 0, 1), "delays": {("Q", "middle"): middle, ("Q", "band"): band}}
    assert characterise.passes(found, reference, 3.3, LIMITS) is inside


# TABLES

def test_each_constraint_is_the_greatest_over_its_races_in_both_orders():
    machine = stahl()
    cell = race_cell(machine)
    found = races(machine)
    rising = [race for race in found if race[1] == ("D0",) and machine.levels(race[0])["D0"] == 0]
    assert len(rising) == 2
    table = {"constraint_slews": [0.1e-9], "constraint_loads": [1e-15]}
    for first, second in ((1e-10, 3e-10), (3e-10, 1e-10)):
        values = [(race, "setup", value) for race, value in zip(rising, (first, second))]
        values += [(race, kind, 0.0) for race in found for kind in ("setup", "hold") if race not in rising or kind == "hold"]
        limits = characterise.constraint_tables(cell, table, [{"i": 0, "j": 0, "k": 0, "values": values}])
        setup = next(one for one in limits if one["pin"] == "D0" and one["kind"] == "setup_rising")
        assert setup["rise"] == [[[3e-10]]] and setup["fall"] == [[[0.0]]]
    assert [(one["pin"], one["kind"]) for one in limits] == [
        ("D0", "setup_rising"), ("D0", "hold_rising"), ("D1", "setup_rising"), ("D1", "hold_rising")]


def test_a_constraint_without_a_value_at_some_slews_fails():
    machine = stahl()
    cell = race_cell(machine)
    values = [(race, kind, 0.0) for race in races(machine) for kind in ("setup", "hold")]
    with pytest.raises(CharError, match="lacks a value at some pair of slews"):
        characterise.constraint_tables(cell, {"constraint_slews": [0.1e-9, 0.2e-9], "constraint_loads": [1e-15]},
                                       [{"i": 0, "j": 0, "k": 0, "values": values}])


def loaded_results(machine, setups):
    """A search at each load: every setup at its load's value, every hold 0 at the first load."""
    found = races(machine)
    return [{"i": 0, "j": 0, "k": k, "values": [(race, "setup", value) for race in found]
             + [(race, "hold", 0.0) for race in found] * (k == 0)} for k, value in enumerate(setups)]


def test_a_setup_is_indexed_by_the_load_of_its_own_output_and_a_hold_is_not():
    machine = stahl()
    table = {"constraint_slews": [0.1e-9], "constraint_loads": [1e-15, 1e-13]}
    limits = characterise.constraint_tables(race_cell(machine), table, loaded_results(machine, (1e-10, 7e-10)))
    for one in limits:
        if one["kind"] == "setup_rising":
            assert one["output"] == {"D0": "Q0", "D1": "Q1"}[one["pin"]]
            assert one["rise"] == one["fall"] == [[[1e-10, 7e-10]]]
        else:
            assert one["output"] is None and one["rise"] == one["fall"] == [[0.0]]


def test_a_setup_without_a_value_at_some_load_fails():
    machine = stahl()
    table = {"constraint_slews": [0.1e-9], "constraint_loads": [1e-15, 1e-13, 3e-13]}
    with pytest.raises(CharError, match="setup_rising of D0 to CK lacks a value at some pair of slews and load"):
        characterise.constraint_tables(race_cell(machine), table, loaded_results(machine, (1e-10, 7e-10)))


def test_a_hold_at_a_load_past_the_first_fails():
    machine = stahl()
    results = loaded_results(machine, (1e-10, 7e-10))
    results[1]["values"] += [(race, "hold", 0.0) for race in races(machine)]
    with pytest.raises(CharError, match="a hold search at load index 1"):
        characterise.constraint_tables(race_cell(machine), {"constraint_slews": [0.1e-9], "constraint_loads": [1e-15, 1e-13]}, results)


@pytest.mark.parametrize("functions, count", [({"Q0": "IQ1", "Q1": "IQ1"}, 0), ({"Q0": "IQ0", "Q1": "IQ0"}, 2)])
def test_a_setup_whose_pin_feeds_no_output_or_two_fails(functions, count):
    cell = race_cell(stahl())
    cell.functions = {output: Function(text) for output, text in functions.items()}
    with pytest.raises(CharError, match=f"the setup of D0 needs one output whose latch takes D0 as its data, not {count}"):
        characterise.related_output(cell, "D0")


def test_the_opening_edge_holds_the_greatest_delay_over_its_states_in_both_orders():
    machine = Machine(["D", "CK"], {"Q": Function("IQ")}, {"IQ": (Function("!CK"), Function("D"))})
    paths, edges = timing_arcs(machine)
    cell = SimpleNamespace(name="latch", inputs=["D", "CK"], arcs=paths, edge_arcs=edges, machine=machine, storage=True,
                           held=lambda state: True)
    states = [(state, 1e-9) for state in machine.states]
    table = {"slews": [0.1e-9], "loads": [1e-15], "capacitance_point": [0, 0]}

    def edge(pin, side, rise, delay):
        levels = {"D": rise, "CK": 0, "IQ": rise}
        return {"pin": pin, "side": side, "output": "Q", "edge": "rise" if rise else "fall", "after": levels,
                "delay": delay, "transition": 5e-11, "supply_energy": 1e-15, "window": 1e-9, "switching": 1, "rising": rise}

    moves = [{"moved": [pin], "measured": True, "pin_edges": {pin: edge_}, "input_charge": {pin: 1e-15}}
             for pin in ("D", "CK") for edge_ in ("rise", "fall")]
    for first, second in ((1e-10, 4e-10), (4e-10, 1e-10)):
        found = [edge("D", {"CK": 0}, rise, 2e-10) for rise in (0, 1)]
        found += [edge("CK", None, rise, delay) for rise in (0, 1) for delay in (first, second)]
        data = characterise.assemble(cell, TT, table, {"states": states, "leakage": []}, [{"i": 0, "j": 0, "edges": found, "moves": moves}])
        opening = [one for one in data["pins"]["Q"]["timing"] if one["pin"] == "CK"]
        assert len(opening) == 1 and opening[0]["kind"] == "falling_edge"
        assert opening[0]["cell_rise"] == [[4e-10]] and opening[0]["cell_fall"] == [[4e-10]]


def test_two_measures_of_one_data_arc_at_one_point_fail():
    machine = Machine(["A"], {"Y": Function("!A")})
    paths, edges = timing_arcs(machine)
    cell = SimpleNamespace(name="inv", inputs=["A"], arcs=paths, edge_arcs=edges, machine=machine, storage=False)
    one = {"pin": "A", "side": {}, "output": "Y", "edge": "fall", "after": {"A": 1}, "delay": 1e-10, "transition": 1e-10,
           "supply_energy": 1e-15, "window": 1e-9, "switching": 1, "rising": 0}
    with pytest.raises(CharError, match="two edges for one table entry"):
        characterise.assemble(cell, TT, {"slews": [1e-10], "loads": [1e-15], "capacitance_point": [0, 0]},
                              {"leakage": [({"A": 0}, 1e-9), ({"A": 1}, 1e-9)]},
                              [{"i": 0, "j": 0, "edges": [one, dict(one)], "moves": []}])


# LOGS

FAILED_LOG = """\
t0_q_v              =  3.000000e+00
Error: measure  t0_q_d  trig(TARG) : out of interval
 meas tran t0_q_d trig v(d) val=1.5 rise=1 targ v(q) val=1.5 rise=last failed!
"""


def test_a_failed_measure_that_may_fail_is_none():
    assert spice.measures(FAILED_LOG, ["t0_q_v", "t0_q_d"], "case", ["t0_q_d"]) == {"t0_q_v": 3.0, "t0_q_d": None}


def test_a_failed_measure_that_may_not_fail_fails():
    with pytest.raises(CharError, match="measure t0_q_d failed"):
        spice.measures(FAILED_LOG, ["t0_q_v", "t0_q_d"], "case")


def test_a_missing_measure_that_may_fail_still_fails():
    with pytest.raises(CharError, match="no value for t1_q_d"):
        spice.measures(FAILED_LOG, ["t0_q_v", "t1_q_d"], "case", ["t1_q_d"])


# CONFIGURATION

def test_legal_is_read_from_the_signoff_configuration(tmp_path):
    path = tmp_path / "signoff.toml"
    path.write_text('[[cell]]\nname = "hvstahl"\nlegal = "CK ^ CKB"\n\n[[cell]]\nname = "other"\n')
    assert characterise.legal_inputs(path) == {"hvstahl": "CK ^ CKB"}


@pytest.mark.parametrize("text, reason", [('[[cell]]\nlegal = "A"\n', "a \\[\\[cell\\]\\] has no name"),
                                          ('[[cell]]\nname = "x"\nlegal = 1\n', "legal of x is not a string")])
def test_a_garbled_cell_entry_of_signoff_fails(tmp_path, text, reason):
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    with pytest.raises(CharError, match=reason):
        characterise.legal_inputs(path)


def test_the_committed_legal_of_hvstahl_is_read():
    legal = characterise.legal_inputs(ROOT / "signoff/onrow.toml")
    assert Function(legal["hvstahl"]).pins == ["CK", "CKB", "D0", "D1", "EN", "ENB"]


def test_legal_in_the_characteriser_configuration_fails(tmp_path, capsys):
    path = tmp_path / "cells.toml"
    path.write_text(CONFIG.read_text().replace('static = "EN | !(IQ0 ^ IQ1)"', 'static = "EN"\nlegal = "EN"'))
    assert characterise.main(["--config", str(path), "--cell", "hvstahl", "--extracted", str(tmp_path), "--limits",
                              str(ROOT / "signoff/onrow.limits.toml"), "--signoff", str(ROOT / "signoff/onrow.toml")]) == 1
    assert "sets legal, which is read from" in capsys.readouterr().err


def changed(tmp_path, name, value):
    lines = CONFIG.read_text().splitlines()
    at = next(k for k, line in enumerate(lines) if re.match(rf"{name}\s*=", line))
    lines[at] = f"{name} = {value}"
    path = tmp_path / "cells.toml"
    path.write_text("\n".join(lines) + "\n")
    return path, at + 1


@pytest.mark.parametrize("name, value", [
    ("bisection_steps", "1"), ("bisection_steps", "30"), ("hold_glitch", "0.4999"), ("hold_glitch", "0.0001"),
    ("setup_push_out", "0.9999"), ("bracket_ns", "0.001"), ("max_step_ps", "10.0"), ("constraint_slews_ns", "[0.02, 0.1]"),
    ("constraint_loads_pf", "[0.001, 0.0011]"), ("bracket_ns_per_pf", "0"), ("options", '"klu method=gear reltol=1e-3"')])
def test_constraint_settings_just_inside_are_taken(tmp_path, name, value):
    characterise.settings(changed(tmp_path, name, value)[0])


@pytest.mark.parametrize("name, value", [
    ("bisection_steps", "0"), ("bisection_steps", "31"), ("bisection_steps", "10.0"), ("bisection_steps", "true"),
    ("hold_glitch", "0.5"), ("hold_glitch", "0"), ("setup_push_out", "1"), ("setup_push_out", "0"),
    ("bracket_ns", "0"), ("max_step_ps", "9.999"), ("constraint_slews_ns", "[0.02]"), ("constraint_slews_ns", "[0.4, 0.02]"),
    ("constraint_loads_pf", "[0.001]"), ("constraint_loads_pf", "[0.04, 0.001]"), ("constraint_loads_pf", "[0, 0.04]"),
    ("bracket_ns_per_pf", "-0.001"), ("bracket_ns_per_pf", '"30"'), ("options", '"klu; quit"'), ("options", "3")])
def test_constraint_settings_past_a_limit_fail_with_file_and_line(tmp_path, name, value):
    path, line = changed(tmp_path, name, value)
    with pytest.raises(CharError, match=rf"^{re.escape(str(path))}:{line}: {name} "):
        characterise.settings(path)


@pytest.mark.parametrize("entry, reason", [
    ({"latch": {"IQ0": {"enable": "!CK"}}}, "latch IQ0 needs a name that is no port, an enable and a data_in"),
    ({"latch": {"Q0": {"enable": "!CK", "data_in": "D0"}}}, "latch Q0 needs a name that is no port"),
    ({"static": "EN | IQX"}, "static names IQX, which is no input or latch"),
    ({"function": {"Q0": "IQ0"}}, "output Q1 has no function"),
])
def test_a_garbled_latch_entry_fails(tmp_path, entry, reason):
    base = {"function": {"Q0": "IQ0", "Q1": "IQ1"}, "legal": LEGAL, "static": STATIC,
            "latch": {"IQ0": {"enable": "!CK", "data_in": "D0"}, "IQ1": {"enable": "!CK", "data_in": "D1"}}}
    (tmp_path / "hvstahl.spice").write_text((ROOT / "cells/hvstahl.sp").read_text())
    (tmp_path / "hvstahl.lef").write_text("MACRO hvstahl\n  SIZE 1.0 BY 6.3 ;\nEND hvstahl\n")
    with pytest.raises(CharError, match=re.escape(reason)):
        characterise.Cell("hvstahl", {**base, **entry}, {"cells": ROOT / "cells", "lef": tmp_path, "extracted": tmp_path})


def test_a_race_that_cannot_be_the_greatest_is_halved_no_further(monkeypatch):
    machine = stahl()
    cell = race_cell(machine)
    table = {"constraint_slews": [0.1e-9], "constraint_loads": [1e-15], "ramp_per_slew": 1 / 0.6, "bracket_ns": 1.0,
             "bracket_ns_per_pf": 20.0, "bisection_steps": 8, "hold_glitch": 0.1, "setup_push_out": 0.1}
    counts = []

    def edge(race, kind):
        # shift-mode races with the other data pin at 1 are 300 ps slower
        levels = machine.levels(race[0])
        other = [pin for pin in ("D0", "D1") if pin not in race[1]]
        return 0.1e-9 + (3e-10 if levels["EN"] and levels[other[0]] else 0.0)

    def run(cell, corner, table, slews, load, trials, folder, core, name):
        counts.append(len(trials))
        return [outcome(0.0 if gap >= edge(race, kind) else 3.3, (0.0, 0.0), None) for race, kind, gap in trials]

    monkeypatch.setattr(characterise, "race_run", run)
    found = characterise.constraint((cell, TT, table, 0, 0, 0), Path("unused"), None)
    assert counts[0] == 40 and counts[1] == 20 and counts[-1] < 20
    limits = characterise.constraint_tables(cell, table, [found])
    for one in limits:
        for part in ("rise", "fall"):
            value = one[part][0][0][0] if one["output"] else one[part][0][0]
            assert 0.4e-9 <= value <= 0.4e-9 + found["resolution"]


# LOGS OF AN OPERATING POINT

RECOVERED_LOG = "s0_q0 = 1e-9\nWarning: singular matrix:  check node n.x0#BI\n\nNote: Starting dynamic gmin stepping\n{}\n"


@pytest.mark.parametrize("ending, recovered, fails", [
    ("Note: Dynamic gmin stepping completed", True, False),
    ("Note: Dynamic gmin stepping completed", False, True),
    ("Warning: Dynamic gmin stepping failed", True, True)])
def test_an_operating_point_found_by_gmin_stepping_is_taken_only_where_asked(tmp_path, monkeypatch, ending, recovered, fails):
    def ngspice(command, cwd, **options):
        return spice.subprocess.CompletedProcess(command, 0, "", RECOVERED_LOG.format(ending))

    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    if fails:
        with pytest.raises(CharError, match="singular matrix"):
            spice.run("* case\n", tmp_path, "case", recovered=recovered)
    else:
        assert "s0_q0" in spice.run("* case\n", tmp_path, "case", recovered=recovered)


# DC OF THE LATCH

def stahl_cell(tmp_path, static=STATIC, function=None):
    (tmp_path / "hvstahl.spice").write_text((ROOT / "cells/hvstahl.sp").read_text())
    (tmp_path / "hvstahl.lef").write_text("MACRO hvstahl\n  SIZE 1.0 BY 6.3 ;\nEND hvstahl\n")
    entry = {"function": function or {"Q0": "IQ0", "Q1": "IQ1"}, "legal": LEGAL, "static": static,
             "latch": {"IQ0": {"enable": "!CK", "data_in": "D0"}, "IQ1": {"enable": "!CK", "data_in": "D1"}}}
    return characterise.Cell("hvstahl", entry, {"cells": ROOT / "cells", "lef": tmp_path, "extracted": tmp_path})


def test_every_held_state_of_the_latch_has_its_levels_and_leakage(tmp_path):
    cell = stahl_cell(tmp_path)
    found = characterise.dc((cell, TT), tmp_path / "run", None)
    assert len(found["states"]) == 26 and all(power > 0 for _, power in found["states"])
    whens = [when for when, _ in found["leakage"]]
    assert len(whens) == len({tuple(sorted(when.items())) for when in whens})
    assert {"D0": 0, "CK": 0, "EN": 0} in whens
    start = found["saved"][cell.machine.start]
    assert len(found["saved"]) == 26 and start["Q0"] == pytest.approx(0.0, abs=0.01) and start["CKB"] == pytest.approx(3.3)


def test_a_latch_whose_levels_go_against_its_function_fails(tmp_path):
    cell = stahl_cell(tmp_path, function={"Q0": "!IQ0", "Q1": "IQ1"})
    with pytest.raises(CharError, match="Q0 is .* V in .*, where it should hold"):
        characterise.dc((cell, TT), tmp_path / "run", None)


def test_static_that_leaves_out_the_start_fails(tmp_path):
    cell = stahl_cell(tmp_path, static="EN")
    with pytest.raises(CharError, match="static leaves out the start state"):
        characterise.dc((cell, TT), tmp_path / "run", None)


def test_every_held_change_that_switches_an_output_is_measured_and_each_pin_edge_made(tmp_path):
    cell = stahl_cell(tmp_path)
    machine = cell.machine
    found = characterise.changes(cell)
    measured = [(state, moved) for state, moved, flag in found if flag]
    wanted = {(state, moved) for state, moved, after in machine.changes
              if machine.shown(state) != machine.shown(after) and cell.held(state) and cell.held(after)}
    assert len(measured) == len(set(measured)) == len(wanted) == 24 and set(measured) == wanted
    quiet = [(machine.levels(state), moved) for state, moved, flag in found if not flag]
    assert [moved for _, moved in quiet] == [("CK", "CKB"), ("EN", "ENB"), ("EN", "ENB")]
    assert all(cell.held(state) and cell.held(machine.step(state, moved)) for state, moved, _ in found)
    for pin in cell.inputs:
        assert {machine.levels(machine.step(state, moved))[pin] for state, moved, _ in found if pin in moved} == {0, 1}
    assert characterise.changes(cell, quiet=False) == found[:24]


def test_logic_alone_keeps_its_schedule():
    xor = SimpleNamespace(inputs=["A", "B"], storage=False, machine=Machine(["A", "B"], {"X": Function("A^B")}),
                          arcs={"X": arcs(Function("A^B"), ["A", "B"])})
    found = characterise.events(xor)
    assert [(moved, flag) for _, moved, flag in found] == [((pin,), arc is not None) for pin, _, arc in characterise.schedule(xor)]
    state = xor.machine.start
    for here, moved, _ in found:
        assert here == state
        state = xor.machine.step(here, moved)


@pytest.mark.parametrize("words", [["table", "0", "0"], ["point", "5", "0"], ["search", "0", "3"], ["point", "x", "0"]])
def test_one_run_with_a_bad_kind_or_index_fails(tmp_path, capsys, words):
    stahl_cell(tmp_path)
    code = characterise.main(["--cell", "hvstahl", "--lef", str(tmp_path), "--extracted", str(tmp_path), "--work",
                              str(tmp_path / "work"), "--jobs", "1", "--one", *words, "--limits",
                              str(ROOT / "signoff/onrow.limits.toml"), "--signoff", str(ROOT / "signoff/onrow.toml")])
    assert code == 1 and "--one takes point or search" in capsys.readouterr().err


# LEAKAGE AND CAPACITANCE OF THE TABLES

def test_a_state_held_by_charge_takes_the_mean_leakage_of_its_inputs():
    machine = stahl()
    keep = held(machine)
    states = [(state, 1e-9 * (k + 1)) for k, state in enumerate(state for state in machine.states if keep(state))]
    cell = SimpleNamespace(storage=True, machine=machine)
    leak = characterise.leakage_of(cell, {"states": states})
    floating = next(state for state in machine.states if not keep(state))
    same = [power for state, power in states if state[0] == floating[0]]
    assert same and leak(machine.levels(floating)) == pytest.approx(sum(same) / len(same))
    assert leak(machine.levels(states[3][0])) == states[3][1]


def test_a_closing_edge_that_is_never_measured_gives_the_rise_capacitance_of_ck():
    machine = Machine(["D", "CK"], {"Q": Function("IQ")}, {"IQ": (Function("!CK"), Function("D"))})
    paths, edges = timing_arcs(machine)
    cell = SimpleNamespace(name="latch", inputs=["D", "CK"], arcs=paths, edge_arcs=edges, machine=machine, storage=True)
    found = []
    for pin, side in (("D", {"CK": 0}), ("CK", None)):
        for rise in (0, 1):
            found.append({"pin": pin, "side": side, "output": "Q", "edge": "rise" if rise else "fall",
                          "after": {"D": rise, "CK": 0, "IQ": rise}, "delay": 1e-10, "transition": 5e-11,
                          "supply_energy": 1e-15, "window": 1e-9, "switching": 1, "rising": rise})
    moves = [{"moved": ["D"], "measured": True, "pin_edges": {"D": edge}, "input_charge": {"D": 3.3e-15}} for edge in ("rise", "fall")]
    moves += [{"moved": ["CK"], "measured": False, "pin_edges": {"CK": "rise"}, "input_charge": {"CK": 6.6e-15}},
              {"moved": ["CK"], "measured": True, "pin_edges": {"CK": "fall"}, "input_charge": {"CK": -3.3e-15}},
              {"moved": ["CK"], "measured": False, "pin_edges": {"CK": "fall"}, "input_charge": {"CK": -9.9e-15}}]
    data = characterise.assemble(cell, TT, {"slews": [1e-10], "loads": [1e-15], "capacitance_point": [0, 0]},
                                 {"states": [(state, 1e-9) for state in machine.states], "leakage": []},
                                 [{"i": 0, "j": 0, "edges": found, "moves": moves}])
    assert data["capacitance"]["CK"] == {"rise": pytest.approx(2e-15), "fall": pytest.approx(1e-15)}


# THE TRANSIENT OF A TABLE POINT OF THE LATCH

def latch_deck(tmp_path, monkeypatch, i, j, answer=None):
    """The deck of one table point of hvstahl, and its result where answer gives each measure's value."""
    cell = stahl_cell(tmp_path)
    _, table = characterise.settings(CONFIG)
    held_states = [state for state in cell.machine.states if cell.held(state)]
    saved = {state: {net: 0.5 for net in cell.nets} for state in held_states}
    decks = []

    def run(text, folder, name, core=None, recovered=False):
        decks.append(text)
        if answer is None:
            raise CharError("written")
        names = re.findall(r"^meas tran (\S+)", text, re.M)
        return "\n".join(f"{name} = {answer(name, cell):.6e}" for name in names) + "\n"

    monkeypatch.setattr(characterise.spice, "run", run)
    try:
        result = characterise.point((cell, TT, table, saved, i, j), tmp_path / "run", None)
    except CharError as error:
        if answer is None:
            return cell, decks[0], None
        raise error
    return cell, decks[0], result


def test_each_change_has_its_copy_started_from_its_saved_state(tmp_path, monkeypatch):
    cell, deck, _ = latch_deck(tmp_path, monkeypatch, 2, 2)
    copies = re.findall(r"^xdut(\d+) ", deck, re.M)
    assert len(copies) == 24
    internal = [net for net in cell.nets if net not in cell.ports]
    assert len(re.findall(r"^\.nodeset v\(xdut0\.", deck, re.M)) == len(internal)
    # only the moving pins of a copy ramp; CK and CKB of the closing copies ramp together
    ramps = re.findall(r"^v(\w+)_(\d+) \S+ 0 pwl\(", deck, re.M)
    assert all(pin in ("d0", "d1", "ck", "ckb") for pin, _ in ramps)
    assert re.search(r"^\.option itl1=1000$", deck, re.M)


def test_the_changes_that_move_no_output_run_at_the_capacitance_point_only(tmp_path, monkeypatch):
    _, table = characterise.settings(CONFIG)
    i, j = table["capacitance_point"]
    _, deck, _ = latch_deck(tmp_path, monkeypatch, i, j)
    assert len(re.findall(r"^xdut\d+ ", deck, re.M)) == 27
    assert re.search(r"^ven_2[4-6] \S+ 0 pwl\(", deck, re.M)


def test_a_copy_that_starts_away_from_its_saved_state_fails(tmp_path, monkeypatch):
    def answer(name, cell):
        """Every output where it should be, but for Q0 of the fourth copy before its edge."""
        if not name.startswith(("b", "w")):
            return 1e-10
        copy, output = re.match(r"([bw]\d+)_(q[01])$", name).groups()
        state, moved, _ = characterise.changes(cell, quiet=False)[int(copy[1:])]
        shown = cell.machine.shown(state if copy[0] == "b" else cell.machine.step(state, moved))
        return 1.65 if name == "b3_q0" else 3.3 * shown[output.upper()]

    with pytest.raises(CharError, match="Q0 sits at 1.65 V at the start of the copy for .*, which should hold"):
        latch_deck(tmp_path, monkeypatch, 2, 2, answer)


def test_a_table_point_of_the_latch_gives_an_edge_for_each_switching_output(tmp_path, monkeypatch):
    def answer(name, cell):
        if not name.startswith(("b", "w")):
            return 1e-10
        copy, output = re.match(r"([bw]\d+)_(q[01])$", name).groups()
        state, moved, _ = characterise.changes(cell, quiet=False)[int(copy[1:])]
        shown = cell.machine.shown(state if copy[0] == "b" else cell.machine.step(state, moved))
        return 3.3 * shown[output.upper()]

    cell, _, result = latch_deck(tmp_path, monkeypatch, 2, 2, answer)
    machine = cell.machine
    switching = sum(len([o for o in cell.outputs if machine.shown(state)[o] != machine.shown(machine.step(state, moved))[o]])
                    for state, moved, _ in characterise.changes(cell, quiet=False))
    assert len(result["edges"]) == switching == 32 and len(result["moves"]) == 24
    assert {edge["pin"] for edge in result["edges"]} == {"D0", "D1", "CK"}
    assert all(edge["side"] is None for edge in result["edges"] if edge["pin"] == "CK")
