import subprocess
import sys
from pathlib import Path

import pytest

from oshcyc import fold

CASE = Path(__file__).parent / "cases" / "fold_fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "Xx"]


def test_parallel_fingers_become_one_instance():
    text, read, written, dropped = fold.fold(CASE.read_text())
    folded = {row[0]: row for row in devices(text)}
    assert (read, written, dropped) == (10, 5, 2)
    assert folded["X0"][-1] == "m=3"
    assert "m=2" in folded["X4"]
    assert not any(token.startswith("m=") for token in folded["X3"])


def test_edge_finger_keeps_its_drain_and_source():
    text, *_ = fold.fold(CASE.read_text())
    folded = {row[0]: row for row in devices(text)}
    assert folded["X3"][1:5] == ["outp", "inp", "tail", "tail"]


def test_dummies_left_out_and_the_rest_kept():
    text, *_ = fold.fold(CASE.read_text())
    names = [row[0] for row in devices(text)]
    assert "X5" not in names and "X6" not in names
    assert "X7" in names and "X8" in names
    assert "C0 outp vss 1.5f" in text


def test_netlist_with_m_refused():
    with pytest.raises(fold.FoldError):
        fold.fold(".subckt a x y\nX0 x y x y sg13_lv_nmos w=1u l=1u m=2\n.ends\n")


def test_unclosed_subcircuit_refused():
    with pytest.raises(fold.FoldError):
        fold.fold(".subckt a x y\nX0 x y x y sg13_lv_nmos w=1u l=1u\n")


def test_command_fails_on_a_missing_or_empty_netlist(tmp_path):
    missing = subprocess.run([sys.executable, "-m", "oshcyc.fold", str(tmp_path / "none.spice"),
                              str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode == 1 and "missing" in missing.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, "-m", "oshcyc.fold", str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no device" in result.stderr
    assert not (tmp_path / "out.spice").exists()
