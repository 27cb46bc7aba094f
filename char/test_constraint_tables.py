import itertools
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty  # noqa: E402
import verilog  # noqa: E402

DELAY = '("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33")'
LOADED = """\
  lu_table_template (constraint_3x3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.2");
    index_2 ("0.1, 0.4, 1.2");
    index_3 ("0.01, 0.1, 0.3");
  }
"""


def rows(base, shape):
    """Values as Liberty writes them, base + i/10 + j/100 + k/1000 at index_1[i], index_2[j], index_3[k]."""
    lines = []
    for outer in itertools.product(*map(range, shape[:-1])):
        entries = [base + sum(p / 10 ** (n + 1) for n, p in enumerate((*outer, k))) for k in range(shape[-1])]
        lines.append('"' + ", ".join(f"{entry:g}" for entry in entries) + '"')
    return ", \\\n            ".join(lines)


def constraint(kind, template, rise, fall, shape):
    output = '        related_output_pin : "Q";\n' if len(shape) == 3 else ""
    return f"""\
      timing () {{
        related_pin : "CK";
{output}\
        timing_type : {kind};
        rise_constraint ({template}) {{
          values ({rows(rise, shape)});
        }}
        fall_constraint ({template}) {{
          values ({rows(fall, shape)});
        }}
      }}
"""


def latch_library(setup_rise=0.1, setup_fall=0.2, hold_rise=-0.5, hold_fall=-0.4, loaded_hold=False):
    hold = ("constraint_3x3x3", (3, 3, 3)) if loaded_hold else ("constraint_3x3", (3, 3))
    return f"""\
library (onrow_case_tt) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.2");
    index_2 ("0.001, 0.01, 0.1");
  }}
  lu_table_template (constraint_3x3) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.4, 1.2");
    index_2 ("0.1, 0.4, 1.2");
  }}
{LOADED}\
  cell (hvlatch) {{
    latch (IQ, IQN) {{
      enable : "!CK";
      data_in : "D";
    }}
    pin (D) {{
      direction : input;
{constraint("setup_rising", "constraint_3x3x3", setup_rise, setup_fall, (3, 3, 3))}\
{constraint("hold_rising", hold[0], hold_rise, hold_fall, hold[1])}\
    }}
    pin (CK) {{ direction : input; clock : true; }}
    pin (Q) {{
      direction : output;
      function : "IQ";
      timing () {{
        related_pin : "D";
        cell_rise (delay_3x3) {{ values {DELAY}; }}
        cell_fall (delay_3x3) {{ values {DELAY}; }}
      }}
      timing () {{
        related_pin : "CK";
        timing_type : falling_edge;
        cell_rise (delay_3x3) {{ values {DELAY}; }}
        cell_fall (delay_3x3) {{ values {DELAY}; }}
      }}
    }}
  }}
}}
"""


def write(tmp_path, text, name="case.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def line_of(text, fragment):
    return text[:text.index(fragment)].count("\n") + 1


def limits(path, column=verilog.DEFAULT_POSITION):
    text = verilog.models(liberty.read(path), path.name, verilog.DEFAULT_POSITION, column)["hvlatch"]
    return [line.strip() for line in text.splitlines() if "$setup" in line or "$hold" in line]


# READER

SMALL_TABLE = """\
library (case) {
  lu_table_template (constraint_2x2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.1, 1.2");
    index_3 ("0.001, 0.01, 0.1");
  }
  cell (hvlatch) {
    pin (D) {
      timing () {
        rise_constraint (constraint_2x2x3) {
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", \\
                  "0.211, 0.212, 0.213", "0.221, 0.222, 0.223");
        }
      }
    }
  }
}
"""


def small_table(tmp_path, text=SMALL_TABLE):
    path = write(tmp_path, text)
    library = liberty.read(path)
    timing = liberty.timings(liberty.cell(library, "hvlatch").group("pin", "D"))[0]
    return path, liberty.table_of(library, timing, "rise_constraint")


def test_a_table_of_three_variables_is_read_index_1_outermost(tmp_path):
    _, table = small_table(tmp_path)
    assert table.variables == ["constrained_pin_transition", "related_pin_transition",
                               "related_out_total_output_net_capacitance"]
    assert [n.text for n in table.index_3] == ["0.001", "0.01", "0.1"]
    assert table.entry(0, 0, 0).text == "0.111" and table.entry(1, 1, 2).text == "0.223"
    assert table.entry(1, 0, 1).text == "0.212" and table.entry(0, 1, 1).text == "0.122"
    assert table.entry(1, 0, 1).value == 0.212


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace(', "0.221, 0.222, 0.223"', ""),
     "3 rows of values for 2 by 2 entries of index_1 and index_2"),
    (lambda text: text.replace('"0.221, 0.222, 0.223"', '"0.221, 0.222, 0.223", "0.231, 0.232, 0.233"'),
     "5 rows of values for 2 by 2 entries of index_1 and index_2"),
    (lambda text: text.replace('"0.211, 0.212, 0.213"', '"0.211, 0.212"'),
     "row 2 holds 2 values for 3 entries of index_3"),
    (lambda text: text.replace('"0.211, 0.212, 0.213"', '"0.211, 0.212, 0.213, 0.214"'),
     "row 2 holds 4 values for 3 entries of index_3"),
])
def test_a_table_of_three_variables_of_the_wrong_shape_fails_with_file_and_line(tmp_path, change, reason):
    text = change(SMALL_TABLE)
    assert text != SMALL_TABLE
    path = write(tmp_path, text)
    library = liberty.read(path)
    timing = liberty.timings(liberty.cell(library, "hvlatch").group("pin", "D"))[0]
    where = f"{path}:{line_of(text, 'values')}: "
    with pytest.raises(liberty.LibertyError, match=f"^{re.escape(where + reason)}$"):
        liberty.table_of(library, timing, "rise_constraint")


