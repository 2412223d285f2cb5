"""tools/merge_fingers.py: parallel fingers become one instance whose m and mult are their count, with
the mean of their junction areas and perimeters (so that m times it is their sum); a line it cannot
read, or an instance that already has a multiplier, is an error."""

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


def test_end_fingers_merged_with_summed_junctions():
    """An end finger (twice the drain area and perimeter) merges with the inner ones: m times the merged
    instance's ad, as, pd and ps is their sum; a different gate length stays apart."""
    end = "X9 d g mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 as=2.175 l=0.5 pd=30.58 ps=15.29 w=15"
    longer = "X8 d g mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 as=2.175 l=1 pd=15.29 ps=15.29 w=15"
    lines = [".subckt cell d g vss"]
    lines += [FINGER.format(n=i, d="d", s="mid") for i in range(3)] + [end, longer, ".ends"]
    out = merge_fingers.merge("\n".join(lines) + "\n")
    mos = [l.split() for l in out.splitlines() if "nfet" in l]
    assert len(mos) == 2
    merged = next(words for words in mos if "l=0.5" in words)
    params = dict(w.split("=") for w in merged[6:])
    assert params["m"] == params["mult"] == "4"
    assert float(params["ad"]) * 4 == pytest.approx(3 * 2.175 + 4.35)
    assert float(params["as"]) * 4 == pytest.approx(4 * 2.175)
    assert float(params["pd"]) * 4 == pytest.approx(3 * 15.29 + 30.58)
    assert float(params["ps"]) * 4 == pytest.approx(4 * 15.29)
