"""Tests of the missed-row report."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "signoff"))
import missed_rows  # noqa: E402
from missed_rows import RowsError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
[[corner]]
name = "ss_cold"
process = "ss"
[[spec]]
name = "pout_full"
figure = "power.pout_dbm"
min = 17
[[spec]]
name = "pae_full"
figure = "power.pae_pct"
min = 30
corners = ["tt"]
"""

CONFIG = """
include = "{limits}"
[[spec]]
name = "nor_drive_low"
figure = "power.rf_drive_low_v"
max = 0.1
corners = ["ss_cold"]
stretch = true
[[spec]]
name = "nor_input_budget"
figure = "power.vg_nor_v"
max = 1.88
stretch = true
[[spec]]
name = "selftest_margin"
figure = "selftest.margin_mv"
min = 40
samples = 6
"""

LOG = """power tt: pout_dbm=16.9, pae_pct=35, rf_drive_low_v=0.26, vg_nor_v=1.9
row pout_full, missed: 16.9 dBm (at least 17) at tt
row pae_full, met: 35 % (at least 30) at tt
row nor_drive_low, missed: 0.26 V (at most 0.1) at tt
row nor_input_budget, missed on the schematic: 1.9 V (at most 1.88) at tt
Not a sign-off.
"""


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.format(limits=limits))
    return str(path)


def write_log(tmp_path, text):
    path = tmp_path / "power.log"
    path.write_text(text)
    return str(path)


def test_rows_and_corners(config):
    print("missed_rows: corners of each row, from the config and its include")
    corners, rows = missed_rows.load_rows(config)
    assert corners == ["tt", "ss_cold"]
    assert rows["pout_full"] == (["tt", "ss_cold"], False)
    assert rows["pae_full"] == (["tt"], False)
    assert rows["nor_drive_low"] == (["ss_cold"], True)
    assert rows["nor_input_budget"] == (["tt", "ss_cold"], True)
    assert rows["selftest_margin"] == (["tt"], False)


def test_other_corner_listed_apart(config, tmp_path):
    print("missed_rows: a row of ss_cold read at tt")
    corners, rows = missed_rows.load_rows(config)
    lines, judged = missed_rows.report(rows, missed_rows.read_log(write_log(tmp_path, LOG)), "tt")
    assert judged
    text = "\n".join(lines)
    missed = text.split("rows of other corners")[0]
    assert "pout_full: 16.9 dBm" in missed
    assert "nor_input_budget (stretch): 1.9 V" in missed
    assert "nor_drive_low" not in missed
    assert "pae_full" not in text
    assert "  nor_drive_low (stretch), a row of ss_cold only" in lines


def test_at_the_rows_own_corner(config, tmp_path):
    print("missed_rows: the same log read as a run at ss_cold")
    corners, rows = missed_rows.load_rows(config)
    log = LOG.replace(" at tt", " at ss_cold")
    lines, _ = missed_rows.report(rows, missed_rows.read_log(write_log(tmp_path, log)), "ss_cold")
    missed = "\n".join(lines).split("rows of other corners")[0]
    assert "nor_drive_low (stretch): 0.26 V" in missed
    assert "  pae_full, a row of tt only" not in lines


def test_all_met(config, tmp_path):
    print("missed_rows: nothing missed")
    corners, rows = missed_rows.load_rows(config)
    log = "row pout_full, met: 18.9 dBm (at least 17) at tt\n"
    lines, judged = missed_rows.report(rows, missed_rows.read_log(write_log(tmp_path, log)), "tt")
    assert judged and lines == ["every row that applies at tt is met"]


def test_not_measured_fails(config, tmp_path):
    print("missed_rows: a row that was not measured")
    log = write_log(tmp_path, "row pout_full, not measured: ngspice: Timestep too small\n")
    assert missed_rows.main(["missed_rows.py", config, log, "tt"]) == 1


def test_garbled_log_fails(config, tmp_path):
    print("missed_rows: an unparsed row line")
    log = write_log(tmp_path, LOG + "row pout_full missed 16.9\n")
    with pytest.raises(RowsError, match="unparsed row line"):
        missed_rows.read_log(log)
    assert missed_rows.main(["missed_rows.py", config, log, "tt"]) == 1


def test_log_without_rows_fails(config, tmp_path):
    print("missed_rows: a log with no rows")
    log = write_log(tmp_path, "power tt: 1 of 1 runs failed\n")
    assert missed_rows.main(["missed_rows.py", config, log, "tt"]) == 1


def test_unknown_row_fails(config, tmp_path):
    print("missed_rows: a row that the config does not hold")
    log = write_log(tmp_path, "row pout_fuller, missed: 16.9 dBm (at least 17) at tt\n")
    assert missed_rows.main(["missed_rows.py", config, log, "tt"]) == 1


def test_missing_files_fail(config, tmp_path):
    print("missed_rows: missing log, config and corner")
    log = write_log(tmp_path, LOG)
    assert missed_rows.main(["missed_rows.py", config, str(tmp_path / "absent.log"), "tt"]) == 1
    assert missed_rows.main(["missed_rows.py", str(tmp_path / "absent.toml"), log, "tt"]) == 1
    assert missed_rows.main(["missed_rows.py", config, log, "ff_hot"]) == 1


def test_project_config():
    print("missed_rows: the project's own rows")
    corners, rows = missed_rows.load_rows(os.path.join(ROOT, "signoff", "belpac.toml"), ROOT)
    assert corners == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    assert rows["nor_drive_low"] == (["ss_cold"], True)
    assert rows["function_tt"] == (["tt"], False)
    assert rows["pout_full"][0] == corners
