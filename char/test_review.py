import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise  # noqa: E402
import spice  # noqa: E402
from logic import CharError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "char/cells.toml"
TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}


class Written(Exception):
    pass


def deck_of_point(tmp_path, monkeypatch, table, i, j):
    """The transient deck of one table point of hvinv_1, written but not run."""
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "hvinv_1.spice").write_text((ROOT / "cells/hvinv_1.sp").read_text())
    cell = characterise.Cell("hvinv_1", {"function": {"Y": "!A"}},
                             {"cells": ROOT / "cells", "lef": ROOT / "lef", "extracted": extracted})

    def written(text, folder, name, core=None):
        raise Written(text)

    monkeypatch.setattr(characterise.spice, "run", written)
    with pytest.raises(Written) as deck:
        characterise.point((cell, TT, table, {"Y": 3.3}, i, j), tmp_path / "run", None)
    return str(deck.value)


def changed(tmp_path, name, value):
    """char/cells.toml with one [table] entry given another value, and the line that holds it."""
    lines = CONFIG.read_text().splitlines()
    at = next(k for k, line in enumerate(lines) if re.match(rf"{name}\s*=", line))
    lines[at] = f"{name} = {value}"
    path = tmp_path / "cells.toml"
    path.write_text("\n".join(lines) + "\n")
    return path, at + 1


# SLEW THRESHOLDS

@pytest.mark.parametrize("lower, upper", [(0.2, 0.8), (0.1, 0.9), (0.3, 0.7)])
def test_transition_thresholds_and_ramp_follow_the_table(tmp_path, monkeypatch, lower, upper):
    path, _ = changed(tmp_path, "slew_lower", lower)
    path.write_text(re.sub(r"(?m)^slew_upper\s*=.*$", f"slew_upper = {upper}", path.read_text()))
    _, table = characterise.settings(path)
    deck = deck_of_point(tmp_path, monkeypatch, table, 1, 0)
    vdd, slew = TT["vdd"], table["slews"][1]

    # A rises first, so Y falls and then rises
    found = re.findall(r"^meas tran e\d+_y_t trig v\(Y\) val=(\S+) (rise|fall)=1 \S+ targ v\(Y\) val=(\S+)", deck, re.M)
    assert [(float(first), edge, float(last)) for first, edge, last in found] == [
        (pytest.approx(upper * vdd), "fall", pytest.approx(lower * vdd)),
        (pytest.approx(lower * vdd), "rise", pytest.approx(upper * vdd))]

    wave = [float(word) for word in re.search(r"^va A 0 pwl\(([^)]*)\)", deck, re.M)[1].split()]
    assert wave[4] - wave[2] == pytest.approx(slew / (upper - lower), rel=1e-4)


# TABLE SETTINGS

@pytest.mark.parametrize("name, value", [
    ("slew_upper", "0.2001"), ("slew_upper", "0.9999"), ("slew_lower", "0.0001"), ("slew_lower", "0.7999"),
    ("capacitance_point", "[4, 4]"), ("capacitance_point", "[0, 0]"), ("step_ps", "0.001"), ("start_ns", "0.001"),
    ("settle_ns", "0"), ("settle_ns_per_pf", "0"), ("slews_ns", "[0.02, 0.1]"), ("loads_pf", "[0.001, 0.01]")])
def test_table_settings_just_inside_are_taken(tmp_path, name, value):
    path, _ = changed(tmp_path, name, value)
    characterise.settings(path)


@pytest.mark.parametrize("name, value", [
    ("slew_upper", "0.2"), ("slew_upper", "0.1"),
    ("slew_upper", "1.0"), ("slew_lower", "0.0"), ("slew_lower", "-0.1"),
    ("capacitance_point", "[5, 4]"), ("capacitance_point", "[4, 5]"), ("capacitance_point", "[-1, 0]"),
    ("capacitance_point", "[1]"), ("capacitance_point", "[1.0, 0]"), ("capacitance_point", "[true, 0]"),
    ("step_ps", "0"), ("start_ns", "0"), ("settle_ns", "-0.001"), ("settle_ns_per_pf", "-1"),
    ("settle_ns", '"2"'), ("slew_lower", "true"), ("slews_ns", '[0.02, "x"]'), ("loads_pf", "0.3"),
    ("settle_ns", "inf"), ("step_ps", "nan"), ("slews_ns", "[0.02, inf]"), ("slews_ns", "[0.02]"),
    ("loads_pf", "[0.3]")])
def test_table_settings_past_a_limit_fail_with_file_and_line(tmp_path, name, value):
    path, line = changed(tmp_path, name, value)
    with pytest.raises(CharError, match=rf"^{re.escape(str(path))}:{line}: {name} "):
        characterise.settings(path)


@pytest.mark.parametrize("lower", ["0.8", "0.9"])
def test_a_lower_threshold_at_or_above_the_upper_fails_on_the_upper_line(tmp_path, lower):
    path, _ = changed(tmp_path, "slew_lower", lower)
    line = next(k for k, text in enumerate(path.read_text().splitlines(), 1) if text.startswith("slew_upper"))
    with pytest.raises(CharError, match=rf"^{re.escape(str(path))}:{line}: slew_upper must lie above slew_lower"):
        characterise.settings(path)


def test_a_table_that_is_no_section_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("table = 3\n")
    with pytest.raises(CharError, match="no \\[table\\]"):
        characterise.settings(path)


def test_the_committed_settings_are_taken():
    _, table = characterise.settings(CONFIG)
    assert table["ramp_per_slew"] == pytest.approx(1 / 0.6)


# KIT

@pytest.mark.parametrize("root", [None, ""])
def test_models_without_pdk_root_fail(monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        spice.models(TT)
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        spice.osdi_lines()


# FILES THAT ARE NOT TEXT

def test_an_extracted_netlist_that_is_not_utf8_fails_with_file_and_line(tmp_path):
    (tmp_path / "hvinv_1.spice").write_bytes(b".subckt hvinv_1 A Y VDD VSS\n* \xff\xfe\n.ends\n")
    with pytest.raises(CharError, match=rf"^{re.escape(str(tmp_path / 'hvinv_1.spice'))}:2: not UTF-8 text"):
        characterise.Cell("hvinv_1", {"function": {"Y": "!A"}},
                          {"cells": ROOT / "cells", "lef": ROOT / "lef", "extracted": tmp_path})


def test_settings_that_are_not_utf8_fail_with_file_and_line(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_bytes(CONFIG.read_bytes().replace(b"slew_lower = 0.2", b"slew_lower = \xff"))
    line = next(k for k, text in enumerate(CONFIG.read_text().splitlines(), 1) if text.startswith("slew_lower"))
    with pytest.raises(CharError, match=rf"^{re.escape(str(path))}:{line}: not UTF-8 text"):
        characterise.settings(path)
