"""stress: a tiny synthetic hierarchy flattened, rated and measured; the refusals; the save list."""

import subprocess
import sys

import numpy as np
import pytest

from make_cases import CASES, FIGURE, JFWD_WORST, ROOT, STRESS_WORST
from mirrortank.raw import write_raw
from mirrortank import stress
from mirrortank.common import MeasureError
from mirrortank.raw import read_raw


def test_flattened_devices():
    found = {d.name: (d.model, d.d, d.g, d.s) for d in stress.run_devices(CASES / "stress_tiny")}
    assert found == {
        "xdut.xpa.xm1": ("sky130_fd_pr__nfet_g5v0d10v5", "out", "in", "xdut.xpa.mid"),
        "xdut.xpa.xm2": ("sky130_fd_pr__nfet_g5v0d10v5", "xdut.xpa.mid", "xdut.xpa.vb", "0"),
        "xdut.xpa.xp1": ("sky130_fd_pr__pfet_g5v0d16v0", "vdd", "in", "vdd"),
        "xdut.m1": ("nfet_01v8", "xdut.n1", "vddd", "0"),
    }


def test_known_worst():
    plot = read_raw(CASES / "stress_tiny" / "tran.raw")
    value, comment = stress.measure(CASES / "stress_tiny", plot)
    assert value == pytest.approx(STRESS_WORST, rel=1e-12)
    assert comment == "worst device: xdut.m1 (vgs 2 V / 1.98 V)"
    # Without the 1.8 V device the next is xm2's gate: 4.6 V over 5.0 V.
    rest = [d for d in stress.run_devices(CASES / "stress_tiny") if d.name != "xdut.m1"]
    value, comment = stress.stress(plot, rest)
    assert value == pytest.approx(4.6 / 5) and "xdut.xpa.xm2 (vgs" in comment


def test_known_junction():
    plot = read_raw(CASES / "stress_tiny" / "tran.raw")
    found = stress.run_devices(CASES / "stress_tiny")
    assert {d.name: d.b for d in found} == {"xdut.xpa.xm1": "0", "xdut.xpa.xm2": "0", "xdut.xpa.xp1": "vdd",
                                            "xdut.m1": "0"}
    figures, comments = stress.figures(CASES / "stress_tiny", plot)
    assert figures["stress"] == pytest.approx(STRESS_WORST, rel=1e-12)
    assert figures["jfwd_v"] == pytest.approx(JFWD_WORST, abs=1e-9)
    assert comments[1] == "worst junction: xdut.xpa.xm1 drain (0.45 V forward)"


def _junction_case(tmp_path, nodes):
    """A pfet (n-well at w) and an nfet (body at p) with known node voltages, over 11 points."""
    (tmp_path / "cells.spice").write_text(
        ".subckt amp a b w p\nxp1 a b a w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
        "xn1 b a 0 p sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n")
    (tmp_path / "run.sp").write_text("* title\n.include cells.spice\nxdut a b w p amp\n.end\n")
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "tran.raw", "synthetic junction case (not a simulation)", "Transient Analysis",
              [("time", t)] + [(f"v({n})", np.full_like(t, x)) for n, x in nodes.items()])
    return stress.junctions(read_raw(tmp_path / "tran.raw"), stress.run_devices(tmp_path))


def test_junction_pfet_drain_above_well(tmp_path):
    # xp1's drain and source (a) 0.32 V above its n-well (w): 0.32 V forward; the nfet's body p at -1 V.
    value, comment = _junction_case(tmp_path, {"a": 2.0, "b": 1.0, "w": 1.68, "p": -1.0})
    assert value == pytest.approx(0.32) and "xdut.xp1" in comment


def test_junction_well_below_substrate(tmp_path):
    # The n-well (w) at -0.2 V: 0.2 V forward against the p substrate at ground.
    value, comment = _junction_case(tmp_path, {"a": -0.5, "b": 0.5, "w": -0.2, "p": -1.0})
    assert value == pytest.approx(0.2) and comment.endswith("xdut.xp1 n-well (0.2 V forward)")


