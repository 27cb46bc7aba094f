import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import libwrite  # noqa: E402
import liberty  # noqa: E402
import verilog  # noqa: E402
from logic import Function  # noqa: E402

TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}
TABLE = {"slews": [0.1e-9, 0.4e-9, 1.2e-9], "loads": [1e-15, 1e-14, 1e-13], "slew_lower": 0.2, "slew_upper": 0.8,
         "constraint_slews": [0.1e-9, 0.4e-9, 1.2e-9]}


def grid(base):
    return [[base + 1e-11 * (3 * i + j) for j in range(3)] for i in range(3)]


def timing(pin, sense, kind, when, base):
    return {"pin": pin, "sense": sense, "kind": kind, "when": when, "sdf_cond": None if when is None else "CK == 1'b0",
            "cell_rise": grid(base), "rise_transition": grid(5e-11), "cell_fall": grid(base + 1e-10),
            "fall_transition": grid(5e-11), "rise_energy": grid(1e-15), "fall_energy": grid(1e-15)}


LATCH = SimpleNamespace(name="hvlatch", area=10.0, ports={"D": "I", "CK": "I", "Q": "O", "VDD": "P", "VSS": "G"},
                        inputs=["D", "CK"], outputs=["Q"], functions={"Q": Function("IQ")},
                        latches={"IQ": (Function("!CK"), Function("D"))}, static=None)


def latch_data(hold_base=-2e-10, setup=None, output=None):
    return {"leakage": [({"D": 0, "CK": 0}, 1e-10), ({"D": 1, "CK": 1, "Q": 0}, 2e-10)],
            "capacitance": {pin: {"rise": 5e-15, "fall": 5e-15} for pin in ("D", "CK")},
            "pins": {"Q": {"max_capacitance": 1e-13, "timing": [timing("D", "positive_unate", "combinational", None, 3e-10),
                                                                  timing("CK", "non_unate", "falling_edge", None, 5e-10)]}},
            "constraints": [{"pin": "D", "related": "CK", "kind": "setup_rising", "rise": setup or grid(2e-10),
                             "fall": setup or grid(2.5e-10), "output": output},
                            {"pin": "D", "related": "CK", "kind": "hold_rising", "rise": grid(hold_base),
                             "fall": grid(hold_base + 5e-11)}]}


def latch_library(hold_base=-2e-10):
    return libwrite.library("onrow_case_tt", TT, TABLE, [LATCH], {"hvlatch": latch_data(hold_base)})


