import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import setup_load  # noqa: E402
from setup_load import BenchError  # noqa: E402

NS, PF = 1e-9, 1e-12
LOAD = 0.04 * PF
TWO = '''
        {kind} (constraint_3x3) {{
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }}'''
# rows by data slew and CK slew, columns by load: 0.1 ns more at 0.04 pF, 1 ns more at 0.3 pF
THREE = '''
        {kind} (constraint_3x3x3) {{
          values ("0.1, 0.2, 1.1", "0.2, 0.3, 1.2", "0.3, 0.4, 1.3", \\
                  "0.4, 0.5, 1.4", "{middle}, {middle_c40f}, {middle_c300f}", "0.6, 0.7, 1.6", \\
                  "0.7, 0.8, 1.7", "0.8, 0.9, 1.8", "0.9, 1.0, 1.9");
        }}'''


def setup_group(output=None, rise=0.5, fall=0.5):
    """A setup_rising group whose tables hold rise and fall at 0.4 ns slews, of three variables when output is given."""
    lines = ['      timing () {', '        related_pin : "CK";', '        timing_type : setup_rising;']
    if output:
        lines.append(f'        related_output_pin : "{output}";')
    for kind, value in (("rise_constraint", rise), ("fall_constraint", fall)):
        if output:
            lines.append(THREE.format(kind=kind, middle=value, middle_c40f=value + 0.1, middle_c300f=value + 1.0))
        else:
            lines.append(TWO.format(kind=kind).replace("0.5", str(value)))
    return "\n".join(lines + ['      }'])


def liberty_text(d0=None, d1=None):
    groups = {"D0": d0 if d0 is not None else setup_group(), "D1": d1 if d1 is not None else setup_group()}
    pins = "".join(f'''
    pin ({pin}) {{
      direction : input;
{groups[pin]}
    }}''' for pin in ("D0", "D1"))
    return f'''library (test) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (constraint_3x3) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.4, 3");
    index_2 ("0.02, 0.4, 3");
  }}
  lu_table_template (constraint_3x3x3) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.02, 0.4, 3");
    index_2 ("0.02, 0.4, 3");
    index_3 ("0.001, 0.04, 0.3");
  }}
  cell (hvstahl) {{{pins}
    pin (Q0) {{
      direction : output;
      max_capacitance : 0.259;
    }}
    pin (Q1) {{
      direction : output;
      max_capacitance : 0.267;
    }}
  }}
}}
'''


def latch(tmp_path, d0=None, d1=None):
    path = tmp_path / "test.lib"
    path.write_text(liberty_text(d0, d1))
    return setup_load.read_latch(path)


def table(found, pin="D0", kind="rise_constraint"):
    return setup_load.liberty.table_of(found.library, setup_load.setup_group(found, pin), kind)


# LOOKUP

def test_lookup_at_a_grid_point(tmp_path):
    found = table(latch(tmp_path))
    point = {"constrained_pin_transition": 0.4, "related_pin_transition": 3}
    assert setup_load.lookup(found, point) == pytest.approx(0.6)


def test_lookup_between_points(tmp_path):
    found = table(latch(tmp_path))
    point = {"constrained_pin_transition": 0.21, "related_pin_transition": 1.7}
    assert setup_load.lookup(found, point) == pytest.approx((0.2 + 0.3 + 0.5 + 0.6) / 4)


def test_point_just_past_an_index_fails(tmp_path):
    found = table(latch(tmp_path))
    with pytest.raises(BenchError, match="outside its index"):
        setup_load.lookup(found, {"constrained_pin_transition": 3.001, "related_pin_transition": 0.4})


def test_unknown_variable_fails(tmp_path):
    found = table(latch(tmp_path))
    with pytest.raises(BenchError, match="related_pin_transition"):
        setup_load.lookup(found, {"constrained_pin_transition": 0.4})


# TABLES OF TWO AND THREE VARIABLES

def test_two_variables_ignore_the_load(tmp_path):
    found = latch(tmp_path, d0=setup_group(rise=0.45, fall=0.35))
    for load in (0.001 * PF, 0.3 * PF):
        loads = {"Q0": load, "Q1": load}
        assert setup_load.setup(found, "D0", True, loads) == pytest.approx(0.45 * NS)
        assert setup_load.setup(found, "D0", False, loads) == pytest.approx(0.35 * NS)


def test_three_variables_take_the_related_output_load(tmp_path):
    found = latch(tmp_path, d0=setup_group("Q0", rise=0.45), d1=setup_group("Q1", rise=0.45))
    assert table(found).variables[2] == setup_load.LOAD_VARIABLE
    loads = {"Q0": 0.04 * PF, "Q1": 0.3 * PF}
    assert setup_load.setup(found, "D0", True, loads) == pytest.approx(0.55 * NS)
    assert setup_load.setup(found, "D1", True, loads) == pytest.approx(1.45 * NS)
    halfway = {"Q0": 0.17 * PF, "Q1": 0.001 * PF}
    assert setup_load.setup(found, "D0", True, halfway) == pytest.approx(1.0 * NS)


def test_three_variables_without_related_output_pin_fail(tmp_path):
    group = setup_group("Q0").replace('        related_output_pin : "Q0";\n', "")
    found = latch(tmp_path, d0=group)
    with pytest.raises(BenchError, match="related_output_pin"):
        setup_load.setup(found, "D0", True, {"Q0": LOAD, "Q1": LOAD})


