import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tapcheck  # noqa: E402
from drawing import (  # noqa: E402
    ACTIV, CONT, HEIGHT, METAL1, METAL1_PIN, METAL1_TEXT, NWELL, PRBOUNDARY, PSD, SITE, SUBSTRATE, TEXT, THICKGATEOX,
)

CHECK = Path(__file__).resolve().parent / "tapcheck.py"
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tapcheck"
BUILT = ROOT / "build"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

COLUMN = 0.72  # centre of the end cell's own ties

# schematic names of the layout nets of the case netlists
NAMES = {"VDD": "VDD", "VSS": "VSS", "$3": "WELL", "$4": "SUB!"}

# stands in for the kit's runner, copying the named files into its run folder
FAKE_RUNNER = """\
import os, shutil, sys
from pathlib import Path
options = dict(a[2:].split("=", 1) for a in sys.argv[1:] if "=" in a)
base = Path(options["layout"]).name.split(".")[0]
run = Path(options["run_dir"])
with open(run / "fake_runs", "a") as runs:
    runs.write(" ".join(sys.argv[1:]) + "\\n")
for variable, suffix in (("FAKE_NETLIST", "_extracted.cir"), ("FAKE_LOG", ".log"), ("FAKE_LVSDB", ".lvsdb")):
    if os.environ.get(variable):
        shutil.copy(os.environ[variable], run / (base + suffix))
sys.exit(int(os.environ.get("FAKE_CODE", "0")))
"""


# DRAWING

def draw(path, name, sites, column=False, stretch=None):
    """A cell of the tapped template, its rail stripes and, with column, an end cell's own 0.3 by 1 um ties.
    stretch lengthens a tie (ntap, ptap, ntap_column, ptap_column) by the given um."""
    stretch = stretch or {}
    width = sites * SITE
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))

    box(PRBOUNDARY, 0, 0, width, HEIGHT)
    box(THICKGATEOX, -0.27, -0.42, width + 0.27, 6.72)
    box(NWELL, -0.62, 2.48, width + 0.62, 7.07)

    # rails and stripes
    for y, rail in ((0, "VSS"), (HEIGHT, "VDD")):
        box(METAL1, 0, y - 0.22, width, y + 0.22)
        box(METAL1_PIN, 0, y - 0.22, width, y + 0.22)
        label(METAL1_TEXT, rail, width / 2, y)
        for k in range(sites):
            x = 0.24 + SITE * k
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(ACTIV, 0, -0.15, width + stretch.get("ptap", 0), 0.15)
    box(PSD, -0.075, -0.18, width + 0.075, 0.18)
    box(SUBSTRATE, -0.075, -0.18, width + 0.075, 0.18)
    label(TEXT, "sub!", width / 2, 0)
    box(ACTIV, 0, 6.15, width + stretch.get("ntap", 0), 6.45)
    label(TEXT, "well", width / 2, HEIGHT)

    # end cell ties
    if column:
        box(ACTIV, COLUMN - 0.15, 4.50, COLUMN + 0.15, 5.50 + stretch.get("ntap_column", 0))
        box(ACTIV, COLUMN - 0.15, 0.80, COLUMN + 0.15, 1.80 + stretch.get("ptap_column", 0))
        for y in (4.60, 4.93, 5.26, 0.90, 1.23, 1.56):
            box(CONT, COLUMN - 0.08, y, COLUMN + 0.08, y + 0.16)
        box(METAL1, COLUMN - 0.11, 4.55, COLUMN + 0.11, HEIGHT)
        box(METAL1, COLUMN - 0.11, 0, COLUMN + 0.11, 1.75)
        box(PSD, COLUMN - 0.33, 0.62, COLUMN + 0.33, 1.98)
        box(SUBSTRATE, COLUMN - 0.33, 0.62, COLUMN + 0.33, 1.98)
        label(TEXT, "sub!", COLUMN, 1.30)

    layout.write(str(path))
    return path


# RUNS