def write(tmp_path, text, name="case.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_the_latch_is_written_with_its_enable_clock_and_constraints(tmp_path):
    library = liberty.read(write(tmp_path, latch_library()))
    cell = liberty.cell(library, "hvlatch")
    latch = cell.group("latch")
    assert latch.names == ["IQ", "IQN"] and latch.value("enable") == '!CK' and latch.value("data_in") == "D"
    assert cell.group("pin", "CK").value("clock") == "true" and cell.group("pin", "D").value("clock") is None
    kinds = [(t.value("related_pin"), t.value("timing_type")) for t in liberty.timings(cell.group("pin", "D"))]
    assert kinds == [("CK", "setup_rising"), ("CK", "hold_rising")]
    setup = liberty.timings(cell.group("pin", "D"))[0]
    rise = liberty.table_of(library, setup, "rise_constraint")
    assert rise.variables == ["constrained_pin_transition", "related_pin_transition"]
    assert rise.entry(1, 2).text == "0.25"
    arcs = [(t.value("related_pin"), t.value("timing_type"), t.value("timing_sense")) for t in liberty.timings(cell.group("pin", "Q"))]
    assert arcs == [("D", "combinational", "positive_unate"), ("CK", "falling_edge", "non_unate")]
    whens = [group.value("when") for group in cell.all("leakage_power")]
    assert whens == ["!D&!CK", "D&CK&!Q"]


def test_a_loaded_setup_is_written_with_its_output_and_a_third_index(tmp_path):
    depth = [[[2e-10 + 1e-11 * (9 * i + 3 * j + k) for k in range(3)] for j in range(3)] for i in range(3)]
    table = {**TABLE, "constraint_loads": [1e-15, 4e-14, 3e-13]}
    text = libwrite.library("onrow_case_tt", TT, table, [LATCH], {"hvlatch": latch_data(setup=depth, output="Q")})
    library = liberty.read(write(tmp_path, text))
    setup, hold = liberty.timings(liberty.cell(library, "hvlatch").group("pin", "D"))
    assert setup.value("related_output_pin") == "Q" and hold.value("related_output_pin") is None
    rise = liberty.table_of(library, setup, "rise_constraint")
    assert rise.template == "constraint_3x3x3" and [n.text for n in rise.index_3] == ["0.001", "0.04", "0.3"]
    assert rise.variables[2] == "related_out_total_output_net_capacitance"
    assert [rise.entry(i, j, k).value for i, j, k in ((0, 0, 0), (1, 2, 0), (2, 1, 2))] == pytest.approx([0.2, 0.35, 0.43])
    assert liberty.table_of(library, hold, "rise_constraint").template == "constraint_3x3"


def test_the_model_of_the_latch_holds_and_follows(tmp_path):
    path = write(tmp_path, latch_library())
    text = verilog.models(liberty.read(path), path.name)["hvlatch"]
    assert "  reg IQ;\n  always @* if (~CK) IQ = D;\n" in text and "  assign Q = IQ;\n" in text
    assert "(negedge CK => (Q : D)) = (0.58, 0.68);" in text
    assert "(D => Q) = (0.38, 0.48);" in text
    # the slew of the specify delays, 1.2 ns at index_1[2], is index 2 of the constraint tables
    assert "$setuphold(posedge CK, D, 0.33, -0.07);" in text
    model = tmp_path / "hvlatch.v"
    model.write_text(text)
    bench = tmp_path / "bench.v"
    bench.write_text("""\
`timescale 1ns/1ps
module bench;
  reg D = 0, CK = 0;
  wire Q;
  hvlatch dut (.D(D), .CK(CK), .Q(Q));
  initial begin
    #5 D = 1;
    #5 $display("open %b", Q);
    CK = 1;
    #5 D = 0;
    #5 $display("closed %b", Q);
    CK = 0;
    #5 $display("reopened %b", Q);
    $finish;
  end
endmodule
""")
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    compiled = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(model)],
                              capture_output=True, text=True)
    # Icarus parses $setuphold and says that it does not check it; nothing else may be said.
    assert compiled.returncode == 0 and compiled.stderr.strip().endswith("warning: Timing checks are not supported."), compiled.stderr
    assert len(compiled.stderr.strip().splitlines()) == 1, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.stdout.split("\n")[:3] == ["open 1", "closed 1", "reopened 0"], run.stdout


def test_yosys_reads_the_model_of_the_latch_with_specify(tmp_path):
    path = write(tmp_path, latch_library())
    (tmp_path / "hvlatch.v").write_text(verilog.models(liberty.read(path), path.name)["hvlatch"])
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    done = subprocess.run([yosys, "-q", "-p", f"read_verilog -specify {tmp_path / 'hvlatch.v'}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_negative_hold_is_kept_and_a_positive_one_too(tmp_path):
    for base, written in ((-2e-10, "-0.07"), (1e-10, "0.23")):
        path = write(tmp_path, latch_library(base))
        assert f"$setuphold(posedge CK, D, 0.33, {written});" in verilog.models(liberty.read(path), path.name)["hvlatch"]


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace('data_in : "D";', 'data_in : "D";\n      clear : "X";'), "the clear of a latch of hvlatch is not modelled"),
    (lambda text: text.replace('data_in : "D";', ''), "a latch of hvlatch has no data_in"),
    (lambda text: text.replace('enable : "!CK";', 'enable : "!CKX";'), "cannot translate enable '!CKX': CKX is not an input pin"),
    (lambda text: text.replace('function : "(IQ)";', 'function : "(IQN)";'), "cannot translate function '(IQN)'"),
    (lambda text: re.sub(r"(constraint_3x3\) \{\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
                         r'    index_1 \()"0.1, 0.4, 1.2"', r'\1"0.1, 0.4, 1.3"', text), "has no slew 1.2"),
    (lambda text: text.replace("timing_type : falling_edge;", "timing_type : three_state_enable;"),
     "timing_type three_state_enable of Q is not modelled"),
])
def test_a_latch_that_cannot_be_modelled_fails(tmp_path, change, reason):
    text = latch_library()
    changed = change(text)
    assert changed != text
    path = write(tmp_path, changed)
    with pytest.raises(verilog.ModelError, match=re.escape(reason)):
        verilog.models(liberty.read(path), path.name)