# FUNCTION MODE

def test_function_mode_takes_the_greater_setup(tmp_path):
    loads = {"Q0": LOAD, "Q1": LOAD}
    first = latch(tmp_path, d0=setup_group(rise=0.45), d1=setup_group(rise=0.40))
    assert setup_load.function_setup(first, True, loads) == (pytest.approx(0.45 * NS), "D0")
    second = latch(tmp_path, d0=setup_group(rise=0.40), d1=setup_group(rise=0.45))
    assert setup_load.function_setup(second, True, loads) == (pytest.approx(0.45 * NS), "D1")
    case = next(case for case in setup_load.cases(second) if case.name == "function_rise_c40f")
    assert case.setups == {"D0": pytest.approx(0.45 * NS), "D1": pytest.approx(0.45 * NS)}


def test_function_mode_follows_the_heavier_load(tmp_path):
    found = latch(tmp_path, d0=setup_group("Q0"), d1=setup_group("Q1"))
    named = {case.name: case for case in setup_load.cases(found)}
    assert named["function_rise_q0max"].loads == {"Q0": pytest.approx(0.259 * PF), "Q1": pytest.approx(0.001 * PF)}
    heavy = setup_load.setup(found, "D0", True, named["function_rise_q0max"].loads)
    assert heavy > 1.0 * NS
    assert named["function_rise_q0max"].setups["D1"] == pytest.approx(heavy)
    assert named["function_rise_q1max"].setups["D0"] == pytest.approx(setup_load.setup(found, "D1", True, named["function_rise_q1max"].loads))
    assert named["function_rise_q1max"].setups["D0"] > 1.0 * NS


# FAILURES

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        setup_load.read_latch(tmp_path / "absent.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(liberty_text().replace("max_capacitance : 0.259;", "max_capacitance : 0.259 {"))
    with pytest.raises(BenchError, match="cannot parse"):
        setup_load.read_latch(path)


def test_missing_setup_group_fails(tmp_path):
    found = latch(tmp_path, d1=" ")
    with pytest.raises(BenchError, match="0 setup_rising groups of D1"):
        setup_load.setup(found, "D1", True, {"Q0": LOAD, "Q1": LOAD})


def test_missing_table_fails(tmp_path):
    group = setup_group().split("        fall_constraint")[0] + "\n      }"
    found = latch(tmp_path, d0=group)
    with pytest.raises(BenchError, match="no fall_constraint"):
        setup_load.setup(found, "D0", False, {"Q0": LOAD, "Q1": LOAD})


# CONFIGURATION

def configuration(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nlib = ["$liberty_tt"]\n\n'
                                          '[[corner]]\nname = "ss"\nlib = ["$liberty_ss"]\n')
    path = tmp_path / "main.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n[vars]\n'
                    f'liberty_tt = "{tmp_path / "tt.lib"}"\nliberty_ss = "{tmp_path / "ss.lib"}"\n')
    return path


def test_corner_gives_its_liberty_and_position(tmp_path):
    path = configuration(tmp_path)
    assert setup_load.corner_liberty(path, "tt") == (tmp_path / "tt.lib", 0)
    assert setup_load.corner_liberty(path, "ss") == (tmp_path / "ss.lib", 1)


def test_corner_not_in_configuration_fails(tmp_path):
    with pytest.raises(BenchError, match="no corner ff"):
        setup_load.corner_liberty(configuration(tmp_path), "ff")


# DECK AND LOG

def test_deck_puts_the_data_at_its_setup_before_CK(tmp_path):
    chosen = setup_load.cases(latch(tmp_path, d0=setup_group(rise=0.45, fall=0.35), d1=setup_group(rise=0.40, fall=0.30)))
    text, clock = setup_load.deck(chosen, 3.3, 0.4 * NS / 0.6, "header.spice", "cells.spice")
    lines = text.split("\n")
    assert lines[0].startswith("* ") and lines[1:3] == ['.include "header.spice"', '.include "cells.spice"']
    assert len([line for line in lines if line.endswith(" hvstahl")]) == len(chosen) == 20

    def middle(source):
        words = next(line for line in lines if line.startswith(source + " ")).rstrip(")").split()
        return (float(words[-4]) + float(words[-2])) / 2

    assert middle("vck_shift_opposite_d0fall_c40f") == pytest.approx(clock)
    assert clock - middle("vd0_shift_opposite_d0fall_c40f") == pytest.approx(0.35 * NS)
    assert clock - middle("vd1_shift_opposite_d0fall_c40f") == pytest.approx(0.40 * NS)
    assert clock - middle("vd1_shift_d1fall_cmax") == pytest.approx(0.30 * NS)
    assert "vd0_shift_d1fall_cmax d0_shift_d1fall_cmax 0 3.3" in lines
    assert clock - middle("vd_function_fall_cmax") == pytest.approx(0.35 * NS)


def test_failed_or_missing_measure_fails():
    log = "old_function_rise_c40f =  1.0e-09\n meas tran function_rise_c40f find par('x') at=1e-9 failed!\n"
    with pytest.raises(BenchError, match="measure function_rise_c40f failed"):
        setup_load.measures(log, ["old_function_rise_c40f", "function_rise_c40f"], "log")
    with pytest.raises(BenchError, match="no value for function_fall_c40f"):
        setup_load.measures("function_rise_c40f =  1.0e-09\n", ["function_rise_c40f", "function_fall_c40f"], "log")