def test_an_entry_takes_exactly_as_many_indices_as_the_table_has_variables(tmp_path):
    path, table = small_table(tmp_path)
    where = f"{path}:{line_of(SMALL_TABLE, 'values')}: "
    with pytest.raises(liberty.LibertyError, match=f"^{re.escape(where)}the rise_constraint table takes 3 indices$"):
        table.entry(1, 1)
    two = SMALL_TABLE.replace("    variable_3 : related_out_total_output_net_capacitance;\n", "")
    two = re.sub(r"values \((.|\n)*?\);", 'values ("0.11, 0.12", "0.21, 0.22");', two)
    path, table = small_table(tmp_path, two)
    assert table.entry(1, 0).text == "0.21"
    where = f"{path}:{line_of(two, 'values')}: "
    with pytest.raises(liberty.LibertyError, match=f"^{re.escape(where)}the rise_constraint table takes 2 indices$"):
        table.entry(1, 0, 0)


# WRITER

@pytest.mark.parametrize("rise, fall, setup", [(0.3, 0.2, "0.521"), (0.1, 0.2, "0.421")])
def test_a_setup_of_three_variables_is_the_greater_at_the_load_of_the_delays(tmp_path, rise, fall, setup):
    # the delays' load, 0.1 pF at index_2[2], is index_3[1] of the constraint tables
    path = write(tmp_path, latch_library(setup_rise=rise, setup_fall=fall))
    assert limits(path) == [f"$setuphold(posedge CK, D, {setup}, -0.18);  // setup and hold of D to posedge CK:"
                            " the greater of rise and fall at slew 1.2, the setup at load 0.1"]


def test_the_load_follows_the_column_of_the_delays(tmp_path):
    # 0.01 pF at index_2[1] is index_3[0]
    path = write(tmp_path, latch_library(hold_rise=-0.4, hold_fall=-0.5, loaded_hold=True))
    assert limits(path, column=1) == ["$setuphold(posedge CK, D, 0.42, -0.18);  // setup and hold of D to posedge CK:"
                                      " the greater of rise and fall at slew 1.2 and load 0.01"]


def test_each_variable_is_found_by_its_name(tmp_path):
    # the load first, 0.1 pF at index_1[1], then the slews at index_2[2] and index_3[2]
    load = "related_out_total_output_net_capacitance"
    permuted = LOADED.replace("variable_1 : constrained_pin_transition", f"variable_1 : {load}")
    permuted = permuted.replace(f"variable_3 : {load}", "variable_3 : constrained_pin_transition")
    permuted = permuted.replace('index_1 ("0.1, 0.4, 1.2")', 'index_1 ("0.01, 0.1, 0.3")')
    permuted = permuted.replace('index_3 ("0.01, 0.1, 0.3")', 'index_3 ("0.1, 0.4, 1.2")')
    path = write(tmp_path, latch_library().replace(LOADED, permuted))
    assert limits(path)[0].startswith("$setuphold(posedge CK, D, 0.322, -0.18);")


@pytest.mark.parametrize("change, line, reason", [
    (lambda text: text.replace('index_3 ("0.01, 0.1, 0.3")', 'index_3 ("0.01, 0.10000001, 0.3")'), "values",
     "the rise_constraint of D has no load 0.1, the load of the specify delays, in index_3"),
    (lambda text: text.replace("variable_3 : related_out_total_output_net_capacitance",
                               "variable_3 : related_out_total_output_net_length"), "values",
     "the rise_constraint of D has variable_3 related_out_total_output_net_length, which is not modelled"),
    (lambda text: text.replace('        related_output_pin : "Q";\n', ""), "timing ()",
     "the setup_rising of D is tabled by related_out_total_output_net_capacitance and has no related_output_pin"),
    (lambda text: text.replace('related_output_pin : "Q";', 'related_output_pin : "CK";'), "timing ()",
     "related_output_pin CK of the setup_rising of D is not an output pin"),
    (lambda text: text.replace("cell_fall (delay_3x3) {", 'cell_fall (delay_3x3) { index_2 ("0.001, 0.01, 0.2");', 1),
     "timing ()", "the delay tables of hvlatch give 2 loads at index_2[2], and a setup or hold needs one"),
])
def test_a_setup_of_three_variables_that_cannot_be_read_fails_with_file_and_line(tmp_path, change, line, reason):
    text = latch_library()
    changed = change(text)
    assert changed != text
    path = write(tmp_path, changed)
    where = f"{path}:{line_of(changed, line)}: "
    with pytest.raises(verilog.ModelError, match=f"^{re.escape(where + reason)}$"):
        verilog.models(liberty.read(path), path.name)