def test_a_second_setup_of_one_pin_fails(tmp_path):
    text = latch_library().replace("timing_type : hold_rising;", "timing_type : setup_rising;")
    path = write(tmp_path, text)
    with pytest.raises(verilog.ModelError, match="a second setup of D to posedge CK"):
        verilog.models(liberty.read(path), path.name)


def test_a_setup_alone_is_written_as_setup(tmp_path):
    text = latch_library().replace("timing_type : hold_rising;", "timing_type : hold_falling;")
    path = write(tmp_path, text)
    model = verilog.models(liberty.read(path), path.name)["hvlatch"]
    assert "$setuphold(posedge CK, D, 0.33, " not in model
    assert "$setup(D, posedge CK, 0.33);" in model and "$hold(negedge CK, D, -0.07);" in model


def two_halves_library():
    cell = SimpleNamespace(name="hvhalves", area=10.0,
                           ports={"D0": "I", "D1": "I", "CK": "I", "EN": "I", "Q0": "O", "Q1": "O", "VDD": "P", "VSS": "G"},
                           inputs=["D0", "D1", "CK", "EN"], outputs=["Q0", "Q1"],
                           functions={"Q0": Function("IQ0"), "Q1": Function("IQ1")},
                           latches={"IQ0": (Function("!CK"), Function("D0")), "IQ1": (Function("!CK"), Function("D1"))},
                           static=Function("EN | !(IQ0 ^ IQ1)"))
    data = {"leakage": [({"D0": 0, "D1": 0, "CK": 0, "EN": 0}, 1e-10)],
            "capacitance": {pin: {"rise": 5e-15, "fall": 5e-15} for pin in cell.inputs},
            "pins": {q: {"max_capacitance": 1e-13, "timing": [timing(d, "positive_unate", "combinational", None, 3e-10)]}
                     for q, d in (("Q0", "D0"), ("Q1", "D1"))}}
    return libwrite.library("onrow_case_tt", TT, TABLE, [cell], {"hvhalves": data})


def test_outputs_left_to_charge_are_unknown_in_both_views(tmp_path):
    path = write(tmp_path, two_halves_library())
    cell = liberty.cell(liberty.read(path), "hvhalves")
    for q in ("Q0", "Q1"):
        assert cell.group("pin", q).value("x_function") == "!(EN | !(IQ0 ^ IQ1))"
    text = verilog.models(liberty.read(path), path.name)["hvhalves"]
    assert "  assign Q0 = ~(EN | ~(IQ0 ^ IQ1)) ? 1'bx : IQ0;\n" in text, text
    model = tmp_path / "hvhalves.v"
    model.write_text(text)
    bench = tmp_path / "bench.v"
    bench.write_text("""\
`timescale 1ns/1ps
module bench;
  reg D0 = 0, D1 = 1, CK = 0, EN = 1;
  wire Q0, Q1;
  hvhalves dut (.D0(D0), .D1(D1), .CK(CK), .EN(EN), .Q0(Q0), .Q1(Q1));
  initial begin
    #5 D0 = 1;
    D1 = 0;
    #5 CK = 1;
    #5 $display("shift %b%b", Q0, Q1);
    EN = 0;
    #5 $display("function %b%b", Q0, Q1);
    D1 = 1;
    CK = 0;
    #5 $display("written %b%b", Q0, Q1);
    $finish;
  end
endmodule
""")
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.stdout.split("\n")[:3] == ["shift 10", "function xx", "written 11"], run.stdout


def test_an_x_function_that_does_not_translate_fails(tmp_path):
    text = two_halves_library().replace('x_function : "!(EN | !(IQ0 ^ IQ1))";', 'x_function : "!(EN | NOPIN)";', 1)
    path = write(tmp_path, text)
    with pytest.raises(verilog.ModelError, match="cannot translate x_function"):
        verilog.models(liberty.read(path), path.name)
