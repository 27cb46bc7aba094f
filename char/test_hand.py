import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
TT_LIBERTY = BUILD / "lib/onrow_hv_tt_3p3V_25C.lib"


def report(corner, cell):
    path = BUILD / "char" / corner / f"{cell}.json"
    assert path.exists(), f"{path} is missing: run make char first"
    return json.loads(path.read_text())


def entry(library, group, kind, row, column):
    return liberty.table_of(library, group, kind).entry(row, column).value


def output_pin(library, cell):
    return next(group for _, group in liberty.pins(liberty.cell(library, cell)) if group.value("direction") == "output")


def test_the_load_takes_c_vdd_squared_from_the_supply():
    # One rise and one fall of hvinv_1 at the fastest slew: the supply charges the load once, C VDD^2.
    found = report("tt", "hvinv_1")
    vdd = found["corner"]["vdd"]
    points = {(point["i"], point["j"]): point for point in found["points"]}
    last = len(found["loads"]) - 1

    def supplied(j):
        return sum(edge["supply_energy"] for edge in points[0, j]["edges"])

    hand = (found["loads"][last] - found["loads"][0]) * vdd ** 2
    assert supplied(last) - supplied(0) == pytest.approx(hand, rel=0.03)


def test_the_liberty_energy_leaves_out_the_load():
    library = liberty.read(TT_LIBERTY)
    power = output_pin(library, "hvinv_1").all("internal_power")[0]
    table = liberty.table_of(library, power, "rise_power")
    last = len(table.index_2) - 1
    vdd = 3.3
    load_share = (table.index_2[last].value - table.index_2[0].value) * vdd ** 2
    growth = sum(entry(library, power, kind, 0, last) - entry(library, power, kind, 0, 0) for kind in ("rise_power", "fall_power"))
    assert abs(growth) < 0.05 * load_share


def on_current_per_um(tmp_path):
    deck = (ROOT / "bench/on_current.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (tmp_path / "on_current.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-n", "-b", "on_current.sp"], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"^i\(vdp\) = (\S+)", done.stdout, re.M)
    assert done.returncode == 0 and match, "the on-current bench printed no pMOS current"
    return float(match[1])


def test_max_capacitance_of_xor2_against_a_hand_calculation(tmp_path):
    # The weaker network of hvxor2 is its pMOS stack, two 2 um devices in series that carry about half of one.
    # Under a constant current I the output moves 20 to 80 % in 0.6 VDD C / I; the table's last slew is 3 ns.
    vdd, slowest = 3.3, 3.0e-9
    current = 2 * on_current_per_um(tmp_path) / 2
    hand = slowest * current / (0.6 * vdd)
    library = liberty.read(TT_LIBERTY)
    stated = float(output_pin(library, "hvxor2").value("max_capacitance")) * 1e-12
    # The current falls below saturation near the end of the swing, so the hand figure is an upper bound.
    assert 0.6 * hand < stated < hand
