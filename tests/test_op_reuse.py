"""Tests of the operating-point copy that the front-end benches load"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import op_reuse  # noqa: E402

DECK = (CASES / "op_reuse_deck.sp").read_text()
OP_IC = (CASES / "op_reuse_op.ic").read_text()


def test_copy_has_the_solution_and_no_control():
    print("op_reuse: nodesets from wrnodev, the control section left out")
    text = op_reuse.reuse(DECK, OP_IC)
    lines = text.splitlines()
    assert ".control" not in text and ".endc" not in text and "wrnodev" not in text
    assert ".nodeset v(vdd)=1.2" in lines
    assert ".nodeset v(mid)=0.9" in lines
    # a value read wrongly, e.g. the other node's, would show here
    assert ".nodeset v(mid)=1.2" not in lines
    # the parameters after the control section stay, and .end closes the copy
    assert ".param npz=40" in lines
    assert lines[-1] == ".end"
    assert lines.count(".end") == 1
    assert lines.index(".param npz=40") < lines.index(".nodeset v(vdd)=1.2")


def test_internal_nodes_are_left_out():
    print("op_reuse: a compact model's internal node gets no nodeset")
    assert "#" not in op_reuse.reuse(DECK, OP_IC)


@pytest.mark.parametrize("op_ic, reason", [
    (OP_IC + ".ic v(out) =\n", "no number"),
    (OP_IC + "v(out) = 0.3\n", "not a .ic line"),
    (OP_IC + ".ic v(out) = nan\n", "not a solution"),
    ("* Intermediate Transient Solution\n", "no node"),
    ("", "no node"),
])
def test_garbled_operating_point_fails(op_ic, reason):
    print(f"op_reuse: an operating point with {reason} fails")
    with pytest.raises(op_reuse.ReuseError):
        op_reuse.reuse(DECK, op_ic)


@pytest.mark.parametrize("deck", [
    DECK.replace(".control\n", ""),
    DECK.replace(".endc\n", ""),
    DECK.replace(".end\n", "").replace(".endc", ".endc\n"),
    DECK + ".control\nop\n.endc\n",
])
def test_deck_without_one_control_section_or_end_fails(deck):
    print("op_reuse: a deck without exactly one control section and an .end fails")
    with pytest.raises(op_reuse.ReuseError):
        op_reuse.reuse(deck, OP_IC)


def test_command_line(tmp_path):
    print("op_reuse: the command writes the copy, and fails on a missing file")
    out = tmp_path / "again.sp"
    code = op_reuse.main(["op_reuse.py", str(CASES / "op_reuse_deck.sp"),
                          str(CASES / "op_reuse_op.ic"), str(out)])
    assert code == 0
    assert ".nodeset v(mid)=0.9" in out.read_text()
    missing = op_reuse.main(["op_reuse.py", str(CASES / "op_reuse_deck.sp"),
                             str(tmp_path / "absent.ic"), str(tmp_path / "x.sp")])
    assert missing == 1
    assert not (tmp_path / "x.sp").exists()
    assert op_reuse.main(["op_reuse.py"]) == 2
