"""Crossing report tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

MET = ("row servo_margin, met on the schematic: 77.6433 deg (at least 55) at ff_low_hot "
       "idark=10n; 2 values from 77.643 to 85.334")
MISSED = ("row pz_residual_mismatch, missed on the schematic: 3.38988 % (at most 3) at "
          "ss_bcs_cold idark=60n npz=40 sample 12; 80 values from 0.1495 to 3.3899, 2 outside")
NOT_MEASURED = ("row servo_margin, not measured: 2 of 2 runs gave no value: at ff_wcs_hot "
                "idark=10n, ngspice: error")


def test_met_row_read():
    print("crossings: a met row")
    (row,) = crossings.parse_rows("servo ff_low_hot: pm_deg=77\n" + MET, "servo", "ff_low_hot")
    assert row["row"] == "servo_margin"
    assert row["verdict"] == "met"
    assert row["view"] == "schematic"
    assert float(row["value"]) == 77.6433
    assert row["unit"] == "deg"
    assert row["limit"] == "at least 55"
    assert row["where"] == "ff_low_hot idark=10n"


def test_missed_row_read():
    print("crossings: a missed row")
    (row,) = crossings.parse_rows(MISSED, "residual", "ss_bcs_cold")
    assert row["verdict"] == "missed"
    assert float(row["value"]) == 3.38988
    assert row["limit"] == "at most 3"


def test_unmeasured_row_is_not_met():
    print("crossings: a row with no value")
    (row,) = crossings.parse_rows(NOT_MEASURED, "servo", "ff_wcs_hot")
    assert row["verdict"] == "not measured"


def test_rows_kept_in_order():
    print("crossings: two rows in their order")
    rows = crossings.parse_rows(MISSED + "\n" + MET, "any", "tt")
    assert [row["row"] for row in rows] == ["pz_residual_mismatch", "servo_margin"]


@pytest.mark.parametrize("text", [
    "row servo_margin, met on the schematic 77.6 deg (at least 55)",
    "row servo_margin, passed: 77.6 deg",
    "row servo_margin, met on the schematic: seventy deg (at least 55)",
])
def test_garbled_row_refused(text):
    print(f"crossings: garbled row {text!r}")
    with pytest.raises(crossings.CrossingError, match="unparsed row line"):
        crossings.parse_rows(text, "servo", "tt")


def test_no_row_refused():
    print("crossings: output without a row")
    with pytest.raises(crossings.CrossingError, match="no row was judged"):
        crossings.parse_rows("servo tt idark=10n: pm_deg=70\n", "servo", "tt")


def test_schematic_cells_read():
    print("crossings: the cells signoff sim left schematic")
    text = "Not a sign-off. Schematic of csa_bias, dark_servo, pz_switch; runs in build/x\n"
    match = crossings.SCHEMATIC.search(text)
    assert match["cells"] == "csa_bias, dark_servo, pz_switch"
    assert crossings.SCHEMATIC.search("Not a sign-off. Runs in build/x\n") is None


def test_missed_row_exit_is_a_result():
    print("crossings: exit 1 with a missed row")
    rows = crossings.read_result(1, MET + "\n" + MISSED, "", "residual", "ss_bcs_cold")
    assert [row["verdict"] for row in rows] == ["met", "missed"]


def test_exit_one_without_missed_row_refused():
    print("crossings: exit 1 with every row met")
    with pytest.raises(crossings.CrossingError, match="exited 1"):
        crossings.read_result(1, MET, "ngspice: error", "servo", "ff_low_hot")


@pytest.mark.parametrize("code", [2, -9, 127])
def test_other_exit_refused(code):
    print(f"crossings: exit {code}")
    with pytest.raises(crossings.CrossingError, match=f"exited {code}"):
        crossings.read_result(code, MET + "\n" + MISSED, "", "servo", "ff_low_hot")


def test_clean_exit_read():
    print("crossings: exit 0")
    (row,) = crossings.read_result(0, MET, "", "servo", "ff_low_hot")
    assert row["verdict"] == "met"
