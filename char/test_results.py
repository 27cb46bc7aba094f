import re
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty  # noqa: E402
import results  # noqa: E402
from logic import CharError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/char"
TEMPLATE = tomllib.loads((ROOT / "templates/hv33.toml").read_text())


def test_figures_against_a_hand_interpolation():
    # At slew 0.1 ns and load 0.02 pF, the middle of the 2 x 2 table: each figure is the mean of its four entries.
    found = results.figures(liberty.read(CASES / "results_inverter.lib"), "case_inv")
    assert found["delay"] == pytest.approx((0.25 + 0.35) / 2)
    assert found["internal"] == pytest.approx((0.001 + 0.003) / 2)
    assert found["energy"] == pytest.approx(0.002 + 0.02 * 3.3 ** 2 / 2)


def test_a_point_past_a_table_is_refused():
    with pytest.raises(CharError, match="outside the table's range"):
        results.figures(liberty.read(CASES / "results_inverter.lib"), "case_narrow")


def test_gate_columns_of_xor2_and_of_a_folded_device():
    assert results.gate_columns(ROOT / "cells/hvxor2.sp", TEMPLATE) == 6
    assert results.gate_columns(CASES / "wide_nmos.sp", TEMPLATE) == 3


@pytest.mark.parametrize("status", [0, 1])
def test_onrow_rules_is_judged_by_its_exit_status(tmp_path, monkeypatch, capsys, status):
    # the stand-in prints its rules either way, so only its exit status tells a failure
    onrow = tmp_path / "onrow"
    onrow.write_text(f"#!/bin/sh\nprintf 'Gat.a3 0.45 um\\nCnt.a 0.16 um\\nCnt.f 0.11 um\\n'\nexit {status}\n")
    onrow.chmod(0o755)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/case_inv.sp").write_text((ROOT / "cells/hvinv_1.sp").read_text())
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(results, "PAIRS", [("case_inv", "case_inv")])
    monkeypatch.setattr(results, "BOUND_CELLS", ["case_inv"])
    case, out = str(CASES / "results_inverter.lib"), tmp_path / "results.md"
    found = results.main(["--lib", case, "--kit", case, "--onrow", str(onrow),
                          "--template", str(ROOT / "templates/hv33.toml"), "--out", str(out),
                          "--separation", str(CASES / "separation_table.md")])
    if status:
        assert found == 1 and not out.exists()
        assert "results: onrow rules failed" in capsys.readouterr().err
    else:
        assert found == 0 and "| case_inv | case_inv |" in out.read_text()


def test_the_separation_table_is_taken_whole():
    lines = results.separation_table(CASES / "separation_table.md")
    assert lines[0] == results.SEPARATION_HEADER
    assert lines[2] == "| N1 | N2 | 3.0 | 19.600 | ok |"
    assert lines[3].endswith("| 2.999 | short |")


@pytest.mark.parametrize("text, reason", [
    ("", "not a table of the separation check"),
    ("| net a | net b | bound (um) | measured (um) | result |\n| --- | --- | --- | --- | --- |\n",
     "not a table of the separation check"),
    ("| net a | net b | bound (um) | measured (um) | result |\n| --- | --- | --- | --- | --- |\n| N1 | N2 | 3.0 | x | ok |\n",
     ":3: not a row of the separation check"),
    ("| net a | net b | bound (um) | measured (um) | result |\n| --- | --- | --- | --- | --- |\n| N1 | N2 | 3.0 | 3.1 | fine |\n",
     ":3: not a row of the separation check"),
    ("| net | bound |\n| --- | --- |\n| N1 | 3.0 |\n", "not a table of the separation check"),
])
def test_a_garbled_separation_table_is_refused(tmp_path, text, reason):
    path = tmp_path / "separation.md"
    path.write_text(text)
    with pytest.raises(CharError, match=reason):
        results.separation_table(path)


def test_a_missing_separation_table_fails(tmp_path):
    with pytest.raises(OSError):
        results.separation_table(tmp_path / "none.md")


@pytest.mark.parametrize("name, template, values, count", [
    ("delay_2", "    variable_1 : input_net_transition;\n    index_1 (\"0.05, 0.15\");\n", '"0.1, 0.2"', 1),
    ("delay_2x2x1", "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
     "    variable_3 : related_out_total_output_net_capacitance;\n    index_1 (\"0.05, 0.15\");\n"
     "    index_2 (\"0.01, 0.03\");\n    index_3 (\"0.01\");\n", '"0.1", "0.3", "0.2", "0.4"', 3),
])
def test_a_table_of_other_than_two_variables_is_refused(tmp_path, name, template, values, count):
    text = (CASES / "results_inverter.lib").read_text()
    changed = text.replace("  cell (case_inv) {", f"  lu_table_template ({name}) {{\n{template}  }}\n  cell (case_inv) {{")
    changed = changed.replace('cell_rise (delay_2x2) {\n          values ("0.1, 0.3", "0.2, 0.4");',
                              f"cell_rise ({name}) {{\n          values ({values});", 1)
    assert changed.count(f"({name})") == 2
    path = tmp_path / "results.lib"
    path.write_text(changed)
    line = changed[:changed.index(f"values ({values})")].count("\n") + 1
    with pytest.raises(CharError, match=rf"^{re.escape(str(path))}:{line}: the cell_rise has {count} variables"):
        results.figures(liberty.read(path), "case_inv")
