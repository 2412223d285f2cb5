"""tools/merge_fingers.py: parallel fingers become one instance whose m and mult are their count; a line
it cannot read, or an instance that already has a multiplier, is an error."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parents[1] / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

FINGER = "X{n} {d} g {s} vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 as=2.175 l=0.5 pd=15.29 ps=15.29 w=15"


def test_fingers_merged_with_mult():
    lines = [".subckt cell d g vss"]
    lines += [FINGER.format(n=i, d="d" if i % 2 else "mid", s="mid" if i % 2 else "d") for i in range(4)]
    lines += ["C1 d vss 1f", ".ends"]
    out = merge_fingers.merge("\n".join(lines) + "\n")
    mos = [l for l in out.splitlines() if "nfet" in l]
    assert len(mos) == 1
    assert mos[0].split()[-2:] == ["m=4", "mult=4"]
    assert "C1 d vss 1f" in out


def test_multiplied_instance_refused():
    text = ".subckt cell d g vss\n" + FINGER.format(n=0, d="d", s="mid") + " mult=2\n.ends\n"
    with pytest.raises(SystemExit, match="already has m or mult"):
        merge_fingers.merge(text)