def run_check(gds, cdl, cell, work, environment=None):
    command = [PYTHON, str(CHECK), "--gds", str(gds), "--cdl", str(cdl), "--cell", cell, "--work", str(work)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout


def tie_lines(out):
    return [line for line in out.splitlines() if line.startswith(("ntap1 ", "ptap1 "))]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    return {
        "tapfill": draw(folder / "tapfill.gds", "tapfill", 3),
        "tapend": draw(folder / "tapend.gds", "tapend", 3, column=True),
        "tapfill_long": draw(folder / "tapfill_long.gds", "tapfill", 3, stretch={"ntap": 0.005}),
        "tapend_short": draw(folder / "tapend_short.gds", "tapend", 3, column=True,
                             stretch={"ptap_column": -0.005}),
    }


@pytest.fixture(scope="module")
def tapend_run(drawn, tmp_path_factory):
    work = tmp_path_factory.mktemp("tapend") / "work"
    code, out = run_check(drawn["tapend"], CASES / "tapend.cdl", "tapend", work)
    return {"code": code, "out": out, "netlist": work / "tapend_extracted.cir", "lvsdb": work / "tapend.lvsdb"}


@pytest.fixture
def fake_kit(tmp_path):
    runner = tmp_path / "pdk" / tapcheck.RUNNER
    runner.parent.mkdir(parents=True)
    runner.write_text(FAKE_RUNNER)
    gds = tmp_path / "tapend.gds"
    gds.write_bytes(b"\0")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    for variable in ("FAKE_NETLIST", "FAKE_LOG", "FAKE_LVSDB", "FAKE_CODE"):
        environment.pop(variable, None)
    return gds, environment


def fake_run(fake_kit, tapend_run, tmp_path, netlist=None, log="lvs_match.txt", lvsdb=None, cdl=None):
    gds, environment = fake_kit
    environment = dict(environment, FAKE_NETLIST=str(netlist or tapend_run["netlist"]), FAKE_LOG=str(CASES / log),
                       FAKE_LVSDB=str(lvsdb or tapend_run["lvsdb"]))
    return run_check(gds, cdl or CASES / "tapend.cdl", "tapend", tmp_path / "work", environment)


def edited(tapend_run, tmp_path, change):
    """The real run's extracted netlist with change applied to its tie lines."""
    lines = tapend_run["netlist"].read_text().splitlines()
    path = tmp_path / "edited.cir"
    path.write_text("\n".join(change(line) if line.startswith("R") else line for line in lines) + "\n")
    return path


# KIT RUNS

def test_clean_cell_passes(drawn, tmp_path):
    code, out = run_check(drawn["tapfill"], CASES / "tapfill.cdl", "tapfill", tmp_path / "work")
    assert code == 0, out
    assert "comparison: netlists match" in out
    assert tie_lines(out) == [
        "ntap1 VDD WELL: CDL A=0.432000 P=3.480000 (1 tie), extracted A=0.432000 P=3.480000 (1 tie), ok",
        "ptap1 VSS SUB!: CDL A=0.432000 P=3.480000 (1 tie), extracted A=0.432000 P=3.480000 (1 tie), ok",
    ]
    assert out.strip().endswith("tapcheck tapfill PASS")


def test_parallel_ties_pass_as_the_kit_combines_them(tapend_run):
    assert tapend_run["code"] == 0, tapend_run["out"]
    assert tie_lines(tapend_run["out"]) == [
        "ntap1 VDD WELL: CDL A=0.732000 P=6.080000 (2 ties), extracted A=0.732000 P=6.080000 (1 tie), ok",
        "ptap1 VSS SUB!: CDL A=0.732000 P=6.080000 (2 ties), extracted A=0.732000 P=6.080000 (1 tie), ok",
    ]


def test_tie_drawn_one_step_long_fails(drawn, tmp_path):
    code, out = run_check(drawn["tapfill_long"], CASES / "tapfill.cdl", "tapfill", tmp_path / "work")
    assert code != 0
    assert "ntap1 VDD WELL: CDL A=0.432000 P=3.480000 (1 tie), extracted none, FAIL" in out
    assert "extracted A=0.433500 P=3.490000 (1 tie), FAIL" in out
    assert "ptap1 VSS SUB!: CDL A=0.432000 P=3.480000 (1 tie), extracted A=0.432000 P=3.480000 (1 tie), ok" in out
    assert "tapcheck tapfill FAIL" in out


def test_parallel_tie_drawn_one_step_short_fails(drawn, tmp_path):
    code, out = run_check(drawn["tapend_short"], CASES / "tapend.cdl", "tapend", tmp_path / "work")
    assert code != 0
    assert "ptap1 VSS SUB!: CDL A=0.732000 P=6.080000 (2 ties), extracted none, FAIL" in out
    assert "extracted A=0.730500 P=6.070000 (1 tie), FAIL" in out
    assert "tapcheck tapend FAIL" in out


def test_built_hvtap_without_its_labels_fails(tmp_path):
    gds, cdl = BUILT / "gds" / "hvtap.gds", BUILT / "cdl" / "hvtap.cdl"
    assert gds.is_file() and cdl.is_file(), "run make cells first"
    layout = db.Layout()
    layout.read(str(gds))
    text = layout.find_layer(*TEXT)
    assert text is not None, "the built hvtap has no labels on the kit's TEXT layer"
    for cell in layout.each_cell():
        cell.shapes(text).clear()
    copy = tmp_path / "hvtap.gds"
    layout.write(str(copy))
    code, out = run_check(copy, cdl, "hvtap", tmp_path / "work")
    assert code != 0, out
    assert "tapcheck hvtap FAIL" in out


# FAKE KIT RUNS

def test_ties_held_apart_in_the_extracted_netlist_pass(fake_kit, tapend_run, tmp_path):
    def split(line):
        name, tie, well, model = line.split()[:4]
        return (f"{name}a {tie} {well} {model} A=0.3p P=2.6u\n"
                f"{name}b {tie} {well} {model} A=0.432p P=3.48u")

    code, out = fake_run(fake_kit, tapend_run, tmp_path, netlist=edited(tapend_run, tmp_path, split))
    assert code == 0, out
    assert tie_lines(out) == [
        "ntap1 VDD WELL: CDL A=0.732000 P=6.080000 (2 ties), extracted A=0.732000 P=6.080000 (2 ties), ok",
        "ptap1 VSS SUB!: CDL A=0.732000 P=6.080000 (2 ties), extracted A=0.732000 P=6.080000 (2 ties), ok",
    ]


@pytest.mark.parametrize("length, area, perimeter", [("1.005u", "0.7335", "6.09"), ("0.995u", "0.7305", "6.07")])
def test_cdl_one_step_off_fails_against_a_matching_log(fake_kit, tapend_run, tmp_path, length, area, perimeter):
    cdl = tmp_path / "tapend.cdl"
    cdl.write_text((CASES / "tapend.cdl").read_text().replace("ptap1 w=0.3u l=1u", f"ptap1 w=0.3u l={length}"))
    code, out = fake_run(fake_kit, tapend_run, tmp_path, cdl=cdl)
    assert code != 0
    assert (f"ptap1 VSS SUB!: CDL A={area}00 P={perimeter}0000 (2 ties), "
            "extracted A=0.732000 P=6.080000 (1 tie), FAIL") in out
    assert "tapcheck tapend FAIL: ptap1 VSS SUB! differs in A or P" in out


def test_missing_extracted_tie_fails(fake_kit, tapend_run, tmp_path):
    netlist = edited(tapend_run, tmp_path, lambda line: "" if " ntap1 " in line else line)
    code, out = fake_run(fake_kit, tapend_run, tmp_path, netlist=netlist)
    assert code != 0
    assert "ntap1 VDD WELL: CDL A=0.732000 P=6.080000 (2 ties), extracted none, FAIL" in out
    assert "tapcheck tapend FAIL: ntap1 VDD WELL not extracted" in out


def test_extra_extracted_tie_fails(fake_kit, tapend_run, tmp_path):
    def swap(line):
        if " ptap1 " not in line:
            return line
        name, tie, well = line.split()[:3]
        return f"{line}\n{name}x {well} {tie} ptap1 A=0.3p P=2.6u"

    code, out = fake_run(fake_kit, tapend_run, tmp_path, netlist=edited(tapend_run, tmp_path, swap))
    assert code != 0
    assert "ptap1 SUB! VSS: CDL none, extracted A=0.300000 P=2.600000 (1 tie), FAIL" in out
    assert "tapcheck tapend FAIL: ptap1 SUB! VSS extracted but not in the CDL" in out


def test_net_absent_from_cross_reference_fails(fake_kit, tapend_run, tmp_path):
    def rewire(line):
        tokens = line.split()
        return " ".join(tokens[:2] + ["\\$99"] + tokens[3:]) if " ptap1 " in line else line

    netlist = edited(tapend_run, tmp_path, rewire)
    code, out = fake_run(fake_kit, tapend_run, tmp_path, netlist=netlist)
    assert code != 0
    assert "net $99 of the extracted netlist is not in" in out


@pytest.mark.parametrize("name", ["garbled_text.cir", "garbled_truncated.cir", "garbled_outside.cir",
                                  "garbled_parameters.cir"])
def test_garbled_extracted_netlist_fails(fake_kit, tapend_run, tmp_path, name):
    code, out = fake_run(fake_kit, tapend_run, tmp_path, netlist=CASES / name)
    assert code != 0
    assert f"tapcheck tapend FAIL: {tmp_path / 'work' / 'tapend_extracted.cir'}: " in out
    assert not tie_lines(out)


def test_mismatch_fails_with_good_ties(fake_kit, tapend_run, tmp_path):
    code, out = fake_run(fake_kit, tapend_run, tmp_path, log="lvs_mismatch.txt")
    assert code != 0
    assert "comparison: netlists do not match" in out
    assert len(tie_lines(out)) == 2 and all(line.endswith(", ok") for line in tie_lines(out))
    assert "tapcheck tapend FAIL: netlists do not match" in out


def test_log_without_result_fails(fake_kit, tapend_run, tmp_path):
    code, out = fake_run(fake_kit, tapend_run, tmp_path, log="lvs_no_result.txt")
    assert code != 0
    assert "tapcheck tapend FAIL: LVS log holds no comparison result" in out


def test_garbled_cross_reference_fails(fake_kit, tapend_run, tmp_path):
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n C(tapend\n")
    code, out = fake_run(fake_kit, tapend_run, tmp_path, lvsdb=garbled)
    assert code != 0
    assert "cannot read" in out


def test_missing_cross_reference_fails(fake_kit, tapend_run, tmp_path):
    gds, environment = fake_kit
    environment = dict(environment, FAKE_NETLIST=str(tapend_run["netlist"]), FAKE_LOG=str(CASES / "lvs_match.txt"))
    code, out = run_check(gds, CASES / "tapend.cdl", "tapend", tmp_path / "work", environment)
    assert code != 0
    assert "wrote no tapend.lvsdb" in out


def test_missing_extracted_netlist_fails(fake_kit, tapend_run, tmp_path):
    gds, environment = fake_kit
    environment = dict(environment, FAKE_LOG=str(CASES / "lvs_match.txt"), FAKE_LVSDB=str(tapend_run["lvsdb"]))
    code, out = run_check(gds, CASES / "tapend.cdl", "tapend", tmp_path / "work", environment)
    assert code != 0
    assert "wrote no tapend_extracted.cir" in out


def test_stale_netlist_is_not_reused(fake_kit, tapend_run, tmp_path):
    gds, environment = fake_kit
    work = tmp_path / "work"
    work.mkdir()
    (work / "tapend_extracted.cir").write_text(tapend_run["netlist"].read_text())
    environment = dict(environment, FAKE_LOG=str(CASES / "lvs_match.txt"), FAKE_LVSDB=str(tapend_run["lvsdb"]))
    code, out = run_check(gds, CASES / "tapend.cdl", "tapend", work, environment)
    assert code != 0
    assert "wrote no tapend_extracted.cir" in out


def test_runner_crash_fails(fake_kit, tapend_run, tmp_path):
    gds, environment = fake_kit
    environment = dict(environment, FAKE_CODE="3")
    code, out = fake_run((gds, environment), tapend_run, tmp_path)
    assert code != 0
    assert "exited with code 3" in out


def test_flat_run_of_the_named_cell(fake_kit, tapend_run, tmp_path):
    code, out = fake_run(fake_kit, tapend_run, tmp_path)
    assert code == 0, out
    runs = (tmp_path / "work" / "fake_runs").read_text()
    assert "--topcell=tapend" in runs and "--run_mode=flat" in runs


# INPUTS

def test_missing_gds_fails(fake_kit, tmp_path):
    _, environment = fake_kit
    code, out = run_check(tmp_path / "absent.gds", CASES / "tapend.cdl", "tapend", tmp_path / "work", environment)
    assert code != 0
    assert "tapcheck tapend FAIL: GDS" in out
    assert not (tmp_path / "work" / "fake_runs").exists()


def test_missing_cdl_fails(fake_kit, tmp_path):
    gds, environment = fake_kit
    code, out = run_check(gds, tmp_path / "absent.cdl", "tapend", tmp_path / "work", environment)
    assert code != 0
    assert "tapcheck tapend FAIL: CDL" in out
    assert not (tmp_path / "work" / "fake_runs").exists()


def test_cdl_without_the_cell_fails_before_the_run(fake_kit, tmp_path):
    gds, environment = fake_kit
    code, out = run_check(gds, CASES / "tapfill.cdl", "tapend", tmp_path / "work", environment)
    assert code != 0
    assert "no circuit tapend" in out
    assert not (tmp_path / "work" / "fake_runs").exists()


def test_missing_pdk_root_fails(fake_kit, tmp_path):
    gds, environment = fake_kit
    environment.pop("PDK_ROOT")
    code, out = run_check(gds, CASES / "tapend.cdl", "tapend", tmp_path / "work", environment)
    assert code != 0
    assert "PDK_ROOT is not set" in out


# NETLISTS

def extracted(name, cell="tapend"):
    found = tapcheck.ties((CASES / name).read_text(), cell, tapcheck.extracted_area)
    return tapcheck.combine(tapcheck.rename(found, NAMES, "names"))


def cdl_groups(text, cell="tapend"):
    return tapcheck.combine(tapcheck.ties(text, cell, tapcheck.cdl_area))


def group(area, perimeter, count):
    return tapcheck.Group(pytest.approx(area, abs=1e-12), pytest.approx(perimeter, abs=1e-12), count)


def test_cdl_ties_are_combined_like_the_kit():
    assert cdl_groups((CASES / "tapend.cdl").read_text()) == {
        ("ntap1", "VDD", "WELL"): group(0.732, 6.08, 2),
        ("ptap1", "VSS", "SUB!"): group(0.732, 6.08, 2),
    }


def test_cdl_area_and_perimeter_as_given_or_from_w_and_l():
    text = (".SUBCKT tapend VDD VSS\nR1 VDD well ntap1 A=0.192p P=1.88u\nR2 VDD well ntap1 w=0.3U l=1e-6\n"
            "R3 VSS sub! ptap1 w=0.3u\n+ l=1u PERIM=2.6u\n.ENDS\n")
    assert cdl_groups(text) == {
        ("ntap1", "VDD", "WELL"): group(0.492, 4.48, 2),
        ("ptap1", "VSS", "SUB!"): group(0.3, 2.6, 1),
    }


@pytest.mark.parametrize("line, reason", [
    ("R1 VDD well ntap1 w=0.3u l=1u m=2", "parameter m, which the kit's reader drops"),
    ("R1 VDD well ntap1 w=0.3u", "neither A nor w and l"),
    ("R1 VDD well ntap1 A=0.3p", "neither P nor w and l"),
    ("R1 VDD well x ntap1 w=0.3u l=1u", "has 3 nets, need 2"),
    ("R1 VDD well ntap1 w=0.3um l=1u", "bad parameter w=0.3um"),
    ("X1 VDD VSS tapcolumn", "instantiates tapcolumn, only flat circuits are read"),
])
def test_bad_cdl_tie_fails(line, reason):
    with pytest.raises(tapcheck.CheckError, match=re.escape(reason)):
        cdl_groups(f".SUBCKT tapend VDD VSS\n{line}\n.ENDS\n")


def test_other_elements_of_the_cdl_are_passed_over():
    text = (".SUBCKT hvinv_1 A Y VDD VSS\nMM1 Y A VSS sub! sg13_hv_nmos m=1 w=1u l=0.45u ng=1\n"
            "Rrail_ptap VSS sub! ptap1 w=0.3u l=1.44u\n.ENDS\n")
    assert cdl_groups(text, "hvinv_1") == {("ptap1", "VSS", "SUB!"): group(0.432, 3.48, 1)}


def test_extracted_ties_combined_or_apart_give_one_group_a_side():
    expected = {("ntap1", "VDD", "WELL"): (0.732, 6.08), ("ptap1", "VSS", "SUB!"): (0.732, 6.08)}
    for name, count in (("extracted_combined.cir", 1), ("extracted_apart.cir", 2)):
        assert extracted(name) == {key: group(*value, count) for key, value in expected.items()}


def test_extracted_groups_against_the_cdl():
    wanted = cdl_groups((CASES / "tapend.cdl").read_text())
    for name in ("extracted_combined.cir", "extracted_apart.cir"):
        lines, reasons = tapcheck.compare(wanted, extracted(name))
        assert reasons == [] and len(lines) == 2
    _, reasons = tapcheck.compare(wanted, extracted("extracted_no_ntap1.cir"))
    assert reasons == ["ntap1 VDD WELL not extracted"]
    _, reasons = tapcheck.compare(wanted, extracted("extracted_extra_ptap1.cir"))
    assert reasons == ["ptap1 VDD SUB! extracted but not in the CDL"]
    _, reasons = tapcheck.compare(wanted, extracted("extracted_no_devices.cir", "tapfill"))
    assert reasons == ["ntap1 VDD WELL not extracted", "ptap1 VSS SUB! not extracted"]


def test_empty_cdl_side_fails():
    _, reasons = tapcheck.compare({}, {})
    assert reasons == ["the CDL holds no ntap1 or ptap1"]


@pytest.mark.parametrize("area, perimeter", [(0.4335, 3.49), (0.4305, 3.47)])
def test_one_step_of_length_fails_in_both_orders(area, perimeter):
    # a 0.3 by 1.44 um tie against one 5 nm longer or shorter
    key = ("ntap1", "VDD", "WELL")
    near = {key: tapcheck.Group(0.432, 3.48, 1)}
    far = {key: tapcheck.Group(area, perimeter, 1)}
    for schematic, layout in ((near, far), (far, near)):
        _, reasons = tapcheck.compare(schematic, layout)
        assert reasons == ["ntap1 VDD WELL differs in A or P"]


@pytest.mark.parametrize("field", ["area", "perimeter"])
def test_tolerance_on_either_side_in_both_orders(field):
    key = ("ptap1", "VSS", "SUB!")
    base = tapcheck.Group(0.432, 3.48, 1)
    inside = {key: base._replace(**{field: getattr(base, field) + 0.9 * tapcheck.TOLERANCE})}
    outside = {key: base._replace(**{field: getattr(base, field) + 1.1 * tapcheck.TOLERANCE})}
    for first, second in (({key: base}, inside), (inside, {key: base})):
        assert tapcheck.compare(first, second)[1] == []
    for first, second in (({key: base}, outside), (outside, {key: base})):
        assert tapcheck.compare(first, second)[1] == ["ptap1 VSS SUB! differs in A or P"]


def test_hierarchical_extracted_netlist_is_refused():
    with pytest.raises(tapcheck.CheckError, match="instantiates tapcolumn"):
        extracted("extracted_hierarchy.cir")


def test_extracted_netlist_without_the_cell_is_refused():
    with pytest.raises(tapcheck.CheckError, match="no circuit tapfill"):
        extracted("extracted_combined.cir", "tapfill")


@pytest.mark.parametrize("name", ["garbled_truncated.cir", "garbled_text.cir", "garbled_outside.cir",
                                  "garbled_parameters.cir"])
def test_garbled_netlist_is_refused(name):
    with pytest.raises(tapcheck.CheckError):
        extracted(name)


def test_empty_netlist_is_refused():
    with pytest.raises(tapcheck.CheckError):
        tapcheck.ties("", "tapend", tapcheck.extracted_area)


def test_spice_values():
    assert tapcheck.kitlvs.value("0.3u") == pytest.approx(0.3e-6)
    assert tapcheck.kitlvs.value("1.44U") == pytest.approx(1.44e-6)
    assert tapcheck.kitlvs.value("2meg") == pytest.approx(2e6)
    assert tapcheck.kitlvs.value("3M") == pytest.approx(3e-3)
    assert tapcheck.kitlvs.value("1e-6") == pytest.approx(1e-6)
    for garbled in ("6.0#8u", "0.3um", "", "u"):
        assert tapcheck.kitlvs.value(garbled) is None


def test_comparison_result_is_read():
    assert tapcheck.netlists_match((CASES / "lvs_match.txt").read_text()) is True
    assert tapcheck.netlists_match((CASES / "lvs_mismatch.txt").read_text()) is False
    with pytest.raises(tapcheck.CheckError):
        tapcheck.netlists_match((CASES / "lvs_no_result.txt").read_text())