def test_junction_all_reverse(tmp_path):
    # Every junction reverse-biased: the figure is the least reverse bias, negative (nfet source at 0,
    # body at -1 V).
    value, _ = _junction_case(tmp_path, {"a": 1.0, "b": 1.5, "w": 3.0, "p": -1.0})
    assert value == pytest.approx(-1.0)


def test_junction_body_not_saved(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt amp a p\nxn1 a a 0 p sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n")
    (tmp_path / "run.sp").write_text("* title\n.include cells.spice\nxdut a p amp\n.end\n")
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "tran.raw", "synthetic junction case (not a simulation)", "Transient Analysis",
              [("time", t), ("v(a)", np.ones_like(t))])
    with pytest.raises(MeasureError, match=r"junction figure needs .*v\(p\)"):
        stress.figures(tmp_path, read_raw(tmp_path / "tran.raw"))


def test_missing_nodes_listed():
    plot = read_raw(CASES / "stress_missing" / "tran.raw")
    with pytest.raises(MeasureError, match=r"v\(xdut\.n1\), v\(xdut\.xpa\.vb\)"):
        stress.measure(CASES / "stress_missing", plot)


def test_ratings():
    assert stress.rating("sky130_fd_pr__nfet_g5v0d10v5") == (10.5, 5.0)
    assert stress.rating("pfet_g5v0d16v0") == (16.0, 5.0)
    assert stress.rating("sky130_fd_pr__pfet_01v8_hvt") == (1.98, 1.98)
    assert stress.rating("nfet_01v8_lvt") == (1.98, 1.98)
    with pytest.raises(MeasureError, match="no rating"):
        stress.rating("sky130_fd_pr__nfet_03v3_nvt")


def deck(tmp_path, cells, top="xdut a b amp"):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(f"* title\n.include cells.spice\n{top}\n.end\n")
    return tmp_path


@pytest.mark.parametrize("cells, words", [
    (".subckt amp a b\nxm1 a b 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=1\n.ends\n", "no rating"),
    (".subckt amp a b\nx1 a b mystery\n.ends\n", "mystery"),
    (".subckt amp a b\nx1 a b 0 inner\n.ends\n.subckt inner p q\n.ends\n", "2 ports"),
    (".subckt amp a b\nm1 a b 0 0 nch w=1 l=1\n.ends\n", "nch"),
    (".subckt amp a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1\n", "no .ends"),
])
def test_netlist_refusals(tmp_path, cells, words):
    with pytest.raises(MeasureError, match=words):
        stress.run_devices(deck(tmp_path, cells))


def test_kit_files_are_not_read(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\nthis would not parse\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    cells = f".include {kit / 'models.spice'}\n.subckt amp a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1\n.ends\n"
    run = tmp_path / "run"
    run.mkdir()
    found = stress.run_devices(deck(run, cells))
    assert [(d.name, d.d, d.g, d.s) for d in found] == [("xdut.xm1", "a", "b", "0")]


def test_missing_include_refused(tmp_path):
    with pytest.raises(MeasureError, match="nowhere.spice"):
        stress.run_devices(deck(tmp_path, ".include nowhere.spice\n"))


def test_save_list(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* bench top\n.include cells.spice\nxdut out in vdd vddd 0 amp\n")
    done = subprocess.run([sys.executable, "-m", "mirrortank.stress", "--save-list", str(top), "xdut",
                           str(CASES / "stress_tiny" / "cells.spice")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("* Generated by python3 -m mirrortank.stress --save-list")
    assert "regenerate" in lines[0]
    assert [l for l in lines if not l.startswith("*")] == [
        ".save v(in)", ".save v(out)", ".save v(vdd)", ".save v(vddd)",
        ".save v(xdut.n1)", ".save v(xdut.xpa.mid)", ".save v(xdut.xpa.vb)"]
    assert not any(FIGURE.match(l) for l in lines)


def test_save_list_unknown_instance(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* bench top\nxdut out in vdd vddd 0 amp\n")
    done = subprocess.run([sys.executable, "-m", "mirrortank.stress", "--save-list", str(top), "xnone",
                           str(CASES / "stress_tiny" / "cells.spice")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "xnone" in done.stderr
